* TRIM LOAD
.subckt ktm_load IFP IFN T5 T4 T3 T2 T1 T0 VDD VSS
XRA1 IFP XP VSS rppd w=8u l=15.06u ; 497 ohm, so RL is 520 ohm at mid-code, 8 um wide for 0.19 % imbalance sigma
XRA2 IFN XN VSS rppd w=8u l=15.06u
XRT1 XP VDD VSS rppd w=50u l=4.73u ; Rt = RL/20 = 26 ohm, 50 um wide keeps its contacts at 5 %
XRT2 XN VDD VSS rppd w=50u l=4.73u

* BIT INVERTERS
XMIN0 TB0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; static level, near-minimum size
XMIP0 TB0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN1 TB1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP1 TB1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN2 TB2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP2 TB2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN3 TB3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP3 TB3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN4 TB4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP4 TB4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN5 TB5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP5 TB5 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u

* IFP BANK, ON FOR T = 1
XMBP0 UP0 TB0 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; 64 ohm in 4 um fingers, 1.2 % of the unit, holds the step at ff cold
XRBP0 UP0 XP VSS rppd w=0.5u l=10.25u m=1 ; 5345 ohm, 10.4 RL with the switch
XMBP1 UP1 TB1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=2
XRBP1 UP1 XP VSS rppd w=0.5u l=10.25u m=2
XMBP2 UP2 TB2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=4
XRBP2 UP2 XP VSS rppd w=0.5u l=10.25u m=4
XMBP3 UP3 TB3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=8
XRBP3 UP3 XP VSS rppd w=0.5u l=10.25u m=8
XMBP4 UP4 TB4 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=16
XRBP4 UP4 XP VSS rppd w=0.5u l=10.25u m=16
XMBP5 UP5 TB5 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=32
XRBP5 UP5 XP VSS rppd w=0.5u l=10.25u m=32

* IFN BANK, ON FOR T = 0
XMBN0 UN0 T0 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XRBN0 UN0 XN VSS rppd w=0.5u l=10.25u m=1
XMBN1 UN1 T1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=2
XRBN1 UN1 XN VSS rppd w=0.5u l=10.25u m=2
XMBN2 UN2 T2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=4
XRBN2 UN2 XN VSS rppd w=0.5u l=10.25u m=4
XMBN3 UN3 T3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=8
XRBN3 UN3 XN VSS rppd w=0.5u l=10.25u m=8
XMBN4 UN4 T4 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=16
XRBN4 UN4 XN VSS rppd w=0.5u l=10.25u m=16
XMBN5 UN5 T5 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=32
XRBN5 UN5 XN VSS rppd w=0.5u l=10.25u m=32
.ends ktm_load
