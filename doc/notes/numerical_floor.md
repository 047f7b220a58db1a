# Numerical floor and convergence of the two-tone bench

The trimmed IIP2 is read from an IM2 tone about 100 dB below the IF fundamentals, so the bench's own
error must stay well under it. At -30 dBm per tone, an IIP2 of +50 dBm is an IM2 near -100 dB at the
output and +75 dBm is near -125 dB.

## LO-odd error

In the first runs the IM2 of a mismatch-free circuit moved between -96 and -107 dB with the time step
and the settling time, which is an IIP2 between +47 and +57 dBm from nothing but the solver. A rerun
with the LO reversed showed that this error changes sign with the LO, while every IM2 mechanism of the
mixer (mismatch, self-mixing, the trim) does not. Each two-tone run is therefore made twice, the
second time with the LO reversed (`alterparam lopol=-1`). The IM2 phasor is the half sum of the two
records, and the IF and IM3 phasors, which do change sign with the LO, are the half difference. The
part of the IM2 that this removes is printed as lo_odd_im2_db (-107.8 dB at tt, code 0, twotone
bench).

With the LO-odd part removed, the error left in a mismatch-free run without C_k was -116.6 dB with a
10 ps maximum step and reltol 1e-4, -129.7 dB with 5 ps, and -131.9 dB with 10 ps and reltol 1e-5. The
bench uses 5 ps and reltol 1e-4. These runs were made before the sizes of the current blocks were
set, and are kept here for the choice of step only.

## Floor

`make floor` runs the trim at tt with no mismatch (the kit's plain model sections) and C_k = 0. Only
the code's own half-step imbalance is then left, so the null lies at code -0.5 and the out-of-phase
residual is the bench's floor.

| figure | value |
|---|---|
| out-of-phase residual (the floor) | +137.6 dBm |
| iip2_trimmed_dbm at code -1 | +79.1 dBm |
| iip2_untrimmed_dbm, code 0 | +79.1 dBm |
| iip2 at codes -16 and +15 | +49.39 and +49.39 dBm |

The floor is 62 dB above the +75 dBm that it must reach. At codes -1 and 0 the IIP2 is set by half a
code of imbalance, which is the quantization limit for this null, and it is also above +75 dBm. The
fits at -16 and +15 lie symmetrically about the null and read the same within 0.01 dB.

## Convergence

`make convergence CODE=N` runs one mismatch sample at one code three times: as the bench stands
(base), with a 2.5 ps maximum step and reltol 1e-5 (fine), and over a second window from 260 to
460 ns (late). The IM2 phasor must hold within 0.5 dB and 5 degrees.

Both runs are mismatch sample 1 at tt on the schematic.

| code | base IM2 | fine: change | late: change | converged |
|---|---|---|---|---|
| 15 (fit run, IIP2 +49.76 dBm) | -99.602 dB, -2.15 deg | -0.001 dB, +0.04 deg | +0.065 dB, +0.68 deg | yes |
| 30 (trimmed, IIP2 +80.31 dBm) | -130.154 dB, -138.7 deg | -1.459 dB, +1.7 deg | -1.014 dB, +159.7 deg | no |

The base runs repeat the trim bench's own runs of that sample (iip2_fit_hi_dbm +49.7608 dBm and
iip2_trimmed_dbm +80.3133 dBm in `signoff sim signoff/keitrimmixer.toml trim --corner tt`), so they
draw the same mismatch.

The run at the trimmed code reads an IM2 of -130 dB, which is below the -125 dB that the +75 dBm floor
allows for, so its phasor is not defined to 0.5 dB and its phase wanders. That run fails the test,
and it is kept here as such. The run at code 15 sits at the level of the +50 dBm limit (IIP2 of that
fit run +49.8 dBm), where the reading matters.

The first convergence run, with a 40 ns settle, failed on its second window and led to the GB fix in
gb_settling.md.
