# Gain, two-tone and trim at the crossings

The crossings combine process, supply, temperature and passive corners that the locked corners
do not. They are defined in benches/crossings.toml beside the locked corners, which it includes. The figures
below come from the schematic and were written by `python3 -m ktm.crossings --deck benches/twotone.sp --config benches/crossings.toml --jobs 2` on commit 0026a8b with uncommitted changes. The run took
1018 s of CPU time and 532 s of wall time, with at most 2 at a time.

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
| ss_hot | 9.65 |
| ff_cold | 12.48 |
| ff_hot_low | 9.46 |
| ff_wcs | 8.92 |
| ss_bcs | 11.56 |

| corner | IIP3 (dBm) | IIP2 at code 0 (dBm) | RF to LO (dB) | M1 (mV) | M2 (mV) | switches (mV) | switch V_DS min (mV) | V_CS (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | -5.06 | +41.69 | -60.3 | 40 | 40 | 28 | 219 | 253 |
| ff_cold | -4.91 | +46.85 | -60.3 | 64 | 64 | 209 | 367 | 244 |
| ff_hot_low | -5.12 | +43.26 | -60.3 | 3 | 3 | 74 | 277 | 229 |
| ff_wcs | -6.96 | +40.71 | -60.3 | 2 | 2 | -112 | 113 | 256 |
| ss_bcs | -5.02 | +38.30 | -60.3 | 77 | 77 | 254 | 391 | 229 |

## Trim with the coupling crossed

The trim ran at slow with C_k from RFP to LON and from RFN to LOP (`--set ckx=1`), which
reverses the sign of the LO-leakage IM2 term, on mismatch samples 1 and 2. ktm.trim runs standalone on the schematic.

| sample | code | clipped | refit | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) |
|---|---|---|---|---|---|---|
| 1 | -32 | yes | yes | +40.84 | +49.32 | +88.84 |
| 2 | -32 | yes | yes | +41.96 | +56.28 | +106.52 |
