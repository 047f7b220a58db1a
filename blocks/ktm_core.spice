* MIXER CORE
.subckt ktm_core RFP RFN LOP LON IFP IFN GB LB VBP T5 T4 T3 T2 T1 T0 VDD VSS
XGM RFP RFN GB VBP CSP CSN VDD VSS ktm_gm
XQUAD LOP LON LB CSP CSN IFP IFN VSS ktm_quad
XLOAD IFP IFN T5 T4 T3 T2 T1 T0 VDD VSS ktm_load

* estimated wire loads, until drawn
CWCSP CSP VSS 30f
CWCSN CSN VSS 30f
CWIFP IFP VSS 40f
CWIFN IFN VSS 40f
.ends ktm_core
