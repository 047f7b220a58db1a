# Layout of ktm_bias

ktm_bias is drawn by layout/ktm_bias.py (`make layout-bias`) in the same way as the core. It imports
Drawing, Mos, geometry and the PCell cache from layout/ktm_core.py, places the kit's nmos, pmos,
cmim, ntap1 and ptap1 cells, and draws the gate bars, combs, straps and wires between them. The
device sizes sit in one table at the top of the script and follow blocks/ktm_bias.spice, which
tests/test_bias_layout.py checks. The GDS goes to build/gds/ktm_bias.gds and is never committed.
`make layout-bias-png` writes doc/bias_layout.png.

## Floorplan

The block is 79.3 by 77.9 um (ktm_bias.area_um2 = 6181 um^2), most of it the two bypass plates.
From top to bottom:

- The VDD bar with its ntap1 ties, over the pMOS row in one n-well.
- The pMOS row: one dummy, six units of 4.425 / 0.5 um in the order XMPG, XMPG, XMPD, XMPL, XMPG,
  XMPG, and one dummy. Their gates and drains drop to the VBP, GB and LB tracks below the well.
- The LB and GB tracks of the nMOS row below, kept apart from the pMOS tracks so that no Metal2 drop
  from above meets a rise from below.
- XMGC and the replica XMLR, gates at the top as the quad's switches are drawn.
- XMGB and the triode device XMCR under them, gates at the bottom as the pair is drawn, with the VSS
  bar and ptap1 ties over them. XMGC's source comb drops straight onto XMGB's drain (GBD), and XMLR's
  onto XMCR's drain (CSR), which carries the CSR label that benches probe.
- The GB and LB tracks of XMGB and XMCR, then the VBP and IREF tracks of the mirror.
- The nMOS mirror: one dummy, XMREF, XMN1, XMN1, XMREF as units of 4.675 / 1 um, one dummy, and the
  VSS bar with its ties.
- XCGB at the left and XCLB at the right, 36.46 um cmim each.

The tracks are Metal3. Each net's tracks are joined by a Metal4 riser at the side (VBP and GB at the
left, LB at the right), and the GB and LB risers go on down to their plates. Each top plate is taken
out on a 2 um TopMetal1 tab to a TopVia1 on its own Metal5 island, 0.5 um clear of the bottom plate,
and a Via4 from there to the riser. Each bottom plate reaches the lower VSS bar through a Metal5 tab
and a Via1 to Via4 stack. A Metal1 strap at the right joins the two VSS bars.

## Matching

- XMREF and XMN1 are two units each in the order ABBA between dummies, so both share one centroid.
- The six pMOS units share one row between dummies. XMPG takes the two outer pairs and is centred,
  and XMPD and XMPL take the two middle places, mirrored about the centre. One-unit devices can't
  share a centroid, so this is the closest arrangement.
- Every one-finger unit has its Metal1 gate bar widened over both stripes, whichever stripe its
  gate via uses, so the units of each row carry the same metal.
- The dummies have gate, source and drain on their supply bar, as the pair's dummies do.

## Checks

`signoff run signoff/ktm_bias.toml` on the working tree at 22e9bee with uncommitted changes,
9.2 s wall and 15.9 s of user CPU (/usr/bin/time -v):

| check | result |
|---|---|
| drc | `PASS drc 1 of 1 items passed` (density and antenna rules not run) |
| lvs | `PASS lvs`, 11 devices and 6 ports match |
| pex | `PASS pex`, 62.16 fF of wiring, capacitance only |
| spec | `PASS spec`, vcs_window 0.2319 to 0.3135 V over tt, slow and fast |
| faults | `PASS faults`, bias_drain_via_off caught by lvs |

The verdict is SIGNOFF PASS. The planted fault (tests/faults/bias_drain_via_off.patch) leaves off
the Via2 from the drain of the third XMPG unit to GB, so XMPG would carry three quarters of its
current.

## Extraction

`make extracted-bias` writes Magic's netlist to build/extracted/ktm_bias.spice (2.0 s of user CPU).
It holds 28 MOS (one a finger, 8 of them dummy fingers with every terminal on one supply), the two
cmim and 23 capacitors. layout/reduce.py then merges the fingers into 9 instances with m, drops the
dummies (a MOS with every terminal on one net carries no current and no charge) and lumps the 23
capacitors into 7 to ground, into build/extracted/ktm_bias_reduced.spice, which the main
configuration names as ktm_bias's `extracted` netlist. Magic's netlist as it stands cost a gain run
at tt 40.8 s of CPU against 30.9 s with the schematic bias, and the clean-clone CI run at 46e506d,
whose benches ran it, took 8113 s of CPU (timing.md), so the reduction is needed. `make extracted` now builds it too,
and the bias netlist is a prerequisite of `typical`, `quadphase`, `cosim` and `check`, whose benches
run the main configuration.

Magic gives the dummies the tie diffusion as source area (up to 109 um^2). Every terminal of a
dummy is on the same supply, so that junction carries no current and no signal.

## Bias figures

bias_dc runs ktm_bias alone from a 50 uA IREF with no DC load on any port, since the pair gates,
switch gates and bleed gates draw none. The schematic columns are `signoff sim signoff/ktm_bias.toml
bias_dc --corner CORNER --schematic --samples 0` and the extracted ones are from the sign-off run
above, on the same tree:

| figure | tt | slow | fast |
|---|---|---|---|
| vcs_v, schematic | 0.265022 V | 0.231865 V | 0.313482 V |
| vcs_v, extracted | 0.265022 V | 0.231865 V | 0.313482 V |
| gb_v, both | 0.524798 V | 0.594652 V | 0.447410 V |
| lb_v, both | 0.771563 V | 0.796536 V | 0.759662 V |
| idd_ua, both | 351.97 uA | 330.41 uA | 371.47 uA |

The extraction is capacitance only, so the DC figures agree to the last printed digit. One extracted
run at tt took 2.1 s of user CPU for the whole signoff sim command.

The row vcs_window asks for 0.21 to 0.35 V at every corner. The clean-clone CI run that the README quotes gave M1 65 mV
of headroom at slow and the switches 104 mV at fast. Each margin moves one for one with V_CS
(vcs_replica.md), so V_CS may fall 25 mV below its slow value before M1 loses its 40 mV and rise
44 mV above its fast value before the switches lose their 60 mV. That gives 0.207 and 0.357 V,
rounded inwards. The schematic sits 22 mV inside the lower bound at slow and 37 mV inside the upper
bound at fast.

## The mixer on the drawn bias

`signoff sim signoff/keitrimmixer.toml BENCH --corner tt --samples 0 --out build/biascheck/BENCH`
with ktm_bias's layout and extracted keys set, and the same runs from a copy of the configuration
without the two keys (build/biascheck/keitrimmixer_schematic_bias.toml). ktm_core is its reduced
extraction in both, on the working tree at 22e9bee with uncommitted changes. Each run's cells.spice
names ktm_bias "extracted by the project" and holds Magic's 28 MOS in the first case, and the block
file in the second. Two runs shared the machine each time.

| bench | extracted bias | schematic bias | user CPU, extracted / schematic |
|---|---|---|---|
| gain | 10.9493 dB | 10.9495 dB | 40.8 s / 30.9 s |
| power | 5.8231 mW | 5.8231 mW | 10.7 s / 10.0 s |

Both agree with the README's 10.95 dB and 5.82 mW at tt. The drawn bias adds about 10 s of CPU to
a gain run.

## Design failures met

- The first DRC run found six Via1 cuts 5 nm off 0.19 um (V1.a) on the pMOS drain straps. A finger
  of 4.425 um puts Mos's drain strap 2.5 nm off the grid, and its cut edges then round either way.
  The script now redraws any cut that is not 0.19 um square on the grid cell below its centre.

## Not run

The two-tone, trim, noise and model benches, mismatch samples and the crossings were not run with
the drawn bias, and no corner other than tt was run on the mixer with it.

## Planted fault on the drawn bias

The first clean-clone CI run with the drawn bias (46e506d) could not run the main configuration's
gb_diode_fingers fault. Its patch changed only blocks/ktm_bias.spice, while the benches simulate the
extraction of the unchanged layout, so signoff stopped on a netlist that is no extraction of the
patched cell, and the fault counted as failed. Fix: the patch now draws the eight-finger GB diode in
layout/ktm_bias.py's size table too, and the fault rebuilds the extraction (build = "make
extracted-bias"). With the patch, gain at tt reads 8.85 dB (`signoff sim` of gain on a patched clone),
and CI at 0ea7708 caught it through gain_typical.
