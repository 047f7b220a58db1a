keitrimmixer two-tone bench: IIP2, IIP3, RF-to-LO coupling, headroom
.include $ROOT/blocks/keitrimmixer.spice
.param code=0
.param prf=-30 frf1=2.42e9 frf2=2.425e9 flo=2.4e9 plo=2 rsrc=100
.param ph1=0 ph2=0 phlo=0 ck=1.3f
.param tset=60n twin=200n
.include $ROOT/benches/mixer_fixture.inc

* two blockers at LO + 20 MHz and LO + 25 MHz
Vr1p rfsp r2p dc 0 sin(0 {vrf/2} {frf1} 0 0 {ph1}) ac 0.5
Vr2p r2p 0 dc 0 sin(0 {vrf/2} {frf2} 0 0 {ph2})
Vr1n rfsn r2n dc 0 sin(0 {-vrf/2} {frf1} 0 0 {ph1}) ac -0.5
Vr2n r2n 0 dc 0 sin(0 {-vrf/2} {frf2} 0 0 {ph2})

.save v(ifp) v(ifn) v(xdut.gb) v(xdut.xcore.csp) v(xdut.xcore.csn) v(xdut.xcore.xgm.gp) v(xdut.xcore.xgm.gn)
+ v(xdut.xcore.xquad.glp) v(xdut.xcore.xquad.gln) v(rfp) v(rfn) v(lop) v(lon)
+ @n.xdut.xcore.xgm.xpair.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xgm.xpair.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xquad.xsw.xm3.nsg13_lv_nmos[vdss]
.control
* OPERATING POINT
op
let bias_gb_v = v(xdut.gb)
print bias_gb_v
let vcs_dc_v = v(xdut.xcore.csp)
let vif_cm_v = (v(ifp) + v(ifn))/2
print vcs_dc_v vif_cm_v
let vgs0p = v(xdut.xcore.xgm.gp)
let vgs0n = v(xdut.xcore.xgm.gn)
let vdsat1 = @n.xdut.xcore.xgm.xpair.xm1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xdut.xcore.xgm.xpair.xm2.nsg13_lv_nmos[vdss]
* with the LO off both switches sit at the crossing bias
let vdsatsw = @n.xdut.xcore.xquad.xsw.xm3.nsg13_lv_nmos[vdss]

* RF TO LO COUPLING
ac lin 1 2.4g 2.4g
let rf_lo_coupling_db = db(mag((v(lop) - v(lon))/(v(rfp) - v(rfn))))
print rf_lo_coupling_db

* TWO-TONE TRANSIENT
* A 5 ps step holds the even-order numerical floor near -130 dB, where 10 ps left it near -117 dB.
* GB and LB settle after start-up within 60 ns, so the window starts there.
tran 10p 260n 0 5p
linearize
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif

* HEADROOM OVER THE WINDOW
let npts = length(time)
let first = 6000
let last = npts - 1
if time[first] < 59.99e-9 | time[first] > 60.01e-9 | time[last] < 259.99e-9
  echo "error: linearized time grid is not 10 ps from 0 to 260 ns"
  quit 1
end
* the gate-source rise over the bias point is added to V_DSAT one for one, which overstates it
let up1 = v(xdut.xcore.xgm.gp) - op1.vgs0p
let up2 = v(xdut.xcore.xgm.gn) - op1.vgs0n
let m1 = v(xdut.xcore.csp) - op1.vdsat1 - (up1 + abs(up1))/2
let m2 = v(xdut.xcore.csn) - op1.vdsat2 - (up2 + abs(up2))/2
let headroom_m1_v = vecmin(m1[first,last])
let headroom_m2_v = vecmin(m2[first,last])
print headroom_m1_v headroom_m2_v

* switch V_DS interpolated at each zero crossing of the gate LO
let glo = v(xdut.xcore.xquad.glp) - v(xdut.xcore.xquad.gln)
let ga = glo[first,last-1]
let gb = glo[first+1,last]
let xing = (ga*gb) le 0
let frac = ga/(ga - gb + (1 - xing))
let big = 10*(1 - xing)
let d3 = v(ifp) - v(xdut.xcore.csp)
let d4 = v(ifn) - v(xdut.xcore.csp)
let d5 = v(ifp) - v(xdut.xcore.csn)
let d6 = v(ifn) - v(xdut.xcore.csn)
let x3 = d3[first,last-1] + frac*(d3[first+1,last] - d3[first,last-1]) + big
let x4 = d4[first,last-1] + frac*(d4[first+1,last] - d4[first,last-1]) + big
let x5 = d5[first,last-1] + frac*(d5[first+1,last] - d5[first,last-1]) + big
let x6 = d6[first,last-1] + frac*(d6[first+1,last] - d6[first,last-1]) + big
let crossings = mean(xing)*length(xing)
let m34 = (vecmin(x3) + vecmin(x4) - abs(vecmin(x3) - vecmin(x4)))/2
let m56 = (vecmin(x5) + vecmin(x6) - abs(vecmin(x5) - vecmin(x6)))/2
let sw_vds_min_v = (m34 + m56 - abs(m34 - m56))/2
let headroom_sw_v = sw_vds_min_v - op1.vdsatsw
print crossings sw_vds_min_v headroom_sw_v

* SAME TRANSIENT WITH THE LO REVERSED
* Numerical error of the mirrored run is mirrored too, so it is odd in the LO while every IM2
* mechanism is even. The measurement takes the half sum and half difference of the two records.
alterparam lopol=-1
reset
tran 10p 260n 0 5p
linearize
let vif = v(ifp) - v(ifn)
wrdata out_lo_reversed.txt vif
.endc
.end
