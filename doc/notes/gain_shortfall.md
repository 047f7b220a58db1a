# Conversion gain short at the planned operating point

The plan set the pair at 1.6 mA per device and gm/ID 15 with L = 0.2 um, a 0.55 mA bleed per side and
RL = 400 ohm, for 12.5 dB at tt.

## Failure

- gm/ID 15 at 1.6 mA needs about 271 um of width from the gm/ID tables (`make gmid`), and C_in is then
  0.76 to 0.86 pF, so the RF divider against C_rf = 6 pF costs more than the budget carried (R8).
- Narrower pairs run at lower gm/ID. The gain bench at tt on the schematic gave 9.7 dB with 105.6 um in
  32 fingers at 1.5 mA, 10.0 dB with 160 um and 9.8 dB with 224 um. Width traded gm against the RF
  divider and never cleared the 10 dB row with margin.
- The GB diode fault in gb_replica.md took a further 13 % off the pair current.

## Fix

- The pair current is raised to 2 mA per device (40 fingers of the 50 uA GB diode, 132 um in all),
  and C_in falls to about 0.4 pF at gm/ID 10.4.
- The bleed is raised to 1.1 mA per side (22 fingers of the VBP diode), so the load carries 0.9 mA
  and RL can rise to 520 ohm at about the same drop (0.47 V, output common mode 0.757 V at tt).
- XRGB set the GB diode's drain near V_CS (a replica switch does it now, gb_replica.md).

The gain bench now gives 11.21 dB at tt (`signoff sim signoff/keitrimmixer.toml gain --corner tt`,
schematic). Power at typical rose to 5.60 mW against the 6 mW row (power bench, schematic), and to
5.77 mW once the GB branch went to 200 uA (gb_settling.md). M1's headroom at tt is 56 mV (twotone
bench, schematic).
