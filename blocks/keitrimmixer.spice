* KEITRIMMIXER TOP
.subckt keitrimmixer RFP RFN LOP LON IFP IFN IREF T5 T4 T3 T2 T1 T0 VDD VSS
XCORE RFP RFN LOP LON IFP IFN GB LB VBP T5 T4 T3 T2 T1 T0 VDD VSS ktm_core
XBIAS IREF GB LB VBP VDD VSS ktm_bias
.ends keitrimmixer
