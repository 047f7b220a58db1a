keitrimmixer quad alone on the trim load, fed with the pair's currents at the CS nodes
.include $ROOT/blocks/ktm_quad.spice
.include $ROOT/blocks/ktm_load.spice
.include $ROOT/blocks/ktm_bias.spice
.param code=0
.param rdiff=0 ; R(IFP) - R(IFN) at the code from the load fit, which the resistor load also takes
* IF LOAD: 0 is ktm_load at the code, 1 two resistors of rl +- rdiff/2, 2 the IF held through rhold per
* side to sources vhold +- vofs/2
.param ifload=0 rl=509.7 rhold=51 vhold=0.6717 vofs=0
.param rsrc=100 flo=2.4e9 plo=2 phlo=0
.param idc=1.15m vcs=0.40 gcs=1.6m ccs=178f
.param it=0.5594m pht=-14.4 ftone1=2.42e9 ftone2=2.425e9
.param icm=0 fcm=5e6
.param ilo=0 phl=0
* A 6 ps step with the LO reversal reads the tone lever within 2 % of a 2.5 ps step at reltol 1e-5,
* and 10 ps reads it 7 % off. The window opens at 100 ns, where the IF's settling tail reads 1.3 nV
* per code at most, against levers of 140 nV per code and more (doc/notes/quad_alone.md).
.param tset=100n twin=200n tstep=10p tmax=6p
.csparam tstep={tstep} tstop={tset+twin} tmax={tmax}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref gb lb vbp vdd 0 ktm_bias

.include $ROOT/benches/lo_source.inc
.include $ROOT/benches/trim_word.inc

* CS NODES: THE PAIR AS CURRENT SINKS WITH ITS OUTPUT ADMITTANCE
* Each side sinks the DC tail, half the differential tones and half the LO-frequency current, and the
* full common-mode current. The common-mode source is a cosine (phase 90), so its phasor is real.
Ip csp 0 dc {idc} sin({idc} {lopol*ilo/2} {flo} 0 0 {phl})
Ip1 csp 0 dc 0 sin(0 {it/2} {ftone1} 0 0 {pht})
Ip2 csp 0 dc 0 sin(0 {it/2} {ftone2} 0 0 {pht})
Ipc csp 0 dc 0 sin(0 {icm} {fcm} 0 0 90)
In csn 0 dc {idc} sin({idc} {-lopol*ilo/2} {flo} 0 0 {phl})
In1 csn 0 dc 0 sin(0 {-it/2} {ftone1} 0 0 {pht})
In2 csn 0 dc 0 sin(0 {-it/2} {ftone2} 0 0 {pht})
Inc csn 0 dc 0 sin(0 {icm} {fcm} 0 0 90)
Ccsp csp 0 {ccs}
Ccsn csn 0 {ccs}
Vcsr csr 0 {vcs}
Rcsp csp csr {1/gcs}
Rcsn csn csr {1/gcs}

* QUAD, IF LOAD AND THE FIXTURE'S 1 PF
Xquad lop lon lb csp csn ifp ifn 0 ktm_quad
.if (ifload == 0)
Xload ifp ifn t5 t4 t3 t2 t1 t0 vdd 0 ktm_load
.elseif (ifload == 1)
Rlp vdd ifp {rl+rdiff/2}
Rln vdd ifn {rl-rdiff/2}
.else
Vhp ifhp 0 {vhold+vofs/2}
Vhn ifhn 0 {vhold-vofs/2}
Rhp ifhp ifp {rhold}
Rhn ifhn ifn {rhold}
.endif
Cl ifp ifn 1p

.save v(ifp) v(ifn) v(csp) v(csn)
.control
tran $&tstep $&tstop 0 $&tmax
linearize
let vif = v(ifp) - v(ifn)
let vifc = (v(ifp) + v(ifn))/2
let vcsp = v(csp)
let vcsn = v(csn)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif vifc vcsp vcsn

* SAME TRANSIENT WITH THE LO REVERSED
* The LO-frequency current follows the LO, as the leak through C_k does in the mixer. Numerical error
* of the mirrored run is mirrored too, so it is odd in the LO, while the levers and the leak term are
* even. The post takes the half sum of the two records.
alterparam lopol=-1
reset
tran $&tstep $&tstop 0 $&tmax
linearize
let vif = v(ifp) - v(ifn)
let vifc = (v(ifp) + v(ifn))/2
let vcsp = v(csp)
let vcsn = v(csn)
wrdata out_lo_reversed.txt vif vifc vcsp vcsn
.endc
.end
