# Verilog-A model

model/keitrimmixer.va holds three modules, ktm_gm_va, ktm_quad_va and ktm_load_va, which ktm.model
wires into a model ktm_core whose inner nets keep the drawn names (csp, csn, xgm_gp, xgm_gn, xquad_lcp,
xquad_lcn, xquad_glp, xquad_gln). Every capacitor of the ktm_core netlist between those nets and the
ports is copied into the model core, so an extracted core is modelled with its couplings where they
were drawn. When the ktm_core netlist is flat, as an extracted one is, the block runs use the block
files without their estimated wire loads (CW lines), because the netlist's own capacitors then stand
for the wiring. ktm.model writes that copy (drawn_blocks.spice) and includes it ahead of the netlist,
so that ngspice keeps its definitions. The bias block is replaced by the GB, LB and VBP voltages of
the mixer's operating point. OpenVAF compiles the file in each run, and the decks load it with
pre_osdi.

| module | equations | parameters from |
|---|---|---|
| ktm_gm_va | C_rf into the gate, C_in and C_gd at the gate, R_g to GB; drain current a polynomial in the gate excursion u (g1, g2, g3 per side) and the CS excursion w (go1 to go3, gx11 to gx13, gx21), less the bleed | AC run of ktm_gm through the 100 ohm source with CS held (C_rf, C_in, C_gd, R_g, k_rf, output admittance less the current that the pair's gm adds through C_gd), 2D DC sweep of ktm_pair (u +-40 mV, w -200 to +150 mV) |
| ktm_quad_va | C_lo, then R_lo with its own capacitance c_rlo and R_lb to LB at the C_lo end, into the gates, which sit on C_g; each switch a charge-based EKV channel with DIBL and channel-length modulation, its gate charge the inversion charge of the same law (Ward-Dutton) with overlaps | two-dimensional DC sweep and 10 MHz AC capacitance sweep of one switch of ktm_switches (benches/model/switch_2d.sp), LO-off DC sweeps of each switch for the thresholds, LO-driven transient of ktm_quad with a 20 uA tone at the CS nodes (C_lo, R_lo, c_rlo and the gate capacitance from its LO phasors, c_sw fitted to the conversion) |
| ktm_load_va | R(IFP) - R(IFN) = rl (dr0 - trim_lin x - trim_cub x^3), x = c + 1/2 | ktm_load over its 64 codes (the trimspan deck's per-code record) |

The LO-leakage path of R11 needs no element of its own. The bench's C_k puts LO on the RF ports, and
the gate network and the g2 and g3 terms mix it with the tones as the transistors do.

The transconductor is fitted at the CS voltage that the LO sets. The LO rectifies the switches' gate
swing and lifts CS from its LO-off 0.25 V to about 0.39 V mean at tt, where M1 has far more V_DS and
about 10 % more gm. ktm.model finds this point with three quad runs in which the IF is held at the
load's drop, refitting the transconductor each time.

## LO series element

ktm_quad places 350 ohm of rppd (R_lo) between each C_lo and its switch gates, which lags the gate LO
by about 28 degrees. The model holds the same element. The node between C_lo and R_lo is a port of
ktm_quad_va (lcp, lcn), so the netlist's capacitors on xquad_lcp and xquad_lcn are placed there.

The element is fitted from the LO phasors of the P side in the transistor quad transient at the
corner (V_lop at the port, V_lcp between C_lo and R_lo, V_glp at the gate and the port current I, at
w = 2 pi 2.4 GHz).

- I = j w C_lo (V_lop - V_lcp) gives C_lo.
- V_lcp - V_glp = R_lo (I - V_lcp / R_lb - j w c_rlo V_lcp) is linear in R_lo and in R_lo c_rlo, and
  its real and imaginary parts give both. R_lb runs from the same node to LB, which carries no LO, and
  c_rlo is the rppd's own capacitance at its C_lo end. With 275 ohm the two-part fit gave c_rlo of
  -1.4 fF at tt, because the rppd's capacitance lies along its body and the gates carry harmonics, so
  a fit below zero is refitted with c_rlo = 0 and R_lo alone by least squares. The fit must then leave
  under 5 % of the LO across R_lo unexplained, or the run stops.
- C_g is then the root of |A + B C_g| = |V_lo / V_g|, with A = a, B = j w b,
  a = 1 + (j w c_rlo + 1 / R_lb) / (j w C_lo) and b = R_lo a + 1 / (j w C_lo), so that the model's
  linear gate network passes the measured share of the port LO to the gates.

Because all three come from the run at the corner, R_lo follows the rppd's passive spread. The
earlier fit took C_lo from the whole drop between port and gate. With R_lo in series that drop read
as 0.19 pF, and the model's gates ran about 33 degrees ahead of the transistors' (+3.8 against
-29.6 degrees at tt).

The table gives the fitted element and the gate LO over the port LO from `make model` at 4f24493
(275 ohm, R_lb at LCP, the V_CS replica bias; doc/records/model_fit_*.csv). The model's gate figures
come from its own quad transient at the fitted c_sw. c_rlo was refitted as zero at every corner.

| corner | R_lo | C_lo | c_rlo | C_g | gate LO, transistors | gate LO, model |
|---|---|---|---|---|---|---|
| tt | 263.1 ohm | 1.511 pF | 0 | 119.3 fF | 0.848 at -23.5 deg | 0.847 at -23.2 deg |
| slow | 287.1 ohm | 1.661 pF | 0 | 117.3 fF | 0.844 at -25.2 deg | 0.842 at -25.0 deg |
| fast | 239.7 ohm | 1.361 pF | 0 | 123.7 fF | 0.848 at -22.0 deg | 0.847 at -21.7 deg |

In the same runs gain_err_db read 0.323, 0.403 and 0.397 dB at tt, slow and fast (transistors 10.95,
11.58 and 9.83 dB on the drawn core), inside the 0.5 dB of model_gain but above the 0.2 dB aim. The
agreement table below was made on the stand-in before R_lb moved to LCP and R_lo to 275 ohm.

## Agreement with the transistors

The model bench (`signoff sim signoff/keitrimmixer.toml model --corner tt`, and `make model` at the
three corners) runs the transistor gain bench and the same deck on the model in one command. Its
figure gain_err_db is the model_gain row.

The figures below come from `signoff sim signoff/keitrimmixer.toml model --corner CORNER --samples 0`,
without mismatch, on a stand-in for the drawn core. The stand-in is the reduced extraction of ktm_core
as drawn before R_lo, with the two R_lo devices added between new nets xquad_lcp and xquad_lcn and the
gates, and with each C_lo and its 2.5 fF side coupling moved onto those nets. Before is the model at
be35b6c, and after is the model with R_lo described above.

| corner | transistors | model before | gain_err_db before | model after | gain_err_db after |
|---|---|---|---|---|---|
| tt | 11.72 dB | 11.04 dB | 0.674 dB | 11.80 dB | 0.082 dB |
| slow | 12.51 dB | 11.53 dB | 0.980 dB | 12.40 dB | 0.110 dB |
| fast | 10.43 dB | 9.98 dB | 0.447 dB | 10.68 dB | 0.250 dB |

This meets the specification's 0.5 dB at every corner, and the 0.2 dB that we aim for at tt and slow
but not at fast. On the schematic core at tt (`python3 -m ktm.model --corner tt --nominal`, block files
with their wire estimates, same working tree) the model read 12.19 dB against 12.26 dB (0.069 dB).
Before R_lo was added to ktm_quad, the clean-clone CI runs at ad69eba and 76b879b read 0.403, 0.181 and 0.469 dB on the drawn
core.

One model bench run costs 50 to 60 s of CPU, of which 18 s is the transistor gain run and 2 s each
of the four transistor quad transients. The model's own two-tone run takes 3 s.

## What the gain split showed

Each step below was one run of the model bench at each corner on the stand-in, with the figure as
model minus transistors. The third row was run on a copy of the working tree with the fourth step
switched off.

| step | tt | slow | fast |
|---|---|---|---|
| model of be35b6c, C_lo straight onto the gates | -0.674 dB | -0.980 dB | -0.447 dB |
| R_lo and c_rlo in the model, fitted from the quad transient | -0.495 dB | -0.760 dB | -0.277 dB |
| drain capacitance of the transconductor without the current that its gm adds through C_gd | +0.144 dB | -0.036 dB | +0.282 dB |
| block runs without the blocks' wire estimates on a flat core | +0.082 dB | -0.110 dB | +0.250 dB |

After the second step we split the error with diagnostic runs of the gain deck outside CI, from
uncommitted scripts. Each swapped one block of the stand-in for its model, with the model's
bias voltages on both sides (tt). The transistor core read 11.69 dB, with the model transconductor
11.34 dB, with the model quad 11.66 dB and with the model load 11.68 dB, so the transconductor carried
the error. Alone, with CS driven by the transistor mixer's own CS waveform, the model and transistor
transconductors gave 186.2 and 186.5 uA at 2.405 GHz with CS at its mean only, but 116.3 and 120.6 uA
once the CS node's 2.405 GHz ripple was added. The model's CS admittance was the larger, by about 50 fF
against the schematic pair. The AC run's output admittance holds the current that the pair's gm makes
from the gate voltage that CS induces through C_gd, and the model, which holds C_gd as an element,
made that current a second time. The AC deck now also prints c_drain_f, the output admittance with
that part taken out (ydrain = ycs + gtr v(gp) / v(csp)), and the model's c_out is c_drain_f less
C_gd. At tt that gives 73 fF, where the total admittance gave 129 fF.

The block decks include blocks/ktm_gm.spice and ktm_quad.spice, which carry 15 fF wire estimates on
each gate, while the model core also carries the drawn capacitors of those nets (27.9 fF on
xquad_glp and 71.3 fF on xgm_gp in the stand-in). C_g and C_in therefore held the wiring twice. 15 fF
more or less on each switch gate of the transistor core moved its gain by +0.11 and -0.12 dB at tt,
close to what the model showed for the same change.

## What is left

The same swaps after the fourth step, each against the stand-in with the model's bias voltages, as
model minus transistors:

| block swapped in | tt | slow | fast |
|---|---|---|---|
| model transconductor | +0.212 dB | +0.242 dB | +0.184 dB |
| schematic transconductor, wire estimates left out | +0.161 dB | +0.187 dB | +0.134 dB |
| model quad | -0.132 dB | -0.354 dB | +0.065 dB |
| schematic quad, wire estimates left out | +0.017 dB | +0.016 dB | +0.012 dB |
| model load | -0.011 dB | -0.013 dB | -0.008 dB |
| whole model | +0.110 dB | -0.076 dB | +0.272 dB |

- The model transconductor is within 0.05 dB of the schematic one that it is fitted from. The drawn
  pair gives 0.13 to 0.19 dB less gain than the schematic pair, and the block runs, which use the
  schematic, do not see it.
- The model quad's own error runs from -0.35 dB at slow to +0.07 dB at fast. Its conversion matches
  the transistors' in the quad transient through c_sw. In the mixer, however, its CS ripple at twice
  the LO is 53 mV against the transistors' 46 mV at every corner, and its gates carry almost no third
  harmonic (0.2 against 3 to 6 mV), because the switches' gate capacitance is linear and to ground.

These are the candidates for the 0.2 dB aim at fast.

## Gain split before R_lo

Each step below was one standalone run of `python3 -m ktm.model --corner tt --nominal` (extracted,
then schematic core) on the working tree as it then stood, before R_lo, with the figure as model
minus transistors.

| step | extracted | schematic |
|---|---|---|
| first cut: transconductor at the LO-off CS voltage, CS and IF wiring lumped to ground | -0.11 dB (slow +0.16, fast -0.58) | -0.70 dB |
| transconductor at the CS voltage with the LO on | +1.35 dB (slow +1.44, fast +1.32) | +0.75 dB |
| drain terms from a 2D pair sweep | +1.01 dB | +0.48 dB |
| netlist capacitors placed between the drawn nets | +0.68 dB | +0.48 dB |
| IF held at the load's drop in the quad runs | +0.72 dB | +0.51 dB |
| gate-drain capacitance of the pair as its own element | -0.40 dB (slow -0.18, fast -0.47) | -0.63 dB |

Diagnostic runs of the gain deck, made by hand outside CI with an uncommitted script on copies of the
model netlist with one block swapped back to transistors (schematic core, tt, after the fourth step):
all model 11.69 dB, transistor gm 11.26 dB, transistor quad 11.53 dB, transistor load 11.71 dB, all
transistors 11.21 dB. So the transconductor carried most of the error. Alone, with CS driven at 0.386 V plus 55 mV at 4.8 GHz, model and transistor transconductors
gave the same 2.405 GHz current within 0.2 %, and image currents at 2.395 GHz of 1.7 and 3.2 uA
against 136 uA. The error therefore comes from the transconductor's interaction with the CS node,
which the gate-drain element addresses in part. The last step counted the pair's gm current
through C_gd twice, which the third step of the table above removes.

On the drawn core the transistors lose 0.81 dB against the schematic. In gain runs made by hand on
edited copies of the reduced extraction (tt, no mismatch), removing the capacitors that touch csp or
csn brings the gain back to 11.17 dB, removing all of them to 11.29 dB, and dropping the drawn
junction areas lowers it to 9.89 dB. The CS couplings, not the drawn junctions, cost the gain.

## Two-tone figures and the comparison

`make model` (ktm.model without --gain-only; the model bench in CI passes --gain-only since the
settled window doubled the cost of these runs) also runs the transistor two-tone deck (benches/twotone.sp) at codes -16 and +15
without mismatch, on the same core, and fits the IM2 line p(c) = a + b c through the two in-phase
IM2 readings of each core. The null is -a/b, and the residual is the IIP2 that the line's quadrature
part leaves at the null. It prints null_code, residual_dbm, transistor_null_code,
transistor_residual_dbm, null_err_codes and residual_err_db, which must stay within 2 codes and 3 dB
(R25). The transistor figures agree with `make transistor-codes` (doc/records/transistor_codes_*.csv)
within 0.02 codes.

`make model` at cb2596d, drawn core, no mismatch (doc/records/model_fit_*.csv; IIP3 of the
transistors from the clean-clone CI run in doc/records/signoff_values.csv):

| corner | gain_err_db | IIP3 model | IIP3 transistors | null model | null transistors | residual model | residual transistors |
|---|---|---|---|---|---|---|---|
| tt | 0.323 dB | -4.62 dBm | -5.03 dBm | -103.8 | +1.24 | +64.58 dBm | +69.95 dBm |
| slow | 0.403 dB | -5.66 dBm | -5.43 dBm | -71.2 | -4.65 | +63.24 dBm | +67.24 dBm |
| fast | 0.397 dB | -4.01 dBm | -4.49 dBm | -29.2 | +4.49 | +106.36 dBm | +74.03 dBm |

The model meets model_gain and its IIP3 lies within 0.5 dB, but its null misses by 34 to 105 codes
and its residual by 4.0 to 32.3 dB. The model bench of the clean-clone CI run at 4dc3157 printed
nulls of -98.6, -69.0 and -29.2 and residuals of +68.06, +63.17 and +106.37 dBm at tt, slow and fast
against the same transistor figures. The cause of the 5 codes and 3.5 dB between the two tt runs was
not found; with a lever of 130 nV per code, a change of 0.7 uV in the model's term moves its null by
5 codes. The verdict is the same. On the drawn core at tt its IM2 changes by 130 nV per code (the
two model IM2 phasors of a standalone `python3 -m ktm.model --corner tt --nominal` on the drawn core,
the base run of the first attempt below) where the transistors' changes by 854 nV (doc/records/transistor_codes_tt.csv, codes -16 and +15), so
its lever is about 0.15 of theirs, and a null that needs a lever several times as large lies beyond
the code range. The pending row model_trim_lever holds the miss.

## The lever and the term, split

Diagnostic runs of the two-tone deck outside CI, from uncommitted scripts, on copies of the model
netlist with one block swapped back to transistors or to its model (schematic core, tt, no mismatch,
codes -16 and +15, the fit of the drawn core's tt run). b is the lever in nV of in-phase IM2 per code,
and a the term at code 0 with the bench's C_k.

| core | b | a | null | residual | a without C_k |
|---|---|---|---|---|---|
| transistors | 1211 nV | 3.08 uV | -2.4 | +72.08 dBm | 0.62 uV (null -0.5) |
| whole model | 490 nV | 15.26 uV | -31.1 | +72.55 dBm | 0.38 uV (null -0.8), b 479 nV |
| model transconductor only | 1209 nV | 6.28 uV | -5.1 | +69.24 dBm | b 1212 nV |
| model quad only | 493 nV | 13.66 uV | -27.7 | +88.75 dBm | |
| model load only | 1173 nV | 3.92 uV | -3.3 | +72.46 dBm | |

- The quad carries the lever's error and most of the term's. The transconductor keeps the lever and
  adds about 3 uV to the term; the load changes neither.
- The IF common mode at 5 MHz is 2.1 to 2.3 mV in every swap, so the IM2 that reaches the load in
  common mode is about the same. The CS nodes differ: their 5 MHz common mode is
  1107 uV with the transistor quad and 185 uV with the model quad. The transistor switches answer
  the CS voltage at low frequency far more than the model's.
- Without C_k both cores null near code 0 with the same lever, so the lever does not come from the
  LO leakage. With C_k the term grows by 14.9 uV in the model and by 2.5 uV in the transistors.

The quad alone, on a trimmed load with the transistors' bias (an uncommitted deck outside CI, ktm_quad from its schematic, tt): a 4 uA
common-mode current at 5 MHz into CS gives a lever, over common-mode current and imbalance, of 0.65
with the transistor switches and 0.88 with the model's (b 492 against 671 nV per code). Differential
tones of 0.56 mA at the CS nodes give 4194 nV per code with the transistor switches and 2661 with the
model's. The mixer's lever is a partial cancellation of the tone path and the common-mode path, and
the model's common-mode path is too strong where its tone path is too weak, which leaves it at 0.4 of the schematic lever and 0.15 of the drawn one. With the LO-frequency current injected at the CS nodes and its phase swept
(copies of benches/quad_leak.sp at tt, ktm_quad from its schematic and the model quad of the tt
fit, outside CI), the transistor quad nulls near 12 and 192 degrees and peaks at -59.1 dBc,
the model quad near 0 and 180 degrees at -55.6 dBc.

At the switches' DC point (V_CS 0.40 V, V_IF 0.60 V, tt; DC sweeps of one switch of ktm_switches
from its schematic, made outside CI with an uncommitted script) the transistor's gds/gm reads 0.087, 0.104
and 0.193 at V_G of 0.8, 0.9 and 1.0 V, where the EKV law fitted at the LO-off point gives 0.004,
0.027 and 0.146. An EKV law with a drain term, vp = (vg - vt + sigma (vd - vs))/n, fitted the DC
sweep with sigma 0.08, n 1.27, V_T 0.282 V and i_spec 64.8 uA (log misfit 0.029 against 0.070
without sigma), and gives 0.083, 0.097 and 0.175. The missing element of the switch law is that
output conductance.

## Three attempts at the lever

Each attempt was run on copies of model/keitrimmixer.va and of the model bench, outside CI.

1. Drain term sigma in the switch law. Quad swap on the schematic core: b from 493 to 716 nV per
   code with sigma 0.08 (925 with 0.15), but a from 13.7 to 24.4 uV. Whole model on the schematic
   core: null -31.1 to -38.3, residual +75.25 dBm. Whole model on the drawn core at tt: without sigma
   null -111.0, residual +63.79 dBm, b 130 nV; sigma 0.08 null -57.8, +75.26 dBm, b 428 nV; sigma
   0.15 null -34.2, +82.07 dBm, b 712 nV; sigma 0.08 with its own fit (n 1.27, V_T 0.282 V) null
   -88.8, +63.37 dBm. The lever grows, but the term grows with it, and the null stays 34 codes out.
2. Where the switch capacitance sits. With sigma 0.08, part of C_g moved to gate-source capacitors
   c_gs of 20, 40 and 55 fF (C_g = 119.3 fF - 2 c_gs, c_sw 0): a 20.3, 9.7 and 2.6 uV, b 622, 424 and
   262 nV, null -32.6, -23.0 and -10.1. With sigma 0.15: a 22.8, 15.6 and 9.9 uV, b 831, 692 and
   568 nV, null -27.4, -22.5 and -17.4. c_sw of 0 and 100 fF (sigma 0.08): a 30.6 and 16.0 uV, b 798
   and 614 nV, null -38.4 and -26.1. Placing the capacitance cuts the term but the lever with it.
3. A lag of the channel behind its gate, tau of 0, 8 and 16 ps (sigma 0.08): a 24.4, 31.8 and 39.2
   uV, b 716, 711 and 708 nV. The term grows with the lag, so the model would need a lead, which a
   causal element cannot give.

None of the three brought the null within 2 codes or the residual within 3 dB at tt on either core,
so none is in the product model; none was taken through the gain comparison. The switch law stayed the EKV law of
the LO-off fit until the charge-based law below replaced it. What the split leaves is the switch's output conductance and its gate charge shared
between gate and channel, which a charge-based switch (the quad transient fitted at both the LO and
the IF, not only its conversion) would need; that is the open part of model_trim_lever.

The records that `make model-codes` and `make model-blocker` wrote at cb2596d and `make
model-samples` at 5944875, all on the drawn core, therefore come from a model whose lever is about
0.15 of the drawn core's, and they do not hold for the product; doc/records/transistor_codes_*.csv
and `make samples` do. Of the 30 model samples, 21 clip at an end of the code range and read below the
transistors' trimmed IIP2 by 8.6 to 36.8 dB, 8 reach a null inside it and read 0.4 to 19.4 dB above, and
in sample 17 at tt the model's IM2 changes by 9.6 nV per code, under the trim's 10 nV floor, so its
trim has no null and the record says so. The first `make model-samples` run, at cb2596d, stopped
at that sample with the trim's slope error and wrote no record; the record now writes such a sample
as a row with its reason and no model figure (a0cca99), while any other failed run still ends it.

## Charge-based switch law

Each switch of ktm_quad_va is now a charge-based EKV channel. The LO-off EKV law above remains
available, because every new parameter defaults to zero (`python3 -m ktm.model --switch-law plain`
fits it).

- Pinch-off voltage vp = (vg - vt + sigma (vd - vs)) / n, with sigma the drain term (DIBL).
- Normalised currents i_f = F((vp - vs)/Ut) and i_r = F((vp - vd)/Ut), F(x) = ln^2(1 + e^(x/2)),
  and charges q = (sqrt(1 + 4 i) - 1)/2.
- I = i_spec (i_f - i_r)(1 + lambda (vd - vs)) / (1 + theta (q_f + q_r)).
- With x = q + 1/2, the inversion charge is Q_c = c_ch n Ut (4/3 (x_f^2 + x_f x_r + x_r^2)/(x_f + x_r) - 1).
  Ward-Dutton gives its source part Q_s = c_ch n Ut (4/15 (3 x_f^3 + 6 x_f^2 x_r + 4 x_f x_r^2 + 2 x_r^3)/(x_f + x_r)^2 - 1/2),
  and Q_d = Q_c - Q_s. The gate holds Q_c / n, and the bulk (VSS) holds the rest. c_ch is the
  gate-to-channel capacitance in strong inversion.
- c_ov is a fixed overlap from each gate to each source and drain.
- The linear gate capacitance of constant n, C_ox (n - 1)/n, stays in C_g to ground. C_g is the
  gate network's fit (C_gate, the former C_g) less c_channel. c_channel is the capacitance that the
  channel charge and the overlaps of one gate's two switches show the LO fundamental,
  Re(Q_1 / V_1). It is taken from the gate and CSP waveforms of the transistor quad transient, with
  CSP standing for both CS nodes, because they ripple alike at twice the LO. If the model's gate LO
  then misses the transistors' by more than 0.5 %, C_g is moved by the difference in equivalent gate
  capacitance and c_sw is refitted. At no corner was that needed.

A free theta fitted below zero (-0.025 at tt), which is a mobility that rises with inversion and
divides by zero near a 1.9 V gate, so theta is held at zero. lambda fits below zero and stands for
velocity saturation, since (1 + lambda V_DS) with lambda < 0 is the first-order form of
1 / (1 + V_DS / (E_c L)).

### The fit

benches/model/switch_2d.sp sweeps M3 of ktm_switches (block file without its wire estimates on a
flat core). The gate runs from 0 to 1.3 V in 20 mV steps, and the drain from 0 to 0.5 V above the
source in 10 mV steps. The source is held at the CS voltage that the LO sets (vcs_lo) and at 80 mV
either side, which covers the CS swing at twice the LO. An AC run at 10 MHz then gives C_gg, C_sg and
C_dg of one switch at 27 gate voltages and V_DS of 0, 0.14, 0.22 and 0.30 V, with the source at
vcs_lo. The deck takes 1.0 s of CPU.

ktm.switchlaw fits vt, n, i_spec, sigma and lambda by Levenberg-Marquardt (numpy only, since scipy is
not installed) to the log current above 1 uA and to the relative error of gds above 10 uA. gds is the
derivative of the swept current over the drain for both the transistor and the law. Points inside
the gate and V_DS ranges that the LO visits in the transistor quad transient, with a 50 mV margin,
weigh 1, and the rest weigh 0.1. At tt that range is 0.30 to 1.23 V at the gate and 0.13 to 0.30 V
across the switch. c_ch, c_ov and the linear rest c_gb then follow from the capacitance sweep by
linear least squares, with the law's vt and n. M4 to M6 keep thresholds of their own, offset from
M3's by the LO-off sweeps of switch_dc.sp, which are fitted with the rest of the new law held.

The fits below come from `python3 -m ktm.model --corner CORNER --nominal --core
build/extracted/ktm_core_reduced.spice` on the drawn core, with the working tree at 823fde9 and
uncommitted changes. The tt run was made from a copy of ktm/ and model/keitrimmixer.va identical to
the files now in place. All runs went through a wrapper that runs the two transistor two-tone runs
one after the other, which changes no figure. The misfits are the rms of log current, the rms
relative gds error and the rms capacitance error over the weighted points.

| corner | vt | n | i_spec | sigma | lambda | log misfit | gds misfit | c_ch | c_ov | c_gb | cap misfit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.322 V | 1.150 | 50.5 uA | 0.085 | -0.125 /V | 0.077 | 14.7 % | 72.6 fF | 13.4 fF | 9.4 fF | 1.58 fF |
| slow | 0.403 V | 1.150 | 41.9 uA | 0.080 | -0.160 /V | 0.099 | 18.3 % | 71.7 fF | 13.4 fF | 8.9 fF | 1.57 fF |
| fast | 0.234 V | 1.144 | 58.6 uA | 0.093 | -0.132 /V | 0.058 | 12.3 % | 74.0 fF | 13.5 fF | 9.6 fF | 1.57 fF |

At V_CS 0.40 V and V_IF 0.60 V (tt) the law gives gds/gm of 0.082, 0.092 and 0.194 at V_G of 0.8,
0.9 and 1.0 V, where the transistor sweep reads 0.086, 0.100 and 0.180. With sigma and lambda held
at zero the same fit of the tt sweep misses by 0.163 in log current and by 60 % in gds.

| corner | C_gate | c_channel | C_g | c_sw | gate LO, transistors | gate LO, model | conversion, transistors | conversion, model |
|---|---|---|---|---|---|---|---|---|
| tt | 119.3 fF | 94.1 fF | 25.2 fF | 0 | 0.848 at -23.5 deg | 0.850 at -23.5 deg | 1.0140 | 1.0126 |
| slow | 117.3 fF | 92.1 fF | 25.3 fF | 0 | 0.844 at -25.2 deg | 0.844 at -25.3 deg | 1.0382 | 1.0344 |
| fast | 123.7 fF | 98.6 fF | 25.1 fF | 3.3 fF | 0.848 at -22.0 deg | 0.849 at -22.0 deg | 0.9857 | 0.9858 |

The 25 fF left in C_g is close to the two switches' c_gb (19 fF). The gates now carry harmonics as
the transistors' do. In the quad transients at tt the second and third harmonics at GLP read 39.7 and
4.6 mV with the transistors, 36.5 and 7.8 mV with the charge law and none with the plain law, and the
CS nodes carry 84.5, 81.1 and 77.9 mV at twice the LO. At slow the charge law gives 38.8 and 5.4 mV
against 42.2 and 3.0 mV, and at fast 34.9 and 10.4 mV against 37.9 and 6.8 mV.

### Agreement

Same runs as above. The plain row is `python3 -m ktm.model --corner tt --nominal --core
build/extracted/ktm_core_reduced.spice --switch-law plain` on the same tree. b is the magnitude of
the IM2 line's slope in nV per code. The transistor nulls come from the two-tone bench with its
window at 220 ns and may be off by about a code.

| corner, law | gain_err_db | null model | null transistors | residual model | residual transistors | b model | b transistors |
|---|---|---|---|---|---|---|---|
| tt, plain | 0.323 dB | -100.9 | +2.15 | +66.77 dBm | +74.04 dBm | 136 nV | 835 nV |
| tt, charge | 0.023 dB | -50.4 | +2.15 | +88.15 dBm | +74.04 dBm | 250 nV | 835 nV |
| slow, charge | 0.034 dB | -115.3 | -3.02 | +68.99 dBm | +71.52 dBm | 184 nV | 841 nV |
| fast, charge | 0.033 dB | -16.8 | +4.96 | +83.32 dBm | +77.80 dBm | 340 nV | 747 nV |

- The charge law brings model_gain within 0.035 dB at every corner, against 0.32 to 0.40 dB with the
  plain law.
- The lever nearly doubles at tt (136 to 250 nV per code), but it is still 0.22 to 0.45 of the
  transistors'. The null misses by 52, 112 and 22 codes at tt, slow and fast, and the residual by
  14.1, 2.5 and 5.5 dB, so model_trim_lever stays open.
- The model's two-tone runs take 7 to 8 s of CPU each, where the plain law took 4 s. A model bench
  run took 358, 323 and 309 s of CPU at tt, slow and fast, most of it in the two transistor two-tone
  runs (122 to 150 s wall each).

### Design failures met

- A free mobility term fitted below zero. Likely cause: a law with constant n cannot follow the
  transistor's current over both moderate and strong inversion, and a denominator that falls with
  inversion took up part of the difference. Fix: theta is held at zero, and the law carries the
  misfit in the table.
- c_sw fits to zero at tt and slow, and the model quad converts 0.14 % and 0.37 % less than the
  transistors'. Cause: the overlaps alone place 27 fF on each CS node, and the source share of the
  channel charge adds to it. Together they take the place of the 48 fF that c_sw held with the plain
  law and slightly more, and c_sw cannot go below zero. Fix: none so far.
  The shortfall costs under 0.04 dB of gain.
- The lever still misses with the charge law alone. The quad-alone bench split it at the three
  corners: the law holds the common-mode lever and the CS ripple at twice the LO, but its tone lever
  is 0.08 to 0.39 of the transistors' and its null angle lies 20 to 24 degrees from theirs. This note
  first named the 5 MHz common-mode current as the missing part. The split runs below show otherwise:
  the model makes more of that current than the transistors, and what it lacks is how the switches
  divide their 5 MHz current between the IF sides while the IF swings. Fix: the fitted drain term
  below.
- The model's yield record (`make model-yield` at 09ad02e) stopped at tt sample 7: the model's
  two-tone run at code +15 ended with 'timestep too small' at 109 ps, on node rfp, with the default
  options of the project (gear, reltol 1e-4). Ten samples had trimmed before it, every one clipped
  at -32 or +31. Cause not found. The same sample and code ran to the end at a44cedc, whose
  ktm/model.py fits the law differently from 09ad02e's, with CS between 0.258 and 0.486 V
  (diagnostic run outside CI), so the stop could not be reproduced. The yield record was not rerun
  and model_yield stays in signoff/pending.

### Laws compared on the quad alone

| law | corner | common-mode lever | tone lever | null angle | CS ripple at 2 LO |
|---|---|---|---|---|---|
| transistors | tt | 0.206 | 586.8 nV per code | 16.3 deg | 50.65 mV |
| EKV of the LO-off fit | tt | 0.316 (53 % off) | 107 nV per code at 24 deg (117 % off) | 3.8 deg | 0.1 % off |
| charge-based EKV | tt | 0.215 (4.4 %) | 48.7 nV per code (92 %) | 172.5 deg (23.8 deg off) | 50.08 mV (1.1 %) |
| transistors | slow | 0.174 | 486.9 nV per code | 4.9 deg | 47.17 mV |
| charge-based EKV | slow | 0.186 (6.7 %) | 123.3 nV per code at -6 deg (125 %) | 161.3 deg (23.6 deg off) | 46.50 mV (1.4 %) |
| transistors | fast | 0.251 | 713.8 nV per code | 30.8 deg | 52.73 mV |
| charge-based EKV | fast | 0.258 (2.6 %) | 276.6 nV per code (61 %) | 11.0 deg (19.8 deg off) | 52.08 mV (1.2 %) |

The rows come from `make quad-alone` (now doc/records/quad_alone_charge_*.csv, drawn core's fit, no
mismatch, working tree at d80639b and 823fde9 with the charge law uncommitted: the Verilog-A file of
6c4e8e4, and a ktm/model.py that differs from 6c4e8e4's in its help text and the floor of its
threshold fit, which was not rerun), and the EKV row from the first tt call of the same target on the
law then committed (quad_alone.md). The agreement asked is 10 %, 10 %, 2 degrees and 10 %.

## The drain term

### What the split runs showed

The quad-alone bench now has a fifth figure, the drain lever: the 5 MHz current that the switches
put into the IF difference per mV of IF DC offset, with the tones at CS and the IF held by 51 ohm a
side (quad_alone.md). Its runs, and copies of the bench's decks changed one element at a time at tt
(diagnostic runs outside CI, tt fit on the drawn core, tones at the quad_leak level, the same window
and LO reversal), split the tone lever as follows.

- With the IF held, the charge law's drain lever is 0.83, 0.85 and 0.82 of the transistors' at tt,
  slow and fast (10.23 against 12.28 nA per mV at tt, same phase), once the model keeps its
  operating point (below). The drain sensitivity that a held IF sees is mostly there.
- With ktm_load replaced by two resistors of the fitted rl and the code's imbalance, the same law
  reads 0.10, 0.32 and 0.41 of the transistors' tone lever (60.4 against 578.5 nV per code at tt).
  The IF then carries the 20 and 25 MHz tones at 98 mV differential, against 14 mV with it held.
- In the same resistor run at tt the model's IF common mode at 5 MHz is 242 uV against 133 uV, and
  its CS at 5 MHz 300 uV against 162 uV. The load's imbalance times that common mode gives about
  0.8 uV, against 9.25 uV of differential IM2 on the transistors and 0.04 uV on the model. The
  common-mode current is too large, not missing, and the differential part comes from elsewhere.
- So the part that the law lacks needs the IF swing. Two IF tones at the drains, taken through a
  switch's output current that curves in V_DS, make a 5 MHz current on each side, and a DC offset
  between the sides makes those two unequal. In a DC sweep of one switch outside CI (source at
  0.39 V, the grid that switch_2d.sp's source sweeps now cover) the transistor's d2I/dV_D2 at a 1.2 V gate runs -40.0, -27.5, -18.0 and
  -11.6 mA/V2 at V_D of 0.60, 0.65, 0.70 and 0.75 V, where the charge law stays at -34.4, -33.5,
  -30.2 and -22.5. At a 1.0 V gate the two run -9.6 to -1.4 and -14.9 to -0.3. The law's third
  derivative in the drain is small where the transistor's is large.

### Operating point

The held-IF run of the charge law found a DC point with CSP and CSN at -6.82 V, IF common mode at
1.2 V, and stopped with 'timestep too small' (R36). Cause: the law's drain factor
m = 1 + lambda V_DS, with lambda of -0.125 /V, reaches zero at a V_DS of 8 V and turns negative
beyond it, so at CS far below ground the channels carry whatever current the node needs and a false
solution exists. Fix, in model/keitrimmixer.va and ktm/switchlaw.py alike:

- m is held above 0.2 by a softplus of width 0.05, which moves it by 6e-9 at V_DS = 0.2 V;
- each channel carries 1 nS across it, so no node floats with every switch off;
- the transconductor's polynomial takes its gate and CS excursions through a limit that is exact up
  to 0.3 V and bends towards 0.4 V beyond it, because a cubic followed out to volts has false points
  of its own.

The held run then ends with CS between 0.251 and 0.508 V, where the transistor quad's reads 0.246
to 0.511 V (copies of the bench's held deck at tt, outside CI, the transistor quad from its schematic
with its wire estimates). tests/test_model_operating_point.py
runs the held case on the tt model (tests/cases/model_tt_nominal.spice, written by `make
model-cases`), fails with the Verilog-A file of a44cedc and passes with the floor, and runs tt sample
7 at code +15 to the end with CS inside the transistors' range. That sample stopped the yield record
at 09ad02e, but ran to the end at a44cedc already, before the floor, so its test guards the run
without reproducing the stop.

### Laws and terms tried on the quad alone

Three laws or terms carry the five figures at the three corners. The transistor figures and the
charge law's are those of doc/records/quad_alone_charge_*.csv, and the drain term's those of `make
quad-alone` at 8f0e02e (doc/records/quad_alone_*.csv, whose transistor runs repeat the charge-law
records' figures). Each entry is the model's difference from the transistors, against 10 %, 10 %,
2 degrees, 10 % and 10 %.

| law or term | corner | cm_lever | tone lever | null angle | CS ripple | drain lever |
|---|---|---|---|---|---|---|
| transistors | tt | 0.206 | 586.8 nV at 178.0 deg | 16.3 deg | 50.65 mV | 12.28 nA/mV |
| charge law | tt | 4.4 % | 92 % | 23.8 deg | 1.1 % | 16.7 % |
| velocity law | tt | 2.2 % | 134 % (201.7 nV at -3.3 deg) | 34.6 deg | 4.6 % | 20.5 % |
| charge law and drain term | tt | 4.4 % | 1.9 % | 1.1 deg | 1.1 % | 14.6 % |
| transistors | slow | 0.174 | 486.9 nV at 178.5 deg | 4.9 deg | 47.17 mV | 15.97 nA/mV |
| charge law | slow | 6.7 % | 125 % | 23.6 deg | 1.4 % | 15.6 % |
| velocity law | slow | 1.9 % | 201 % (492.5 nV at -2.0 deg) | 36.8 deg | 2.7 % | 12.2 % |
| charge law and drain term | slow | 6.7 % | 4.3 % | 1.3 deg | 1.4 % | 14.0 % |
| transistors | fast | 0.251 | 713.8 nV at 177.4 deg | 30.8 deg | 52.73 mV | 9.27 nA/mV |
| charge law | fast | 2.6 % | 61 % | 19.8 deg | 1.2 % | 17.9 % |
| velocity law | fast | 2.0 % | 68 % (231.6 nV at 177.4 deg) | 22.0 deg | 4.4 % | 22.7 % |
| charge law and drain term | fast | 2.6 % | 0.3 % | 0.7 deg | 1.2 % | 15.3 % |

- Velocity law. The charge law refitted with a velocity-saturation term,
  I = i_spec (i_f - i_r) m / sqrt(1 + (vsat (q_f - q_r))^2), on the current, gds, drain curvature and
  source curvature of the source sweeps over the gate and V_DS ranges that the LO visits
  (`--switch-law velocity`, switchlaw.fit_curvature). At tt it fits vsat 0.050, n 1.25 and
  lambda -0.26 /V. A standalone fit of the same sweeps at V_CS = 0.40 V (outside CI) gave misfits of
  0.12 in log current, 13 % in gds, 33 % in drain curvature and 19 % in source curvature, where the
  charge law's tt parameters give 0.07, 20 %, 53 % and 12 %.
  In a copy of the resistor run with that standalone fit's parameters it brings the CS and IF common
  mode at 5 MHz to the transistors' (174 and 134 uV against 162 and 133 uV), but its tone lever has
  the wrong sign at tt and slow. Runs: `python3 -m
  ktm.quadalone --quad model --switch-law velocity` at each corner from the working tree before
  8f0e02e (the same equations as 8f0e02e), read with `--post` beside the transistor runs of the
  charge-law records. Its whole model (`python3 -m ktm.modelcompare --switch-law velocity` from the
  same tree) has a lever of 22, 278 and 294 nV per code and nulls at +593, +88.2 and -19.5 at tt,
  slow and fast, so it was not taken further.

- Charge law and drain term. ktm_quad_va carries i = drain_k3 w^3 + drain_k5 w^5 from IFP to IFN,
  w = tanh(V(IFP, IFN) / 1 V). With an offset d and IF tones v it gives 3 drain_k3 d v^2 at 5 MHz,
  the mechanism above, and the tanh bounds it outside the IF's range. `make drain-term`
  (ktm/drainterm.py) fits both coefficients on the tone runs of the quad-alone bench at the quad_leak
  tone currents and at 3.16 times them, at codes -16 and +15 on both quads, by least squares on the
  two complex levers relative to the transistors', from one run with the term off and one with each
  coefficient alone, and refines by the same slopes. doc/records/drain_term_*.csv at 8f0e02e:

| corner | drain_k3 | drain_k5 | tone lever at 1x, transistors and model | at 3.16x | misfit at 1x and 3.16x |
|---|---|---|---|---|---|
| tt | 2.216e-4 A/V3 | -1.040e-4 A/V5 | 586.8 and 585.2 nV per code | 13203 and 13317 | 1.5 % and 0.9 % |
| slow | 2.355e-4 | -1.401e-4 | 486.9 and 478.9 | 15109 and 15389 | 4.3 % and 1.9 % |
| fast | 2.132e-4 | -0.964e-4 | 713.8 and 716.0 | 11265 and 11329 | 0.3 % and 0.6 % |

  With the term the quad meets four of the five figures at every corner: the tone lever within
  0.3 to 4.3 %, the null angle within 0.7 to 1.3 degrees, and the common-mode lever and the ripple
  as before. The drain lever at a held IF reads 0.85 to 0.86 of the transistors', 14.0 to 15.3 % off,
  so the term, fitted where the IF swings, adds little where it is held.
  The law alone reads 53.7 nV per code at 1x and 12159 at 3.16x at tt, so the term carries the
  lever at the quad_leak level, and the law most of it at ten times the IM2. Each fit took 1,474 to
  1,538 s of CPU and about 1,000 s of wall time with two runs side by side.

## Whole model with the drain term

`make model` at 8f0e02e (ktm.model with --drain-term, then ktm.modelcompare against the transistor
records, drawn core, no mismatch; doc/records/model_fit_*.csv and model_compare_*.csv). The CI model
bench fits the law without the term and compares the gain alone. The term lowers the model's gain
by 0.0015 dB at tt (10.9254 against 10.9269 dB, `python3 -m ktm.model --corner tt --nominal
--gain-only` at 8f0e02e with and without --drain-term), because the gain bench's single tone leaves
the IF difference far below its cube.

| corner | gain_err_db | lever, model and transistors | null, model and transistors | residual, model and transistors |
|---|---|---|---|---|
| tt | 0.024 dB | 798.9 and 835.2 nV per code | -12.68 and +2.15 | +83.11 and +74.04 dBm |
| slow | 0.034 dB | 828.6 and 841.3 | -22.47 and -3.02 | +82.77 and +71.52 dBm |
| fast | 0.034 dB | 743.8 and 747.2 | -5.12 and +4.96 | +82.91 and +77.80 dBm |

The IM2 phasors against the transistor records (model minus transistors, size in dB and phase in
degrees; codes where the transistors read +60 dBm or more are not judged):

| corner, tone power | -32 | -16 | 0 | +15 | +31 | null, model and transistors |
|---|---|---|---|---|---|---|
| tt, -30 dBm | -5.25, +0.8 | -15.11, -2.2 | +14.47, -160.4 (not judged) | +6.26, -2.6 | +3.16, -0.7 | -12.68 and +2.13 |
| slow, -30 dBm | -8.99, -2.0 | -6.19, -172.5 | +16.24, -17.7 (not judged) | +6.21, -2.7 | +3.68, -0.8 | -22.45 and -3.05 |
| fast, -30 dBm | -2.78, +0.3 | -5.74, +0.0 | +0.15, -171.7 | +5.99, -1.8 | +2.76, -0.5 | -5.12 and +4.91 |
| tt, -40 dBm | | -10.56, -171.0 | | +6.32, -3.3 | | -21.61 and +0.04 |
| tt, -20 dBm | | -3.08, +0.4 | | +4.78, -1.0 | | -0.10 and +6.39 |

The comparison's transistor line runs through all five codes, so its nulls differ from ktm.model's
two-code line by up to 0.05 code. Of 42 judged figures 27 miss. Each ktm.modelcompare run took 72 to
114 s of CPU, and each ktm.model run with its two transistor two-tone runs about 410 s.

The model's IIP3 reads -5.41, -5.91 and -4.87 dBm against the transistors' -5.06, -5.50 and -4.48
dBm (sign-off snapshot), 0.35 to 0.41 dB low, where the charge law alone read 0.73 to 1.10 dB high.

The lever now holds within 4.3 % at every corner, where the charge law alone gave 0.22 to 0.45 of
it, and the null moved from 52, 112 and 22 codes off to 15, 19 and 10. The model's IM2 line is offset
from the transistors' by about 12 uV in phase with the lever, and its part across the trim's
direction is smaller, so null and residual still miss (2 codes and 3 dB asked) and
model_trim_lever stays in signoff/pending.

### What is left: the offset of the IM2 line

Diagnostic runs outside CI at tt, tt fit with the drain term:

- With C_k removed (ck = 0, codes -16 and +15, half sum over the LO reversal, drawn core at
  8f0e02e) the transistors' null reads +1.09 and the model's -2.13, 3.2 codes apart. With C_k the
  two read +2.15 and -12.68. The LO-leakage part thus moves the transistors' null by +1.1 codes and
  the model's by -10.6, and carries most of the miss at tt. Runs: `python3 -m ktm.coderuns --corner
  tt --codes=-16,15 --set ck=0` (300 s of CPU) and the model's two-tone deck with ck = 0 from a
  ktm.modelrecords fit with the drain term.
- On the quad alone the LO term of the model with the drain term nulls at 17.3 degrees against the
  transistors' 16.3, with its two sinusoid terms 18.7 and 18.8 uV against 17.7 and 17.6 uV. The
  quad's response to an LO-frequency CS current of given phase is therefore right.
- In the whole mixer the LO at the pair's gates is 884.8 uV at -17.9 degrees on the model and
  872.1 uV at -17.5 degrees on the transistors (the transistor run being the same deck on the drawn
  core), and the differential CS voltage at the LO 1839 uV at 99.6 degrees against 1801 uV at 96.8.
  The transistors' transadmittance lags the model's by about 1.6 degrees in the AC run of ktm_gm.
- Removing the transconductor's higher terms one group at a time (g3, the four cross terms gx, the
  drain terms go2 and go3) moved the model's IM2 at code -16 by 0.3, 1.9 and 1.4 uV in the LO-normal
  transient, none of them the 9 uV or so of the excess LO-leakage part.

So the leaked LO reaches the quad at nearly the right size and phase, and the quad answers an
LO-frequency current as the transistors' does, yet in the whole mixer the LO-leakage part of the IM2 is
about ten times the transistors'. The same tt model on the schematic core (`python3 -m ktm.model
--corner tt --nominal --drain-term doc/records/drain_term_tt.csv`, fitted there, gain_err_db 0.20 dB)
reads a lever of 1184 against 1186 nV per code and a null of -10.12 against -1.66. Copies of the
schematic two-tone deck with one block swapped for its model (the drawn core's tt fit, codes -16 and
+15) put the null at -2.07 with every block as transistors, -5.78 with the model quad and -4.70 with
the model transconductor. Each block carries part of the offset, and no single one carries it. The
cause is not found.

### Design failures met in this work

- The first version of the operating-point test built the held case on the whole model netlist, so
  ktm_bias came from the model's bias sources. It passed with the Verilog-A file of a44cedc, which
  the held case had stopped. Cause: with the transistor bias the DC solution starts elsewhere. Fix:
  the test takes ktm_quad alone from the model netlist and the bias and load as transistors, as the
  bench does, and then fails on a44cedc's file.
- `make model` first named the phony drain-term target as a prerequisite and refitted the term, about
  1,500 s of CPU a corner, on every call. Fix: it depends on the records, which `make drain-term`
  rewrites on demand.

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
