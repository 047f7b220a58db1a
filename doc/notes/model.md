# Verilog-A model

model/keitrimmixer.va holds three modules, ktm_gm_va, ktm_quad_va and ktm_load_va, which ktm.model
wires into a model ktm_core whose inner nets keep the drawn names (csp, csn, xgm_gp, xgm_gn, xquad_glp,
xquad_gln). Every capacitor of the ktm_core netlist between those nets and the ports is copied into
the model core, so an extracted core is modelled with its couplings where they were drawn. The bias
block is replaced by the GB, LB and VBP voltages of the mixer's operating point. OpenVAF compiles the
file in each run, and the decks load it with pre_osdi.

| module | equations | parameters from |
|---|---|---|
| ktm_gm_va | C_rf into the gate, C_in and C_gd at the gate, R_g to GB; drain current a polynomial in the gate excursion u (g1, g2, g3 per side) and the CS excursion w (go1 to go3, gx11 to gx13, gx21), less the bleed | AC run of ktm_gm through the 100 ohm source with CS held (C_rf, C_in, C_gd, R_g, k_rf, output admittance), 2D DC sweep of ktm_pair (u +-40 mV, w -200 to +150 mV) |
| ktm_quad_va | C_lo into the gates, C_g and R_lb to LB; each switch an EKV channel (i_spec, n, V_T each) | DC sweep of each switch of ktm_switches, LO-driven transient of ktm_quad with a 20 uA tone at the CS nodes (C_lo, C_g from the gate swing, c_sw fitted to the conversion) |
| ktm_load_va | R(IFP) - R(IFN) = rl (dr0 - trim_lin x - trim_cub x^3), x = c + 1/2 | ktm_load over its 64 codes (the trimspan deck's per-code record) |

The LO-leakage path of R11 needs no element of its own. The bench's C_k puts LO on the RF ports, and
the gate network and the g2 and g3 terms mix it with the tones as the transistors do.

The transconductor is fitted at the CS voltage that the LO sets. The LO rectifies the switches' gate
swing and lifts CS from its LO-off 0.25 V to about 0.39 V mean at tt, where M1 has far more V_DS and
about 10 % more gm. ktm.model finds this point with three quad runs in which the IF is held at the
load's drop, refitting the transconductor each time.

## Agreement with the transistors

The model bench (`signoff sim signoff/keitrimmixer.toml model --corner tt`, and `make model` at the
three corners) runs the transistor gain bench and the same deck on the model in one command. Its
figure gain_err_db is the model_gain row. On the drawn core, no mismatch, standalone runs at the
working tree before the first commit of the model:

| corner | transistors | model | gain_err_db |
|---|---|---|---|
| tt | 10.40 dB | 10.00 dB | 0.40 dB |
| slow | 10.70 dB | 10.52 dB | 0.18 dB |
| fast | 9.65 dB | 9.18 dB | 0.47 dB |

In the clean-clone CI runs at ad69eba and 76b879b the row read 0.403, 0.181 and 0.469 dB. This meets
the specification's 0.5 dB but not the 0.2 dB that we aimed for. The model reads low at every corner.
On the schematic core at tt (`python3 -m ktm.model --corner tt --nominal`, same working tree) it reads
10.58 dB against 11.21 dB (0.63 dB), so a part of
the agreement on the drawn core is a cancellation between what the model leaves out and what the
drawn CS couplings cost.

One model bench run costs about 60 s of CPU, of which 32 s is the transistor gain run and 5 s each
of the four transistor quad transients. The model's own two-tone run takes 3 to 4 s.

## What the gain split showed

Each step below was one standalone run of `python3 -m ktm.model --corner tt --nominal` (extracted,
then schematic core) on the working tree as it then stood, with the figure as model minus
transistors.

| step | extracted | schematic |
|---|---|---|
| first cut: transconductor at the LO-off CS voltage, CS and IF wiring lumped to ground | -0.11 dB (slow +0.16, fast -0.58) | -0.70 dB |
| transconductor at the CS voltage with the LO on | +1.35 dB (slow +1.44, fast +1.32) | +0.75 dB |
| drain terms from a 2D pair sweep | +1.01 dB | +0.48 dB |
| netlist capacitors placed between the drawn nets | +0.68 dB | +0.48 dB |
| IF held at the load's drop in the quad runs | +0.72 dB | +0.51 dB |
| gate-drain capacitance of the pair as its own element | -0.40 dB (slow -0.18, fast -0.47) | -0.63 dB |

Diagnostic runs of the gain deck, made by hand outside CI with an uncommitted script on copies of the
model netlist with one block swapped back to transistors (schematic core, tt, after the fourth step): all model 11.69 dB, transistor gm 11.26 dB, transistor quad
11.53 dB, transistor load 11.71 dB, all transistors 11.21 dB. So the transconductor carried most of the
error. Alone, with CS driven at 0.386 V plus 55 mV at 4.8 GHz, model and transistor transconductors
gave the same 2.405 GHz current within 0.2 %, and image currents at 2.395 GHz of 1.7 and 3.2 uA
against 136 uA. The error therefore comes from the transconductor's interaction with the CS node,
which the gate-drain element addresses in part.

On the drawn core the transistors lose 0.81 dB against the schematic. In gain runs made by hand on
edited copies of the reduced extraction (tt, no mismatch), removing the capacitors that touch csp or csn from the reduced extraction brings the gain back to 11.17 dB, removing all of them
to 11.29 dB, and dropping the drawn junction areas lowers it to 9.89 dB. The CS couplings, not the
drawn junctions, cost the gain.

Not yet modelled, and candidates for the 0.2 dB aim:
- The CS voltage with the LO on is taken from the quad alone (0.415 V at tt), while the whole mixer
  settles at 0.386 V in both the model and the transistors. Refitting at the model's own mean CS
  voltage is the next step.
- The pair's junction capacitances are linear in the model.

## Two-tone figures

The model's two-tone figures are printed but bind nothing. The table sets them beside the transistors
of the same corner without mismatch, on the drawn core: the model from `make model` at ebd3829
(doc/records/model_fit_*.csv), the IIP3 from the twotone bench of the clean-clone CI run at ad69eba,
and the IIP2 at the fit codes from `make selfmix CORNER=...` (the trim without mismatch) at c47e321.

| corner | IIP3 model | IIP3 transistors | IIP2 at -16 model | transistors | IIP2 at +15 model | transistors |
|---|---|---|---|---|---|---|
| tt | -2.71 dBm | -4.18 dBm | +43.83 dBm | +40.27 dBm | +42.61 dBm | +45.59 dBm |
| slow | -1.97 dBm | -4.36 dBm | +44.49 dBm | +39.43 dBm | +40.55 dBm | +42.27 dBm |
| fast | -4.15 dBm | -4.08 dBm | +40.82 dBm | +39.96 dBm | +46.10 dBm | +49.41 dBm |

The model's IIP3 is 1.5 and 2.4 dB optimistic at tt and slow and within 0.1 dB at fast. At the fit
codes the model differs by -3.3 to +5.1 dB, and at tt and slow its IIP2 falls with the code where the
transistors' rises. At code 0 without mismatch its IM2 is 19.2 uV against the transistors' 20.0 uV, so the term that
the trim must cancel is modelled. These transistor figures come from two runs of benches/twotone.sp on
the reduced extraction at tt without mismatch, at codes 0 and 31, made by hand outside CI with an
uncommitted script. The trim's lever is not. From code 0 to code 31 the transistors'
IM2 falls from 20.0 to 7.9 uV, while the model's rises from 19.2 to 22.0 uV. Over all 64 codes
(`make model-codes`, doc/records/model_codes_tt.csv) the model's IIP2 stays between +42.1 and
+44.7 dBm. The trimmed figures over the samples (doc/records/model_samples_tt.csv) therefore differ
from the transistor trim by -42 to +18 dB, and they are recorded as the model's, with that difference
beside each.

The lever is the common-mode IM2 current that reaches the load. By hand, the pair's g2 alone would give about
25 uA per side at -30 dBm tones (2 g2 U^2 with U = 13 mV at the gate), while the change of the
transistors' IM2 over the code's change of imbalance shows about 2 uA, so the g2 term is
mostly cancelled by the pair's response to its own CS voltage. Diagnostic runs of the model's two-tone deck at
tt, made by hand with an uncommitted script on copies of the model netlist of the tt fit (drawn core,
codes 0 and 31), show how fine that balance is. With the drain terms set to zero the
IM2 goes from 13.3 to 36.1 uV, without gx21 alone from 16.3 to 19.7 uV, and without the gate-drain
capacitance from 27.5 to 13.2 uV, which has the transistors' sign and size. The gate-drain element
couples the CS node's ripple at twice the LO into the gate, where g2 mixes it with the tones, so it
acts on both the gain and the lever. The model does not yet hold that balance, and the pending row
model_trim_lever keeps it open.

## Deck traps met

- `gt` is ngspice's greater-than operator in control expressions, so a vector of that name gave
  "RHS invalid" and no figure. The AC deck names its transadmittance gtr.
- wrdata writes a vector of the const plot as a single row. The trimspan deck copies its per-code
  resistances into a new plot with the trim word as its scale before writing them.
- ngspice keeps the first definition of a subcircuit and warns about the rest. The model's decks rely
  on it: the model netlist, included first, defines ktm_gm, ktm_quad and ktm_load, and the block
  files that the decks include afterwards are ignored.

## Planted fault

tests/faults/gb_diode_fingers.patch draws the GB diode with eight fingers instead of four. In CI it
is caught by gain_typical. `make model-fault` fits the model on a patched copy at tt. On the drawn core
that run read a transistor gain of 9.30 dB and a model gain of 9.18 dB, and the model's fitted pair
current fell from 2.25 to 1.42 mA and its g1 from 23.3 to 17.2 mS (doc/records/model_fault_tt.csv).
