# LO leakage into the RF input, mixed in the quad

The benches couple each RF port to its LO port through C_k = 1.3 fF, which puts the RF 60.3 dB down
at the LO port (twotone.rf_lo_coupling_db at tt). The same capacitor puts the LO on the RF input,
about 1 mV differential at the pair's gates. Before the phase element, with no mismatch at code 0,
the two-tone bench read +43.8 dBm at tt and about +41 dBm at slow, and a copy of the bench with C_k
made one-way showed that the LO-to-RF direction sets it (RF to LO only: +87.3 dBm at tt). The RF-to-LO
self-mixing term of "Second-Order Intermodulation Mechanisms in CMOS Downconverters", section III, is
therefore about 44 dB weaker than this term, and the name self-mixing does not fit it. We call it the
LO-leakage term.

The term's size goes as the sine of the leaked LO current's phase against the switch-gate LO. ktm_quad
therefore carries a phase element, 275 ohm of 8 um wide rppd (XRLO1, XRLO2) between each C_lo and its
switch gates, which lags the gate LO to where the term nulls. R_lb biases the gates through it from
the C_lo side. The element brings the mismatch-free null within a few codes of centre at every locked
corner, for either sign of the coupling, so the trim no longer clips.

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
instantiates the whole mixer. quad_leak.sp now runs as the design bench quad_leak, whose post script
reads the product against the IF tone, and `make quadphase` sweeps its LO-current phase (below).
The table comes from the design before the phase element.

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

Near each switching instant the product is proportional to the LO-frequency current at that instant.
It vanishes when that current crosses zero where the gate LO does, and its size goes as the sine of
the current's phase against the switch-gate LO. The leaked current comes through C_k, about 90 degrees
ahead of the LO port, and the transconductor passes it to CS almost unshifted. A gate network that
passes the LO to the gates in phase with the port therefore leaves the quad far from the null, and
the term can be moved by the gate LO's phase alone, without touching the gain, the supply or the
power.

## The phase of the leaked current

`make quadphase` runs quad_leak.sp at tt with the injected LO-frequency current's phase (phl) swept
over the cycle, on the schematic of ktm_quad, ktm_load and ktm_bias (5 ps step, 200 ns window after
60 ns). The first column is a copy of the project at 8b31fc2, before the element, with the same deck
and post script. The second is the 350 ohm element with R_lb still at the gate, at be35b6c with the
deck and post script, then uncommitted, as they were later committed. The third is the design as it
now stands (275 ohm, R_lb at LCP, the V_CS replica bias), `make quadphase` on the design of d5445c6. The product is
read against the 20 MHz IF tone.

| phl | no element | 350 ohm element | 275 ohm, as built |
|---|---|---|---|
| 0 | -62.3 dBc | -81.2 dBc | -72.5 dBc |
| 30 | -76.9 dBc | -67.1 dBc | -69.0 dBc |
| 60 | -65.7 dBc | -61.5 dBc | -61.5 dBc |
| 90 | -59.7 dBc | -59.9 dBc | -59.1 dBc |
| 120 | -58.0 dBc | -60.8 dBc | -59.4 dBc |
| 150 | -58.8 dBc | -64.9 dBc | -62.6 dBc |
| 180 | -62.8 dBc | -83.1 dBc | -73.3 dBc |
| 210 | -80.4 dBc | -66.7 dBc | -68.5 dBc |
| 240 | -65.0 dBc | -61.3 dBc | -61.2 dBc |
| 270 | -59.4 dBc | -59.7 dBc | -58.9 dBc |
| 300 | -57.7 dBc | -60.6 dBc | -59.2 dBc |
| 330 | -58.5 dBc | -64.6 dBc | -62.3 dBc |

Without the element the nulls lie near 30 and 210 degrees and the phase that gm_leak.sp measured
(70.09 degrees) reads -63.0 dBc, 20 dB above the null. The element moves both nulls by about 30
degrees, as far as it lags the gate LO (gate_lag_deg 29.7 at tt in the two-tone bench with 350 ohm).
The element as built moves them by about 15 to 20 degrees, between the sampled points (gate_lag_deg
26.1 at tt in CI).
The quad alone, fed from ideal current sinks, is no guide to the right amount of lag, because its CS
nodes swing freely (see "Where the product is made"). The element is therefore sized in the whole
mixer on the drawn core.

## The phase element

Each side holds an 8 um wide rppd between the bottom plate of C_lo (net LCP or LCN) and the gate
track. The gate node sees R_lo into its own capacitance, about 120 fF from the model's fit, so R_lo
sets the gate LO's lag. R_lb (3.3 kohm) runs from LB to LCP, not to the gate. At the gate it would
shunt the node and add a lead of 2 to 3 degrees, which R_lo would have to take back at the cost of
swing. With R_lb at LCP, the two-tone bench read 0.390 V of gate LO at slow against 0.368 V with R_lb
at the gate, both with 400 ohm.

The element was sized from `make selfmix`-style trims (no mismatch, straight coupling, 6 ps bench) on
copies of the reduced extraction of the drawn core with R_lo's length changed, run as `python3 -m
ktm.trim --deck benches/twotone.sp --nominal --set ckx=0 --corner C --core COPY`, the crossings from
benches/crossings.toml. Each figure is the fitted null c0 and the term at code -1/2, the fit read
where the load holds no imbalance. The CPU time of one such trim, three two-tone runs, was 212 to
356 s.

The first set was on the bias as it stood before the V_CS replica (doc/notes/vcs_replica.md), with
R_lb at the gate:

| R_lo | tt | slow | fast | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| 350 ohm | +2.5, +58.4 dBm | +3.7, +55.3 dBm | +1.2, +62.9 dBm | | -3.0, +51.9 dBm |
| 375 ohm | +1.1, +62.6 dBm | +2.1, +57.8 dBm | -0.1, +72.6 dBm | +14.6, +52.0 dBm | -3.8, +49.2 dBm |
| 400 ohm | -0.3, +69.6 dBm | +0.6, +62.3 dBm | -1.3, +68.0 dBm | +6.8, +59.8 dBm | -4.5, +47.2 dBm |
| 425 ohm | -1.7, +63.5 dBm | -1.0, +63.9 dBm | -2.6, +60.3 dBm | -5.3, +65.2 dBm | -5.2, +45.5 dBm |

With R_lb moved to LCP, the same bias put the tt and slow nulls at +0.5 and +0.5 (350 ohm), -0.9 and
-1.0 (375 ohm) and -2.3 and -2.3 (400 ohm). The V_CS replica then moved the nulls, slow most of all,
because the pair now carries its full 1:10 current. The final set, with the bias and the layout as
they now stand:

| R_lo | tt | slow | fast | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| 250 ohm | +2.8, +60.9 dBm | -2.9, +62.9 dBm | +6.2, +54.9 dBm | +6.9, +58.3 dBm | +1.3, +60.7 dBm |
| 300 ohm | -0.4, +69.6 dBm | -6.7, +55.2 dBm | +2.9, +60.0 dBm | +2.0, +64.4 dBm | -1.4, +65.6 dBm |
| 350 ohm | -3.0, +60.7 dBm | -8.3, +51.7 dBm | -0.0, +71.6 dBm | -1.4, +67.9 dBm | -3.6, +54.8 dBm |
| 400 ohm | -5.0, +54.7 dBm | -9.1, +49.0 dBm | -2.6, +62.3 dBm | -4.2, +58.4 dBm | -5.5, +50.0 dBm |

Over these runs the term reads +56 dBm or more wherever the null lies within about 5.5 codes of
centre. Slow needs 285 ohm or less for that, and fast 261 ohm or more, so R_lo is 275 ohm, the middle
of that window. ss_bcs, whose rppd sits 10 % below the slow corner's, stays near its null across the
range, and ff_wcs, with rppd 10 % above the fast corner's, stays within 4 codes of it up to 350 ohm.

### Gate swing

The element lowers the gate LO, so the two-tone bench prints its amplitude per side (gate_lo_v) and
its lag behind the LO port (gate_lag_deg), the fundamental over the window, from its replica quad,
which is the schematic of ktm_quad driven from the mixer's LO ports. R_lb at LCP and the smaller
R_lo keep it above the 0.37 V that the switches need:

| run | tt | slow | fast |
|---|---|---|---|
| 400 ohm, R_lb at the gate | 0.371 V, 32.9 deg | 0.368 V, 34.5 deg | 0.372 V, 31.4 deg |
| 400 ohm, R_lb at LCP | 0.393 V, 35.3 deg | 0.390 V, 37.0 deg | |
| 275 ohm, R_lb at LCP, the V_CS replica bias | 0.434 V, 26.1 deg | 0.430 V, 28.0 deg | 0.435 V, 24.4 deg |

The rows are `signoff sim ... twotone --corner C --samples 0` on the drawn core (the second on a copy
with R_lb moved in the netlist, the last at b08f7df). A copy with C_lo at 2 and 3 pF read 0.372 and
0.375 V at slow with 400 ohm and R_lb at the gate, so C_lo buys little. `make crossings` at a44cedc reads
0.412 to 0.448 V at the five crossings, as at 37077a2 (doc/crossings.md).

### Spread of the element

The null moves by about -0.06 codes per ohm at tt and fast and by up to -0.08 at slow (the tables
above), and the gate LO lagged by 31.4 to 34.5 degrees with 400 ohm and R_lb at the gate over the three corners (gate_lag_deg),
about 0.08 degree per ohm. So one degree of lag moves the null by about 0.8 to 1 code.

| source | spread of R_lo | lag | null |
|---|---|---|---|
| rppd passive corner (wcs, bcs) | +-10 %, +-27 ohm | +-2.2 degrees | +-1.6 to 2.2 codes, tracked at the locked corners |
| body temperature, 170 ppm/K from 27 C | -0.8 to +1.0 %, -2 to +3 ohm | under 0.25 degree | under 0.25 code |
| contacts, 2 x 35 ohm um / 8 um, no corner, -950 ppm/K | 8.75 ohm, moving 0.4 ohm | 0.03 degree | none |
| local mismatch between LOP and LON, 1.5 % / sqrt(W L) | 0.19 % sigma, 0.5 ohm | 0.04 degree | drawn from the kit in the samples |
| gate tracks, GLP 2.9 fF above GLN (doc/notes/layout.md) | | 0.5 to 0.7 degree, hand estimate | part of the drawn core's own term |

The passive corner is the only large entry. At the locked corners it moves with the devices the way
the null does (rppd wcs with slow devices, bcs with fast), and the null's own drift from slow to fast
is about 8 to 10 codes at a fixed R_lo (the final table), which the 275 ohm splits.

## The term with the element

`make selfmix CORNER=... CROSSED=0|1` at a44cedc, on the settled two-tone bench (window from 220 ns,
settling_window.md) and the reduced extraction of the drawn core with ktm_bias from its schematic
(275 ohm, R_lb at LCP, the V_CS replica bias). The six trims ran four side by side and then two, and
the CPU column is user plus system time of each command:

| corner | coupling | null c0 | term at code -1/2 | chosen code | trimmed IIP2 | residual | CPU |
|---|---|---|---|---|---|---|---|
| tt | straight | +2.1 | +62.66 dBm | +2 | +73.85 dBm | +74.04 dBm | 484 s |
| tt | crossed | +0.0 | +75.59 dBm | +0 | +80.67 dBm | +81.06 dBm | 473 s |
| slow | straight | -3.0 | +63.26 dBm | -3 | +70.75 dBm | +71.52 dBm | 493 s |
| slow | crossed | +5.6 | +56.27 dBm | +6 | +76.41 dBm | +77.12 dBm | 472 s |
| fast | straight | +5.0 | +56.51 dBm | +5 | +77.88 dBm | +77.80 dBm | 457 s |
| fast | crossed | -3.2 | +62.51 dBm | -3 | +80.98 dBm | +86.17 dBm | 473 s |

Every null lies within 6 codes of centre, against the 10 required, and no trim needs the refit, so
a fit takes three two-tone runs. The residual across the trim's direction reads +71.5 dBm or more,
against +61.3 dBm. The term reads +56 dBm or more in all six, with the least margin at slow with the
coupling crossed (+56.27 dBm) and at fast with it straight (+56.51 dBm). Half the sum of each pair of
nulls is the drawn core's own term, +1.1, +1.3 and +0.9 codes at tt, slow and fast, and half the
difference is the coupling's, +1.1, -4.3 and +4.1 codes. The coupling's null thus moves by about 8.4
codes from slow to fast at a fixed R_lo, and the core's own term puts one sign of each outer corner a
code further out.

The same six trims on the bench with its window at 60 ns (`make selfmix` at 37077a2) put the nulls at
+1.2, +0.8, -4.6, +7.0, +4.5 and -2.9 in the order of the table, with terms of +64.83, +67.92,
+58.82, +54.27, +57.04 and +63.50 dBm and residuals of +67.24 dBm or more. The settled window moved
the nulls by 0.3 to 1.6 codes, most at slow, where the settling tail was largest, and the coupling's
part at slow from -5.8 to -4.3 codes. The slow, crossed term rose from +54.27 to +56.27 dBm, so it no
longer misses the +56 dBm, while the fast, straight term fell from +57.04 to +56.51 dBm.

Two more attempts on the outer corners were made on the 60 ns bench, as trims of slow with the
coupling crossed and fast straight on copies:

- R_lo of 260 ohm, which balances the two, reads +55.87 dBm (null +5.8) and +55.70 dBm (null +5.5).
- XMCR, which sets V_CS, at 0.75 and 1.0 um in place of 0.85 um moves the straight nulls by under
  0.6 code (slow -4.0 and -5.1, fast +4.5 and +4.3), so V_CS is not what sets the spread.

The crossings show where the spread comes from. At 300 ohm the null of ss_bcs (+2.0) lies near that
of fast (+2.9), while slow lies 8.7 codes from ss_bcs, whose devices it shares, and ff_wcs 4.3 codes
from fast. The passive corner therefore moves the null by more than R_lo's own +-10 % explains (about
1.6 codes), through the other rppd and cap_cmim of the path.

Two crossings still miss on the settled bench. `make crossings` at a44cedc reads the term at
+55.29 dBm at ss_hot (null +3.6) and +55.22 dBm at ff_hot_low (null +4.6), where it read +56.39 and
+55.65 dBm at 37077a2, and +59.10 dBm or more at the other three (doc/crossings.md). Both crossings
run at 85 C and 1.14 V. The row stays open in signoff/pending with these two figures.

## Before the phase element

The sections below record the term as it stood before the element, with the attempts that varied its
amplitude, bias and impedance. Seven such attempts found no cure and the term was called out of
reach. None of them varied the leaked current's phase against the gate LO, which sets the term.

### Candidates tried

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
had.

### The term at three corners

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

### The term on the drawn core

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

### Splits of the quad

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

