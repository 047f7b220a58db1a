# Trim over mismatch samples at tt

These figures come from the reduced extraction of the drawn core (build/extracted/ktm_core_reduced.spice) with ktm_bias from its schematic, one `ktm.trim` run a mismatch sample at corner
tt, with the sample number as the seed. They were written by `python3 -m ktm.samples --deck benches/twotone.sp --corner tt --samples 20 --jobs 5 --core build/extracted/ktm_core_reduced.spice` on commit b08f7df.
The run took 5056 s of CPU time and 1155 s of wall time, with at most 5 at a time.

| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |
|---|---|---|---|---|---|---|
| 1 | -6 | no | +54.83 | +68.74 | +69.42 | met |
| 2 | +4 | no | +60.19 | +68.33 | +68.26 | met |
| 3 | -6 | no | +55.55 | +72.53 | +72.58 | met |
| 4 | +0 | no | +71.18 | +71.14 | +71.80 | met |
| 5 | +3 | no | +59.81 | +69.00 | +69.62 | met |
| 6 | +12 | no | +51.13 | +65.13 | +65.14 | met |
| 7 | -6 | no | +56.35 | +69.72 | +70.30 | met |
| 8 | +6 | no | +55.25 | +68.53 | +68.79 | met |
| 9 | -5 | no | +56.17 | +73.75 | +77.18 | met |
| 10 | +7 | no | +54.26 | +72.06 | +72.88 | met |
| 11 | -17 | no | +45.69 | +72.75 | +72.80 | met |
| 12 | +8 | no | +54.32 | +71.24 | +71.41 | met |
| 13 | +4 | no | +57.80 | +69.56 | +69.83 | met |
| 14 | +3 | no | +61.60 | +70.57 | +71.18 | met |
| 15 | -4 | no | +59.41 | +67.63 | +67.87 | met |
| 16 | +6 | no | +55.49 | +64.72 | +64.71 | met |
| 17 | +5 | no | +55.32 | +69.53 | +70.49 | met |
| 18 | -22 | no | +43.54 | +72.26 | +73.58 | met |
| 19 | +9 | no | +50.45 | +66.53 | +67.13 | met |
| 20 | +15 | no | +47.09 | +67.73 | +67.91 | met |

Of 20 samples, 20 met the +50 dBm limit without clipping, 0 clipped, 0 missed the limit and 0 failed to simulate.
The trimmed IIP2 ranges from +64.72 to +73.75 dBm.
