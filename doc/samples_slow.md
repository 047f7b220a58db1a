# Trim over mismatch samples at slow

These figures come from the reduced extraction of the drawn core (build/extracted/ktm_core_reduced.spice) with ktm_bias from its schematic, one `ktm.trim` run a mismatch sample at corner
slow, with the sample number as the seed. They were written by `python3 -m ktm.samples --deck benches/twotone.sp --corner slow --samples 10 --jobs 3 --core build/extracted/ktm_core_reduced.spice` on commit 37077a2 with uncommitted changes.
The run took 2919 s of CPU time and 1006 s of wall time, with at most 3 at a time.

| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |
|---|---|---|---|---|---|---|
| 1 | -14 | no | +48.54 | +66.48 | +66.95 | met |
| 2 | +5 | no | +58.88 | +64.91 | +64.93 | met |
| 3 | -19 | no | +45.91 | +71.19 | +71.72 | met |
| 4 | -9 | no | +50.44 | +68.95 | +69.95 | met |
| 5 | -3 | no | +61.64 | +66.66 | +67.11 | met |
| 6 | +31 | yes | +42.64 | +57.56 | +60.78 | clipped |
| 7 | -20 | no | +47.77 | +68.34 | +68.23 | met |
| 8 | +8 | no | +53.92 | +65.51 | +65.75 | met |
| 9 | -27 | no | +42.49 | +75.90 | +79.72 | met |
| 10 | -4 | no | +58.03 | +70.02 | +70.19 | met |

Of 10 samples, 9 met the +50 dBm limit without clipping, 1 clipped, 0 missed the limit and 0 failed to simulate.
The trimmed IIP2 ranges from +57.56 to +75.90 dBm.
