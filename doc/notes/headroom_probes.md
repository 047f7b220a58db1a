# Headroom probes that survive extraction

The two-tone bench read V_DSAT of M1, M2 and M3 by device name
(@n.xdut.xcore.xgm.xpair.xm1.nsg13_lv_nmos[vdss]) and the gate nets inside ktm_gm and ktm_quad
(v(xdut.xcore.xgm.gp), v(xdut.xcore.xquad.glp)). An extracted ktm_core renumbers its devices, so the
device probes are an ngspice error that voids the run. The gate nets fail too. In the flat extracted
netlist GP of XGM becomes XGM_GP, and signoff rewrites a probe v(xdut.x1.n) to v(xdut.x1_n) only where
xdut is an instance of the extracted cell in the deck itself. Our ktm_core sits one level down, under
Xdut (keitrimmixer), so v(xdut.xcore.xgm.gp) is passed on as written and names no net.

## Method

The bench now reads only nets whose names hold on an extracted core:

- the bench's own nets (rfp, rfn, lop, lon, ifp, ifn, vdd)
- the nets of keitrimmixer, which is never extracted (xdut.gb, xdut.lb, xdut.vbp)
- the nets of ktm_core itself, which keep their names when it is flattened (xdut.xcore.csp,
  xdut.xcore.csn)

Schematic copies of ktm_gm and ktm_quad, which hold ktm_pair and ktm_switches, are placed in the bench
and driven through unity VCVS from those nets, so they load nothing of the mixer. Their own gate nets
(xgm_replica.gp, xquad_replica.glp) and their devices' V_DSAT stand in for the mixer's. The whole
transconductor and quad are copied, not only the pair and the switches, because the gate nets are
inside them and are made from RF, LO, GB and LB through C_rf, C_lo, R_g and R_lb.

The copies come from `.include` of blocks/ktm_gm.spice and blocks/ktm_quad.spice. On the schematic,
the netlist that signoff (cells.spice) or ktm.trim (netlist.spice) includes ahead of the deck already
defines these subcircuits. ngspice keeps the first definition and warns "redefinition of .subckt
ktm_pair, ignored", which neither signoff nor ktm.trim counts as an error. signoff drops a deck's own
definitions of ktm_core and ktm_bias only, the cells in [library]. On an extracted core the netlist
holds a flat ktm_core alone, so the deck's copies then define ktm_gm and ktm_quad.

## Limits of the copies

- On a mismatch sample the copies draw their own mismatch, so their V_DSAT differs from the mixer's by
  one draw. In an operating-point run of sample 1 at tt on the schematic the copies read 181.0 mV for
  M1 against the mixer's 182.3 mV, and 173.8 mV for M3 against 172.3 mV. Without mismatch all three
  agree to the printed digits.
- The copies are placed after Xdut, and that run of sample 1 gave the same bias_gb_v, V_CS and IF
  offset as the bench without them, so the mixer's own mismatch draw is unchanged.
- On an extracted core the copies' gate nets carry the schematic's estimated wire loads, not the
  extracted ones, so the gate swing added to V_DSAT is the schematic's.

## Check on the present schematic

Both runs are `signoff sim` of the twotone bench at tt on the schematic, before the transconductor
redesign, the first with the device probes (a copy of the former deck as bench twotone_old in
build/bench_helper/old/old.toml) and the second with the copies (build/bench_helper/twotone).

| figure | device probes | copies |
|---|---|---|
| headroom_m1_v | 56.07 mV | 56.03 mV |
| headroom_m2_v | 55.96 mV | 55.92 mV |
| sw_vds_min_v | 284.61 mV | 284.71 mV |
| headroom_sw_v | 112.16 mV | 112.26 mV |
| iip2_dbm (code 0) | +43.806 dBm | +43.739 dBm |
| iip3_dbm | -4.9187 dBm | -4.9048 dBm |
| user CPU of the run | 66.1 s | 78.6 s |

The headroom figures agree within 0.1 mV. The copies change the time steps of the transient, so
the IIP2 and IIP3 move by 0.07 and 0.01 dB, well within the 0.5 dB of the convergence test. Both runs
used the former 5 ps step. The copies cost about 12 s (19 %) of a two-tone run's CPU, measured on one
run each on a shared machine. The trim does not use the headroom figures, so a trim deck without the
copies would avoid that cost, which has not been built.
