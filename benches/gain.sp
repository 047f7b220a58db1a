keitrimmixer conversion gain bench: one tone at LO + 5 MHz
.include $ROOT/blocks/keitrimmixer.spice
.param code=0
.param prf=-40 frf1=2.405e9 flo=2.4e9 plo=2 rsrc=100
.param ph1=0 phlo=0 ck=1.3f ckx=0
.param tset=40n twin=200n
.include $ROOT/benches/mixer_fixture.inc
.include $ROOT/benches/trim_word.inc

Vr1p rfsp 0 dc 0 sin(0 {vrf/2} {frf1} 0 0 {ph1})
Vr1n rfsn 0 dc 0 sin(0 {-vrf/2} {frf1} 0 0 {ph1})

.save v(ifp) v(ifn) v(xdut.gb)
.control
op
let bias_gb_v = v(xdut.gb)
print bias_gb_v
tran 10p 240n 0 10p
linearize
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif
.endc
.end
