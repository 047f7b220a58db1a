keitrimmixer two-tone stimulus for the post tests
.include /nonexistent/blocks/keitrimmixer.spice
.param code=0 prf=-30 frf1=2.42g frf2=2.425e9
+ flo=2400meg plo=2 ; LO drive
.param tset=40n twin=0.2u rsrc=100
.param ph1=10 ph2=40 phlo=-5

.subckt dummy a b
.param prf=-99
r1 a b 1k
.ends

.control
let code = 3
.endc
.end
