keitrimmixer supply power bench: LO applied, no RF
.include $ROOT/blocks/keitrimmixer.spice
.param code=0
.param prf=-200 flo=2.4e9 plo=2 rsrc=100 phlo=0 ck=1.3f ckx=0
.include $ROOT/benches/mixer_fixture.inc
.include $ROOT/benches/trim_word.inc

Vr1p rfsp 0 0
Vr1n rfsn 0 0

.save i(vdd) v(vdd)
.control
* average over 48 LO periods after 20 ns of settling; IREF is drawn from the same supply
tran 10p 40n 0 10p
let psup = -i(vdd)*v(vdd)
meas tran pavg avg psup from=20n to=40n
let pdc_mw = pavg*1e3
print pdc_mw
.endc
.end
