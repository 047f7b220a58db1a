# Trim over mismatch samples at slow

These figures come from the schematic, one `ktm.trim` run a mismatch sample at corner slow,
with the sample number as the seed. They were written by `python3 -m ktm.samples --deck benches/twotone.sp --corner slow --samples 10 --jobs 4` on commit 1e39518.
The run took 2935 s of CPU time and 956 s of wall time, with at most 4 at a time.

| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |
|---|---|---|---|---|---|---|
| 1 | +31 | yes | +40.67 | +48.38 | +87.45 | clipped, missed |
| 2 | +31 | yes | +39.90 | +48.17 | +65.76 | clipped, missed |
| 3 | +31 | yes | +37.72 | +42.46 | +66.54 | clipped, missed |
| 4 | +31 | yes | +39.63 | +45.92 | +62.74 | clipped, missed |
| 5 | +31 | no | +41.88 | +79.53 | +82.50 | met |
| 6 | +11 | no | +49.33 | +74.31 | +68.53 | met |
| 7 | +10 | no | +50.79 | +70.33 | +88.22 | met |
| 8 | +31 | no | +42.26 | +78.03 | +80.13 | met |
| 9 | +31 | yes | +41.99 | +45.22 | +66.23 | clipped, missed |
| 10 | +31 | yes | +39.34 | +48.85 | +72.36 | clipped, missed |

Of 10 samples, 4 met the +50 dBm limit without clipping, 6 clipped, 6 missed the limit and 0 failed to simulate.
The trimmed IIP2 ranges from +42.46 to +79.53 dBm.
