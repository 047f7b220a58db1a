* small flat extraction for the reduction tests
.subckt ktm_core RFP RFN LOP LON IFP IFN VDD VSS
X0 csp xgm_gp VSS VSS sg13_lv_nmos ad=0.6p pd=3.6u as=0.8p ps=4.8u w=3.3u l=0.2u pre_layout=0
X1 VSS xgm_gp csp VSS sg13_lv_nmos ad=0.6p pd=3.6u as=0.6p ps=3.6u w=3.3u l=0.2u pre_layout=0
X2 csn xgm_gn VSS VSS sg13_lv_nmos ad=0.6p pd=3.6u as=0.6p ps=3.6u w=3.3u l=0.2u pre_layout=0
X3 RFP xgm_gp cap_cmim l=63.19u w=63.19u
X4 xload_up0 xload_xp VSS rppd l=10.25u w=0.5u b=0
X5 xload_un0 xload_xn VSS rppd l=10.25u w=0.5u b=0
Cw0 RFP LOP 4.6e-18
Cw1 xload_up0 xload_un0 2e-15
Cw2 IFP IFN 4e-15
Cw3 csp VSS 3e-14
Cw4 csp VSS 2e-14
Cw5 IFP xload_up0 1e-16
Cw6 IFN net_1 3e-16
Cw7 net_1 VSS 1e-16
Rfloat0 net_1 0 1e15
.ends ktm_core
