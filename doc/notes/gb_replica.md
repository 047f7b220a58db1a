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

XRGB was placed between the gate node GB and the diode's drain GBD, so the diode saw V_DS = V_GS - 0.25 V,
which is about V_CS at tt. It was 5 kohm at 50 uA, like XRCS, and 1.25 kohm once the GB branch went to
four fingers at 200 uA (gb_settling.md).

## Second failure

V_GS - 0.25 V follows the threshold, while V_CS does not. In operating points of the two-tone bench
on the reduced extraction with the LO resistor (the stand-in of vcs_replica.md), the diode's drain
sat at 332 mV at slow and 169 mV at ff with wcs passives, against a V_CS of 253 and 256 mV, so the
pair carried 1.76 and 2.43 mA instead of 2 mA. The extra current at ff with wcs passives pulled the
output common mode down to 552 mV and left the switches -77 mV of headroom there.

## Present design

XRGB is gone. The diode XMGB now sits under XMGC, four fingers of the replica switch XMLR with their
gate at LB, so its drain is at LB less a replica V_GS, as the pair's drain is at LB less a switch
V_GS. On the stand-in the diode's drain lies 8 to 27 mV below V_CS over the three corners and five
crossings, where it lay 87 mV below to 141 mV above with XRGB, and the pair carries 1.89 to 2.21 mA
(operating points in vcs_replica.md).
The diode's gate is still tied to GB, which XCGB bypasses, so XMGC adds no noise at the pair gates.
