# Trim register

ktm_trim_reg (rtl/ktm_trim_reg.sv) holds the signed trim code c of the load and drives T5..T0 with
the offset-binary word W = c + 32, which is the code with its sign bit inverted. A 3-wire serial port
loads it. Reset gives code 0, so the word is 100000 and the load sits half a step from balance.

## Ports

| port | direction | description |
|---|---|---|
| rst_n | in | asynchronous reset, active low, gives code 0 |
| sclk | in | serial clock, up to 50 MHz, sdi is sampled on its rising edge |
| sdi | in | serial data, MSB first |
| sen | in | frame enable, active low, its rising edge loads the code |
| t[5:0] | out | trim word W to T5..T0 |

## Frame

A frame is the time that sen is low. The host shifts the code in two's complement on six rising
edges of sclk, c[5] first, and then raises sen. Code -13 is sent as 110011 and gives W = 19. The
code is loaded on the rising edge of sen only when exactly six bits came in. A frame of any other
length, an empty one included, leaves the old code.

The host must keep to the following, which is what the constraints below assume:

- sen falls at least half an sclk period before the first rising edge of sclk
- sdi and sen change only on falling edges of sclk, or with sclk stopped low
- sen rises at least half a period after the last rising edge, and sclk may stop there
- sclk may run while sen is high, and those edges are ignored
- rst_n is released with sen high and sclk stopped, at least one period before the next frame

## Design

sen reaches clock pins only. Two flip-flops follow it: opened is clocked by its falling edge and
closed by its rising edge, and they differ while a frame is open. Their XOR is the shift enable on
the sclk side. We first used sen itself as that enable, and the flow's clock tree builder then took
the enable gates for clock sinks and put about 70 delay buffers on sen to balance them.

The bit counter saturates at 7 and is never cleared by sen. The first bit of a frame is told by
open_mark, toggled on that bit, being equal to close_mark, which copies open_mark on every rising
edge of sen. The update register and the counter therefore share no clear edge, so there is no hold
race between a counter cleared by sen and the register clocked by it. On the rising edge of sen the
update register reads the count, the marks and the shift register, which last moved half a period
earlier, and sclk may already have stopped.

A reset during a frame clears opened and closed, so the rest of that frame is ignored and the code
stays 0.

## Constraints

flow/constraint.sdc times both sides of the port against sclk at 20 ns.

- sen is a clock of its own with a 40 ns period and edges at 10 and 30 ns, so every path between sen
  and sclk gets half an sclk period, which is the host's rule above.
- sdi changes 8 to 12 ns after a rising edge of sclk, from the host's falling edge.
- rst_n is a false path, since its release is asynchronous and happens with the port idle.
- t carries an output delay of 0 against sen, as a static level into the load's bit inverters.
- set_timing_derate -early 0.95 -late 1.05 holds at both corners.

## What was run

`make logic` runs `python3 -m ktm.logic` in build/logic (or $SIGNOFF_DIR). It maps the RTL to the
kit's sg13g2 cells with yosys (typical Liberty) and runs two testbenches in Icarus on the RTL and on
that gate netlist, with the kit's cell models.

- benches/logic/trim_reg_tb.sv drives frames at 50 MHz around ktm_load_model, a real-valued model
  that turns t into (R(IFP) - R(IFN))/RL = -(trim_lin x + trim_cub x^3) with x = c + 1/2. The runner
  reads rl, trim_lin and trim_cub from the parameter lines of model/keitrimmixer.va. The testbench
  checks the word and the imbalance of all 64 codes loaded rising and then falling, with each step
  against the model's own step and its sign, then frames of 5, 7, 0 and 14 bits, sclk running with
  sen high, a reset in the middle of a frame and a reset with sen high.
- benches/logic/trim_reg_reset_tb.sv counts X and Z bits on t with reset applied and after its
  release, before any frame.

| run | figure | RTL | gates |
|---|---|---|---|
| `python3 -m ktm.logic` | failed checks (of 412 each) | 0 | 0 |
| `python3 -m ktm.logic` | unknown output bits (of 12 each) | 0 | 0 |
| the same on a copy with tests/faults/lsb_first_shift.patch | failed checks | 366 | 366 |

The runner prints failures and reset_unknown_outputs as the sums over both views. A signoff run with
`--only faults` on a configuration that held only the logic bench and this fault reported it caught
by spec:logic_bench with 732 failures.

`make flow` runs `python3 -m ktm.flow` in build/flow (or $SIGNOFF_DIR). It calls the stock
OpenROAD-flow-scripts in $FLOW_HOME with flow/config.mk on ihp-sg13g2, CORNERS = slow fast, the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit, and NUM_CORES from the
environment (default 2). It then reads 6_final.odb and 6_final.spef into openroad once a corner,
with that corner's Liberty alone, sources the constraints and requires check_setup to report
nothing. The flow's own `make lvs` is not called.

| run | route violations | slack slow | slack fast |
|---|---|---|---|
| `python3 -m ktm.flow`, NUM_CORES=2 | 0 | 0.5141 ns (hold, setup 7.3699 ns) | 0.1096 ns (hold, setup 7.7376 ns) |

The routed block has 91 cells with 19 flip-flops in 1838 um^2 at 43 % utilisation. The fast hold
slack was 0.1321 ns in the same database without the derate. A signoff run with `--only spec` on a
configuration with the logic and flow benches gave the same five figures and passed logic_bench,
logic_reset, flow_route, flow_slack_slow and flow_slack_fast.

## Register in the mixer

benches/cosim.sp runs the register in Icarus inside ngspice through d_cosim, on the image that `make
cosim-vvp` writes to build/cosim/ktm_trim_reg.vvp. benches/logic/ktm_trim_reg_cosim.sv packs the
ports into one input and one output vector. PWL sources at VDD with 200 ps edges drive rst_n, sclk,
sdi and sen through 50 ohm and adc_bridge. The bridges switch at VDD/2 with no band between in_low
and in_high, because an edge that passes through X reaches the register as a second rising edge and
shifts each bit twice. Every XSPICE delay is set in the deck (100 ps in the bridges and d_cosim, 200 ps
edges out of dac_bridge). The word drives T5..T0 of the whole mixer through the same 1 kohm as the
fixture's trim sources. Those sources now sit in benches/trim_word.inc, split out of
benches/mixer_fixture.inc and included by gain.sp, twotone.sp and power.sp. After the split,
`signoff sim signoff/keitrimmixer.toml twotone --corner tt --samples 0` wrote records equal byte for
byte to those of a copy of the previous commit, and gain printed 10.3987 dB at tt as before.

The frame loads code -13 by 125 ns, and the gain bench's tone (-40 dBm at LO + 5 MHz) is read over
200 ns from 160 ns. post.py's cosim mode prints the gain from the 5 MHz phasor, the code read back
from T5..T0 (each must stay within 10 % of a rail over the window) and the imbalance. The imbalance
is read from the mean of each side over the window, as (V(IFN) - V(IFP))/(VDD - V_IF), since with no
mismatch both sides carry the same DC current. C_k is left out of this bench, because the LO that it
couples into the RF input mixes down to a differential DC of 0.44 % of the drop at tt, which this
reading would take for the code's own.

The runs below were made with `signoff sim signoff/keitrimmixer.toml cosim --corner CORNER
--samples 0`, which is what `make cosim` runs, at the three corners side by side. They are on the
reduced extraction of the drawn core with ktm_bias from its schematic and no mismatch.

| corner | gain_db | imbalance_pct | code_read | CPU | wall |
|---|---|---|---|---|---|
| tt | 10.4306 | 0.2783 | -13 | 92 s | 93 s |
| slow | 10.7374 | 0.2557 | -13 | 99 s | 100 s |
| fast | 9.6749 | 0.3020 | -13 | 89 s | 90 s |

The load model gives 0.4541 % at code -13. Runs at tt with codes 0 and +12 read -0.0055 % and
-0.2674 %, so the mixer under LO drive shows 0.0218 % a code, 0.60 times the 0.0362 % of ktm_load
alone. These two were made with `--at code=0,12`, and their figures were taken by running the post
on copies of the run folders, because --at leaves three .param lines for code in run.sp, which the
post refuses. With C_k at the fixture's 1.3 fF the same codes read 0.7161, 0.4323 and 0.1703 %, and
the schematic (`--schematic`) read 0.7054 % at code -13, so that offset does not come from the
layout. The gain bench reads 10.3987 dB at tt with its window from 40 ns, and this bench reads
10.4306 dB from 160 ns (10.4290 dB with C_k). The 0.03 dB has not been split further.

signoff run skips every [[bench]] that no row names (it notes "not run, as no row uses them"), and
no locked row names a cosim figure, so CI does not run this bench. It stands in signoff/pending.
