# Trim over mismatch samples at tt

These figures come from the reduced extraction of the drawn core (build/extracted/ktm_core_reduced.spice) with ktm_bias from its schematic, one `ktm.trim` run a mismatch sample at corner
tt, with the sample number as the seed. They were written by `python3 -m ktm.samples --deck benches/twotone.sp --corner tt --samples 20 --jobs 2 --core build/extracted/ktm_core_reduced.spice` on commit a44cedc with uncommitted changes.
The run took 9882 s of CPU time and 5193 s of wall time, with at most 2 at a time.

| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |
|---|---|---|---|---|---|---|
| 1 | -4 | no | +61.39 | +69.43 | +69.82 | met |
| 2 | -6 | no | +53.72 | +74.33 | +74.61 | met |
| 3 | -13 | no | +48.89 | +76.61 | +76.78 | met |
| 4 | -4 | no | +58.08 | +81.25 | +91.99 | met |
| 5 | +2 | no | +67.51 | +73.54 | +74.36 | met |
| 6 | +11 | no | +51.05 | +71.28 | +71.36 | met |
| 7 | +0 | no | +77.20 | +77.74 | +80.75 | met |
| 8 | +4 | no | +58.39 | +73.35 | +73.39 | met |
| 9 | -5 | no | +56.91 | +84.57 | +84.82 | met |
| 10 | +20 | no | +46.82 | +79.54 | +83.79 | met |
| 11 | -9 | no | +51.29 | +75.52 | +78.15 | met |
| 12 | -3 | no | +59.41 | +73.26 | +73.53 | met |
| 13 | +25 | no | +44.38 | +79.32 | +80.20 | met |
| 14 | +6 | no | +55.50 | +73.24 | +73.24 | met |
| 15 | +13 | no | +48.66 | +70.45 | +70.71 | met |
| 16 | +8 | no | +52.02 | +69.12 | +69.80 | met |
| 17 | +0 | no | +75.57 | +74.86 | +77.39 | met |
| 18 | -16 | no | +46.38 | +72.81 | +73.09 | met |
| 19 | +21 | no | +45.06 | +72.59 | +73.61 | met |
| 20 | -5 | no | +56.84 | +70.74 | +70.79 | met |

Of 20 samples, 20 met the +50 dBm limit without clipping, 0 clipped, 0 missed the limit and 0 failed to simulate.
The trimmed IIP2 ranges from +69.12 to +84.57 dBm.
