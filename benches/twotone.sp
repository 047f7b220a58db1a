keitrimmixer two-tone bench: IIP2, IIP3, RF-to-LO coupling, headroom
.include $ROOT/blocks/keitrimmixer.spice
.param code=0
.param prf=-30 frf1=2.42e9 frf2=2.425e9 flo=2.4e9 plo=2 rsrc=100
.param ph1=0 ph2=0 phlo=0 ck=1.3f ckx=0
.param tset=220n twin=200n
.include $ROOT/benches/mixer_fixture.inc
.include $ROOT/benches/trim_word.inc

* two blockers at LO + 20 MHz and LO + 25 MHz
Vr1p rfsp r2p dc 0 sin(0 {vrf/2} {frf1} 0 0 {ph1}) ac 0.5
Vr2p r2p 0 dc 0 sin(0 {vrf/2} {frf2} 0 0 {ph2})
Vr1n rfsn r2n dc 0 sin(0 {-vrf/2} {frf1} 0 0 {ph1}) ac -0.5
Vr2n r2n 0 dc 0 sin(0 {-vrf/2} {frf2} 0 0 {ph2})

* HEADROOM REPLICA
* Schematic copies of the transconductor and the quad give the gate nets and V_DSAT of M1, M2 and M3.
* They are driven through unity VCVS from nets that keep their names in the extracted core, so they
* load nothing of the mixer. ngspice keeps the first definition of a subcircuit, which is the
* netlist's own wherever it still holds ktm_gm and ktm_quad.
.include $ROOT/blocks/ktm_gm.spice
.include $ROOT/blocks/ktm_quad.spice
Erep_rfp rep_rfp 0 rfp 0 1
Erep_rfn rep_rfn 0 rfn 0 1
Erep_lop rep_lop 0 lop 0 1
Erep_lon rep_lon 0 lon 0 1
Erep_ifp rep_ifp 0 ifp 0 1
Erep_ifn rep_ifn 0 ifn 0 1
Erep_gb rep_gb 0 xdut.gb 0 1
Erep_lb rep_lb 0 xdut.lb 0 1
Erep_vbp rep_vbp 0 xdut.vbp 0 1
Erep_csp rep_csp 0 xdut.xcore.csp 0 1
Erep_csn rep_csn 0 xdut.xcore.csn 0 1
Erep_vdd rep_vdd 0 vdd 0 1
Xgm_replica rep_rfp rep_rfn rep_gb rep_vbp rep_csp rep_csn rep_vdd 0 ktm_gm
Xquad_replica rep_lop rep_lon rep_lb rep_csp rep_csn rep_ifp rep_ifn 0 ktm_quad

.save v(ifp) v(ifn) v(xdut.gb) v(xdut.xcore.csp) v(xdut.xcore.csn) v(xgm_replica.gp) v(xgm_replica.gn)
+ v(xquad_replica.glp) v(xquad_replica.gln) v(rfp) v(rfn) v(lop) v(lon)
+ @n.xgm_replica.xpair.xm1.nsg13_lv_nmos[vdss] @n.xgm_replica.xpair.xm2.nsg13_lv_nmos[vdss]
+ @n.xquad_replica.xsw.xm3.nsg13_lv_nmos[vdss]
.control
* OPERATING POINT
op
let bias_gb_v = v(xdut.gb)
print bias_gb_v
let vcs_dc_v = v(xdut.xcore.csp)
let vif_cm_v = (v(ifp) + v(ifn))/2
print vcs_dc_v vif_cm_v
let vgs0p = v(xgm_replica.gp)
let vgs0n = v(xgm_replica.gn)
let vdsat1 = @n.xgm_replica.xpair.xm1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xgm_replica.xpair.xm2.nsg13_lv_nmos[vdss]
* with the LO off both switches sit at the crossing bias
let vdsatsw = @n.xquad_replica.xsw.xm3.nsg13_lv_nmos[vdss]

* RF TO LO COUPLING
ac lin 1 2.4g 2.4g
let rf_lo_coupling_db = db(mag((v(lop) - v(lon))/(v(rfp) - v(rfn))))
print rf_lo_coupling_db

* TWO-TONE TRANSIENT
* A 6 ps step with reltol 1e-4 holds the floor near +135 dBm, and 7 ps drops it to +84 dBm (numerical_floor.md).
* The IF DC still falls by a few uV after GB and LB have settled, and that tail reads as 5 MHz IM2 in
* a window that opens at 60 ns (up to 1.9 uV at slow with the tones off). The window opens at 220 ns,
* where it reads under 0.02 uV (doc/notes/settling_window.md).
tran 10p 420n 0 6p
linearize
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif

* HEADROOM OVER THE WINDOW
let npts = length(time)
let first = 22000
let last = npts - 1
if time[first] < 219.99e-9 | time[first] > 220.01e-9 | time[last] < 419.99e-9
  echo "error: linearized time grid is not 10 ps from 0 to 420 ns"
  quit 1
end
* the gate-source rise over the bias point is added to V_DSAT one for one, which overstates it
let up1 = v(xgm_replica.gp) - op1.vgs0p
let up2 = v(xgm_replica.gn) - op1.vgs0n
let m1 = v(xdut.xcore.csp) - op1.vdsat1 - (up1 + abs(up1))/2
let m2 = v(xdut.xcore.csn) - op1.vdsat2 - (up2 + abs(up2))/2
let headroom_m1_v = vecmin(m1[first,last])
let headroom_m2_v = vecmin(m2[first,last])
print headroom_m1_v headroom_m2_v

* switch V_DS interpolated at each zero crossing of the gate LO
let glo = v(xquad_replica.glp) - v(xquad_replica.gln)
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

* SWITCH-GATE LO
* Fundamental of the replica's gate LO over the window, 480 LO periods, per side, and its lag
* behind the LO port, which the phase element in ktm_quad sets.
let tw = time[first,last-1]
let gw = glo[first,last-1]
let pw = v(lop)[first,last-1] - v(lon)[first,last-1]
let gate_re = mean(gw*cos(2*pi*2.4e9*tw))
let gate_im = mean(gw*sin(2*pi*2.4e9*tw))
let port_re = mean(pw*cos(2*pi*2.4e9*tw))
let port_im = mean(pw*sin(2*pi*2.4e9*tw))
let gate_lo_v = sqrt(gate_re^2 + gate_im^2)
let gate_lag_deg = 180/pi*ph((port_re - j(port_im))*(gate_re + j(gate_im)))
print gate_lo_v gate_lag_deg

* SAME TRANSIENT WITH THE LO REVERSED
* Numerical error of the mirrored run is mirrored too, so it is odd in the LO while every IM2
* mechanism is even. The measurement takes the half sum and half difference of the two records.
alterparam lopol=-1
reset
tran 10p 420n 0 6p
linearize
let vif = v(ifp) - v(ifn)
wrdata out_lo_reversed.txt vif
.endc
.end
