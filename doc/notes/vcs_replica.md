# V_CS from a triode drop under the replica switch

ktm_bias sets LB, and the switches then hold the CS nodes one switch V_GS below it. LB is made by a
replica switch XMLR (one finger at the switch current density, 50 uA from XMPL) standing on XMCR, an
nMOS of 0.85 / 0.5 um whose gate is also at LB. XMCR works in triode, so its drop is the replica's
current times its on-resistance. That resistance rises as the mobility falls, which is also what
raises the pair's V_DSAT at the hot and fast corners, so V_CS now moves with V_DSAT(M1) instead of
staying near 0.25 V. The GB diode XMGB stands under XMGC, four fingers of the replica with their gate
at LB, so it sees the pair's V_DS and the pair carries its 1:10 copy of the GB current at every corner
(gb_replica.md).

There is no amplifier in the bias. XMCR's gate on LB is a diode connection through the replica, like
the diode of a cascode mirror, and it lowers the impedance at LB.

All figures below come from a stand-in for the drawn core: a copy of the reduced extraction of the core
as drawn before the phase element, with a 350 ohm R_lo inserted between each C_lo and its gates, and
with R_lb still at the gates. ktm_bias is from its schematic, with no mismatch and code 0. The figures of
the core as now drawn (275 ohm, R_lb at LCP) are those of CI, in the README.

## Split of the former bias

Diagnostic copies of the two-tone deck (signoff's run.sp with the LO-reversed run removed and a few
prints added, run by ngspice in build/diag/runs/) read the operating point and the window of each run
with the former bias (XRGB 1.25 kohm and XRCS 5 kohm). They reproduce the headroom of the bench to
0.1 mV. "V_CS at crossing" is the lowest V_CS over the window, and "gate rise" the largest rise of the
pair's gate over its bias point.

| corner | V_CS | V_DSAT(M1) | GB diode drain | I(M1) | IF common mode | V_CS at crossing | gate rise | M1 | switches |
|---|---|---|---|---|---|---|---|---|---|
| tt | 250.7 mV | 181.8 mV | 270.1 mV | 1.987 mA | 757.3 mV | 259.3 mV | 27.6 mV | 57.0 mV | 143.7 mV |
| slow | 253.1 mV | 157.9 mV | 331.8 mV | 1.762 mA | 744.8 mV | 266.9 mV | 27.4 mV | 88.8 mV | 123.4 mV |
| fast | 239.5 mV | 210.4 mV | 209.6 mV | 2.235 mA | 770.8 mV | 242.5 mV | 27.7 mV | 11.4 mV | 170.5 mV |
| ss_hot | 253.2 mV | 196.5 mV | 286.6 mV | 1.849 mA | 694.0 mV | 257.8 mV | 27.0 mV | 40.6 mV | 67.6 mV |
| ff_cold | 244.3 mV | 170.7 mV | 249.6 mV | 2.150 mA | 821.5 mV | 255.0 mV | 28.3 mV | 64.8 mV | 231.8 mV |
| ff_hot_low | 228.6 mV | 207.8 mV | 214.4 mV | 2.103 mA | 691.5 mV | 231.6 mV | 27.2 mV | 3.4 mV | 102.1 mV |
| ff_wcs | 255.7 mV | 214.2 mV | 168.7 mV | 2.429 mA | 552.2 mV | 244.6 mV | 25.2 mV | 7.5 mV | -76.8 mV |
| ss_bcs | 229.5 mV | 156.7 mV | 370.8 mV | 1.675 mA | 856.4 mV | 249.3 mV | 28.7 mV | 73.9 mV | 284.9 mV |

The split shows three things:

- V_CS is 50 uA times an rppd and stays within 229 to 256 mV, while V_DSAT(M1) moves from 157 to
  214 mV. At fast the quiescent margin V_CS - V_DSAT is 29 mV against 95 mV at slow.
- The transient costs M1 a further 6 to 18 mV at the three corners (34 mV at ff_wcs). The gate rises by
  25 to 29 mV at every corner, and the LO lifts V_CS at the crossing by 3 mV at fast against 14 mV
  at slow.
- The GB diode's drain follows V_GS - 0.25 V, that is the threshold, and not V_CS. The pair current
  then runs from 1.68 to 2.43 mA, and every 0.1 mA moves the IF common mode by about 50 mV. At ff_wcs
  the diode sat 87 mV below V_CS and the switches lost their headroom.

With M1 and the switch margins summed, the tt, slow and fast corners have 182 to 212 mV against the
100 mV that 40 and 60 mV need, so the former miss at fast was a matter of where V_CS sat.

## Choice of scheme

We swept bias variants in operating points of the same copies at the eight corners and crossings. The
headroom of each was predicted from the split by shifting both margins by the change in V_CS and the
switch margin also by the change in the IF common mode. One two-tone copy per corner checked the
prediction: 65.0, 54.2 and 85.8 mV for M1 against 67, 59 and 86 mV predicted, and 100.5, 76.8 and
114.4 mV for the switches against 96, 69 and 111 mV.

- With the diode under the replica and V_CS from the 5 kohm rppd, the pair current is right but
  V_CS still does not follow V_DSAT (M1 16 mV at fast, predicted).
- A pair finger with its gate at GB in place of XRCS, in triode, can only drop less than V_DSAT.
  Under the cascoded diode it also meets the diode at the same V_DS and gate, so V_CS runs away low
  (28 to 92 mV for 5.0 to 3.3 um). See the failure below.
- A triode device with its gate at LB tracks the mobility. At L 0.26 um the spread from slow to fast
  was too small (slow switches 56 to 58 mV with tt at 258 mV), and at L 1 um too large (95 to 98 mV
  from slow to fast). L 0.5 um puts both slow margins level with tt at 258 to 262 mV.
- An rppd in series with the triode device flattens the temperature slope, which the hot crossings
  want, but rppd rises at wcs, where they want V_CS lower. The best mix (2.2 kohm over 1.35 / 0.5 um)
  predicted M1 47, 46 and 52 mV at tt, slow and fast, which leaves too little for the error of the
  prediction, so it was not taken.
- Keeping XRGB with the triode device predicted 69 mV for the switches at fast and -97 mV at ff_wcs,
  because V_CS then pulls the pair current up with it.

The slow corner sets the size. The cascoded diode gives the pair its full current at slow (1.89 mA
against 1.76 mA), and the sum of margins there falls to 131 mV, so V_CS at slow must sit within a
31 mV window. The tt target of sizing/targets.toml (0.268 V at the replica's source, 262 mV at the switches)
puts slow in the middle of that window.

## Sizing

sizing/gmid.sp measures nine LB stacks, the replica (3.665 / 0.26 um) over a triode device of 0.5 um
length and 0.6 to 1.4 um width, at 40, 50 and 60 uA, into build/gmid/lb_stack.csv. sizing/size.py
takes XMCR's width for the V_CS target from the 50 uA stacks, joined in 1/W, and refuses stacks of
another replica, length or current. It prints 0.85 um and LB 0.777 V. XMGC is four replica fingers
(14.66 / 0.26 um, ng 4). XRCS and XRGB are gone, and their sizes are no longer measured.

## Results

Each figure is from `signoff sim signoff/keitrimmixer.toml BENCH --corner CORNER --samples 0 --out
build/new/BENCH_CORNER` on the stand-in. The former bias ran the same way into build/base/.

| figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| headroom_m1_v | 57.0 mV | 65.0 mV | 88.8 mV | 54.2 mV | 11.4 mV | 85.8 mV |
| headroom_m2_v | 59.2 mV | 67.2 mV | 91.2 mV | 56.5 mV | 13.3 mV | 87.9 mV |
| headroom_sw_v | 143.7 mV | 100.5 mV | 123.4 mV | 76.8 mV | 170.5 mV | 114.4 mV |
| vcs_dc_v | 250.7 mV | 262.0 mV | 253.1 mV | 227.7 mV | 239.5 mV | 310.1 mV |
| iip3_dbm | -6.22 dBm | -5.98 dBm | -6.91 dBm | -6.42 dBm | -5.62 dBm | -5.21 dBm |
| gain_db (gain bench) | 11.72 dB | 11.45 dB | 12.51 dB | 12.24 dB | 10.43 dB | 10.14 dB |
| pdc_mw (power bench) | 5.64 mW | 5.76 mW | | | | |

The gain falls by 0.27 to 0.29 dB because the pair now carries its full current, so the IF common
mode is lower and the switches leave saturation earlier in the LO cycle. The power rises by 0.12 mW
for the same reason.

## Crossings

`signoff sim benches/crossings.toml twotone --corner CORNER --samples 0` and the same for gain, on the
stand-in. The former bias is from the diagnostic copies of the split above.

| corner | M1 before | M1 | M2 | switches before | switches | V_CS | gain |
|---|---|---|---|---|---|---|---|
| ss_hot | 40.6 mV | 70.3 mV | 72.4 mV | 67.6 mV | -8.8 mV | 288.4 mV | 9.35 dB |
| ff_cold | 64.8 mV | 55.8 mV | 58.1 mV | 231.8 mV | 217.4 mV | 237.6 mV | 12.90 dB |
| ff_hot_low | 3.4 mV | 72.2 mV | 74.3 mV | 102.1 mV | 32.0 mV | 296.4 mV | 9.06 dB |
| ff_wcs | 7.5 mV | 74.9 mV | 77.0 mV | -76.8 mV | -0.6 mV | 305.4 mV | 10.26 dB |
| ss_bcs | 73.9 mV | 61.8 mV | 63.9 mV | 284.9 mV | 184.2 mV | 230.7 mV | 11.76 dB |

M1 and M2 keep 40 mV at every crossing. The switches miss 60 mV at ss_hot, ff_hot_low and ff_wcs.
The sum of both margins there is 61, 104 and 74 mV, so no V_CS meets both at ss_hot and ff_wcs, and
ff_hot_low would need V_CS within 4 mV. ss_hot met both before only because the diode's drain sat
33 mV above V_CS and the pair ran at 1.85 mA. V_CS rises with temperature more steeply than these
crossings want. At 1.14 V and with wcs passives the best V_CS is lower than at fast, because the IF
common mode is lower, and the triode device does not see the supply or the load's rppd.

## Untrimmed IM2 and the trim

The two-tone bench at code 0 read an IIP2 of +64.10, +53.66 and +68.96 dBm at tt, slow and fast,
against +63.12, +58.35 and +72.11 dBm before, and the IM2 phasor at tt and slow turned by about 120
and 140 degrees. Diagnostic copies at slow show that this follows the pair current and not a new
coupling. The replica diode alone gave -103.1 dB at -168.6 degrees, XRGB lengthened to 3.31 um
(1.82 kohm, about the same pair current) -104.2 dB at -168.7 degrees, and the cascode gate fed from a
separate replica with no LO on it -103.7 dB at -167.1 degrees, against -102.5 dB at -168.9 degrees
for the new bias. The triode device alone, with XRGB kept, gave -105.4 dB at -24.5 degrees.

The mismatch-free trim with C_k (`python3 -m ktm.trim --deck benches/twotone.sp --corner CORNER
--nominal --core build/extracted/ktm_core_reduced.spice`, the former bias run from a copy of the
committed tree) moves its null by a few codes and keeps the trimmed figure:

| corner | null_code before | null_code | iip2_trimmed_dbm before | iip2_trimmed_dbm |
|---|---|---|---|---|
| tt | +1.53 | -1.36 | +69.28 | +68.69 |
| slow | +2.56 | -5.02 | +65.40 | +66.23 |

## Settling of GB and LB

Copies of the two-tone deck at tt and slow printed the mean of GB and LB over 20 ns windows, less
their mean over 240 to 260 ns:

| node, corner | bias | 40 to 60 ns | 60 to 80 ns | 100 to 120 ns | 160 to 180 ns |
|---|---|---|---|---|---|
| GB, tt | before | +19.6 uV | +9.7 uV | +1.3 uV | -4.3 uV |
| GB, tt | new | +42.8 uV | +23.1 uV | +5.5 uV | +4.1 uV |
| GB, slow | before | +25.5 uV | +13.5 uV | +2.8 uV | -5.4 uV |
| GB, slow | new | +46.5 uV | +26.3 uV | +7.4 uV | +4.7 uV |
| LB, tt | before | -488 uV | -303 uV | -104 uV | -152 uV |
| LB, tt | new | -270 uV | -137 uV | -34 uV | -120 uV |
| LB, slow | before | -470 uV | -298 uV | -108 uV | -175 uV |
| LB, slow | new | -267 uV | -135 uV | -34 uV | -127 uV |

LB drifts about half as much, since XMCR's gate lowers its impedance. GB drifts about twice as
much as before, because LB's drift reaches the diode's drain through XMGC. After 60 ns it stays within
27 uV, against the 1 mV drift that set the 60 ns start (gb_settling.md), so the window start holds. The
sliding-window IM2 test of gb_settling.md was not repeated.

## Design failures met

- A pair finger with its gate at GB, in place of XRCS and under the cascoded diode, gave V_CS of 28 to
  92 mV. The finger and the diode share gate and V_DS, so at equal density any V_CS satisfies both,
  and a wider finger pulls V_CS down, which drops the diode towards triode and raises GB. The triode device's gate went to LB
  instead, which does not feed GB.
- The triode device with XRGB kept raised the pair current with V_CS, since the diode's drain stayed
  at V_GS - 0.25 V (switches 69 mV at fast predicted). The diode went under the replica.

## Not run here

The mismatch samples, the trim rows with mismatch, `make convergence`, the model fit and the
schematic core were not run with the new bias on the stand-in, and ktm_bias itself is not drawn. They
were run later on the core as now drawn (275 ohm, R_lb at LCP): the clean-clone CI run at 6fae0fb
(headroom of M1 75, 65 and 95 mV and of the switches 88, 62 and 104 mV at tt, slow and fast, in the
README), `make crossings` (doc/crossings.md), `make samples` (doc/samples_tt.md, doc/samples_slow.md),
`make convergence` (numerical_floor.md) and `make model` (model.md).
