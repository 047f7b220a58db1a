keitrimmixer transconductor alone: LO leakage through C_k mixed with two tones, CS nodes held
.include $ROOT/blocks/ktm_gm.spice
.include $ROOT/blocks/ktm_quad.spice
.include $ROOT/blocks/ktm_bias.spice
.param prf=-30 frf1=2.42e9 frf2=2.425e9 flo=2.4e9 plo=2 rsrc=100
.param ph1=0 ph2=0 phlo=0 ck=1.3f ckx=0 vcs=0.25 vif=0.78
.param tset=60n twin=200n
.param vrf={sqrt(8*rsrc*1e-3*pwr(10, prf/10))}
.param vlo={sqrt(8*rsrc*1e-3*pwr(10, plo/10))}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias

* RF SOURCE, TWO BLOCKERS
Vr1p rfsp r2p dc 0 sin(0 {vrf/2} {frf1} 0 0 {ph1})
Vr2p r2p 0 dc 0 sin(0 {vrf/2} {frf2} 0 0 {ph2})
Vr1n rfsn r2n dc 0 sin(0 {-vrf/2} {frf1} 0 0 {ph1})
Vr2n r2n 0 dc 0 sin(0 {-vrf/2} {frf2} 0 0 {ph2})
Rrfp rfsp rfp {rsrc/2}
Rrfn rfsn rfn {rsrc/2}

* LO SOURCE AND COUPLING
Vlop los 0 dc 0 sin(0 {vlo/2} {flo} 0 0 {phlo})
Vlon lns 0 dc 0 sin(0 {-vlo/2} {flo} 0 0 {phlo})
Rlop los lop {rsrc/2}
Rlon lns lon {rsrc/2}
Ckp rfp lop {ck*(1-ckx)}
Ckn rfn lon {ck*(1-ckx)}
Ckpx rfp lon {ck*ckx}
Cknx rfn lop {ck*ckx}

* TRANSCONDUCTOR WITH ITS DRAINS HELD AT V_CS
Xgm rfp rfn gb vbp csp csn vdd 0 ktm_gm
Vcsp csp 0 {vcs}
Vcsn csn 0 {vcs}

* QUAD AS THE LO PORT'S LOAD, ON NODES OF ITS OWN
Xquad lop lon lb qcsp qcsn qifp qifn 0 ktm_quad
Vqcsp qcsp 0 {vcs}
Vqcsn qcsn 0 {vcs}
Vqifp qifp 0 {vif}
Vqifn qifn 0 {vif}

.save i(vcsp) i(vcsn) v(rfp) v(rfn) v(xgm.gp) v(xgm.gn)
.control
tran 5p 260n 0 5p
linearize
let idiff = i(vcsp) - i(vcsn)
let vgate = v(xgm.gp) - v(xgm.gn)
set wr_singlescale
set wr_vecnames
wrdata out.txt idiff vgate
.endc
.end
