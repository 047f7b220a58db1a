# Settling window of the two-tone bench

The two-tone bench measures every product over one 5 MHz period, 200 ns, in the half sum of a run
with the LO as driven and a run with it reversed. The window now opens at 220 ns, and each transient
runs to 420 ns.

## The failure

With the window at 60 to 260 ns, a run with the tones off (prf = -200 dBm) still read 5 MHz "IM2" of
0.47 to 1.17 uV at tt and 1.17 to 1.91 uV at slow. The IF DC is still falling when the window opens.
GB and LB settle within 60 ns after start-up (gb_settling.md), but the IF differential keeps a tail of
a few uV with a time constant of about 36 ns, which falls about threefold each 40 ns. It does not
depend on the tones and is even in the LO, so the LO reversal keeps it. One code of the trim is about
0.85 uV of IM2, so the tail moved the fitted null by about a code at tt and more at slow, and read as
an IIP2 limit of about +72 dBm at tt and +67 dBm at slow at -30 dBm per tone.

## What was tried

Tones-off runs of a copy of the bench with both transients extended to 420 ns, read at windows opening
at 60 to 220 ns (drawn core, no mismatch, `python3 -m ktm.coderuns` with `--set prf=-200` on a copy of
benches/twotone.sp at ae783e7; its post step stops on the missing tones, so the records were read
with ktm.phasor from an uncommitted script):

| window opens at | tt, code -16 / 0 / +15 | slow, code -16 / 0 / +15 | fast, code -16 / 0 / +15 |
|---|---|---|---|
| 60 ns | 0.468 / 0.825 / 1.168 uV | 1.165 / 1.545 / 1.912 uV | 0.023 / 0.308 / 0.587 uV |
| 100 ns | 0.164 / 0.255 / 0.343 uV | 0.435 / 0.541 / 0.645 uV | 0.016 / 0.085 / 0.153 uV |
| 140 ns | 0.051 / 0.073 / 0.095 uV | 0.149 / 0.179 / 0.207 uV | 0.006 / 0.022 / 0.038 uV |
| 180 ns | 0.015 / 0.020 / 0.025 uV | 0.048 / 0.057 / 0.064 uV | 0.002 / 0.005 / 0.009 uV |
| 200 ns | 0.008 / 0.010 / 0.013 uV | 0.027 / 0.031 / 0.035 uV | 0.001 / 0.003 / 0.004 uV |
| 220 ns | 0.004 / 0.005 / 0.006 uV | 0.015 / 0.017 / 0.019 uV | 0.000 / 0.001 / 0.002 uV |

We also tried to remove the tail without waiting, by fitting a constant, the 5 MHz harmonics up to 50
or 200 MHz and one decaying exponential (its time constant searched from 10 to 120 ns) to the 60 to
260 ns window of the same records. The fit did not find the tail. Its time constant went to the
search's lower end, and the half sum still read 0.41 to 1.03 uV with ten harmonics and 1.74 to 3.37 uV
with forty, worse than the plain window. A second record with one tone reversed would separate the
tail from the IM2, but it costs a third and fourth transient per run, more than waiting does.

## Fix

The window opens at 220 ns (tset = 220n), and both transients run to 420 ns. That is where the slow
corner reads under 0.02 uV, a margin of about 2.6 against the 0.05 uV (about a sixteenth of a code) that
the bench must reach. 200 ns would leave 0.035 uV at slow, too close to it. The headroom and gate-LO figures are
taken over the same window. The model's two-tone deck (benches/model/twotone.sp) uses the same window,
so the two are compared over the same time, and `make convergence` takes its late window from the
deck's own stop time (420 to 620 ns).

`make tonesoff` runs the product bench with the tones off at codes -16, 0 and +15 at each corner and
records what the window reads (doc/records/tonesoff_*.csv, drawn core, no mismatch, at e08e76d):

| corner | code -16 | code 0 | code +15 | window at 60 ns, largest | CPU, three runs |
|---|---|---|---|---|---|
| tt | 0.0040 uV | 0.0052 uV | 0.0065 uV | 1.168 uV | 474 s |
| slow | 0.0151 uV | 0.0173 uV | 0.0193 uV | 1.912 uV | 413 s |
| fast | 0.0004 uV | 0.0013 uV | 0.0020 uV | 0.587 uV | 420 s |

## Records rerun on the settled window

`make selfmix` at the three corners with either coupling, `make crossings` and `make samples` (20
samples at tt, 10 at slow) were rerun at a44cedc on the reduced extraction of the drawn core. The
standalone trims take ktm_bias from its schematic, and the gain and two-tone runs of `make crossings`
run signoff's configured netlists, the reduced extractions of both drawn blocks. doc/crossings.md and
doc/samples_tt.md name their tree as a44cedc with uncommitted changes. Those changes were the tables
that the same runs had already rewritten (doc/samples_slow.md first), and no circuit, bench or script.

- The mismatch-free nulls moved by 0.3 to 1.6 codes, and every selfmix term now reads +56.27 dBm or
  more (lo_leakage_im2.md).
- At the crossings the gain, the headroom and the gate LO read as at 37077a2. The IIP2 at code 0
  moved by 1.4 dB or less, except at ff_cold (+69.12 to +74.27 dBm). The term reads below +56 dBm
  at ss_hot and ff_hot_low, where only ff_hot_low missed before (doc/crossings.md).
- Every sample meets +50 dBm without clipping, from +69.12 to +84.57 dBm at tt and from +67.40 to
  +81.05 dBm at slow (doc/samples_tt.md, doc/samples_slow.md). Slow sample 3 chose code -32 with its
  null at -31.7, at the end of the span but not clipped.

The samples are not the same parts as in the records of b08f7df and 37077a2. Since 0ea7708,
layout/reduce.py drops the core's dummy fingers (one merged instance of four fingers), and ngspice
draws the instances' mismatch from one seeded sequence in netlist order, so the devices after the
dummy get other draws. An operating point of a copy of the two-tone deck of tt sample 1, run with
ngspice outside the project's commands, read an IF offset of -1.73 mV with the present netlist and
-7.53 mV with one reduced from the same extraction by 37077a2's reduce.py, and -0.47 mV with either
netlist without mismatch. The two sample tables therefore compare as sets, not sample by sample, and
so do the crossed-coupling trims of samples 1 and 2 in doc/crossings.md.

## Cost

A two-tone run now takes about 1.6 times the CPU of the 260 ns run, about 140 s against 80 s with
the machine shared by other runs (the tones-off runs above, 138 to 158 s each). The CI figures are in
timing.md.
