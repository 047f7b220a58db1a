Design review
=============

The plan was reviewed once before design, by reading and calculation. Each finding is listed below
with its failing case, its severity, the fix and the test or run that covers it. Findings F1 to F5
were met afterwards, in the first transistor runs. Figures come from the schematic unless a row
names the drawn core. A run named
as ``signoff sim BENCH`` is ``signoff sim signoff/keitrimmixer.toml BENCH --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - IIP2 terms added in power while called coherent. Two in-phase +56 dBm terms give +50.0 dBm,
       not +53 dBm.
     - blocks iip2_trimmed
     - Mechanisms add as voltages in ``sizing/budget.py``. Quantization and the out-of-phase
       residual add in power.
     - ``tests/test_budget.py`` pins the +50.0 dBm case. The trim bench prints residual_dbm at
       every corner in CI.
   * - R2
     - Switch leakage sigma of 0.19 % needs W L of 8.4 um\ :sup:`2`, which the 0.5 pF LO divider
       did not allow.
     - margin on iip2_trimmed
     - C_lo = 1.5 pF, R_lb = 3.3 kohm, switches 33 / 0.26 um (8.58 um\ :sup:`2`, sigma 0.188 % by
       the sizing script).
     - ``make samples`` at a44cedc on the drawn core with the phase element (R20) and the settled
       window: all 20 samples at tt meet +50 dBm without clipping (+69.12 to +84.57 dBm,
       ``doc/samples_tt.md``), and so do all 10 at slow (+67.40 to +81.05 dBm, ``doc/samples_slow.md``),
       where sample 3 takes code -32 with its null at -31.7. R2 asks for no clip at typical, which holds,
       so no row is open for it. CI runs the two samples of the iip2_trimmed row.
   * - R3
     - The largest trim step crosses 0.04 % at ff cold with 3.2 kohm units.
     - blocks trim_step at a crossing
     - Unit of 10.4 RL with its switch, Rt 50 um wide, bank switch 1.2 % of the unit.
     - trimspan at three corners in CI, and the crossings recorded in ``doc/notes/trim_load.md``
       (worst step 0.038583 %, switch at 0.6 times typical at ff cold).
   * - R4
     - A +70 dBm numerical floor cannot read +50 dBm within 0.5 dB, and C_k hides the floor.
     - margin on iip2_trimmed
     - 5 ps maximum step, the LO-reversed second pass (F1) and a 60 ns settle (F5). The floor is
       taken with C_k removed and no mismatch, and reaches +137.6 dBm.
     - ``make floor`` and ``make convergence``, recorded in ``doc/notes/numerical_floor.md``.
   * - R5
     - CI did not fit 30 minutes on 2 cores.
     - margin on CI time
     - A 260 ns run (60 ns settling, F5), made twice for the LO reversal (F1), at 94 CPU-seconds.
     - CPU and wall times in ``doc/timing.md``, from real runs: three runs of ``.ci/run`` in a clean
       clone
       took 789, 1222 and 1509 s of wall time and 4204, 6619 and 7912 s of CPU time with 8 processors
       visible, so the second and third missed the review's 20 minutes on 8 cores by 22 s and 309 s.
       CI on 2 cores has not been timed; its CPU time alone needs 35 to 66 minutes there, inside the
       review's 75 minutes but over the specification's aim of 30. The trim and trimheld samples set
       it. A fourth clean-clone run at commit 1e39518, with the 6 ps step, took 858 s of wall time
       and 3703 s of CPU while a sample run shared the machine (``doc/timing.md``). With the phase
       element the trims need no refit, and the clean-clone run at 6fae0fb on the drawn core took
       860 s of wall time and 3859 s of CPU, inside 30 minutes on 8 cores. The 2-core wall time has
       not been measured; its CPU time needs at least 32 minutes there.
   * - R6
     - Model and noise benches drove the switch gates through AC coupling, so no commutation curve
       could be fitted and .noise saw a balanced quad.
     - blocks model_gain, voids nf_dsb
     - ktm_pair and ktm_switches are subcircuits of their own. The noise bench holds the switch gates
       of ktm_switches at LB +- 0.45 V directly.
     - noise bench (nf_dsb_db 4.24 dB at tt at 72dfe13, an estimate referred to a 290 K source, and
       nf_dsb_cycle_db with the switches held at 16 points of the LO cycle,
       ``doc/notes/noise_estimate.md``). The model bench (``ktm.model``) fits from ktm_pair, each
       switch of ktm_switches, an AC run of ktm_gm through the source, an LO-driven ktm_quad transient
       with a current tone at CS and ktm_load's codes, and takes the capacitors of the ktm_core
       netlist. The model_gain row at every corner in CI (0.40, 0.18 and 0.47 dB on the drawn core,
       ``doc/notes/model.md``).
   * - R7
     - The switches are in triode at every LO peak, so a V_DS - V_DSAT check over the whole period
       fails by design, and the tones were never simulated at slow.
     - margin on gain and iip3
     - Headroom is taken from the two-tone transient: M1 and M2 over the window, M3 to M6 at the
       LO zero crossings.
     - twotone prints headroom_m1_v, headroom_m2_v and headroom_sw_v at every corner in CI
       (56 mV, 56 mV and 112 mV at tt; the switches keep 80 mV at slow).
   * - R8
     - The Gm input capacitance is about twice what the gain budget carried.
     - blocks gain_typical with R7
     - C_in from the gm/ID tables, C_rf = 6 pF, R_g = 3.3 kohm and the pMOS bleed. See F3 for the
       operating point that was finally needed.
     - gain_typical and gain_corners in CI (11.21 dB at tt), and the gain line of
       ``sizing/budget.py`` against the gain bench.
   * - R9
     - V_CS falls at the fast corner, where M1's V_DSAT rises.
     - margin on iip3 and gain_corners
     - V_CS = 0.25 V at tt (0.251 V simulated).
     - twotone headroom at the fast corner in CI. V_CS now comes from a triode drop under the replica
       switch (``doc/notes/vcs_replica.md``) and rises to 0.310 V at fast, where M1 keeps 95 mV on the
       drawn core, and M1 keeps 80 mV at ff hot 1.14 V (``doc/crossings.md``).
   * - R10
     - The affine fit can round to the wrong code for nulls near the span ends.
     - margin on iip2_trimmed
     - A null beyond +-20 is refitted once with round(c0) - 8 and round(c0) + 7.
     - ``tests/test_trimfit.py`` (a curved law with its null near each end). Both trim runs at tt took
       the refit,
       with nulls near +30.
   * - F1
     - The IM2 of a mismatch-free run moved between -96 and -107 dB with the time step and settling,
       far above the +75 dBm floor. The error flips sign with the LO.
     - blocked R4
     - Every two-tone run is made twice, the second time with the LO reversed. IM2 is the half sum
       and the IF and IM3 tones the half difference. The removed part is printed as lo_odd_im2_db.
     - ``tests/test_phasor.py`` and ``tests/test_records.py``, and the floor run of R4.
   * - F2
     - The GB diode worked at V_DS = V_GS while the pair sits at V_CS, so the pair carried 34.1
       times the diode current instead of 40.
     - blocked gain_typical
     - XRGB dropped 0.25 V between GB and the diode's drain. The diode now stands under four
       fingers of the replica switch, so its drain sits at V_CS (``doc/notes/gb_replica.md``).
     - gain and twotone at every corner in CI (vcs_dc_v, bias_gb_v).
   * - F3
     - The planned pair (1.6 mA, gm/ID 15) needs 271 um and gave 9.7 to 10.0 dB at tt.
     - blocked gain_typical
     - 2 mA per device in 40 fingers, 1.1 mA bleed per side, RL = 520 ohm
       (``doc/notes/gain_shortfall.md``).
     - gain_typical in CI.
   * - F4
     - The IM2 that C_k causes reads +43.8 dBm in a mismatch-free run at code 0, 12 to 18 dB worse
       than the +56 to +62 dBm of the plan. It lies along the trim's direction (out-of-phase part
       +84.5 dBm), so the trim cancels it, but its null sits at code 29 of -32..+31.
     - margin on iip2_trimmed
     - The phase element of R20 brings the null within 6 codes of centre at every corner (``make
       selfmix`` at a44cedc).
     - ``make selfmix`` and the trim rows in CI. The term is LO leakage, see R11
       (``doc/notes/lo_leakage_im2.md``).
   * - F5
     - The IM2 phasor of the first convergence run turned by 80 degrees between its first and
       second window. GB, a single 50 uA diode behind the two 6 pF C_rf, was still settling from the
       charge that the RF pumps into the gates at start-up.
     - blocked R4
     - The GB branch runs at 200 uA in four fingers, and the two-tone window starts at 60 ns
       (``doc/notes/gb_settling.md``).
     - ``make convergence`` (``doc/notes/numerical_floor.md``).
   * - R11
     - The large term attributed to self-mixing is LO leakage into the RF input through C_k. The
       split in ``doc/notes/lo_leakage_im2.md`` shows ktm_gm alone with CS held at +76.1 dBm, and
       the quad fed with the transconductor's currents at +33.0 dBm with the 21.5 uA LO-frequency
       current and +62.0 dBm without it. The quad mixes the LO current with the tone currents, and
       the pair's own g3/g1 is -1.1 to -7.2 1/V^2 at its bias, already beside its g3 null.
     - blocks iip2_trimmed at slow, and at tt for a tenth of parts
     - Seven attempts on the term's amplitude, bias and impedance found no cure. The term is set by
       the leaked current's phase against the gate LO, and the phase element of R20 nulls it.
     - ``make selfmix CORNER=... CROSSED=0|1`` at three corners, tabled in
       ``doc/notes/lo_leakage_im2.md``, and the trim rows in CI. See R20.
   * - R12
     - M1 keeps 11 mV of headroom at the fast corner on the schematic, and 21 mV on the drawn core.
     - margin on gain_corners and iip3
     - V_CS from a triode drop under the replica switch, which follows M1's V_DSAT, and the GB diode
       under a replica switch (``doc/notes/vcs_replica.md``).
     - twotone in CI: M1 keeps 75, 65 and 95 mV and the switches 88, 62 and 104 mV at tt, slow and
       fast on the drawn core (``signoff sim ... twotone --corner C --samples 0`` at b08f7df).
   * - R13
     - Trim and trimheld set the CI time, and the extracted core raises it.
     - margin on CI time
     - The two-tone step is 6 ps with reltol 1e-4, the cheapest setting whose floor reaches +85
       dBm (+135.2 dBm), from the table in ``doc/notes/numerical_floor.md``. The phase element of R20
       keeps the nulls near centre, so a fit takes three two-tone runs.
     - CI's own times in ``doc/timing.md``: 4241 s of CPU and 918 s of wall time at fcf2329 with the
       drawn core, and 5292 s and 1079 s at ad69eba (5138 s and 1060 s at 76b879b) with the model, trim
       register, flow, d_cosim and datasheet added, against the 6,000 CPU-seconds that fit a 2-core
       machine.
       With the phase element no fit needs the refit, so a trim makes three two-tone runs, and the run
       at 6fae0fb took 3859 s of CPU and 860 s of wall time. The 2-core wall time has not been
       measured.
   * - R14
     - The 20-sample run was serial, and the crossings had not been run.
     - blocks the corner closure
     - ``make samples`` runs one folder a worker on every core, and ``make crossings`` runs gain,
       twotone and the crossed-coupling trim at the five crossings of ``benches/crossings.toml``.
     - ``doc/samples_tt.md``, ``doc/samples_slow.md`` and ``doc/crossings.md``. The misses found
       there stand in signoff/pending.
   * - R15
     - The extracted core holds one device a gate finger, about 30 times the schematic's instances.
     - CI time, and the trim rows by time-out
     - Measured on the first GDS (``doc/notes/layout.md``): the extracted gain bench took 847 s of CPU
       against 24 s, and one extracted two-tone run did not finish in 1798 s, because of the 1004
       coupling capacitors. ``make extracted`` runs ``layout/reduce.py`` on Magic's netlist: fingers
       and resistor units merged with m, floating pieces dropped, and couplings that no RF, LO, CS
       or IF net sees lumped to ground. One two-tone run on it takes 91 to 95 s of CPU against 69 to
       76 s on the schematic, and reads within 0.04 dB of the reduction that keeps every coupling of
       0.5 fF or more.
     - The main configuration judges gain_corners, iip2_trimmed and iip3 on the reduced extraction in
       CI; ``tests/test_reduce.py``.
   * - R16
     - The two-tone deck probed devices by name, which an extracted netlist renames.
     - blocks iip3 and iip2_trimmed once drawn
     - The deck reads only nets that survive extraction and takes V_DSAT from schematic copies of
       ktm_gm and ktm_quad driven from the DUT's nets (``doc/notes/headroom_probes.md``). The
       headroom figures agree with the device probes within 0.1 mV at tt.
     - twotone in CI, on the reduced extraction of the drawn core.
   * - R17
     - No V_CS meets both headroom margins at ff hot 1.14 V with the present pair.
     - blocks the corner closure at that crossing
     - V_CS from the replica (R12) gives M1 66 mV or more at every crossing. The switches keep -23,
       21 and -15 mV at ss_hot, ff_hot_low and ff_wcs, where the two margins sum to 55, 101 and 68 mV
       against the 100 mV needed, so no V_CS meets both at ss_hot and ff_wcs.
     - ``make crossings`` at a44cedc on the drawn core, the same headroom as at 37077a2
       (``doc/crossings.md``). Open in signoff/pending.
   * - R18
     - A longer channel costs the gain or the power, and a weak-inversion auxiliary pair tracks
       temperature differently.
     - margin on R11
     - The g3 tables (``make gmid``, nmos_linearity.csv) show the pair already at its g3 null, so
       neither candidate addresses the term that R11 found.
     - ``make gmid`` and ``make sizes`` (pair g3/g1 at -20, 27 and 85 C).
   * - R19
     - +56 dBm read at code 0 leaves little room, and code 0 holds half a step of imbalance.
     - margin on iip2_trimmed
     - The trim now prints null_code (the fitted c0) and iip2_balance_dbm (the fit at code -1/2).
     - ``make selfmix`` at a44cedc at three corners and both signs (nulls within 6 codes, terms +56.27
       dBm or more), and the sample runs. ``make crossings`` reads +55.29 dBm at ss_hot and +55.22 dBm at
       ff_hot_low, open in signoff/pending.
   * - R20
     - The LO-leakage term's size goes as the sine of the leaked LO current's phase against the
       switch-gate LO, and the quad sat about 30 degrees from its null. The nulls of
       ``make selfmix`` lay 27 to 90 codes from centre on the drawn core.
     - iip2_trimmed at slow, and the out-of-reach rows
     - A 275 ohm, 8 um wide rppd (R_lo) between each C_lo and its switch gates, with R_lb moved to
       its C_lo side, sized from trims of the drawn core at 250 to 425 ohm at the three corners and
       two passive crossings (``doc/notes/lo_leakage_im2.md``). ``make quadphase`` shows the quad's
       nulls moved by 30 degrees with the element.
     - ``make selfmix`` at a44cedc on the drawn core at three corners and both signs: nulls +2.1, +0.0,
       -3.0, +5.6, +5.0 and -3.2, no refit. iip2_trimmed in CI: +68.74 and +68.33 dBm at tt, +66.48 and
       +64.91 dBm at slow, +71.28 and +72.59 dBm at fast, no code clipped. The samples of R2.
   * - R21
     - The model does not hold the trim's lever, and the datasheet plots its IIP2 against code as the
       product's.
     - the model's IIP2 records
     - Block swaps on copies of the model netlist split the lever: the model quad carries its error
       (lever 493 against 1211 nV per code on the schematic core), because the EKV switch law has no
       output conductance. Three attempts (a drain term, the switch capacitance at the gate-source,
       a channel lag) each missed. The switch is now a charge-based EKV channel with DIBL and
       channel-length modulation, fitted on a two-dimensional sweep on current, gds and gate
       capacitance, which raises the lever to 250 nV per code at tt but not to the transistors' 835.
       With the fitted drain term of R35 the lever reads 799 nV per code at tt
       (``doc/notes/model.md``). The datasheet
       plots the transistors' points at five codes with their fitted line beside the model curve,
       and says that the model's IIP2 records do not hold while model_trim_lever is pending.
     - ``make transistor-codes`` at tt, slow and fast (doc/records/transistor_codes_*.csv), the model
       bench's comparison (R25) and ``make datasheet-check`` in CI. Open in signoff/pending as
       model_trim_lever.
   * - R22
     - R_lo follows the passive corner, so ss devices with bcs passives and ff devices with wcs
       passives pull it against the null.
     - margin at two crossings
     - The element was sized at ss_bcs and ff_wcs beside the locked corners. With the V_CS replica
       bias both stay within 7 codes of centre from 250 to 300 ohm. The spread budget in degrees is
       in the note, where the passive corner of the rest of the path moves the null more than R_lo's
       own spread.
     - ``make crossings`` at a44cedc: nulls +5.9 (ss_bcs) and +0.3 (ff_wcs), terms +59.10 and +66.78
       dBm, and +55.29 dBm at ss_hot and +55.22 dBm at ff_hot_low, listed in signoff/pending
       (``doc/crossings.md``).
   * - R23
     - The element turns part of the term across the trim's direction, which the null and term do not
       show.
     - margin on iip2_trimmed
     - The residual is part of the element's pass condition, +61.3 dBm or more, and
       ``sizing/budget.py`` carries the least selfmix residual as a line of its own.
     - ``make selfmix`` at a44cedc: residual +71.52 dBm or more at three corners and both signs, and
       +72.95 dBm or more at the crossings.
   * - R24
     - The element lowers the gate swing below the plan's 0.4 V row.
     - IIP3 margin at ff with wcs passives
     - The two-tone bench prints gate_lo_v and gate_lag_deg from its replica quad. R_lb at the C_lo
       side of R_lo gives back about 0.02 V, and a 2 or 3 pF C_lo would have given under 0.01 V.
     - twotone at b08f7df: 0.434, 0.430 and 0.435 V at tt, slow and fast on the drawn core and ``make
       crossings`` at a44cedc (0.412 to 0.448 V, IIP3 -6.13 dBm or more).
   * - R25
     - A model compared at codes -16 and +15 cannot see a nulled term, and its quad had no series
       element, which put its gates about 30 degrees early.
     - the model's IIP2 records
     - ktm_quad_va carries R_lo, with R_lb and c_rlo at its C_lo side, fitted at each corner from the
       LO phasors of the transistor quad transient (``doc/notes/model.md``). ``make model`` runs
       the transistor two-tone deck at codes -16 and +15 beside the model's and prints both
       mismatch-free nulls and residuals with their differences. The model bench in CI compares the
       gain alone (``--gain-only``), because the settled two-tone window doubled the CPU of those
       runs (timing.md).
     - ``make model`` at 09ad02e with the charge-based law (drawn core, settled window):
       gain_err_db 0.023, 0.034 and 0.033 dB at tt, slow and fast; null -50.4, -115.3 and -16.8
       against +2.15, -3.02 and +4.96, residual +88.15, +68.99 and +83.32 against +74.04, +71.52
       and +77.80 dBm, so the comparison misses and stays with model_trim_lever in signoff/pending.
       The EKV law before it (``make model`` at cb2596d) read null -103.8, -71.2 and -29.2. With the
       drain term (``make model`` at 8f0e02e): gain_err_db 0.024, 0.034 and 0.034 dB, null -12.68,
       -22.47 and -5.12, residual +83.11, +82.77 and +82.91 dBm.
   * - R26, R27
     - The twin's cross-leak moves the I null beyond the span, and its second transconductor costs
       1.2 dB of gain.
     - the twin's trimmed IIP2 and gain
     - Not built: keitrimmixer_iq, its 8-bit load and its transconductor do not exist yet.
     - None yet.
   * - R28, R29, R32, R34
     - The loop's accuracy, its refusals, a host frame during calibration and the aliases of the LO
       band in its samples.
     - the loop's code
     - Not built: ktm_trim_cal and its benches do not exist yet. The offline trim that the loop must
       match now uses the settled window (R33).
     - None yet.
   * - R30
     - The twin's and the loop's runs take CI past 6,000 CPU-s.
     - CI's budget
     - The settled window doubled the CPU of a two-tone run. The bias extraction is reduced and the
       CI model bench compares the gain alone, so CI stays within the budget without the twin and the
       loop.
     - ``.ci/run`` in a clean clone at 0ea7708: 5914 s of user CPU, 5997 s with system, 1275 s of
       wall time (``doc/timing.md``). No room is left for the twin or the loop.
   * - R31
     - One degree of gate lag moves the null by 0.8 to 1 code, so a quad model within 5 degrees of the
       transistors' null angle can leave the whole model 4 to 5 codes off.
     - the model's comparison
     - The quad-alone bench (``benches/quad_alone.sp``, ``ktm/quadalone.py``) measures the null angle
       of the LO-frequency CS current from a four-phase sweep with the LO reversed, beside the
       common-mode lever, the tone lever and the CS ripple at twice the LO, on the transistor quad and
       the model quad of the same fit, against 2 degrees (``doc/notes/quad_alone.md``).
     - ``make quad-alone`` at three corners: the charge-based law missed by 23.8, 23.6 and 19.8
       degrees at tt, slow and fast (doc/records/quad_alone_charge_*.csv), and with the drain term of
       R35 (8f0e02e, doc/records/quad_alone_*.csv) it misses by 1.1, 1.3 and 0.7 degrees. The whole
       model's null still misses (R25), so model_trim_lever stays open in signoff/pending.
   * - R33
     - The two-tone window opened at 60 ns while the IF DC was still settling. With the tones off the
       bench read 0.47 to 1.17 uV of 5 MHz IM2 at tt and up to 1.91 uV at slow, about a code of the
       trim.
     - the null to a code, IIP2 readings above +65 dBm, the blocker sweep
     - The window opens at 220 ns and both transients run to 420 ns, in the transistor bench and in
       the model's. A fitted exponential tail did not remove it (``doc/notes/settling_window.md``).
       ``make convergence`` takes its late window from the deck's stop time.
     - ``make tonesoff`` at e08e76d on the drawn core: at most 0.0064, 0.0193 and 0.0020 uV at tt,
       slow and fast over codes -16, 0 and +15 (doc/records/tonesoff_*.csv). ``make convergence
       CORNER=tt SAMPLE=1 CODE=15`` at cf3400a: late window -0.005 dB, -0.005 deg. ``make
       transistor-codes`` and the sign-off snapshot were rerun on the settled bench.
   * - R35
     - The tone lever is the switches' drain sensitivity, and the charge law has 0.08 to 0.39 of the
       transistors' lever on the quad alone, so the model's null misses by 22 to 112 codes.
     - the model's null and residual
     - The quad-alone bench gains the drain lever (IF held by 51 ohm, offsets of +-3.37 mV) and the
       tone lever on ideal resistors, on both quads at three corners. The split showed the charge law
       with 0.82 to 0.85 of the drain lever at a held IF but 0.10 to 0.41 of the lever on resistors,
       so the missing part needs the IF's swing. A refit with velocity saturation on the switch's
       curvature in drain and source (``--switch-law velocity``) did not carry it. The quad carries a
       drain term, i = drain_k3 w^3 + drain_k5 w^5 across the IF, fitted on the quad-alone tone runs at
       two tone levels (``make drain-term``, ``doc/notes/model.md``).
     - ``make quad-alone`` at 8f0e02e: tone lever within 1.9, 4.3 and 0.3 %, drain lever 14.6,
       14.0 and 15.3 % off. ``make drain-term`` at 8f0e02e: tone lever within
       4.3 % at both levels and every corner. ``make model`` at 8f0e02e: lever 798.9, 828.6 and 743.8
       against 835.2, 841.3 and 747.2 nV per code, null still 15, 19 and 10 codes off, so
       model_trim_lever stays in signoff/pending.
   * - R36
     - The model quad settles at CS = -6.8 V with the IF held and stops on its time step.
     - the yield record, any record over many samples
     - The law's drain factor 1 + lambda V_DS, which reached zero at 8 V, is held above 0.2 by a
       softplus, each channel carries 1 nS across it, and the transconductor's polynomial is bounded by
       a tanh beyond 0.3 V of excursion. The quad-alone deck's held runs carry no nodeset.
     - ``tests/test_model_operating_point.py``: the held case on the tt model fails with the
       Verilog-A file of a44cedc ("timestep too small") and runs to the end with CS at 0.25 to 0.51 V
       with the floor, and tt sample 7 at code +15 runs to the end with CS inside the transistors'
       range. The sample-7 stop of 09ad02e did not reproduce at a44cedc. The yield record was not
       rerun (model_yield in signoff/pending).
   * - R37
     - CI measured 6,667 CPU-s and 24 minutes before the loop and the twin.
     - CI's budget
     - The model's trim comparison stays a make target (``make model``), and CI compares the model on
       its gain alone. The new CI test runs two short model transients (about 30 s).
     - ``.ci/run`` in a clean clone beside a copy of shared/: 5990 s of CPU with system and 1342 s of
       wall time at d738cba, 5946 s and 1328 s at 8f7f272 (``doc/timing.md``), inside 8,500 CPU-s and
       30 minutes. The loop and the twin are not built.
   * - R38
     - A term fitted at -30 dBm per tone misses the transistors' lever at -20 dBm by about 6 dB.
     - the model's blocker sweep
     - The drain term is fitted at the quad_leak tone currents and at 3.16 times them, and
       ``ktm.modelcompare`` compares the whole model with the -40 and -20 dBm transistor records at
       tt.
     - ``make model`` at 8f0e02e at tt (``doc/records/model_compare_tt.csv``): lever 53.8 against
       63.5 nV per code at -40 dBm and 14,323 against 14,487 at -20 dBm, so the lever follows the tone
       power, but the null reads -21.6 against +0.04 and -0.10 against +6.39. Open with
       model_trim_lever.
   * - R39
     - Every model check is mismatch-free, so a 15 % lever error moves sample nulls by 3 to 5 codes
       unseen.
     - the model's trimmed samples and yield
     - The transistor samples were rerun on the settled bench (``make samples`` at a44cedc, 20 at tt and
       10 at slow). The model's per-seed nulls are not yet compared with them, because its
       mismatch-free null still misses.
     - Not yet covered. ``make model-samples`` was not rerun, and model_trim_lever stays in
       signoff/pending.
