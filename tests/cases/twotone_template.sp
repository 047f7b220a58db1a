keitrimmixer two-tone template for the trim tests
.include $ROOT/blocks/keitrimmixer.spice
* the trim code replaces code=0 below
.param code=0 prf=-30 frf1=2.42e9 frf2=2.425e9 flo=2.4e9 plo=2
+ tset=40n twin=200n rsrc=100
.param ph1=0 ph2=0 phlo=0 ck=1.3f ; RF to LO coupling
xdut rfp rfn lop lon ifp ifn iref t5 t4 t3 t2 t1 t0 vdd 0 keitrimmixer
.control
set wr_singlescale
set wr_vecnames
tran 10p 240n
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata out.txt vif
alterparam lopol=-1
reset
tran 10p 240n
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata out_lo_reversed.txt vif
.endc
.end
