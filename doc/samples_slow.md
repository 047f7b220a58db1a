# Trim over mismatch samples at slow

These figures come from the reduced extraction of the drawn core (build/extracted/ktm_core_reduced.spice) with ktm_bias from its schematic, one `ktm.trim` run a mismatch sample at corner
slow, with the sample number as the seed. They were written by `python3 -m ktm.samples --deck benches/twotone.sp --corner slow --samples 10 --jobs 2 --core build/extracted/ktm_core_reduced.spice` on commit a44cedc.
The run took 5554 s of CPU time and 2948 s of wall time, with at most 2 at a time.

| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |
|---|---|---|---|---|---|---|
| 1 | -2 | no | +65.21 | +67.40 | +67.55 | met |
| 2 | -10 | no | +48.30 | +71.76 | +72.16 | met |
| 3 | -32 | no | +41.39 | +75.95 | +77.78 | met |
| 4 | -23 | no | +43.74 | +79.99 | +100.27 | met |
| 5 | -7 | no | +56.44 | +72.10 | +72.43 | met |
| 6 | +17 | no | +47.93 | +68.12 | +68.50 | met |
| 7 | -17 | no | +47.44 | +79.49 | +79.30 | met |
| 8 | +3 | no | +60.37 | +69.48 | +70.21 | met |
| 9 | -22 | no | +44.27 | +81.05 | +84.32 | met |
| 10 | +4 | no | +62.76 | +79.41 | +80.15 | met |

Of 10 samples, 10 met the +50 dBm limit without clipping, 0 clipped, 0 missed the limit and 0 failed to simulate.
The trimmed IIP2 ranges from +67.40 to +81.05 dBm.
