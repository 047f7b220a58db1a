keitrimmixer gain stimulus for the post tests
.param code=0 prf=-40 frf1=2.405e9 flo=2.4e9 plo=2 tset=40n twin=200n rsrc=100
.end
