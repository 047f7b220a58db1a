* BIAS GENERATOR
.subckt ktm_bias IREF GB LB VBP VDD VSS
XMREF IREF IREF VSS VSS sg13_lv_nmos w=9.35u l=1u ng=2 ; IREF diode, gm/ID 10 at L 1 um for matching
XMN1 VBP IREF VSS VSS sg13_lv_nmos w=9.35u l=1u ng=2 ; 1:1 into the VBP diode
XMPD VBP VBP VDD VDD sg13_lv_pmos w=4.425u l=0.5u ; one bleed finger, gm/ID 5 at 50 uA, 1:22 to XM7 and XM8

* GB: four Gm fingers at 200 uA, drain held near V_CS
XMPG GB VBP VDD VDD sg13_lv_pmos w=17.7u l=0.5u ng=4 ; four bleed fingers, so GB settles after start-up within 60 ns
XRGB GB GBD VSS rppd w=0.5u l=2.185u ; 0.25 V drop, so the diode sees V_DS = V_CS as XM1 does at L 0.2 um
XMGB GBD GB VSS VSS sg13_lv_nmos w=13.2u l=0.2u ng=4 ; four Gm fingers, 1:10 to XM1 and XM2
XCGB GB VSS cap_cmim w=36.46u l=36.46u ; 2 pF bypass

* LB: replica switch over R_cs
XMPL LB VBP VDD VDD sg13_lv_pmos w=4.425u l=0.5u ; one bleed finger, 50 uA into the replica
XMLR LB LB CSR VSS sg13_lv_nmos w=3.665u l=0.26u ; switch current density at 50 uA, a switch carries 0.45 mA at the LO crossing
XRCS CSR VSS VSS rppd w=0.5u l=9.57u ; 5 kohm sets V_CS = 0.25 V
XCLB LB VSS cap_cmim w=36.46u l=36.46u ; 2 pF bypass
.ends ktm_bias
