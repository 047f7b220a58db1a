# Trim over mismatch samples at tt

These figures come from the schematic, one `ktm.trim` run a mismatch sample at corner tt,
with the sample number as the seed. They were written by `python3 -m ktm.samples --deck benches/twotone.sp --corner tt --samples 20 --jobs 6` on commit 0026a8b with uncommitted changes.
The run took 5716 s of CPU time and 1050 s of wall time, with at most 6 at a time.

| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |
|---|---|---|---|---|---|---|
| 1 | +30 | no | +43.51 | +84.37 | +84.03 | met |
| 2 | +31 | yes | +42.18 | +75.88 | +85.19 | clipped |
| 3 | +31 | yes | +39.86 | +49.30 | +81.13 | clipped, missed |
| 4 | +31 | yes | +42.58 | +64.79 | +77.90 | clipped |
| 5 | +21 | no | +43.77 | +75.88 | +81.00 | met |
| 6 | +7 | no | +52.82 | +75.34 | +90.56 | met |
| 7 | +5 | no | +55.54 | +80.35 | +82.97 | met |
| 8 | +21 | no | +44.18 | +80.71 | +91.93 | met |
| 9 | +31 | no | +46.65 | +85.34 | +101.36 | met |
| 10 | +31 | yes | +40.91 | +63.72 | +85.55 | clipped |
| 11 | +31 | no | +40.91 | +81.01 | +81.73 | met |
| 12 | +27 | no | +45.38 | +79.10 | +81.90 | met |
| 13 | +21 | no | +44.79 | +75.81 | +80.49 | met |
| 14 | +18 | no | +47.03 | +77.79 | +82.31 | met |
| 15 | +31 | yes | +45.11 | +71.16 | +94.78 | clipped |
| 16 | +31 | no | +41.94 | +83.87 | +87.98 | met |
| 17 | +31 | yes | +43.66 | +74.71 | +78.90 | clipped |
| 18 | +21 | no | +45.44 | +85.91 | +83.00 | met |
| 19 | +8 | no | +55.31 | +88.49 | +93.56 | met |
| 20 | +31 | yes | +43.77 | +64.25 | +72.66 | clipped |

Of 20 samples, 13 met the +50 dBm limit without clipping, 7 clipped, 1 missed the limit and 0 failed to simulate.
The trimmed IIP2 ranges from +49.30 to +88.49 dBm.
