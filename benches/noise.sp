keitrimmixer DSB noise figure estimate from .noise, switches frozen
* An estimate: ngspice has no periodic noise analysis and its devices are silent in transient.
* RF-side white noise reaches the IF with power gain RL^2 under hard switching, and the source
* noise of its two sidebands with 2 (2/pi)^2 RL^2. Switch noise in the transitions is not included.
.param rsrc=100 iload=0.85m
.include $ROOT/blocks/ktm_gm.spice
.include $ROOT/blocks/ktm_quad.spice
.include $ROOT/blocks/ktm_load.spice

* RF SIDE, SWITCHES HELD AT LB +- 0.45 V
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias
Vin rfsp 0 dc 0 ac 1
Rrfp rfsp rfp {rsrc/2}
Rrfn 0 rfn {rsrc/2}
Xgm rfp rfn gb vbp csp csn vdd 0 ktm_gm
Vglp glp lb 0.45
Vgln gln lb -0.45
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

* die temperature, for kT
Btemp tk 0 v=temper
Rtk tk 0 1meg noisy=0

.control
op
let kt = boltz*(v(tk) + 273.15)
let rl = (v(vdd) - v(lp))/@ilp[dc]
let rs = 2*@rrfp[resistance]
set kt = "$&kt"
set rl = "$&rl"
set rs = "$&rs"

* RF-side current noise at the upper sideband, and the source's share of it
noise v(ifp, ifn) Vin dec 1 2.405g 2.405g
let sv_tot = onoise_spectrum^2
let hin = onoise_spectrum/inoise_spectrum
let sv_src = 4*$kt*$rs*hin^2
let sv_rf = sv_tot - sv_src
set sv_src = "$&sv_src"
set sv_rf = "$&sv_rf"

* load noise at the IF
noise v(lp, ln) Vin dec 1 5meg 5meg
let sload = onoise_spectrum^2
let nout_rf = $sv_rf*$rl^2
let nout_src = $sv_src*2*(2/pi)^2*$rl^2
let nf_dsb_db = 10*log10((nout_rf + nout_src + sload)/nout_src)
let nf_rf_share = nout_rf/(nout_rf + nout_src + sload)
let rl_ohm = $rl
print rl_ohm nf_dsb_db nf_rf_share
.endc
.end
