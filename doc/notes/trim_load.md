# Trim load

Each side of ktm_load is RL = Ra + Rt, with Rt at the VDD end. A bank of switched units sits across each
Rt. A unit is an sg13_lv_pmos switch (source at VDD) in series with an rppd resistor, and bit i of a bank
is 2^i units, set by m on the kit devices. The IFP bank has W units on and the IFN bank has 63 - W, where
W = c + 32 is the trim word for the signed code c. The total shunt therefore stays constant, and the
imbalance R(IFP) - R(IFN) is -(2c + 1) half-steps.

## Sizes

| device | size | value at tt | reason |
|---|---|---|---|
| Ra (XRA1, XRA2) | rppd 8 / 15.06 um | 497.5 ohm | RL = 520 ohm at mid-code, one resistor wide enough for 0.19 % imbalance sigma |
| Rt (XRT1, XRT2) | rppd 50 / 4.73 um | 26.0 ohm | RL/20, contacts 1.4 ohm (5 %) |
| unit resistor (XRBP*, XRBN*) | rppd 0.5 / 10.25 um | 5345 ohm | 10.4 RL with its switch |
| unit switch (XMBP*, XMBN*) | pMOS 32 / 0.13 um, 8 fingers | 62.7 ohm | 1.2 % of the unit at tt, 1.4 % at slow (73.8 ohm), trimspan rt_switch_ohm |
| bit inverters (XMIN*, XMIP*) | nMOS 0.5 / 0.13 um, pMOS 1 / 0.13 um | | static levels only |

The unit with its switch is 5408 ohm at tt, and Rt with half the bank across it is 22.5 ohm at mid-code.
A copy of the tt deck that also printed the per-code values shows the mean of the two load drops moving
by 0.34 mV over all 64 codes, so the output common mode stays put.

The lengths are set from simulated values on a 5 nm grid. In ngspice the kit's rppd behaves as
rsh l / (w + 12 nm) plus 35 ohm um per end, which matches the model's own xw of 6 nm on top of the
6 nm that the kit's subcircuit adds to w. A hand calculation with w + 6 nm reads the unit about 1 % higher
than it simulates. The switch is drawn in 4 um fingers because a single 32 um finger models at 96 ohm instead
of 63 ohm.

The switch is kept near 1 % of the unit, well under the 10 % allowed at the slow corner. The step
scales with the inverse of the unit, so a lower switch resistance raises it, and at ff cold the switch
falls to 0.72 times its typical value. At 1.2 % a switch at 0.6 times typical raises the end step by
only 0.4 %.

## Corners

trimspan drives ktm_load alone at DC with 0.85 mA sunk from IFP and IFN, and steps the trim bits through
1 kohm from sources at VDD or 0 over all 64 codes. The figures below come from the schematic, run with
`signoff sim signoff/keitrimmixer.toml trimspan --corner CORNER`.

| corner | rl_ohm | rt_switch_ohm | span_pos_pct | span_neg_pct | step_max_pct | step_mid_pct |
|---|---|---|---|---|---|---|
| tt | 520.04 | 62.67 | 1.1606 | 1.1606 | 0.038023 | 0.036234 |
| slow | 567.51 | 73.84 | 1.1570 | 1.1570 | 0.037901 | 0.036124 |
| fast | 473.61 | 50.48 | 1.1582 | 1.1582 | 0.037943 | 0.036161 |

nonmonotonic_steps is 0 at every corner. The largest step is always at the end codes and the smallest
at mid-code.

## Crossings

These runs are recorded outside CI, with Ra at rppd 8 / 15.06 um. Each one is the tt deck that
`signoff sim signoff/keitrimmixer.toml trimspan --corner tt` wrote (run.sp with its cells.spice), with
the .lib sections of the MOS and resistor models, .temp and .param vdd rewritten by sed and run in
ngspice-45 on one thread, one folder a run. For the switch cases the width and finger count of every
bank switch were rewritten in the inlined ktm_load, keeping fingers near 4 um. The unedited tt deck,
run the same way, repeated the tt row above. All figures come from the schematic.

| run | MOS | passives | VDD (V) | temp (C) | rt_switch_ohm | rl_ohm | span (%) | step_max_pct | step_mid_pct |
|---|---|---|---|---|---|---|---|---|---|
| ss hot | ss | wcs | 1.14 | 85 | 82.50 | 576.81 | 1.1488 | 0.037624 | 0.035873 |
| ff cold | ff | bcs | 1.26 | -20 | 45.12 | 466.20 | 1.1736 | 0.038465 | 0.036635 |
| ff hot at 1.14 V | ff | bcs | 1.14 | 85 | 55.98 | 473.61 | 1.1572 | 0.037908 | 0.036131 |
| wcs passives, ff devices | ff | wcs | 1.26 | 85 | 50.52 | 576.78 | 1.1466 | 0.037557 | 0.035804 |
| bcs passives, ss devices | ss | bcs | 1.14 | -20 | 73.84 | 466.21 | 1.1684 | 0.038280 | 0.036476 |
| wcs passives, ff devices, cold | ff | wcs | 1.26 | -20 | 45.12 | 567.50 | 1.1613 | 0.038052 | 0.036253 |
| bcs passives, ss devices, hot | ss | bcs | 1.14 | 85 | 82.50 | 473.64 | 1.1584 | 0.037944 | 0.036172 |
| switch 0.6x (w 53.335 um, 13 fingers) | tt | typ | 1.20 | 27 | 37.63 | 520.03 | 1.1647 | 0.038168 | 0.036358 |
| switch 1.2x (w 26.665 um, 7 fingers) | tt | typ | 1.20 | 27 | 75.13 | 520.05 | 1.1585 | 0.037951 | 0.036173 |
| switch 0.6x at ff cold | ff | bcs | 1.26 | -20 | 27.09 | 466.19 | 1.1770 | 0.038583 | 0.036735 |

The span is the same for both signs in every run, since the banks are complementary. The two passive
crossings were also run at the other temperature end, and the 0.6x switch also at ff cold, to cover the
lowest switch resistance. No run was non-monotonic.

The step stays at or below 0.0386 % and the span at or above 1.14 % in every run. The worst step is
0.038583 % (switch at 0.6 times typical on top of ff cold), and the least span is 1.1466 % (wcs
passives with ff devices, hot). The specification's limits (span of at least 1 % each way, step of at
most 0.04 %) hold, the step with 3.5 % of its limit to spare, and no crossing needed a change to the
block. An earlier set of these runs, made while Ra was rppd 2 / 3.58 um, gave a worst step of
0.038246 % at the same crossing. RL now spreads further over the resistor corners (466 to 577 ohm,
against 470 to 573 ohm before), and the contact resistance, which has no corner, is 8.8 ohm of Ra's
497.5 ohm at 8 um against 35 ohm at 2 um.

## Planted fault

tests/faults/swapped_bit_groups.patch swaps the unit counts of bit groups 3 and 4 in the IFP bank. On a
patched copy of the project, trimspan at tt gives step_max_pct = 0.29535 and nonmonotonic_steps = 2,
while the span is unchanged, so only the trim_step row catches it. The unpatched copy gave 0.038011.
Both runs were made with Ra at 2 / 3.58 um. The fault is also planted by signoff's faults check on
every full run, as the [[fault]] entry swapped_bit_groups.
