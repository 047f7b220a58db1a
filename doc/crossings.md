# Gain, two-tone and trim at the crossings

The crossings combine process, supply, temperature and passive corners that the locked corners
do not. They are defined in benches/crossings.toml beside the locked corners, which it includes. The figures
below come from the reduced extraction of the drawn core, with ktm_bias from its schematic and were written by `python3 -m ktm.crossings --deck benches/twotone.sp --config benches/crossings.toml --jobs 8 --core build/extracted/ktm_core_reduced.spice` on commit 37077a2 with uncommitted changes. The run took
2406 s of CPU time and 443 s of wall time, with at most 8 at a time.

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
| ss_hot | -5.79 | +57.56 | -60.5 | 78 | 81 | -23 | 176 | 288 | 420 |
| ff_cold | -5.06 | +69.12 | -60.4 | 66 | 68 | 209 | 369 | 238 | 442 |
| ff_hot_low | -5.08 | +56.52 | -60.4 | 80 | 82 | 21 | 227 | 296 | 429 |
| ff_wcs | -6.07 | +71.91 | -60.5 | 83 | 85 | -15 | 194 | 305 | 412 |
| ss_bcs | -4.85 | +60.92 | -60.3 | 73 | 75 | 174 | 326 | 231 | 448 |

## LO-leakage term without mismatch

The trim ran without mismatch and with the straight coupling at each crossing, as `make selfmix`
does at the locked corners, standalone on the reduced extraction of the drawn core, with ktm_bias from its schematic. The term is the final fit
read at code -1/2, where the load holds no imbalance.

| corner | null | term at code -1/2 (dBm) | code | clipped | trimmed IIP2 (dBm) | residual (dBm) |
|---|---|---|---|---|---|---|
| ss_hot | +3.0 | +56.39 | +3 | no | +72.49 | +72.56 |
| ff_cold | -0.5 | +68.64 | +0 | no | +69.12 | +68.64 |
| ff_hot_low | +4.3 | +55.65 | +4 | no | +73.44 | +74.90 |
| ff_wcs | -0.1 | +69.54 | +0 | no | +71.91 | +72.01 |
| ss_bcs | +4.7 | +60.28 | +5 | no | +70.38 | +70.16 |

## Trim with the coupling crossed

The trim ran at slow with C_k from RFP to LON and from RFN to LOP (`--set ckx=1`), which
reverses the sign of the LO-leakage IM2 term, on mismatch samples 1 and 2. ktm.trim runs standalone on the reduced extraction of the drawn core, with ktm_bias from its schematic.

| sample | code | clipped | refit | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) |
|---|---|---|---|---|---|---|
| 1 | -2 | no | no | +64.78 | +72.17 | +71.41 |
| 2 | +8 | no | no | +56.05 | +71.33 | +71.50 |
