# GB diode drain voltage

The Gm pair (XM1, XM2) mirrors the GB diode XMGB. When this was found, the diode was one Gm finger at
50 uA and the pair 40 such fingers, so the pair should have carried 40 times the diode current. The
diode had its drain on its gate, at about 0.51 V,
while the pair works with its drain at the CS node, near 0.25 V. At L = 0.2 um the output conductance
is high enough that this 0.26 V difference in V_DS shows directly in the ratio.

## Failure

An operating point of the gain bench deck at tt (one 50 uA diode finger), with XRGB replaced by a
short, gives:

| bias cell | I(XM1) | I(XMGB) | ratio | V(CSP) | V(GB) |
|---|---|---|---|---|---|
| diode, drain on gate | 1.729 mA | 50.65 uA | 34.1 | 0.283 V | 0.508 V |
| diode with XRGB 5 kohm | 1.987 mA | 50.58 uA | 39.3 | 0.251 V | 0.523 V |

With 13 % less pair current the gain and the load drop fall, and V_CS moves up by 33 mV, which
then eats the switch headroom instead.

## Fix

XRGB sits between the gate node GB and the diode's drain GBD, so the diode sees V_DS = V_GS - 0.25 V,
which is about V_CS. It was 5 kohm at 50 uA, like XRCS. Since the GB branch went to four fingers at
200 uA (gb_settling.md) it is 1.25 kohm, and it still carries a copy of the bias current, so the drop
tracks the V_CS target over corners. XRGB adds no noise at the pair gates because the gate
node GB is bypassed by XCGB.
