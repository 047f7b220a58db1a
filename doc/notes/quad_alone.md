# Quad alone

benches/quad_alone.sp holds ktm_quad on ktm_load, with LB from ktm_bias (50 uA reference) and the
fixture's LO source (2 dBm, 100 ohm) and 1 pF across the IF. The transconductor is replaced by current
sinks at CSP and CSN, each with the pair's CS capacitance and its output conductance to a held V_CS.
ktm.quadalone runs it on the transistor quad and on the Verilog-A quad (ktm_quad_va) of the same fit,
side by side, and prints five figures that the model quad must reach, with the tone lever on two ideal
resistors beside them.

To run the model quad, ktm.quadalone writes quad_model.spice, which defines ktm_quad as ktm_quad_va
with the fitted parameters (the ktm_quad subcircuit and its card, taken from ktm.model's Model.netlist),
and includes it ahead of the deck, which loads the model with pre_osdi. ngspice keeps that first
definition and ignores blocks/ktm_quad.spice. The load (when ktm_load is used) and the bias are
transistors in both runs. On a flat (extracted) core, the transistor runs take ktm.model's
drawn_blocks.spice ahead of the blocks, so the transistor quad carries no wire estimates, as in the fit.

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

## IF loads

The deck's parameter ifload picks what sits on the IF. Each choice keeps the title line, the LO
reversal, the window and the 1 pF.

| ifload | IF load | runs |
|---|---|---|
| 0 | ktm_load at the code, through the trim word | cm, tone, phase and floor |
| 1 | two resistors from VDD, rl + R_diff/2 to IFP and rl - R_diff/2 to IFN | ideal |
| 2 | 51 ohm per side to DC sources at V_hold + V_ofs/2 (IFP) and V_hold - V_ofs/2 (IFN) | held |

The resistors take the fitted rl of the corner (520.2, 567.7 and 473.7 ohm at tt, slow and fast) and
R_diff of the load fit at each code. They keep the load's DC imbalance and drop its own RF asymmetry.

The held runs keep the IF DC where ktm_load puts it while the IF swing is about a tenth. V_hold is
V_IF + I_dc x 51 ohm, where V_IF is the IF DC of the same quad's tone run at code -16 and I_dc is the
DC tail of each side, so ktm.quadalone starts the two held runs of a quad once that tone run has ended.
The held IF then sits within 0.4 mV of the tone run's. Holding the IF lifts CS by 12 to 18 mV on
either quad (0.387 to 0.402 V on the transistors at tt), close to V_CS, so the side current is close
to I_dc. The model quad of the charge law alone found a second DC point here, with CS at -6.82 V
(Failures met below). The law's drain factor now has a floor, so the held runs need no nodeset.

| | tt | slow | fast |
|---|---|---|---|
| V_hold, transistor quad | 0.6719 V | 0.6053 V | 0.7505 V |
| IF held, transistor quad | 0.6131 V | 0.5511 V | 0.6879 V |
| CS with the IF held, transistor quad | 0.402 V | 0.373 V | 0.441 V |
| IF DC offset read at +-3.37 mV of source offset | +-3.227 mV | +-3.208 mV | +-3.239 mV |

The difference current is the current from the holding source into IFP less the current from the
holding source into IFN. Its 5 MHz phasor is -(V(IFP) - V(IFN)) / 51 ohm, read with the same half sum
over the LO reversal and the same window as every other figure. The offset is the DC of
V(IFP) - V(IFN) read at the nodes, not the sources' V_ofs. It reads about 0.96 of V_ofs, because the
switch on the higher side takes more of each CS node's current.

## Figures

| figure | runs | definition | agreement |
|---|---|---|---|
| cm_lever | 4 uA at 5 MHz into each CS node, codes -16 and +15 | -(V_IF(+15) - V_IF(-16)) / (i_cm (R_diff(+15) - R_diff(-16))), 1 for ideal switches | 10 % |
| tone_lever_nv_per_code | the tones at CS, codes -16 and +15 | (IM2(+15) - IM2(-16)) / 31 | 10 % |
| null_angle_deg | the tones and the LO-frequency current at phl 0, 90, 180 and 270 degrees, code -16 | phase phl in [0, 180) at which the LO term of the IM2 nulls | 2 degrees |
| cs_ripple_2lo_mv | the tone run at code -16 | 4.8 GHz amplitude at CSP | 10 % |
| drain_lever_na_per_mv | the tones at CS with the IF held (ifload 2) at V_ofs of -3.37 and +3.37 mV, no LO-frequency current | (I_diff(+) - I_diff(-)) / (offset(+) - offset(-)), with I_diff the 5 MHz difference current | 10 % |
| tone_lever_ideal_nv_per_code | the tones at CS on the two resistors (ifload 1), codes -16 and +15 | (IM2(+15) - IM2(-16)) / 31 | printed, not judged |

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

The drain lever is a complex ratio, in nA per mV, and is compared as the other levers are. The line
through the two held runs also gives drain_intercept_share, its difference current at zero offset over
half its change across the two runs. A quad without mismatch has none, and it read under 1e-7 in
every record below. The source offset of 3.37 mV is what 2.93 ohm of imbalance gives at 1.15 mA, about
code 16. A check at tt on the transistor quad, made with a script outside the make targets in the same
copy of the tree, read 12.37, 12.33 and 12.27 nA per mV at source offsets of +-1.685, +-3.37 and
+-6.74 mV, so the response is linear to within 1 % over that range. That check held the IF 1.2 mV
below the tone run's, with an earlier V_hold that took the CS conductance's current off I_dc.

Each quad thus takes twelve runs, and --floor adds two with every signal but the LO off. Each run holds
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

The records were made by `make quad-alone`'s command line at each corner
(`python3 -m ktm.quadalone --compare --floor --corner CORNER --core build/extracted/ktm_core_reduced.spice
--jobs 2`), in a separate worktree at commit a44cedc with benches/quad_alone.sp and ktm/quadalone.py
changed as they stand now and uncommitted. The core is the reduced extraction of the drawn core, no
mismatch. The model law is the committed charge-based switch (parameters sigma, lambda, theta, c_ch
and c_ov), model/keitrimmixer.va as git blob f1f9e85 with ktm/model.py as blob 3cd5812, and its held
runs carried a nodeset of V_CS on CSP and CSN. Records: doc/records/quad_alone_charge_tt.csv,
quad_alone_charge_slow.csv and quad_alone_charge_fast.csv (written as quad_alone_CORNER.csv and
renamed at 9e127f3, so that make quad-alone's records now hold the model with its drain term).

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
| drain lever | 12.28 nA/mV at 0.3 deg | 10.23 nA/mV at 0.6 deg | 15.97 nA/mV at -0.5 deg | 13.52 nA/mV at 1.1 deg | 9.27 nA/mV at 0.2 deg | 7.61 nA/mV at 0.9 deg |
| difference | | 16.7 % | | 15.6 % | | 17.9 % |
| tone lever on resistors | 578.5 nV at 177.9 deg | 60.4 nV at 178.6 deg | 500.3 nV at 179.7 deg | 162.0 nV at -0.3 deg | 704.0 nV at 177.7 deg | 289.9 nV at 174.4 deg |
| difference (not judged) | | 90 % | | 132 % | | 59 % |

- The charge-based switch meets the common-mode lever (2.6 to 6.7 %) and the CS ripple (1.1 to 1.4 %)
  at every corner. The first four figures repeat the earlier records of this law to every printed
  digit.
- Its tone lever is 0.08, 0.25 and 0.39 of the transistors' at tt, slow and fast, and at slow it has
  the wrong sign. Its null angle misses by 20 to 24 degrees.
- Its drain lever is 0.83, 0.85 and 0.82 of the transistors', with the same sign and within 1.6
  degrees of their phase, and misses the 10 % by 6 to 8 points.
- On the resistors the transistors' tone lever is within 3 % of their lever on ktm_load, so the load's
  own RF asymmetry adds little to it. The model's is 0.10, 0.32 and 0.41 of theirs, and at slow it has
  the wrong sign again.
- The held runs thus show most of the drain sensitivity in the model, while the runs on the resistors
  show little of it. The two differ in the IF's impedance (51 against about 520 ohm a side) and in
  CS, which sits 12 to 18 mV higher with the IF held. The model's missing lever therefore depends on
  the IF's 5 MHz swing or on that bias, which the drain lever at a held IF does not isolate.
- The transistors' null angle moves from 4.9 degrees at slow to 30.8 degrees at fast, and the model's
  does not follow it.

### With the drain term

`make quad-alone` at 8f0e02e runs the model quad with the drain term of doc/records/drain_term_*.csv
(model.md), no nodeset in the held runs. Records: doc/records/quad_alone_tt.csv, quad_alone_slow.csv
and quad_alone_fast.csv. The transistor quad reads the figures of the table above to every printed
digit.

| figure | tt model | slow model | fast model |
|---|---|---|---|
| cm_lever | 0.215 (4.4 %) | 0.186 (6.7 %) | 0.258 (2.6 %) |
| tone lever | 593.0 nV at 177.2 deg (1.9 %) | 478.9 nV at -179.1 deg (4.3 %) | 716.0 nV at 177.5 deg (0.3 %) |
| null angle | 15.2 deg (1.1 deg) | 3.6 deg (1.3 deg) | 30.1 deg (0.7 deg) |
| CS ripple at 4.8 GHz | 50.08 mV (1.1 %) | 46.50 mV (1.4 %) | 52.08 mV (1.2 %) |
| drain lever | 10.49 nA/mV at 0.6 deg (14.6 %) | 13.77 nA/mV at 1.0 deg (14.0 %) | 7.85 nA/mV at 0.8 deg (15.3 %) |
| tone lever on resistors (not judged) | 589.6 nV at 176.4 deg (3.3 %) | 404.7 nV at 176.6 deg (19.7 %) | 723.9 nV at 176.1 deg (3.9 %) |

- Four of the five figures agree at every corner. The term brings the tone lever and, with it, the
  null angle, which the charge law missed by 20 to 24 degrees, within their bounds.
- The drain lever misses by 14 to 15 %, a little closer than the law alone (16 to 18 %).

The first `--compare` at tt, at d80639b with the switch law of the committed model (the EKV law of the
LO-off fit, blob f22001a), read a common-mode lever of 0.316 against 0.206 (53 % apart), a tone lever
of 107.2 nV at 24.4 deg against 586.8 nV at 178.0 deg (117 %), a null angle of 3.8 against 16.3 deg
(12.5 deg) and a ripple of 50.72 against 50.65 mV (0.1 %). Its record was replaced by a rerun on the
charge-based law.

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
| tt, with the held and resistor runs (records above) | 1686 s | 867 s |
| slow, the same | 1742 s | 893 s |
| fast, the same | 1772 s | 909 s |
| the three corners | 5200 s | 2670 s |
| tt, with the drain term, three corners side by side at 2 jobs each (8f0e02e) | 1817 s | 1218 s |
| slow, the same | 1851 s | 1240 s |
| fast, the same | 1804 s | 1208 s |

The last four lines are the user plus system CPU and the wall time of each whole command under bash
`time`. The script's own count, which leaves out Python, reads 1660, 1719 and 1749 s, 370 to 500 s
more than the earlier calls. A run on the resistors or with the IF held takes 17 to 33 s of wall time
for its two transients on either quad, against 64 to 82 s for a run on ktm_load, whose transistors
dominate. The first single-transient run at 10 ps cost about 27 s.

## Not run

- The command bench (`signoff sim signoff/keitrimmixer.toml quad_alone --corner tt --samples 0`) was
  not run. Under signoff the netlist also brings ktm_bias's extraction, while the standalone runs above
  take ktm_bias from its schematic.
- No run on the schematic core and none with mismatch.
- The tone and LO-frequency currents at slow and fast are the tt ones of benches/quad_leak.sp, not the
  pair's own at those corners.
- The held runs were made at one offset pair at each corner. The linearity check over other offsets
  ran at tt on the transistor quad only.
- No held run with the IF held at the resistors' DC rather than ktm_load's, and none with the IF held
  and CS forced back to its tone-run value, so the gap between the held and the resistor results is
  not split further.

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
- With the IF held, the model quad found a DC point with CSP and CSN at -6.82 V and stopped with
  "Timestep too small" at 0.15 ns (trouble with node lop) in both held runs of the tt check. The
  transistor quad ran them cleanly. Cause: the law's drain factor 1 + lambda V_DS, with lambda of
  -0.125 /V, falls to zero at a V_DS of 8 V, and there the channels carry whatever current the node
  needs. The charge-law records above were made with a nodeset of V_CS on CSP and CSN. Fix: a floor
  on the drain factor in the law (model.md), after which the nodeset was taken out.
  tests/test_model_operating_point.py runs the held case on the model of the tt fit, fails on the
  Verilog-A file of a44cedc with "timestep too small", and passes with the floor.
- The first V_hold took the side current as I_dc less the CS conductance's current at the tone run's
  CS, and held the IF 1.2 mV below the tone run's, because holding the IF lifts CS to about V_CS. It
  now takes I_dc.
