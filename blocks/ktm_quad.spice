* SWITCHING QUAD
.subckt ktm_switches GLP GLN CSP CSN IFP IFN VSS
XM3 IFP GLP CSP VSS sg13_lv_nmos w=33u l=0.26u ng=8 ; W L of 8.58 um^2 holds direct leakage sigma at 0.19 %
XM4 IFN GLN CSP VSS sg13_lv_nmos w=33u l=0.26u ng=8
XM5 IFP GLN CSN VSS sg13_lv_nmos w=33u l=0.26u ng=8
XM6 IFN GLP CSN VSS sg13_lv_nmos w=33u l=0.26u ng=8
.ends ktm_switches

* LO COUPLING AND GATE BIAS
.subckt ktm_quad LOP LON LB CSP CSN IFP IFN VSS
XCLO1 LOP LCP cap_cmim w=31.57u l=31.57u ; 1.5 pF, above which the gate LO grows by under 2 % (2 and 3 pF tried)
XCLO2 LON LCN cap_cmim w=31.57u l=31.57u
XRLO1 LCP GLP VSS rppd w=8u l=8.205u ; 275 ohm into the gate capacitance lags the gate LO to where the LO-leakage product nulls, between the slow and fast nulls
XRLO2 LCN GLN VSS rppd w=8u l=8.205u ; 8 um wide keeps the contacts, which have no corner, near 3 % of it
XRLB1 LCP LB VSS rppd w=0.5u l=6.225u ; 3.3 kohm, 5 ns with C_lo, biases the gate through R_lo so that it adds no lead there
XRLB2 LCN LB VSS rppd w=0.5u l=6.225u
XSW GLP GLN CSP CSN IFP IFN VSS ktm_switches

* estimated wire loads, until drawn
CWGLP GLP VSS 15f
CWGLN GLN VSS 15f
.ends ktm_quad
