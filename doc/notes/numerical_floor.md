# Numerical floor and convergence of the two-tone bench

The trimmed IIP2 is read from an IM2 tone about 100 dB below the IF fundamentals, so the bench's own
error must stay well under it. At -30 dBm per tone, an IIP2 of +50 dBm is an IM2 near -100 dB at the
output and +75 dBm is near -125 dB.

## LO-odd error

In the first runs the IM2 of a mismatch-free circuit moved between -96 and -107 dB with the time step
and the settling time, which is an IIP2 between +47 and +57 dBm from nothing but the solver. A rerun
with the LO reversed showed that this error changes sign with the LO, while every IM2 mechanism of the
mixer (mismatch, LO leakage, the trim) does not. Each two-tone run is therefore made twice, the
second time with the LO reversed (`alterparam lopol=-1`). The IM2 phasor is the half sum of the two
records, and the IF and IM3 phasors, which do change sign with the LO, are the half difference. The
part of the IM2 that this removes is printed as lo_odd_im2_db (-107.8 dB at tt, code 0, twotone
bench).

With the LO-odd part removed, the error left in a mismatch-free run without C_k was -116.6 dB with a
10 ps maximum step and reltol 1e-4, -129.7 dB with 5 ps, and -131.9 dB with 10 ps and reltol 1e-5. The
bench used 5 ps and reltol 1e-4 until the table below. These runs were made before the sizes of the current blocks were
set, and are kept here for the choice of step only.

## Floor

`make floor` runs the trim at tt with no mismatch (the kit's plain model sections) and C_k = 0. Only
the code's own half-step imbalance is then left, so the null lies at code -0.5 and the out-of-phase
residual is the bench's floor. The fit runs at codes -16 and +15 lie symmetrically about that null
and read about +49.4 dBm, so they also show how well a setting reads IM2 at the +50 dBm limit.

### Maximum step and reltol

Each setting ran on a copy of benches/twotone.sp with the step in both tran lines and an `.option
reltol` line after the title, which overrides the configuration's reltol=1e-4. The window stays
200 ns after 60 ns of settling, on the 5 MHz grid, and every run keeps the LO reversal. The runs are
`python3 -m ktm.trim --deck COPY --corner tt --nominal --set ck=0 --out build/bench_helper/floor/SETTING/run`,
three of them side by side on an 8-processor machine. CPU is the ngspice time of one two-tone run
(both transients) as ktm.trim reports it, averaged over the three runs of the trim. Wall is that of
the whole floor run (fit_lo, fit_hi and confirm, one after another). Every figure comes from the
present schematic, before the transconductor redesign, with the headroom copies of ktm_gm and
ktm_quad in the bench (headroom_probes.md).

| max step, reltol | floor | IIP2 at -16 and +15 | against the reference | CPU per two-tone run | wall |
|---|---|---|---|---|---|
| 2.5 ps, 1e-5 (reference) | +137.1 dBm | +49.44, +49.43 dBm | | 148.0 s | 445 s |
| 5 ps, 1e-4 (before) | +141.2 dBm | +49.43, +49.42 dBm | -0.02, -0.02 dB | 75.6 s | 227 s |
| 5 ps, 2e-4 | +139.2 dBm | +49.42, +49.41 dBm | -0.02, -0.03 dB | 74.5 s | 224 s |
| 6 ps, 1e-4 (chosen) | +135.2 dBm | +49.41, +49.41 dBm | -0.03, -0.03 dB | 71.3 s | 215 s |
| 7 ps, 1e-4 | +84.0 dBm | +48.84, +49.75 dBm | -0.60, +0.32 dB | 62.4 s | 188 s |
| 10 ps, 1e-4 | +68.9 dBm | +49.69, +50.50 dBm | +0.25, +1.06 dB | 61.0 s | 183 s |
| 20 ps, 1e-4 | +77.4 dBm | +49.97, +51.01 dBm | +0.52, +1.57 dB | 68.4 s | 206 s |
| 10 ps, 1e-5 | +95.8 dBm | +49.00, +49.16 dBm | -0.44, -0.27 dB | 128.7 s | 387 s |
| 20 ps, 1e-5 | +93.8 dBm | +49.47, +49.44 dBm | +0.02, +0.01 dB | 130.6 s | 393 s |
| 40 ps, 1e-5 | +93.8 dBm | +49.47, +49.44 dBm | +0.02, +0.01 dB | 131.2 s | 395 s |

At reltol 1e-4 the floor falls off a cliff between 6 and 7 ps, from +135 to +84 dBm, and a larger step
saves little CPU because the error control then rejects more steps (20 ps costs more than 10 ps). At
reltol 1e-5 the error control sets the step below 20 ps, so 20 and 40 ps give the same run, at nearly
twice the CPU of 1e-4. Note that the out-of-phase floor does not see every error. At 10 ps and 1e-5
the floor is +95.8 dBm, yet both fit runs read 0.3 to 0.4 dB low, so the reading at the limit is
tabled beside the floor.

We chose 6 ps with reltol 1e-4, the cheapest setting whose floor reaches +85 dBm, and set it in
twotone.sp. It saves 4.3 s (6 %) of a two-tone run against 5 ps and reads the limit within 0.03 dB of
the reference. The configuration's reltol=1e-4 stays. A looser reltol of 2e-4 at 5 ps saved 1.1 s,
which is within the spread of the run times, so it is not worth the change to the configuration.
Because 7 ps already fails, the floor must be run again at 6 ps after the transconductor redesign
and on the first extracted core, and the convergence run with it.

At 6 ps and 1e-4 the floor was also run at slow and fast (`--corner slow` and `--corner fast`,
otherwise as above). It reaches +129.4 dBm at slow and +144.4 dBm at fast, with fit runs reading
+51.06, +51.05 dBm and +47.00, +47.00 dBm, at 75.8 and 70.8 s of CPU per two-tone run. The
first table in the next section is from the former 5 ps setting, and the second from 6 ps.

## Convergence

`make convergence CODE=N` runs one mismatch sample at one code three times: as the bench stands
(base), with half its maximum step and reltol 1e-5 (fine), and over a second 200 ns window that
starts where the deck's transient ends (late). The IM2 phasor must hold within 0.5 dB and 5 degrees.
The tables below were made with the window at 60 to 260 ns and the late one at 260 to 460 ns. The
window now opens at 220 ns (settling_window.md), and the run on the settled bench is at the end of
this section.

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

At 6 ps the convergence run (`make convergence CORNER=tt SAMPLE=1 CODE=15`) ran standalone on the
schematic, with a 3 ps step and reltol 1e-5 for the fine run. It took 435 s of user CPU in all, 92 s
for the base run and 173 s for the fine one, with up to eight other runs on the machine. A run at
6 ps of `make floor` on the schematic repeated the +135.2 dBm of the table above (residual_dbm
+135.2020, fit runs +49.41 and +49.41 dBm, 256 s of CPU for three runs). Both were then run on the reduced extraction of the drawn core, each with up to seven other runs on
the machine:

| run on the drawn core | result | CPU |
|---|---|---|
| `make floor` | null at +3.2, IIP2 +66.58 dBm at code 0, trimmed +83.22 dBm at code 3, out-of-phase residual +81.91 dBm | 247 s, three runs |
| `make convergence CORNER=tt SAMPLE=1 CODE=15` | base -101.507 dB, -1.13 deg (IIP2 +50.86 dBm); fine -0.123 dB, -1.36 deg; late -0.535 dB, -0.27 deg; not converged | 374 s |

On the drawn core the floor run is no longer a numerical floor alone: the layout's own asymmetry
gives a term of +65.4 dBm at zero imbalance, whose out-of-phase part the trim cannot cancel, so the
residual reads +81.9 dBm against the +85 dBm asked of the bench's numerical floor. The convergence
run missed the 0.5 dB bound on its second window by 0.035 dB, while the fine run held.

With the phase element and the V_CS replica bias, the same run on the core as now drawn (`make
convergence CORNER=tt SAMPLE=1 CODE=15` at b08f7df, reduced extraction, with up to seven other runs
on the machine) converged: base -94.583 dB, -178.54 deg (IIP2 +44.52 dBm at code 15, which lies 21
codes from this sample's null); fine +0.226 dB, -0.05 deg; late -0.365 dB, -0.98 deg. It took 79 s of
CPU for the base run, 169 s for the fine one and 170 s for the late one. The settling of the drawn
core over the first window is therefore shown, and the pending row is closed.

| code | base IM2 | fine: change | late: change | converged |
|---|---|---|---|---|
| 15 (IIP2 +49.34 dBm) | -99.182 dB, -2.12 deg | -0.118 dB, +0.14 deg | +0.064 dB, +0.56 deg | yes |

The first convergence run, with a 40 ns settle, failed on its second window and led to the GB fix in
gb_settling.md.

On the settled bench (window 220 to 420 ns, late window 420 to 620 ns), `make convergence CORNER=tt
SAMPLE=1 CODE=15` at cf3400a on the reduced extraction converged: base -94.948 dB, -179.50 deg (IIP2
+44.88 dBm); fine +0.239 dB, -0.04 deg; late -0.005 dB, -0.005 deg. The late window, which read -0.365
dB from the first window at 60 ns, now repeats it within 0.01 dB, so the tail of settling_window.md is
gone from the window. It took 609 s of user CPU: 134 s for the base run, 269 s for the fine one and
the rest for the late one, with up to six other runs on the machine.
