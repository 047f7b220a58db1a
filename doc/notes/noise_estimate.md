# DSB noise figure estimate over the LO cycle

The noise bench (benches/noise.sp) gives two estimates of the DSB noise figure at 5 MHz. Both are
estimates, because ngspice has no periodic noise analysis and its devices are silent in transient.
Each is built from .noise runs of a quad whose switch gates are held by sources.

- nf_dsb_db holds the gates at LB +- 0.45 V, so one switch of each pair is fully on. It is the figure
  of the specification's nf_dsb row.
- nf_dsb_cycle_db holds the gates at LB + A cos(theta) and LB - A cos(theta) at 16 points of a quarter
  LO cycle and averages the output noise over them.

The bench includes blocks/ktm_gm.spice, blocks/ktm_quad.spice and blocks/ktm_load.spice and never
instantiates ktm_core, so every figure here is from the schematic of those blocks, with their own
estimated wire loads and without those of ktm_core (CS and IF). In the runs of the results table,
ktm_bias is the reduced extraction of its layout, which signoff supplies. No figure in this note comes
from the drawn ktm_core.

## Method

The Gm side, the held switches and the load are separate circuits in the deck, as in the hard-switched
estimate. The IF current is read through two noiseless 1 ohm senses to the IF common mode, and the
load's own noise is read from ktm_load alone at its bias current.

The LO amplitude A at the gates is read from a 5 ns transient in the same deck. The source of
mixer_fixture.inc (+2 dBm from 100 ohm differential, 2.4 GHz) drives a ktm_quad of its own through
C_lo and R_lb, with its own ktm_gm, ktm_bias and ktm_load. A is a quarter of the peak-to-peak gate
voltage v(GLP) - v(GLN) over six LO periods from 2.5 ns. Nothing of this copy is shared with the noise
circuits but the ideal supply and trim sources, so it adds no noise to them.

At each held point theta the deck runs .noise at 2.405 GHz and at 5 MHz.

- p(theta) is the magnitude of the transfer from the RF source to the IF current at 2.405 GHz, over
  that of the LB +- 0.45 V hold. It is positive on the quarter cycle, and p(pi - theta) = -p(theta).
- The Gm side's white noise at the IF is the 2.405 GHz output noise less the source's share, which the
  simulator gives at the die temperature, and less the per-device noise of XM3 to XM6. The deck names
  those devices, which it can do because it runs ktm_switches from its schematic.
- The switches' white noise is their per-device noise at 2.405 GHz.
- The switches' flicker is their per-device noise at 5 MHz less the sum of every other PSP noise term
  of the same device (ngspice lists the device's two flicker terms under one name).

The points are theta = (k + 1/2) pi/32 for k = 0 to 15. By the symmetry of p, the mean over the quarter
is a trapezoid sum over the whole period. The output noise density, taken in IF current, is then

| part | cycle estimate | hard-switched estimate |
|---|---|---|
| source, both sidebands | 2 p1^2 S_src | 2 (2/pi)^2 S_src |
| Gm side and switches, white | mean of the held-point densities | S_rf at the 0.45 V hold |
| switch flicker | ((a3 + a4)^2 + (a5 + a6)^2)/2 | not included |
| load | S_load / RL^2 | S_load / RL^2 |

Here S_src is the source's share at the 0.45 V hold with the source at T0 = 290 K, p1 = mean of
p(theta) cos(theta) over the quarter (2/pi under hard switching), and a3 to a6 are the mean flicker
amplitudes (square roots of the densities) of XM3 to XM6. Every part but the load is multiplied by
RL^2, and the noise figure is the total over the source's part. Both estimates therefore refer the
output noise to a source at 290 K, as the definition of the noise figure asks, at every die
temperature.

We treat white and flicker noise apart for these reasons:

- White noise at the IF is folded from every LO harmonic, so its time-averaged density is the mean of
  the held-point densities. For the Gm side this is S_i <p^2>, with <p^2> = 1 under hard switching.
  We read the switches' white noise at 2.405 GHz rather than at 5 MHz. At the hard points the on
  switch passes its noise through the CS capacitance, which 5 MHz does not show, and the folded
  components lie at the LO harmonics. A copy of the tt run deck that logs both readings gave a mean
  of 6.0e-23 A^2/Hz at 2.405 GHz against 3.4e-23 A^2/Hz at 5 MHz, and the two readings agree within
  5 % at the two points nearest the crossing.
- Flicker is slow against the LO period, so only the mean of its modulating waveform reaches the IF.
  The amplitude of each switch is therefore averaged before it is squared. The sign of a switch's
  output sensitivity does not change over the cycle, and over a whole cycle each switch passes through
  its partner's states, which gives the formula in the table. Averaging the densities instead would
  overstate the flicker.
- The Gm pair's flicker is never counted. Its mean conversion to the IF is zero, because p has no
  mean, and the deck reads the Gm side at 2.405 GHz only.

## Results

Each run was `signoff sim signoff/keitrimmixer.toml noise --corner X` for X = tt, slow and fast at
72dfe13, on the schematic blocks as described above, with ktm_bias from its reduced extraction.

| figure | tt | slow | fast |
|---|---|---|---|
| lo_amp_v, A at the gates | 0.434 V | 0.429 V | 0.437 V |
| p2_mean, <p^2> | 0.753 | 0.762 | 0.737 |
| p1 | 0.596 | 0.597 | 0.592 |
| gm_cycle_ratio, Gm-side noise over its 0.45 V hold value | 0.785 | 0.799 | 0.763 |
| sw_share_cycle, switch share of the output noise | 0.085 | 0.071 | 0.105 |
| sw_flicker_share, flicker share of the switch noise | 0.260 | 0.261 | 0.246 |
| nf_dsb_cycle_db | 4.27 dB | 3.65 dB | 5.16 dB |
| nf_dsb_db (hard switching) | 4.24 dB | 3.62 dB | 5.11 dB |

The two estimates lie within 0.06 dB of each other. Held over the cycle, the quad passes less of the
Gm side's white noise (<p^2> of about 0.75) but also converts the source less well ((p1/(2/pi))^2 of
about 0.87). The switches' own noise, 7 to 10 % of the output noise, takes back all of the difference
and a little more. Without it the cycle estimate would read 0.39, 0.32 and 0.48 dB lower at tt, slow
and fast, and 0.35, 0.29 and 0.43 dB below the hard-switched figure. gm_cycle_ratio is within 5 % of
p2_mean at every corner, so the Gm side's noise follows p^2 as the framing assumes. The gates see
0.43 to 0.44 V, a little below the 0.45 V that the hard-switched estimate takes.

One run of this deck took 5.6 to 6.1 s of user CPU under `signoff sim` at the three corners. On the
deck before the phase element, a run at tt took 4.9 s and one with `--at npts=1` 3.0 s, so the
transient costs about 1.3 s and each held point about 0.13 s.

## The phase element

The held quad drives its gates through its own copy of R_lo (XRLOP and XRLON in the deck, held at the
size of XRLO1 and XRLO2 by tests/test_sizes.py), so the element's thermal and flicker noise reach the
gates. The deck prints rlo_share, the element's part of the RF-side output noise at the 0.45 V hold,
and the cycle estimate counts the element with the switches' white noise.

The runs of the results table read rlo_share 2.6e-32, 7.0e-32 and 1.8e-32 at tt, slow and fast, zero
within the solver's precision. A gate source is common to the two switches that it drives (M3 and M6
on GLP), which feed IFP and IFN from CSP and CSN alike, so with equal tail currents its noise reaches
the IF only as common mode. The estimate therefore gives the element no share. What it cannot show is
the element's noise near the crossings, where it moves the switching instant and so modulates the
tones' conversion, and the noise that the tail currents' imbalance converts. Both need a periodic
noise analysis, which ngspice does not have.

## Checks

These runs were made once at tt on the schematic, on the deck before the phase element and with the
source taken at the die temperature. They are not part of CI.

- Number of points: `signoff sim ... noise --corner tt --samples 0 --at npts=8,32` gave 4.147 and
  4.1466 dB against 4.1465 dB at 16.
- Amplitude: copies of the tt run deck with A fixed in place of the transient's value gave 4.28, 4.21,
  4.11 and 4.06 dB at A = 0.40, 0.45, 0.55 and 0.60 V.
- LO harmonics: a copy of the tt run deck at the 0.45 V hold read the source's share at 7.205 GHz as
  0.44 of its 2.405 GHz density and the rest of the RF-side noise as 0.71. The held points that the
  tt run logs give p3 = -0.147 beside p1 = 0.614. Reckoned by hand from these figures, counting the
  source at 3 f_LO +- f_IF would add about 0.04 dB, and taking the Gm side's noise there at its
  7.205 GHz density would remove about 0.03 dB.

## Left out

- The white noise of every device at 3 f_LO +- f_IF and above is taken at its 2.405 GHz density, and
  the source's own noise at those sidebands is not counted (see the checks above).
- Every point is a static operating point, so the switching speed, the charge of the CS capacitance
  at each crossing and any noise that depends on them are not seen.
- p is taken as a magnitude, so a change in the phase of the transfer near the crossing is not seen.
- R_lb and the LO source are not in the held circuit. Their noise is common to both switch pairs, so
  it cancels at the IF to first order, as the phase element's does (rlo_share).
- The switching instant's jitter from gate noise (the phase element's, R_lb's and the LO source's)
  is not seen, because every point is held.
- There is no mismatch, so the Gm pair's flicker that leaks through switch or load imbalance is not
  counted.
- A is taken from the schematic quad with its 15 fF gate wire estimates, not from the drawn core.
