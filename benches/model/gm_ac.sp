keitrimmixer model fit: transconductor through the source, CS held
.include $ROOT/blocks/ktm_gm.spice
.param rsrc=100 vcs=0.25

Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias

* SOURCE ON THE P SIDE, N SIDE TERMINATED
Vs rfsp 0 dc 0 ac 1
Rrfp rfsp rfp {rsrc/2}
Rrfn 0 rfn {rsrc/2}
Xgm rfp rfn gb vbp csp csn vdd 0 ktm_gm

* CS HELD AT THE MIXER'S V_CS
Vcsp csp 0 {vcs} ac 0
Vcsn csn 0 {vcs}

.control
op
let isw_p_a = -i(vcsp)
let isw_n_a = -i(vcsn)
let gb_v = v(gb)
print isw_p_a isw_n_a gb_v

* gate network and transconductance at RF
ac lin 1 2.405g 2.405g
let w = 2*pi*2.405e9
let iport = (v(rfsp) - v(rfp))/@rrfp[resistance]
let c_rf_f = real(iport/(j(w)*(v(rfp) - v(xgm.gp))))
let yg = iport/v(xgm.gp)
let c_in_f = imag(yg)/w
let g_in_s = real(yg)
let gtr = i(vcsp)/v(xgm.gp)
let gt_mag_s = mag(gtr)
let gt_ph_deg = ph(gtr)*180/pi
print c_rf_f c_in_f g_in_s gt_mag_s gt_ph_deg
let yg_re = real(yg)
let yg_im = imag(yg)
let gtr_re = real(gtr)
let gtr_im = imag(gtr)

* gate bias resistor from the low-frequency admittance
ac lin 1 5meg 5meg
let iport = (v(rfsp) - v(rfp))/@rrfp[resistance]
let yg = iport/v(xgm.gp)
let r_g_ohm = 1/real(yg)
print r_g_ohm

* output admittance at CS with the source quiet
alter @vs[acmag] = 0
alter @vcsp[acmag] = 1
ac lin 1 2.405g 2.405g
let w = 2*pi*2.405e9
let ycs = -i(vcsp)
let c_out_f = imag(ycs)/w
* CS reaches the gate through C_gd, and the pair's gm turns that into more CS current. The model
* makes that current itself, so the drain's own capacitance leaves it out.
let ydrain = ycs + (ac1.gtr_re + j(ac1.gtr_im))*v(xgm.gp)/v(csp)
let c_drain_f = imag(ydrain)/w
* gate-drain capacitance from the gate's response to CS, with the source side's admittance beside it
let yg = ac1.yg_re + j(ac1.yg_im)
let ysrc = 1/(@rrfp[resistance] + 1/(j(w)*ac1.c_rf_f))
let c_gd_f = real(v(xgm.gp)*(yg + ysrc)/(j(w)*v(csp)))
print c_out_f c_drain_f c_gd_f
ac lin 1 5meg 5meg
let ycs = -i(vcsp)
let g_out_s = real(ycs)
print g_out_s
.endc
.end
