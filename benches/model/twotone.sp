keitrimmixer model two-tone bench: IIP2 and IIP3 of the Verilog-A model
.include $ROOT/blocks/keitrimmixer.spice
.param code=0
.param prf=-30 frf1=2.42e9 frf2=2.425e9 flo=2.4e9 plo=2 rsrc=100
.param ph1=0 ph2=0 phlo=0 ck=1.3f ckx=0
.param tset=220n twin=200n
.include $ROOT/benches/mixer_fixture.inc
.include $ROOT/benches/trim_word.inc

* two blockers at LO + 20 MHz and LO + 25 MHz
Vr1p rfsp r2p dc 0 sin(0 {vrf/2} {frf1} 0 0 {ph1})
Vr2p r2p 0 dc 0 sin(0 {vrf/2} {frf2} 0 0 {ph2})
Vr1n rfsn r2n dc 0 sin(0 {-vrf/2} {frf1} 0 0 {ph1})
Vr2n r2n 0 dc 0 sin(0 {-vrf/2} {frf2} 0 0 {ph2})

.save v(ifp) v(ifn) v(xdut.gb) v(xdut.xcore.csp) v(xdut.xcore.csn)
.control
op
let bias_gb_v = v(xdut.gb)
print bias_gb_v
tran 10p 420n 0 6p
linearize

* CS range over the whole run, start-up included, so that a false operating point shows
let csp_min_v = vecmin(v(xdut.xcore.csp))
let csp_max_v = vecmax(v(xdut.xcore.csp))
let csn_min_v = vecmin(v(xdut.xcore.csn))
let csn_max_v = vecmax(v(xdut.xcore.csn))
print csp_min_v csp_max_v csn_min_v csn_max_v
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif

* the same run with the LO reversed, as in the transistor bench
alterparam lopol=-1
reset
tran 10p 420n 0 6p
linearize
let vif = v(ifp) - v(ifn)
wrdata out_lo_reversed.txt vif
.endc
.end
