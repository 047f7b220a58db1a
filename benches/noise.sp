keitrimmixer DSB noise figure estimates from .noise, switches held hard and held over the LO cycle
* Both figures are estimates: ngspice has no periodic noise analysis and its devices are silent in
* transient.
* nf_dsb_db holds the gates at LB +- 0.45 V through the phase element, whose own noise is counted with
* the switches' (rlo_share is its part of the RF-side noise). RF-side white noise reaches the IF with power gain RL^2
* under hard switching, and the source noise of its two sidebands with 2 (2/pi)^2 RL^2. Switch noise
* in the transitions is not included.
* nf_dsb_cycle_db holds the gates at LB +- A cos(theta) at points over a quarter LO cycle, with A read
* from a transient of the LO drive. Left out of it: the white noise of every device at 3 f_LO +- f_IF
* and above, which is taken at its 2.405 GHz density, the source's own noise at those sidebands, the
* switching speed (every point is a static operating point), R_lb and LO source noise (common to both
* pairs, so it cancels at the IF), mismatch, and the phase of the transfer (p is a magnitude).
* Both refer the output noise to the source at T0 = 290 K. The simulator's own source noise, at the die
* temperature, is first subtracted from the RF-side noise.
.param rsrc=100 iload=0.85m
.param plo=2 flo=2.4e9 phlo=0 npts=16
.csparam npts={npts}
.include $ROOT/blocks/ktm_gm.spice
.include $ROOT/blocks/ktm_quad.spice
.include $ROOT/blocks/ktm_load.spice

* RF SIDE, SWITCHES HELD AT LB +- 0.45 V THROUGH THE PHASE ELEMENT
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias
Vin rfsp 0 dc 0 ac 1
Rrfp rfsp rfp {rsrc/2}
Rrfn 0 rfn {rsrc/2}
Xgm rfp rfn gb vbp csp csn vdd 0 ktm_gm
Vglp glh lb 0.45
Vgln gnh lb -0.45
* the phase element of ktm_quad (XRLO1, XRLO2) at its size, so that its own noise reaches the gates
Xrlop glh glp 0 rppd w=8u l=8.205u
Xrlon gnh gln 0 rppd w=8u l=8.205u
Xsw glp gln csp csn ifp ifn 0 ktm_switches
* noiseless 1 ohm senses at the IF common mode read the differential drain-current noise
Vcmp cmp 0 {vif_cm}
Rsp ifp cmp 1 noisy=0
Rsn ifn cmp 1 noisy=0

* LOAD ALONE AT ITS BIAS CURRENT
Xload lp ln t5 t4 t3 t2 t1 t0 vdd 0 ktm_load
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Ilp lp 0 {iload}
Iln ln 0 {iload}
Cl lp ln 1p
.param vif_cm=0.78

* LO DRIVE AT THE GATES
* The mixer fixture's LO source drives a quad of its own, with its own Gm, bias and load, so that
* nothing of it is shared with the held quad but the ideal supply and trim sources.
.include $ROOT/benches/lo_source.inc
Iref_lo vdd iref_lo 50u
Xbias_lo iref_lo gb_lo lb_lo vbp_lo vdd 0 ktm_bias
Rrfp_lo rfp_lo 0 {rsrc/2}
Rrfn_lo rfn_lo 0 {rsrc/2}
Xgm_lo rfp_lo rfn_lo gb_lo vbp_lo csp_lo csn_lo vdd 0 ktm_gm
Xquad_lo lop lon lb_lo csp_lo csn_lo ifp_lo ifn_lo 0 ktm_quad
Xload_lo ifp_lo ifn_lo t5 t4 t3 t2 t1 t0 vdd 0 ktm_load
Cl_lo ifp_lo ifn_lo 1p

* die temperature, for kT
Btemp tk 0 v=temper
Rtk tk 0 1meg noisy=0

* KLU breaks .noise
.option sparse
.control
op
let kt = boltz*(v(tk) + 273.15)
let rl = (v(vdd) - v(lp))/@ilp[dc]
let rs = 2*@rrfp[resistance]
set kt = "$&kt"
set rl = "$&rl"
set rs = "$&rs"
let vsup = v(vdd)
set vsup = "$&vsup"

* RF-side current noise at the upper sideband, and the source's share of it
noise v(ifp, ifn) Vin dec 1 2.405g 2.405g 1
let sw_rf = 0
foreach dev xm3 xm4 xm5 xm6
  let sw_rf = sw_rf + onoise_n.xsw.{$dev}.nsg13_lv_nmos^2
end
let rlo_rf = onoise_n.xrlop.nr1^2 + onoise_n.xrlon.nr1^2
let gm_rf0 = onoise_spectrum^2 - 4*$kt*$rs*(onoise_spectrum/inoise_spectrum)^2 - sw_rf - rlo_rf
set gm_rf0 = "$&gm_rf0"
let rlo_share = rlo_rf/onoise_spectrum^2
print rlo_share
let sv_tot = onoise_spectrum^2
let hin = onoise_spectrum/inoise_spectrum
let sv_src = 4*$kt*$rs*hin^2
let sv_rf = sv_tot - sv_src
* the reference of the noise figure, the source at T0 = 290 K
let sv_src0 = 4*boltz*290*$rs*hin^2
set sv_src0 = "$&sv_src0"
set sv_rf = "$&sv_rf"
set hin0 = "$&hin"

* load noise at the IF
noise v(lp, ln) Vin dec 1 5meg 5meg
let sload = onoise_spectrum^2
set sload = "$&sload"
let nout_rf = $sv_rf*$rl^2
let nout_src = $sv_src0*2*(2/pi)^2*$rl^2
let nf_dsb_db = 10*log10((nout_rf + nout_src + sload)/nout_src)
let nf_rf_share = nout_rf/(nout_rf + nout_src + sload)
let rl_ohm = $rl
print rl_ohm nf_dsb_db nf_rf_share

* LO AMPLITUDE AT THE GATES
* The amplitude settles within 1 ns although C_lo and R_lb make 5 ns, because the sine starts at zero
* and its slow term is only a small offset. It is read over 6 LO periods from 2.5 ns.
save v(xquad_lo.glp) v(xquad_lo.gln)
tran 5p 5n 0 5p
linearize
let first = 500
let last = length(time) - 1
if time[first] < 2.4999e-9 | time[first] > 2.5001e-9 | time[last] < 4.9999e-9
  echo "error: linearized time grid is not 5 ps from 0 to 5 ns"
  quit 1
end
let vgate = v(xquad_lo.glp) - v(xquad_lo.gln)
let lo_amp_v = (vecmax(vgate[first,last]) - vecmin(vgate[first,last]))/4
print lo_amp_v
if lo_amp_v < 0.1 | lo_amp_v > $vsup
  echo "error: LO amplitude at the gates out of range"
  quit 1
end
set amp = "$&lo_amp_v"
save all

* SWITCHES HELD OVER A QUARTER CYCLE
* Midpoints theta = (k + 1/2) pi/(2 npts). p(theta) = -p(pi - theta) and p(-theta) = p(theta), so
* the quarter stands for the whole cycle and the mean over it is a trapezoid sum over the period.
* The deck runs ktm_switches from its schematic, so it reads the per-device noise of XM3 to XM6.
let cycle_points = const.npts
set count = "$&cycle_points"
set sum_p2 = 0
set sum_p1 = 0
set sum_gm = 0
set sum_sw_rf = 0
set sum_rlo = 0
set sum_pair_a = 0
set sum_pair_b = 0
set k = 0
repeat $count
  let theta = ($k + 0.5)*pi/(2*$count)
  let vhalf = $amp*cos(theta)
  let vneg = -vhalf
  alter vglp dc = $&vhalf
  alter vgln dc = $&vneg
  set angle = "$&theta"

* white noise at 2.405 GHz, the switches' own apart from the Gm side's
  noise v(ifp, ifn) Vin dec 1 2.405g 2.405g 1
  let hin = onoise_spectrum/inoise_spectrum
  let sw_rf = 0
  foreach dev xm3 xm4 xm5 xm6
    let sw_rf = sw_rf + onoise_n.xsw.{$dev}.nsg13_lv_nmos^2
  end
  let p = hin/$hin0
  let rlo_rf = onoise_n.xrlop.nr1^2 + onoise_n.xrlon.nr1^2
  let gm_rf = onoise_spectrum^2 - 4*$kt*$rs*hin^2 - sw_rf - rlo_rf
  let s_rlo = $sum_rlo + rlo_rf
  set sum_rlo = "$&s_rlo"
  let s_p2 = $sum_p2 + p^2
  let s_p1 = $sum_p1 + p*cos($angle)
  let s_gm = $sum_gm + gm_rf
  let s_sw_rf = $sum_sw_rf + sw_rf
  set sum_p2 = "$&s_p2"
  set sum_p1 = "$&s_p1"
  set sum_gm = "$&s_gm"
  set sum_sw_rf = "$&s_sw_rf"
  set gain = "$&p"

* switch flicker at the IF
  noise v(ifp, ifn) Vin dec 1 5meg 5meg 1
  let amp_a = 0
  let amp_b = 0
  let index = 0
  foreach dev xm3 xm4 xm5 xm6
    let dev_white = 0
    foreach term idid ididedge igig igs igd ibs ibd rgate rsource rdrain rbulk rjuns rjund rwell
      let dev_white = dev_white + onoise_n.xsw.{$dev}.nsg13_lv_nmos_{$term}^2
    end
    let dev_flicker = onoise_n.xsw.{$dev}.nsg13_lv_nmos^2 - dev_white
    if dev_flicker < -1e-6*dev_white
      echo "error: noise terms of $dev exceed its total"
      quit 1
    end
    if dev_flicker > 0
      let dev_amp = sqrt(dev_flicker)
    else
      let dev_amp = 0
    end
    if index < 2
      let amp_a = amp_a + dev_amp
    else
      let amp_b = amp_b + dev_amp
    end
    let index = index + 1
  end
  let s_a = $sum_pair_a + amp_a
  let s_b = $sum_pair_b + amp_b
  set sum_pair_a = "$&s_a"
  set sum_pair_b = "$&s_b"
  echo "held point $k: theta $angle, p $gain"
  let next = $k + 1
  set k = "$&next"
end

* CYCLE AVERAGE
* White noise at the IF is folded from every LO harmonic, so its held-point density is averaged. Flicker
* is slow against the LO, so each switch's amplitude is averaged before squaring. Its sign holds over
* the cycle, and over the whole cycle each switch passes through its partner's states.
let p2_mean = $sum_p2/$count
let p1 = $sum_p1/$count
let gm_cycle_ratio = $sum_gm/$count/$gm_rf0
let sw_white = $sum_sw_rf/$count + $sum_rlo/$count
let sw_flicker = (($sum_pair_a/$count)^2 + ($sum_pair_b/$count)^2)/2
let nout_gm = $sum_gm/$count*$rl^2
let nout_sw = (sw_white + sw_flicker)*$rl^2
let nout_src = $sv_src0*2*p1^2*$rl^2
let nout_total = nout_gm + nout_sw + nout_src + $sload
let nf_dsb_cycle_db = 10*log10(nout_total/nout_src)
let sw_share_cycle = nout_sw/nout_total
let sw_flicker_share = sw_flicker/(sw_white + sw_flicker)
let cycle_points = $count
print cycle_points p2_mean p1 gm_cycle_ratio sw_share_cycle sw_flicker_share nf_dsb_cycle_db
let valid = (p2_mean gt 0) & (p1 gt 0) & (nout_gm gt 0) & (nf_dsb_cycle_db gt 0)
if valid eq 0
  echo "error: cycle estimate is not a positive number"
  quit 1
end
.endc
.end
