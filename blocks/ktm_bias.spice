* BIAS GENERATOR
.subckt ktm_bias IREF GB LB VBP VDD VSS
XMREF IREF IREF VSS VSS sg13_lv_nmos w=9.35u l=1u ng=2 ; IREF diode, gm/ID 10 at L 1 um for matching
XMN1 VBP IREF VSS VSS sg13_lv_nmos w=9.35u l=1u ng=2 ; 1:1 into the VBP diode
XMPD VBP VBP VDD VDD sg13_lv_pmos w=4.425u l=0.5u ; one bleed finger, gm/ID 5 at 50 uA, 1:22 to XM7 and XM8

* GB: four Gm fingers at 200 uA under four replica switches, so the diode's drain sits at V_CS as XM1's does
XMPG GB VBP VDD VDD sg13_lv_pmos w=17.7u l=0.5u ng=4 ; four bleed fingers, so GB settles after start-up within 60 ns
XMGC GB LB GBD VSS sg13_lv_nmos w=14.66u l=0.26u ng=4 ; four XMLR fingers at switch current density, gate at LB
XMGB GBD GB VSS VSS sg13_lv_nmos w=13.2u l=0.2u ng=4 ; four Gm fingers, 1:10 to XM1 and XM2
XCGB GB VSS cap_cmim w=36.46u l=36.46u ; 2 pF bypass

* LB: replica switch over a triode drop that follows the pair's V_DSAT
XMPL LB VBP VDD VDD sg13_lv_pmos w=4.425u l=0.5u ; one bleed finger, 50 uA into the replica
XMLR LB LB CSR VSS sg13_lv_nmos w=3.665u l=0.26u ; switch current density at 50 uA, a switch carries 0.45 mA at the LO crossing
XMCR CSR LB VSS VSS sg13_lv_nmos w=0.85u l=0.5u ; triode with its gate at LB, 0.268 V at tt, rising with mobility loss as V_DSAT does
XCLB LB VSS cap_cmim w=36.46u l=36.46u ; 2 pF bypass
.ends ktm_bias
