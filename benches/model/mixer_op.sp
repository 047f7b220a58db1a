keitrimmixer model fit: operating point of the whole mixer
.include $ROOT/blocks/keitrimmixer.spice
.param code=0
.param prf=-40 flo=2.4e9 plo=2 rsrc=100
.param phlo=0 ck=1.3f ckx=0
.include $ROOT/benches/mixer_fixture.inc
.include $ROOT/benches/trim_word.inc

.control
op
let gb_v = v(xdut.gb)
let lb_v = v(xdut.lb)
let vbp_v = v(xdut.vbp)
let vcs_v = (v(xdut.xcore.csp) + v(xdut.xcore.csn))/2
let vif_v = (v(ifp) + v(ifn))/2
let idd_a = -i(vdd)
let vdd_v = v(vdd)
print gb_v lb_v vbp_v vcs_v vif_v idd_a vdd_v
.endc
.end
