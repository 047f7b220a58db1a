keitrimmixer d_cosim stimulus for the post tests
.param code=-13
.param prf=-40 frf1=2.405e9 flo=2.4e9 plo=2 rsrc=100
.param tset=160n twin=200n
.end
