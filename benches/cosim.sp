keitrimmixer d_cosim bench: the trim register loads a code into the load, then one tone at LO + 5 MHz
.include $ROOT/blocks/keitrimmixer.spice
.param code=-13
.param prf=-40 frf1=2.405e9 flo=2.4e9 plo=2 rsrc=100
.param ph1=0 phlo=0 ckx=0
.param tset=160n twin=200n

* C_k is left out here. The LO that it couples into the RF input mixes down to a differential DC of
* about 0.44 % of the load drop at tt, which the imbalance reading would take for the code's own.
.param ck=0
.include $ROOT/benches/mixer_fixture.inc

Vr1p rfsp 0 dc 0 sin(0 {vrf/2} {frf1} 0 0 {ph1})
Vr1n rfsn 0 dc 0 sin(0 {-vrf/2} {frf1} 0 0 {ph1})

* FRAME, SIX BITS AT 50 MHZ WITH 200 PS EDGES
* rst_n is released at 2 ns. sen falls at 5 ns, sclk rises at 15 to 115 ns and then stops, sdi
* moves on the falling edges, and sen closes at 125 ns. The code is sent MSB first in two's complement.
.param frame={code+64-64*floor((code+64)/64)}
.param s5={floor(frame/32)}
.param s4={floor(frame/16)-2*floor(frame/32)}
.param s3={floor(frame/8)-2*floor(frame/16)}
.param s2={floor(frame/4)-2*floor(frame/8)}
.param s1={floor(frame/2)-2*floor(frame/4)}
.param s0={frame-2*floor(frame/2)}
Vrst rsts 0 pwl(0 0 2n 0 2.2n {vdd})
Vsen sens 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 125n 0 125.2n {vdd})
Vsclk sclks 0 pulse(0 {vdd} 15n 200p 200p 9.8n 20n 6)
Vsdi sdis 0 pwl(0 0 5n 0 5.2n {vdd*s5} 25n {vdd*s5} 25.2n {vdd*s4} 45n {vdd*s4} 45.2n {vdd*s3}
+ 65n {vdd*s3} 65.2n {vdd*s2} 85n {vdd*s2} 85.2n {vdd*s1} 105n {vdd*s1} 105.2n {vdd*s0}
+ 125n {vdd*s0} 125.2n 0)
Rrst rsts rst_n 50
Rsen sens sen 50
Rsclk sclks sclk 50
Rsdi sdis sdi 50

* TRIM REGISTER IN ICARUS
* The input bridges switch at VDD/2 with no unknown band, because an edge through X reaches the
* register as a second rising edge. Every XSPICE delay is set here, since each defaults to 1 ns.
Ain [rst_n sclk sdi sen] [d_rst_n d_sclk d_sdi d_sen] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
Areg [d_rst_n d_sclk d_sdi d_sen] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ktm_trim_reg.vvp"] delay=100p
Aout [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [w5 w4 w3 w2 w1 w0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* TRIM WORD INTO T5..T0 THROUGH 1 KOHM, AS THE FIXTURE'S SOURCES
Rt5 w5 t5 1k
Rt4 w4 t4 1k
Rt3 w3 t3 1k
Rt2 w2 t2 1k
Rt1 w1 t1 1k
Rt0 w0 t0 1k

.save v(ifp) v(ifn) v(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
tran 10p 360n 0 10p
linearize
let vif = v(ifp) - v(ifn)
let vifp = v(ifp)
let vifn = v(ifn)
let supply = v(vdd)
let pin5 = v(t5)
let pin4 = v(t4)
let pin3 = v(t3)
let pin2 = v(t2)
let pin1 = v(t1)
let pin0 = v(t0)
set wr_singlescale
set wr_vecnames
wrdata out.txt vif vifp vifn supply pin5 pin4 pin3 pin2 pin1 pin0
.endc
.end
