keitrimmixer quad alone, fed with the currents that gm_leak.sp measured at the CS nodes
.include $ROOT/blocks/ktm_quad.spice
.include $ROOT/blocks/ktm_load.spice
.include $ROOT/blocks/ktm_bias.spice
.param ilo=21.48u phl=70.09 it=0.5594m pht=-14.4 idc=0.9m
.param tset=60n twin=200n
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias
* LO
Vlop los 0 dc 0 sin(0 0.5623 2.4e9 0 0 0)
Vlon lns 0 dc 0 sin(0 -0.5623 2.4e9 0 0 0)
Rlop los lop 50
Rlon lns lon 50
* tail currents sunk from CS, half the differential phasor each side
Ip csp 0 dc {idc} sin({idc} {ilo/2} 2.4e9 0 0 {phl})
Ip1 csp 0 dc 0 sin(0 {it/2} 2.42e9 0 0 {pht})
Ip2 csp 0 dc 0 sin(0 {it/2} 2.425e9 0 0 {pht})
In csn 0 dc {idc} sin({idc} {-ilo/2} 2.4e9 0 0 {phl})
In1 csn 0 dc 0 sin(0 {-it/2} 2.42e9 0 0 {pht})
In2 csn 0 dc 0 sin(0 {-it/2} 2.425e9 0 0 {pht})
Ccsp csp 0 30f
Ccsn csn 0 30f
Xquad lop lon lb csp csn ifp ifn 0 ktm_quad
* code 0: word 32, T5 high
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xload ifp ifn t5 t4 t3 t2 t1 t0 vdd 0 ktm_load
Cl ifp ifn 1p
.save v(ifp) v(ifn) v(csp) v(csn)
.control
tran 5p 260n 0 5p
linearize
let vif = v(ifp) - v(ifn)
let vcs = v(csp) - v(csn)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif vcs
.endc
.end
