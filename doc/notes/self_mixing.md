# Self-mixing through the RF-to-LO coupling

The benches couple each RF port to its LO port through C_k = 1.3 fF, which puts the RF 60.3 dB down
at the LO port with the LO source attached (twotone.rf_lo_coupling_db at tt). The RF that reaches the
switch gates moves their zero crossings with the RF envelope, so IM2 appears at the IF even in a
perfectly matched mixer ("Second-Order Intermodulation Mechanisms in CMOS Downconverters", section
III). The plan carried this term at +56 dBm, uncancelled.

## What the runs show

All runs are at tt on the schematic, with the two-tone bench chopped and settled as in
numerical_floor.md.

| run | C_k | mismatch | chosen code | iip2_trimmed_dbm | residual_dbm | iip2_untrimmed_dbm |
|---|---|---|---|---|---|---|
| `make floor` | 0 | none | -1 | 79.14 | 137.61 | 79.11 |
| `make selfmix` | 1.3 fF | none | 29 (refitted) | 83.42 | 84.48 | 43.80 |
| trim, sample 1 | 1.3 fF | seed 1 | 30 (refitted) | 80.31 | 83.89 | 43.77 |
| trim, sample 2 | 1.3 fF | seed 2 | 31, clipped (refitted) | 75.97 | 83.52 | 42.33 |

The mismatch-free run with C_k reads +43.8 dBm at code 0, 12 dB worse than the +56 dBm carried and
18 dB worse than the +62 dBm that A_IIP2 = A_LO / k gives for this coupling. Halving C_k to 0.65 fF
lowered the IM2 at code 0 by 6.2 dB in an earlier run (before the GB fix), so the term is linear in
the coupling. It lies almost wholly along the trim's direction (out-of-phase part +84.5 dBm), so the
trim cancels it. Its null, however, sits at code 29 of the -32..+31 range. In both samples the
mismatch moved the null by only one or two codes, and sample 2 clipped at code 31 with +76.0 dBm.

## Status

The iip2_trimmed row is met at tt on both samples. Nothing has been changed for self-mixing yet. The
term follows the coupling, whose sign the package sets, so a fixed offset in the load would only move
the problem to parts coupled the other way. A corner or a part whose null moves beyond +31 loses IIP2
at about 6 dB for each doubling of the distance to the null. The options for the corner and mismatch
work are to find why the term is 18 dB above the simple estimate (the switch crossing at the gates,
the RF at the LO port of the other pair), and a trim span that is wider on both sides while the step
stays within 0.04 %.
