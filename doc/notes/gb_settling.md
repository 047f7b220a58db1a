# GB settling after start-up

Each two-tone run starts from the operating point with the LO and RF sources at zero, and the DFT
window followed 40 ns of settling. The convergence run of R4 at tt, sample 1, code 19 (the trimmed
code) then failed on its second window: the IM2 phasor kept its magnitude within 0.09 dB but turned by
80 degrees.

## Cause

Sliding the 200 ns window over the 440 ns record of that run showed the IM2 phasor moving until the
window started at about 140 ns. A diagnostic run that printed the node averages showed the gate
common mode and GB drifting by about 1 mV after the RF started, and LB by 2 mV after the LO started.
The RF pumps a little charge into the Gm gates through their nonlinear capacitance, and it drains into
GB through R_g. GB was a single 50 uA diode finger, so GB with the two 6 pF C_rf behind R_g settled
slowly. The drift reaches the output through the mismatch, at about -108 dB in the 5 MHz bin, which is
17 dB above the floor that R4 asks for.

## Runs

Each run below is a copy of the late-window deck of that convergence run (sample 1, code 19, chopped,
5 ps step, 440 ns) with the bias netlist edited, on the schematic at tt. The columns give the IM2
phasor with the window starting at 40, 60 and 240 ns.

| variant | 40 ns | 60 ns | 240 ns |
|---|---|---|---|
| as built (GB 50 uA, LB 50 uA, R_g 3.3 kohm) | -110.07 dB, -81.9 deg | -122.04 dB, -59.7 deg | -110.16 dB, -1.8 deg |
| LB branch at 200 uA, R_cs 1.25 kohm | -109.73 dB, -90.0 deg | -123.30 dB, -93.6 deg | -110.97 dB, -0.3 deg |
| GB branch at 200 uA (four fingers, XRGB 1.25 kohm) | -106.11 dB, -7.5 deg | -106.21 dB, -2.8 deg | -105.90 dB, -0.9 deg |
| GB at 200 uA, R_g 1.65 kohm | -106.35 dB, 8.0 deg | -106.40 dB, 2.3 deg | -107.03 dB, 0.5 deg |
| GB at 200 uA, R_g 1.1 kohm | -107.42 dB, 11.2 deg | -107.52 dB, 3.7 deg | -108.23 dB, 1.7 deg |

Only the GB current matters. A lower R_g couples GB more tightly to the gates and settles no faster.
The IM2 differs between variants because the changed devices draw other mismatch.

## Fix

GB is now four Gm fingers at 200 uA (XMGB 13.2 / 0.2 um, ng 4, fed by four bleed fingers XMPG), so
the pair is 1:10 to it, and XRGB is 1.25 kohm for the same 0.25 V drop. This costs 0.18 mW (power at
tt 5.77 mW, power bench, schematic). The two-tone window now starts at 60 ns and the run is 260 ns,
where the GB variant above is within 0.3 dB and 2 degrees of its settled phasor. More GB current
would allow 40 ns, but it would take the power to the 6 mW limit.

XRGB has since been replaced by a replica switch over the diode (gb_replica.md, vcs_replica.md). The
GB branch still carries 200 uA, and the settling check of that change is in vcs_replica.md.
