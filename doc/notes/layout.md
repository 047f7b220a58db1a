# Layout of ktm_core

ktm_core is drawn by one script, layout/ktm_core.py (`make layout`), which places the kit's SG13_dev
PCells (nmos, pmos, rppd, cmim, ntap1, ptap1) with gdstk and draws only the gate bars, source combs,
drain straps and the wires between devices. Each PCell is generated once in its own `klayout -zz` run
and kept in build/layout/pcells/. The GDS goes to build/gds/ktm_core.gds and is never committed.
`make layout-png` writes doc/layout.png.

The pair and bleed sizes sit in a small table at the top of the script (W, L, ng and the number of
parts each device is split into), so a resized transconductor is redrawn by editing that table. The
other sizes are constants beside it and follow the block files.

## Floorplan

From top to bottom:

- Rt for IFP and Rt for IFN (50 um wide), side by side on the VDD rail of the first bank row.
- Two bank rows of 63 columns at 5.2 um. Each column holds one unit switch (pMOS, 8 fingers of
  4 um) above its rppd unit. A channel of 24 Metal3 tracks (TB0..TB5, T0..T5, UP0..UP5, UN0..UN5)
  runs between the switches and the resistors, and the XP and XN buses run below the resistors.
  The tracks of both rows are joined by Metal4 at the right end.
- The six bit inverters at the left end of the first row, where T5..T0 are labelled.
- A 40 um band that holds Ra (four strips) in the middle and the two C_lo plates at the sides, with
  R_lo beside the inner edge of each plate.
- The quad tracks IFP, IFN, LB, GLP and GLN. LB lies between the IF and LO gate tracks as a shield.
  R_lb sits beside each switch group.
- The four switches, each as two halves, in two mirrored groups of four.
- The CSP and CSN tracks.
- Bleed M7, the pair with its dummies, and bleed M8 in one row, with the VSS ties above the pair.
- The VBP, GP, GN and GB tracks, R_g at each end, and the two C_rf plates at the bottom.

VDD reaches the bleeds from the bank rails on two Metal5 spines, and VSS reaches the inverters on a
Metal4 spine at the left edge. The outline is about 81,400 um^2 (ktm_core.area_um2).

## Matching

- Each Ra is two parallel strips of 4 um, interdigitated as IFP, IFN, IFN, IFP.
- Column c of the bank holds the IFP unit in one row and the IFN unit in the other, swapping rows
  from column to column, so both banks share one centroid. Slot c belongs to bit 5 - ctz(|c - 31|),
  with bit 0 at slot 31, so every bit group is centred on the middle column for both banks.
- Each switch pair shares its CS node in an ABBA row of halves. The CSN group mirrors the CSP group.
- The pair is split into four parts a side in the order ABBABAAB, with one dummy of two fingers at
  each end whose gate, source and drain are tied to VSS.
- R_lo for LCP and R_lo for LCN are mirror images about the core's centre line, with the same
  wires and the same neighbours.
- CSP runs from M7 to the last A part and CSN from the first B part to M8, so the two tracks mirror.
  IFP and IFN run side by side over the same length.

## Checks

All from `signoff run signoff/ktm_core.toml` on the GDS of commit 2574a99, with R_lo drawn:

| check | result |
|---|---|
| drc | `PASS drc 1 of 1 items passed` (no violation, density and antenna rules not run) |
| lvs | `PASS lvs 1 of 1 items passed`, 58 devices and 17 ports match |
| pex | `PASS pex`, 4492 fF of wiring, capacitance only |
| spec | `PASS spec`, trim_step_core 0.03026 to 0.03039 % over tt, slow and fast |
| faults | `PASS faults`, unit_strap_off caught by lvs |

The verdict is SIGNOFF PASS. Magic extracts 1180 MOS (122 nMOS and 1058 pMOS, one a gate finger),
138 rppd and 4 cmim, which LVS merges to the 58 devices of the schematic. The LVS schematic is the
block files less their estimated wire loads (the CW lines), which `make layout` copies to
build/layout/schematic/, since an ideal capacitor can't be matched by a layout.

The row trim_step_core reads the IF drop ratio over all 64 codes with ktm_bias from IREF and the LO
gates held at LB (benches/core_dc.sp). Each switch pair then splits its current, and the switches'
output conductance takes back part of the imbalance, so the span reads 0.92 % against the 1.16 % of
trimspan on ktm_load alone. The step reads 0.0303 % on the extracted core and 0.0302 % on the
schematic at tt, so the drawn load matches the schematic.

## Extracted capacitance

Wiring capacitance of each net in build/extracted/ktm_core.spice (`make extracted` at commit
2574a99), summed over all its capacitors:

| net | extracted | estimate in the block files |
|---|---|---|
| CSP, CSN | 49.1, 48.6 fF | 30 fF |
| IFP, IFN | 19.6, 20.5 fF | 40 fF |
| GP, GN | 71.3, 72.4 fF | 15 fF |
| GLP, GLN | 17.7, 14.8 fF | 15 fF |
| LCP, LCN | 16.5, 16.5 fF | none |

GP and GN carry 47 fF each from the C_rf bottom plates to the substrate. The C_lo bottom plates
now sit on LCP and LCN, behind R_lo, so GLP and GLN carry 12.7 fF less than before R_lo was drawn.
The RF-to-LO capacitance (RFP, RFN, GP, GN against LOP, LON, LCP, LCN, GLP, GLN) is 0.0046 fF in all,
GP to GLP and GN to GLN, far under the tenth of C_k (0.13 fF) allowed.

## The reduced extraction that the benches run

Magic's flat netlist holds one device a gate finger and a resistor a bank unit, and 1200 capacitors,
734 of them to 138 floating pieces over the resistor bodies. The benches run a reduced copy of it,
which `make extracted` writes to build/extracted/ktm_core_reduced.spice with layout/reduce.py. The
main configuration names it as ktm_core's `extracted` netlist, so that gain_corners, iip2_trimmed and
iip3 are judged on the drawn core. The reduction:

- merges parallel MOS fingers and rppd units on the same nets and sizes into one instance with m,
  with junction areas averaged, as the block files write them. The kit draws mismatch once for such
  an instance (for a MOS with its sigma scaled by 1/sqrt(m W L); how the rppd model scales its one
  draw with m was not read), so a mismatch sample of the drawn core is not the same part as the
  schematic's sample of the same seed;
- drops the floating pieces and puts their capacitors to ground at the other net;
- keeps every coupling between two RF, LO, CS or IF nets (RFP, RFN, GP, GN, LOP, LON, LCP, LCN, GLP,
  GLN, CSP, CSN, IFP, IFN), and any other coupling of 0.5 fF or more from one of them;
- lumps every other coupling to ground at both of its nets, so that each net keeps its total
  capacitance.

At commit 2574a99 it leaves 33 MOS, 22 resistors, 4 cmim, 49 couplings and 44 capacitors to ground,
with 7757 fF of net capacitance, which is all of Magic's once the floating pieces are counted at one
end only.

## LO phase element R_lo

Each side carries one rppd strip between the C_lo bottom plate (LCP, LCN) and the switch gates (GLP,
GLN). Its sizes come from the constant R_LO at the top of layout/ktm_core.py, which follows
blocks/ktm_quad.spice (w = 8 um, l = 8.205 um, 275 ohm). The strip stands upright beside its
plate, 1.2 um from the inner edge of the plate's Metal5, and no part of it lies under the plate.
Both heads carry the PCell's contact over the full 8 um and a Metal2 strap with a Via1 every 1 um.
The upper head reaches the bottom plate through a two-cut Via2 to Via4 stack and a Metal5 stub of
2.65 um, so LCP is the plate and little else. A Metal2 drop at the outer end of the lower head goes
down to the gate's own Metal3 track. It passes outside the IF tracks and beyond the end of LB, and
crosses no other track. The gate tracks now end at these drops, since the plates no longer reach
them.

R_lb keeps its place below the tracks, with its head on LB. Its foot now rises on Metal4, past the
quad tracks and over the R_lo body, to the Via2 to Via4 stack at R_lo's upper head, so R_lb biases
LCP and the gate sees R_lo alone. No Metal4 ran in that column before.

The two sides are mirror images about the centre line. Each is placed from its own gate track, as
its plate is, so the LCN side sits 0.8 um lower and both sides keep the same wire lengths. The
drawing was DRC clean and LVS matched at l = 8, 10.515, 15 and 16 um, with the LVS schematic set to
the same l, and a layout at l = 15 um against the schematic at 10.515 um failed LVS on both R_lo. At
275 ohm with R_lb on LCP, `signoff run signoff/ktm_core.toml` passes in CI.

The capacitance of the series and gate nets in the reduced extraction (`make extracted` at commit
37077a2, summed over every capacitor of the net):

| net | total | to ground | largest couplings |
|---|---|---|---|
| LCP | 18.1 fF | 14.3 fF | 2.51 fF to LOP, 1.20 fF to VDD, 0.13 fF to GLP |
| LCN | 18.1 fF | 14.2 fF | 2.51 fF to LON, 1.20 fF to VDD, 0.13 fF to GLN |
| GLP | 17.2 fF | 6.6 fF | 3.53 fF to LB, 3.28 fF to GLN, 1.2 fF to each IF net |
| GLN | 14.4 fF | 7.1 fF | 3.28 fF to GLP, 1.1 fF to each IF net, 0.9 fF to CSP |

The ground value of LCP and LCN is almost all the C_lo bottom plate, and the coupling to the top
plate lies across the 1.5 pF of C_lo. No RF, CS or IF net couples to LCP or LCN by more than 0.01 fF.

Note that GLP carries 2.8 fF more than GLN, because LB runs beside GLP only (3.53 fF against none to
GLN). This predates R_lo. With R_lo in series it turns into a phase difference between the two gate
LOs, about 0.5 degree by hand from the 275 ohm and a gate capacitance near 120 fF. It is part of the
drawn core's own IM2 term, which `make selfmix` reads as about one code of null at every corner
(doc/notes/lo_leakage_im2.md). A shield beside GLN would balance it, which has not been drawn.

One run of each bench on the reduced netlist with 350 ohm, before R_lb moved, at tt with no mismatch
(`signoff sim signoff/keitrimmixer.toml BENCH --corner tt --samples 0`, at commit 2574a99, timed with
/usr/bin/time -v on a machine shared with other runs):

| bench | user CPU | figures |
|---|---|---|
| gain | 21.7 s | gain_db 11.66 dB |
| twotone | 74.5 s | iip2_dbm +59.73 dBm at code 0, iip3_dbm -6.06 dBm, rf_lo_coupling_db -60.35 dB, headroom_m1_v 58 mV, headroom_m2_v 60 mV, headroom_sw_v 149 mV |

The same gain run on the LVS schematic (`--schematic`, no wire loads) read 12.42 dB, against 11.56 dB
before R_lo.

## Cost and gain of the extracted core

The runs of this section were made before R_lo was added.

The first runs, on the first GDS, were made on a copy of the main configuration with the layout key
set for ktm_core, timed with /usr/bin/time -v, one core each:

| run | netlist | gain_db | CPU |
|---|---|---|---|
| gain | schematic, no wire loads | 11.56 dB | 24 s |
| gain | extracted, as Magic writes it | 10.43 dB | 847 s |
| gain | extracted, parallel fingers merged with m | 10.40 dB | 381 s |
| gain | as above, every coupling capacitor split to VSS | 10.52 dB | 47 s |
| twotone | schematic, no wire loads | | 79 s |
| twotone | extracted, as Magic writes it | | timed out after 1798 s |
| twotone | extracted, parallel fingers merged with m | | 1002 s |
| twotone | as above, every coupling capacitor split to VSS | | 139 s |

The coupling capacitors set the cost, so the reduction keeps only those that the RF and LO paths see.
On the reduced netlist, `signoff sim signoff/keitrimmixer.toml twotone --corner tt --samples 0` took
91 s of user CPU at tt and 95 s at slow, with five other runs on the machine, against 69 to 76 s a
two-tone run on the schematic with its estimated wire loads in the trim runs of the CI run at
1e39518. The schematic columns below are runs of the same command on a clean copy of the project, and
the slow schematic gain is from that CI run. No mismatch, code 0:

| figure | tt, reduced extraction | tt, schematic | slow, reduced extraction | slow, schematic |
|---|---|---|---|---|
| gain_db (gain bench) | 10.40 dB | 11.21 dB | 10.70 dB | 11.62 dB |
| iip2_dbm at code 0 | +42.61 dBm | +43.52 dBm | +40.69 dBm | +40.86 dBm |
| iip3_dbm | -4.18 dBm | -4.94 dBm | -4.36 dBm | -5.30 dBm |
| rf_lo_coupling_db | -60.04 dB | -60.33 dB | -60.01 dB | -60.32 dB |
| headroom_m1_v | 68 mV | 57 mV | 102 mV | 89 mV |
| headroom_sw_v | 152 mV | 111 mV | 121 mV | 80 mV |

The reduction with all 225 couplings of 0.5 fF or more kept, and no unit merged, read the same gain
and +42.64 dBm at tt, so lumping the smaller couplings moves the IIP2 by 0.04 dB. The drawn core reads 0.8 to
0.9 dB less gain than the schematic with its estimated wire loads; that loss has not been split into
its parasitics.

## Design failures met

- With `extracted` set in signoff/ktm_core.toml, `signoff extract` wrote the project's reduced netlist
  over build/extracted/ktm_core.spice, so the next reduction read its own output (33 MOS in, 33 out).
  The key now stands only in the main configuration, and ktm_core.toml keeps Magic's netlist.

- The first DRC run found the gate-bar contacts 15 nm outside the poly bar (Cnt.g) and too little poly
  around them for L = 0.26 um (Cnt.d), because the bar ended at the outer gate edges. The bar now runs
  0.1 um past the outer gates.
- An Ra foot wire ran 10 nm from a switch drain wire that rises past IFN to IFP (M2.b). The inner Ra
  feet now drop at the far side of their strips.
- A switch source drop and a pair drain rise landed on the CSP track at the same place, which merged
  two Via2 cuts (V2.a). The switch drops now step aside from every pair rise.

## Failures met while drawing the element

- R_lb of 6.6 kohm (l = 12.72 um), tried so that the gate would see less of R_lb's phase lead, hung 6.5 um
  further below the LB track than the 3.3 kohm strip and ran into the VSS and switch wiring there:
  `make extracted` stopped on LVS with GLP and GLN shorted to VSS. Moving R_lb's foot to LCP took
  R_lb's phase lead off the gate instead, and the strip kept its 6.225 um.
- Six `make selfmix` runs started side by side after a block file had changed each tried to rebuild
  build/extracted/ktm_core_reduced.spice, and five stopped when their extractions collided. Run `make
  extracted` once before starting trims side by side.
