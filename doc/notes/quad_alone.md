# Quad alone

benches/quad_alone.sp holds ktm_quad on ktm_load, with LB from ktm_bias (50 uA reference) and the
fixture's LO source (2 dBm, 100 ohm) and 1 pF across the IF. The transconductor is replaced by current
sinks at CSP and CSN, each with the pair's CS capacitance and its output conductance to a held V_CS.
ktm.quadalone runs it on the transistor quad and on the Verilog-A quad (ktm_quad_va) of the same fit,
side by side, and prints four figures that the model quad must reach.

To run the model quad, ktm.quadalone writes quad_model.spice, which defines ktm_quad as ktm_quad_va
with the fitted parameters (the ktm_quad subcircuit and its card, taken from ktm.model's Model.netlist),
and includes it ahead of the deck, which loads the model with pre_osdi. ngspice keeps that first
definition and ignores blocks/ktm_quad.spice. The load and the bias are transistors in both runs. On a
flat (extracted) core, the transistor runs take ktm.model's drawn_blocks.spice ahead of the blocks, so
the transistor quad carries no wire estimates, as in the fit.

## Bias

Every call first runs ktm.model's fit at the corner (1 to 2 minutes of CPU), which finds V_CS with the
LO on. The bench takes the fit's own transistor quad transient (run quad_tran) for the DC tail of
each side, V_CS, the CS capacitance (the pair's output capacitance with the netlist's CS wiring) and
the pair's output conductance, and the fitted load law for R(IFP) - R(IFN) at each code. The tone and
LO-frequency currents are those of benches/quad_leak.sp (0.5594 mA differential per tone, 21.48 uA at
the LO), at every corner.

| | tt | slow | fast |
|---|---|---|---|
| DC tail, each side | 1.152 mA | 1.063 mA | 1.227 mA |
| V_CS held behind the output conductance | 0.402 V | 0.373 V | 0.441 V |
| CS capacitance | 236.4 fF | 239.5 fF | 230.9 fF |
| output conductance | 1.61 mS | 1.55 mS | 1.57 mS |
| CS, transistor quad | 0.387 V | 0.356 V | 0.429 V |
| IF, transistor quad | 0.613 V | 0.551 V | 0.688 V |

## Figures

| figure | runs | definition | agreement |
|---|---|---|---|
| cm_lever | 4 uA at 5 MHz into each CS node, codes -16 and +15 | -(V_IF(+15) - V_IF(-16)) / (i_cm (R_diff(+15) - R_diff(-16))), 1 for ideal switches | 10 % |
| tone_lever_nv_per_code | the tones at CS, codes -16 and +15 | (IM2(+15) - IM2(-16)) / 31 | 10 % |
| null_angle_deg | the tones and the LO-frequency current at phl 0, 90, 180 and 270 degrees, code -16 | phase phl in [0, 180) at which the LO term of the IM2 nulls | 2 degrees |
| cs_ripple_2lo_mv | the tone run at code -16 | 4.8 GHz amplitude at CSP | 10 % |

V_IF and IM2 are the 5 MHz phasors of V(IFP) - V(IFN). The levers are compared as complex ratios, so
|model / transistors - 1| counts phase as well as size. The IM2 against phl is fitted as
P0 + A e^(j phl) + B e^(-j phl) by least squares. The LO term A e^(j phl) + B e^(-j phl) is least at
phl = (arg B - arg A - 180 degrees) / 2, which does not depend on P0, the tones' own IM2 that the
code sets.
Three phases determine the fit. We use four, a quarter apart, because three a third apart alias a
term in e^(2j phl), which is second order in the LO-frequency current, onto B. The fourth gives
null_fit_misfit (the fit's largest miss over the largest IM2), and the tone run at the same code
checks P0 (null_base_shift). Both stayed under 1.2 % in the records below, and under 3.3 % in the
first run on the EKV law.

Each quad thus takes eight runs, and --floor adds two with every signal but the LO off. Each run holds
two transients, the second with the LO and the LO-frequency current reversed, and the figures come
from the half sum, as in the two-tone bench.

## Step and window

The tone lever was read on the transistor quad at tt (extracted core, copies of the deck with the
step changed, outside CI). Without the LO reversal a 10 ps step and a 5 ps step read the IM2 at code
-16 3.7 uV apart. With it the readings converge at 6 ps:

| maximum step | tone lever | IM2 at code -16 | CPU of one run (two transients) |
|---|---|---|---|
| 10 ps, reltol 1e-4 | 618.1 nV at 175.9 deg | 8.20 - 1.22j uV | 58 s |
| 6 ps, reltol 1e-4 (chosen) | 586.8 nV at 178.0 deg | 8.98 - 0.28j uV | 75 s |
| 2.5 ps, reltol 1e-5 | 575.6 nV at 177.9 deg | 8.91 - 0.32j uV | 146 to 157 s |

The window is 200 ns and opens at 100 ns. The IF common mode of the quad alone settles far faster than
the mixer's. In a tones-off run of 500 ns (transistor quad, tt, without the LO reversal), the 5 MHz
reading at code -16 was 239 nV for a window opening at 20 ns, 56 nV at 60 ns, 13 nV at 100 ns, 3.0 nV
at 140 ns and 0.34 nV at 200 ns. The tail is the IF common mode's, converted by the load's imbalance,
so it changes sign between codes -16 and +15 and adds in the levers. The floor runs of each record
give it as floor_nv_per_code: 0.99, 1.27 and 0.76 nV per code on the transistor quad at tt, slow and
fast, under 0.3 % of its tone lever and 0.9 % of its common-mode lever's change per code. The model
quad reads 0.43, 0.63 and 0.22 nV per code, under 0.9 % of either of its own.

## Results

`make quad-alone` ran at d80639b with uncommitted changes (slow and fast), and tt was rerun alone with
the target's command line at 823fde9 with uncommitted changes, so that all three corners hold one model
law. The core is the reduced extraction of the drawn core
(build/extracted/ktm_core_reduced.spice), no mismatch. The model law is the working tree's
model/keitrimmixer.va as git blob f1f9e85 with ktm/model.py as blob ee465b8. It is the charge-based
switch (parameters sigma, lambda, theta, c_ch and c_ov), which was uncommitted when the runs were made.
ktm/model.py changed again after the tt rerun had started (blob 35adb7b), and that version was not run.
Records: doc/records/quad_alone_tt.csv, quad_alone_slow.csv and quad_alone_fast.csv.

| figure | tt transistors | tt model | slow transistors | slow model | fast transistors | fast model |
|---|---|---|---|---|---|---|
| cm_lever | 0.206 | 0.215 | 0.174 | 0.186 | 0.251 | 0.258 |
| difference | | 4.4 % | | 6.7 % | | 2.6 % |
| tone lever | 586.8 nV at 178.0 deg | 48.7 nV at 179.5 deg | 486.9 nV at 178.5 deg | 123.3 nV at -6.1 deg | 713.8 nV at 177.4 deg | 276.6 nV at 177.2 deg |
| difference | | 92 % | | 125 % | | 61 % |
| null angle | 16.3 deg | 172.5 deg | 4.9 deg | 161.3 deg | 30.8 deg | 11.0 deg |
| difference | | 23.8 deg | | 23.6 deg | | 19.8 deg |
| CS ripple at 4.8 GHz | 50.65 mV | 50.08 mV | 47.17 mV | 46.50 mV | 52.73 mV | 52.08 mV |
| difference | | 1.1 % | | 1.4 % | | 1.2 % |

- The charge-based switch meets the common-mode lever (4.4, 6.7 and 2.6 %) and the CS ripple (1.1 to
  1.4 %) at every corner.
- Its tone lever is 0.08, 0.25 and 0.39 of the transistors' at tt, slow and fast, and at slow it has
  the wrong sign. Its null angle misses by 20 to 24 degrees. These two remain to be met.
- The transistors' null angle moves from 4.9 degrees at slow to 30.8 degrees at fast, and the model's
  does not follow it.

The first `--compare` at tt, at d80639b with the switch law of the committed model (the EKV law of the
LO-off fit, blob f22001a), read a common-mode lever of 0.316 against 0.206 (53 % apart), a tone lever
of 107.2 nV at 24.4 deg against 586.8 nV at 178.0 deg (117 %), a null angle of 3.8 against 16.3 deg
(12.5 deg) and a ripple of 50.72 against 50.65 mV (0.1 %). Its record was replaced by the rerun.

The quad alone is biased by the fit's operating point, with the pair's CS capacitance and output
conductance, so its levers are not those of the uncommitted quad-alone deck in model.md (0.65 and
0.88, 4194 and 2661 nV per code), which had 0.9 mA tails and 30 fF at CS.

## CPU

Each figure set is one `--compare --floor` call with two runs side by side (--jobs 2).

| run | CPU | wall |
|---|---|---|
| tt, EKV law (first call of make quad-alone) | 1233 s | 638 s |
| slow | 1300 s | 678 s |
| fast | 1249 s | 647 s |
| tt rerun | 1293 s | 679 s |
| make quad-alone, whole | 3781 s | 1964 s |

One run of the deck costs about 60 s of CPU for its two transients on either quad, since the
transistor load dominates. The first single-transient run at 10 ps cost about 27 s.

## Not run

- The command bench (`signoff sim signoff/keitrimmixer.toml quad_alone --corner tt --samples 0`) was
  not run. Under signoff the netlist also brings ktm_bias's extraction, while the standalone runs above
  take ktm_bias from its schematic.
- No run on the schematic core and none with mismatch.
- The tone and LO-frequency currents at slow and fast are the tt ones of benches/quad_leak.sp, not the
  pair's own at those corners.

## Failures met

- The first `--compare` stopped after all its runs at the comparison, on a figure name that the
  comparison built wrongly (the tone lever's phase). The comparison now names each lever's size and
  phase apart, and tests/test_quadalone.py compares two synthetic quads.
- ktm.model writes drawn_blocks.spice into the fit's folder before it has made any run there, so the
  folder must exist first. ktm.quadalone creates it.
- Without the LO reversal the IM2 moved by 3.7 uV between steps of 10 and 5 ps (table above). The deck
  now reverses the LO and steps at 6 ps.
- Three phases a third apart would alias a second-order term onto the fitted sinusoid. The fit now
  takes four phases a quarter apart.
