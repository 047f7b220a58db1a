# Gain, two-tone and trim at the crossings

The crossings combine process, supply, temperature and passive corners that the locked corners
do not. They are defined in benches/crossings.toml beside the locked corners, which it includes. The figures
below come from the extracted or configured netlists and reduced extraction of the drawn core, with ktm_bias from its schematic and were written by `python3 -m ktm.crossings --deck benches/twotone.sp --config benches/crossings.toml --jobs 2 --core build/extracted/ktm_core_reduced.spice` on commit a44cedc with uncommitted changes. The run took
4190 s of CPU time and 2225 s of wall time, with at most 2 at a time.

| corner | process | supply (V) | temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_hot | ss | 1.14 | 85 | wcs |
| ff_cold | ff | 1.26 | -20 | bcs |
| ff_hot_low | ff | 1.14 | 85 | bcs |
| ff_wcs | ff | 1.26 | 85 | wcs |
| ss_bcs | ss | 1.14 | -20 | bcs |

## Gain and two-tone benches

Each bench ran once at each crossing without mismatch, through `signoff sim`.

| corner | gain (dB) |
|---|---|
| ss_hot | 8.93 |
| ff_cold | 12.47 |
| ff_hot_low | 8.75 |
| ff_wcs | 9.84 |
| ss_bcs | 11.29 |

| corner | IIP3 (dBm) | IIP2 at code 0 (dBm) | RF to LO (dB) | M1 (mV) | M2 (mV) | switches (mV) | switch V_DS min (mV) | V_CS (mV) | gate LO (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | -5.84 | +56.31 | -60.5 | 78 | 81 | -23 | 176 | 288 | 420 |
| ff_cold | -5.07 | +74.27 | -60.4 | 66 | 68 | 209 | 369 | 238 | 442 |
| ff_hot_low | -5.08 | +56.03 | -60.4 | 80 | 82 | 21 | 227 | 296 | 429 |
| ff_wcs | -6.13 | +71.66 | -60.5 | 83 | 85 | -15 | 194 | 305 | 412 |
| ss_bcs | -4.83 | +59.53 | -60.3 | 73 | 75 | 174 | 326 | 231 | 448 |

## LO-leakage term without mismatch

The trim ran without mismatch and with the straight coupling at each crossing, as `make selfmix`
does at the locked corners, standalone on the reduced extraction of the drawn core, with ktm_bias from its schematic. The term is the final fit
read at code -1/2, where the load holds no imbalance.

| corner | null | term at code -1/2 (dBm) | code | clipped | trimmed IIP2 (dBm) | residual (dBm) |
|---|---|---|---|---|---|---|
| ss_hot | +3.6 | +55.29 | +4 | no | +73.43 | +75.87 |
| ff_cold | +0.1 | +71.07 | +0 | no | +74.29 | +72.95 |
| ff_hot_low | +4.6 | +55.22 | +5 | no | +75.96 | +78.49 |
| ff_wcs | +0.3 | +66.78 | +0 | no | +71.64 | +74.32 |
| ss_bcs | +5.9 | +59.10 | +6 | no | +77.86 | +76.15 |

## Trim with the coupling crossed

The trim ran at slow with C_k from RFP to LON and from RFN to LOP (`--set ckx=1`), which
reverses the sign of the LO-leakage IM2 term, on mismatch samples 1 and 2. ktm.trim runs standalone on the reduced extraction of the drawn core, with ktm_bias from its schematic.

| sample | code | clipped | refit | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) |
|---|---|---|---|---|---|---|
| 1 | -5 | no | no | +59.81 | +80.39 | +89.20 |
| 2 | +2 | no | no | +63.27 | +77.39 | +79.74 |
