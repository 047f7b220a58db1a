# LO leakage into the RF input, mixed in the quad

The benches couple each RF port to its LO port through C_k = 1.3 fF, which puts the RF 60.3 dB down
at the LO port (twotone.rf_lo_coupling_db at tt). The same capacitor puts the LO on the RF input,
about 1 mV differential at the pair's gates. With no mismatch at code 0 the two-tone bench reads
+43.8 dBm at tt and about +41 dBm at slow, and a copy of the bench with C_k made one-way showed that
the LO-to-RF direction sets it (RF to LO only: +87.3 dBm at tt). The RF-to-LO self-mixing term of
"Second-Order Intermodulation Mechanisms in CMOS Downconverters", section III, is therefore about
44 dB weaker than this term, and the name self-mixing does not fit it. We call it the LO-leakage term.

## Where the product is made

The product lies at LO - 5 MHz and LO + 5 MHz, and the quad converts it to the 5 MHz IF without any
mismatch. Two diagnostic decks split the chain at the CS nodes. Both are on the schematic at tt,
without mismatch, 5 ps step, 200 ns window after 60 ns, read by a DFT of the recorded waveform.

- benches/gm_leak.sp holds ktm_gm alone with the tones, the LO source, C_k and ktm_quad as the LO
  port's load (on nodes of its own). CSP and CSN are held at V_CS by voltage sources, and the
  differential current in them is read at LO +- 5 MHz against the tone currents.
- benches/quad_leak.sp (ktm_quad, ktm_load at code 0, ktm_bias, 1 pF) takes the currents that
  gm_leak.sp measured as current sinks at CSP and CSN: 0.9 mA per side, the two tones at 0.559 mA
  differential, and the LO-frequency current of 21.5 uA with its measured phase (parameter ilo,
  set to 0 and to twice its value for the other two rows). The IF is read at 5 MHz.

Both decks were run by hand with ngspice, each with a header of the tt model sections, 27 C and
1.2 V placed ahead of it, and read with a short DFT script over the window that is not part of the
project. gm_leak.sp repeats the fixture's source and coupling lines, because mixer_fixture.inc also
instantiates the whole mixer. No make target runs either deck yet.

| run | equivalent IIP2 |
|---|---|
| ktm_gm alone, CS held at 0.25 V | +76.1 dBm |
| quad fed with the tone currents only | +62.0 dBm |
| quad fed with the tone currents and the 21.5 uA LO current | +33.0 dBm |
| the same with the LO current doubled | +26.8 dBm |
| whole mixer, two-tone bench, code 0 | +43.8 dBm |

The transconductor is linear enough. It turns the LO at its gates into an LO-frequency current
(gm times 1 mV), and the switching quad mixes that current with the tone currents. The product falls
6 dB for each halving of the LO current, so it is first order in the leaked LO. The quad alone reads
worse than the whole mixer because ideal current sinks leave the CS nodes free to swing (95 mV at
the tone against a few tens of mV with the pair's drain loading).

The pair's own cubic is small at its bias. `make gmid` now writes g2/g1 and g3/g1 against gm/ID for
L of 0.13 to 1 um at -20, 27 and 85 C (build/gmid/nmos_linearity.csv, V_DS 0.2 V), and
`make sizes` reads the pair's g3/g1 at its current density: -1.1, -4.2 and -7.2 1/V^2 at -20, 27
and 85 C. The g3 null of L = 0.2 um lies at gm/ID 11.4, 11.0 and 10.4 there, and the pair runs at
gm/ID 10.4, on the strong-inversion side of it at every temperature. A pair at gm/ID 15 would have
g3/g1 near +42 1/V^2.

## Mechanism

A switch pair steers its tail current with a law that depends on that current while both switches
conduct. In strong inversion the differential output near the crossing goes as v sqrt(beta I_tail),
so a third-order term in the tail current survives: the LO-frequency current times the two tone
currents gives LO - 5 MHz and LO + 5 MHz, and the LO-odd commutation brings them to 5 MHz. Relative
to the IF tones the term scales as (i_signal / I_switch)^2, with i_signal proportional to gm. For a
fixed gain gm RL and a fixed load drop V_RL = I_switch RL, the term's IIP2 therefore goes as V_RL^2,
so more margin needs load headroom that the 1.14 V supply does not have.

## Candidates tried

Each was a copy of the project with the change, run through `signoff sim ... gain twotone --corner tt
--samples 0` on the schematic, with the bench as it stood before the 6 ps step. The base reads
11.21 dB and +43.8 dBm. The first try of the wider pair kept XRGB, whose 0.25 V drop then put the
GB diode (V_GS 0.35 to 0.38 V) in triode, so the pair's current ran away and the IF common mode fell to
0.48 V. XRGB was shorted for the first row to avoid that. With it shorted, the base reads 11.34 dB and
+39.4 dBm.

| candidate | gain (dB) | IIP2 at code 0 (dBm) | why rejected |
|---|---|---|---|
| pair 4 and 8 times wider at 2 mA (gm/ID near 14 and 20), GB diode scaled, its drain resistor shorted | 7.58, 3.15 | +42.5, +46.6 | C_in and the drain capacitance at CS take the gain |
| bleed 1.45 mA per side, R_cs set for V_CS of 0.33 and 0.37 V (0.317 and 0.349 V in the run, M1 keeps 139 and 171 mV) | 11.57, 11.29 | +38.7, +38.8 | less switch current raises i_signal / I_switch |
| switches at L 0.13 um with the same area (66 um) and 1.5 times it (99 um) | 11.76, 11.64 | +40.9, +38.8 | the crossing law moves little in moderate inversion |
| C_lo 3 pF for a larger LO at the gates | 11.07 | +43.5 | the crossing time is not what limits |

A proxy deck (gm_leak.sp with 50 ohm at the CS nodes in place of the quad) had pointed at the pair's
drain nonlinearity, with +44 dBm at V_CS 0.25 V and +56.8 dBm at 0.45 V. The whole-mixer run with
V_CS raised (second row) did not improve, so the proxy was wrong about the mechanism, and the quad
decks above replaced it.

Neither a fixed offset in the load nor a cancelling capacitor is taken, because either one suits only
one sign of the coupling. A pair at its g3 null, the review's candidate, is what the circuit already
has. The design is unchanged.

## The term at three corners

`make selfmix CORNER=... CROSSED=0|1` runs the trim with no mismatch and C_k in place, straight or
crossed (RFP to LON, RFN to LOP), on the schematic with the 6 ps bench. null_code is the final fit's
c0, and iip2_balance_dbm is that fit read at code -1/2, where the load holds no imbalance, so it is
the term itself.

| corner | coupling | null c0 | term at code -1/2 | chosen code | trimmed IIP2 | residual | CPU |
|---|---|---|---|---|---|---|---|
| tt | straight | +29.4 | +43.01 dBm | +29 | +77.11 dBm | +83.30 dBm | 380 s |
| tt | crossed | -30.4 | +42.87 dBm | -30 | +77.06 dBm | +83.12 dBm | 386 s |
| slow | straight | +49.8 | +40.58 dBm | +31, clipped | +49.11 dBm | +70.76 dBm | 315 s |
| slow | crossed | -50.8 | +40.57 dBm | -32, clipped | +49.10 dBm | +70.75 dBm | 317 s |
| fast | straight | +19.8 | +44.67 dBm | +20 | +80.87 dBm | +96.74 dBm | 225 s |
| fast | crossed | -20.6 | +44.53 dBm | -21 | +80.94 dBm | +98.88 dBm | 372 s |

The term changes sign with the coupling and keeps its size within 0.2 dB. Its null lies 20 to 51
codes from centre against the 10 codes required, and the term reads +40.6 to +44.7 dBm against the
+56 dBm that the specification carries for self-mixing. Every fit beyond +-20 took the refit, so
these trims made five two-tone runs each (three at fast with the straight coupling, whose null needed no refit).

## The term on the drawn core

The same runs on the reduced extraction of the drawn core (`make selfmix CORNER=... CROSSED=0|1`,
which now takes ktm_core from build/extracted/ktm_core_reduced.spice, each with five other trims on
the machine):

| corner | coupling | null c0 | term at code -1/2 | chosen code | trimmed IIP2 | residual | CPU |
|---|---|---|---|---|---|---|---|
| tt | straight | +51.1 | +42.47 dBm | +31, clipped | +50.62 dBm | +71.02 dBm | 330 s |
| tt | crossed | -44.8 | +43.75 dBm | -32, clipped | +54.51 dBm | +75.78 dBm | 319 s |
| slow | straight | +89.7 | +40.60 dBm | +31, clipped | +44.27 dBm | +60.19 dBm | 333 s |
| slow | crossed | -81.5 | +41.49 dBm | -32, clipped | +45.68 dBm | +60.80 dBm | 342 s |
| fast | straight | +30.3 | +43.24 dBm | +30 | +79.26 dBm | +81.57 dBm | 391 s |
| fast | crossed | -26.8 | +44.66 dBm | -27 | +87.62 dBm | +114.34 dBm | 398 s |

The term keeps its size, but the trim reaches about 0.6 times as far per code as on the schematic, so
every null lies about 1.7 times further out. The drawn core carries a small term of its own: with
C_k removed (`make floor` on the same netlist) the null lies at +3.2 and the IIP2 at code -1/2 reads
+65.4 dBm, which is why the two signs of the coupling differ by a few codes.

The smaller reach was split with the same floor run (tt, no mismatch, C_k removed) on copies of the
reduced netlist, each with one group of its capacitors deleted. The reach is the fit's IM2 magnitude
per code, input-referred, read from both fit runs (they agree to 0.1 %):

| netlist | reach per code | null | IIP2 at code -1/2 |
|---|---|---|---|
| schematic with estimated wire loads | 2.18e-4 | -0.5 | +118.5 dBm |
| reduced extraction | 1.42e-4 | +3.2 | +65.4 dBm |
| without the GP and GN capacitors to ground | 1.44e-4 | +3.3 | +65.2 dBm |
| without the CSP and CSN capacitors to ground | 1.61e-4 | +3.0 | +65.0 dBm |
| without any coupling capacitor | 1.66e-4 | +1.1 | +71.8 dBm |
| without the GLP and GLN capacitors to ground | 1.42e-4 | +2.9 | +66.2 dBm |
| without the IFP and IFN capacitors to ground | 1.35e-4 | +0.7 | +75.3 dBm |

No single group restores the reach. The CS capacitance and the couplings give back 13 and 16 %,
and the rest, about a quarter of the loss, lies in the devices as drawn (their junction areas and
pre_layout=0), which these runs did not split. The GP and GN capacitance to ground, most of it the
C_rf bottom plates, does not move the reach, so turning C_rf over would not move the nulls. The layout's own term comes mostly from the
couplings and the IF capacitors, which are not quite alike on the two sides (7.9 and 5.2 fF to
ground on IFP and IFN, for one).

## Splits of the quad

A second set of diagnostic runs varied one thing at a time in copies of quad_leak.sp (tt, 5 ps step,
the same DFT window), reading the 5 MHz product against the 20 MHz IF tone. The figure is the
product's level in dBc and the equivalent IIP2 that it implies against the base row.

| quad_leak.sp copy | IF tone | product | equivalent IIP2 |
|---|---|---|---|
| as committed (30 fF at each CS node) | 167 mV | -63.0 dBc | +33.0 dBm |
| no LO current | 167 mV | -92.0 dBc | +62.1 dBm |
| 1 fF at each CS node | 171 mV | -67.5 dBc | +37.5 dBm |
| 100 fF at each CS node | 149 mV | -65.6 dBc | +35.6 dBm |
| 200 fF at each CS node | 121 mV | -80.5 dBc | +50.5 dBm |
| 400 and 800 fF at each CS node | 81 and 48 mV | -77.0 and -81.8 dBc | +47.0 and +51.8 dBm |
| LO source twice as large (1.12 V per side) | 158 mV | -68.2 dBc | +38.3 dBm |
| LO source 5 ohm per side in place of 50 | 168 mV | -65.1 dBc | +35.1 dBm |
| switches twice as wide (66 um, 16 fingers) | 158 mV | -62.1 dBc | +32.1 dBm |

A larger LO at the gates helps by about 5 dB for 6 dB of amplitude, as the crossing model above
predicts, but the 100 ohm, +2 dBm source already gives 0.45 V of its 0.56 V open-circuit peak at the
gates, so a larger C_lo buys at most 2 dB (the C_lo row of the table above read -0.3 dB). Wider
switches do not help, because their own capacitance at CS grows with them. With ideal current sinks
the CS capacitance moves the product both ways by 15 dB, so the quad alone cannot tell which way the
whole mixer goes. In the whole mixer (schematic, two-tone bench, 6 ps, tt, code 0, no mismatch,
`signoff sim ... gain twotone --corner tt --samples 0` on copies of the project) it goes the wrong
way, with the gain:

| CS wire load per side | gain | IIP2 at code 0 |
|---|---|---|
| 30 fF (the estimate) | 11.21 dB | +43.52 dBm |
| 130 fF | 9.81 dB | +40.44 dBm |
| 230 fF | 8.46 dB | +39.13 dBm |
| 430 fF | 6.13 dB | +38.26 dBm |

The drawn core, reduced by layout/reduce.py, reads 10.40 dB and +42.64 dBm in the same run, with
about 49 fF at each CS node.

## Why the term is out of reach here

The figures in this section are hand calculations from the runs above, not simulations. The term is
first order in the LO at the RF gates, and no element at the RF port can change the ratio
of leaked LO to signal there: both reach the port through the same node impedance, the LO as a current
through C_k and the signal through the 50 ohm half of the source. A shunt termination that scales both
by k improves the term's IIP2 by 40 log(1/k) but takes 20 log(1/k) of gain. The 13 dB still needed (from
+43 to +56 dBm) would cost about 6.5 dB of gain against 1.2 dB of margin at tt on the schematic and
0.4 dB on the drawn core, and winning the gain back needs more load
drop than the 1.14 V supply leaves, or more than the 0.23 mW of power margin.

The fitted null moves towards centre only if the trim reaches further per code. The span cannot grow,
because a step of at most 0.04 % over 63 codes gives at most 1.26 % against the 1.157 % drawn. The
reach per code is the load step times the transconductor's common-mode IM2 current, which at slow
would have to grow five times to bring the null from +50 to within 10 codes on the schematic, and
nine times from +90 on the drawn core. The pair's g2/g1 grows
roughly with gm/ID, and the wider pairs above lost the gain to C_in before they reached that. A separate
common-mode IM2 source in weak inversion at gm/ID 25 (g2 near I_D (gm/ID)^2 / 2) would need about
0.9 mA per side to add four times the pair's g2, taken as I_D (gm/ID)^2 / 3 at 2 mA and gm/ID 10.4, which is 2.2 mW against 0.23 mW of margin.

These are the fifth to seventh recorded attempts on this term (CS capacitance, a larger LO at the gates,
wider switches in the quad-alone split), after the four candidates above. We take the term as out of
reach within the specification's supply, power and gain, and the rows that it moves stay in the
pending list with their best figures: iip2_trimmed at slow, and the mismatch-free null of `make selfmix`.

## Status

The term stays near +43.5 dBm at tt on the schematic and +42.6 dBm on the drawn core. The trim still
cancels it, because it lies along the trim's own direction, but the null sits near code 29 at tt and
beyond the span at slow. The trim at slow with the coupling crossed clipped at code -32 on both samples
and reached +49.32 and +56.28 dBm (doc/crossings.md). Switches held in weak inversion at the crossing
would steer their current by a law that does not depend on it, but at 0.45 mA a switch they would need
several hundred um of width, whose gate capacitance the 100 ohm LO source cannot drive to 0.45 V, so
that candidate was not run. A cure needs an architecture change, such as a cascoded or current-driven
(passive) quad or an LO buffer, which the specification's four blocks do not hold.
