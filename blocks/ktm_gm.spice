* PAIR
.subckt ktm_pair GP GN CSP CSN VSS
XM1 CSP GP VSS VSS sg13_lv_nmos w=132u l=0.2u ng=40 ; 40 GB diode fingers at 2 mA, a wider pair loses more to C_in than it gains in gm
XM2 CSN GN VSS VSS sg13_lv_nmos w=132u l=0.2u ng=40 ; matches XM1
.ends ktm_pair

* TRANSCONDUCTOR
.subckt ktm_gm RFP RFN GB VBP CSP CSN VDD VSS
XCRF1 RFP GP cap_cmim w=63.19u l=63.19u ; 6 pF, RF divider against C_in near 0.4 pF
XCRF2 RFN GN cap_cmim w=63.19u l=63.19u
XRG1 GP GB VSS rppd w=0.5u l=6.225u ; 3.3 kohm, far above the 50 ohm source side, so it adds little loss or noise
XRG2 GN GB VSS rppd w=0.5u l=6.225u
XPAIR GP GN CSP CSN VSS ktm_pair
XM7 CSP VBP VDD VDD sg13_lv_pmos w=97.35u l=0.5u ng=22 ; 22 fingers of the VBP diode, 1.1 mA bleed leaves 0.9 mA for the load
XM8 CSN VBP VDD VDD sg13_lv_pmos w=97.35u l=0.5u ng=22

* estimated wire loads, until drawn
CWGP GP VSS 15f
CWGN GN VSS 15f
.ends ktm_gm
