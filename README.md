# keitrimmixer

keitrimmixer is a double-balanced active downconversion mixer for the receive chain of a 2.4 GHz
direct-conversion radio, built in IHP SG13G2 on sg13_lv MOS and the kit's rppd and cap_cmim devices.
It runs from 1.14 to 1.26 V over -20 to 85 C. A pseudo-differential nMOS transconductor drives an nMOS
Gilbert quad into an rppd load. The load carries a signed 6-bit imbalance trim, which turns the
transconductor's common-mode IM2 into a differential term that cancels the IM2 leaking through switch
and load mismatch. The trim code is fitted per part from two two-tone runs, and the specification asks
for an IIP2 of at least +50 dBm after that trim. The quad drives its switch gates through a 275 ohm
phase element, which lags the gate LO to where the IM2 of the LO leaking back into the RF input
nulls, so the trim's null stays near centre at every corner.

```
                 VDD ──┬─────────────────────────┬──           T5..T0 (offset-binary trim word)
                       │ ktm_load: Ra + Rt       │ Ra + Rt                     │
                       │ bank(W) across Rt       │ bank(63 - W) across Rt  ◄───┘
                IFP ◄──┤                         ├──► IFN
                       │        ktm_quad         │
  LOP,LON ─C_lo─R_lo─► ├── M3 M4 ──────── M5 M6 ─┤   R_lb from LB to the C_lo side of R_lo
                      CSP ◄─ bleed M7    M8 ─► CSN   pMOS, gate VBP
  RFP,RFN ─C_rf──────► M1 (gate at GB via R_g)   M2  ktm_gm
                       │                         │
                VSS ───┴─────────────────────────┴──
  IREF ─► ktm_bias ─► GB (Gm gate bias)   LB (replica switch on a triode drop)   VBP (bleed mirror)
```

## Results

Every figure below but nf_dsb comes from the `.ci/run` in a clean clone at commit d738cba on
ngspice-45 (doc/timing.md), whose sign-off values are the snapshot doc/records/signoff_values.csv that
doc/datasheet.md is built from. In that run every bench of the mixer takes ktm_core and ktm_bias from
the reduced extractions of their layouts (build/extracted/ktm_core_reduced.spice and
ktm_bias_reduced.spice, doc/notes/layout.md and doc/notes/bias_layout.md), so the gain, trim, twotone
and power figures are from the drawn blocks, and signoff names their netlist "configured". trimspan
runs ktm_load alone from its schematic. The noise bench never instantiates ktm_core and builds its
circuit from the schematics of ktm_gm, ktm_quad and ktm_load, so its figures are from the schematic
(doc/notes/noise_estimate.md). The nf_dsb figures come from `signoff sim signoff/keitrimmixer.toml
noise` at tt, slow and fast at commit 72dfe13, with ktm_bias from its reduced extraction, and refer
the output noise to a source at 290 K. The snapshot holds them in place of that run's. The two-tone
benches measure from 220 to 420 ns (doc/notes/settling_window.md). Slow is ss, 1.14 V, -20 C with wcs
passives; fast is ff, 1.26 V, 85 C with bcs passives. The trim rows use mismatch samples 1 and 2.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| gain_typical | >= 10 dB at tt | 10.95 dB | | | gain | met |
| gain_corners | >= 8 dB | 10.95 dB | 11.58 dB | 9.83 dB | gain | met |
| iip2_trimmed | >= +50 dBm | +69.35, +73.31 dBm | +68.56, +69.62 dBm | +72.04, +76.07 dBm | trim | met |
| iip3 | >= -10 dBm | -5.06 dBm | -5.50 dBm | -4.48 dBm | twotone | met |
| trim_span_pos, trim_span_neg | >= 1 % | 1.161 % | 1.157 % | 1.158 % | trimspan (schematic) | met |
| trim_step | <= 0.04 % | 0.0380 % | 0.0379 % | 0.0379 % | trimspan (schematic) | met |
| power | <= 6 mW at tt, LO on | 5.82 mW | | | power | met |
| model_gain | <= 0.5 dB | 0.023 dB | 0.034 dB | 0.033 dB | model (Verilog-A against the drawn core) | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | logic (RTL and gates in Icarus) | met |
| flow_route | 0 violations | 0 | | | flow | met |
| flow_slack_slow, flow_slack_fast | >= 0 ns, 5 % derate | 0.514 ns, 0.110 ns | | | flow | met |
| iip2_held (stretch) | >= +45 dBm | | +63.13, +59.34 dBm | +67.21, +64.24 dBm | trimheld | met |
| nf_dsb (stretch, estimate) | <= 12 dB | 4.24 dB | 3.62 dB | 5.11 dB | noise (schematic) | met |

The trim chose codes -5 and -3 at tt, -7 and -7 at slow and -6 and -1 at fast, with no code clipped
and no refit, and its out-of-phase residual read +68.48 dBm or more. In the same run the two-tone bench
read an untrimmed IIP2 at code 0 of +64.2, +61.8 and +57.3 dBm, and M1 kept 75, 65 and 95 mV of
headroom and the switches 88, 62 and 104 mV at tt, slow and fast. The switch-gate LO read 0.434,
0.430 and 0.435 V per side, lagging the LO port by 26.1, 28.0 and 24.4 degrees, and the RF reached the
LO port 60.4 dB down.

In the same run the d_cosim bench loaded code -13 through the register at each corner and read it back,
with a gain of 10.96, 11.61 and 9.83 dB and an imbalance of 0.310, 0.289 and 0.329 % read from the IF
DC (C_k left out, doc/notes/trim_register.md). The three planted faults of the main configuration
(swapped_bit_groups, lsb_first_shift, and gb_diode_fingers, now drawn in the bias layout too) were
caught, and the lock compared equal. The run took 5908 s of user CPU (5990 s with system) and 1342 s
of wall time. Its sign-off values equal those of the run at 0ea7708 but for model_gain, which the
floor on the switch law's drain factor moved by 0.0004 dB at most.

The drawn core's own configuration, signoff/ktm_core.toml, ended SIGNOFF PASS in the same run: DRC
clean, LVS matched, the layout fault caught, and a trim step of 0.0294 to 0.0299 % on the extracted core at the
three corners (core_dc bench, doc/notes/layout.md). So did signoff/ktm_bias.toml, with V_CS of the
extracted bias inside 0.21 to 0.35 V at the three corners and its layout fault caught.

The largest IM2 term is LO leakage into the RF input through the 1.3 fF coupling. The transconductor
turns the leaked LO into an LO-frequency current, and the quad mixes that current with the tone
currents. Its size goes as the sine of that current's phase against the switch-gate LO, so the quad
drives its gates through R_lo, 275 ohm of 8 um wide rppd, with R_lb biasing the gates through it
(doc/notes/lo_leakage_im2.md). `make selfmix` at a44cedc on the drawn core without mismatch, on the
settled two-tone bench, puts the null at +2.1, -3.0 and +5.0 at tt, slow and fast with the coupling
straight and at +0.0, +5.6 and -3.2 with it crossed, and the residual across the trim's direction at
+71.5 dBm or more. The term itself reads +56.27 to +75.59 dBm. At the crossings (`make crossings` at
a44cedc) it reads +55.29 dBm at ss_hot and +55.22 dBm at ff_hot_low, which stay in signoff/pending as
lo_leakage_null with the runs that sized the element. Over 20 mismatch samples at tt on the drawn core
every sample meets the limit without clipping (+69.12 to +84.57 dBm, doc/samples_tt.md), and so do all
10 at slow (+67.40 to +81.05 dBm, doc/samples_slow.md), where sample 3 takes code -32 with its null at
-31.7 (`make samples` at a44cedc). These samples draw other mismatch than the earlier records, because
the reduced netlist has dropped its dummy fingers since 0ea7708 (doc/notes/settling_window.md). The
crossings of process, supply, temperature and passives are in doc/crossings.md, where the switches miss
their 60 mV at ss_hot, ff_hot_low and ff_wcs (listed in signoff/pending) and every trim and gate swing
holds.

ktm_bias sets V_CS from a triode drop under the replica switch, which follows the pair's V_DSAT over
the corners, and holds the GB diode under a replica switch, so the pair carries its 1:10 copy at every
corner (doc/notes/vcs_replica.md, doc/notes/gb_replica.md). ktm_bias is drawn too (`make
layout-bias`, doc/bias_layout.png, doc/notes/bias_layout.md), with its mirrors common-centroid with
dummies and its replicas in the orientation of the devices that they copy. Its own configuration,
signoff/ktm_bias.toml, checks DRC, LVS, a planted layout slip and V_CS between 0.21 and 0.35 V at the
corners on the extracted block (0.265, 0.232 and 0.313 V). The main configuration simulates Magic's
netlist of it, which reads the same gain (10.9493 against 10.9495 dB) and power (5.8231 mW) at tt as
the schematic (`signoff sim` of gain and power on the drawn core, run before 53e2ea7 committed the
layout keys).

The two-tone bench measures over one 5 MHz period from 220 to 420 ns. With its window at 60 ns the
IF's settling tail read as up to 1.9 uV of IM2 with the tones off, about two codes at slow
(doc/notes/settling_window.md). `make tonesoff` at e08e76d now reads at most 0.0064, 0.0193 and
0.0020 uV at tt, slow and fast over codes -16, 0 and +15 on the drawn core. The settled bench moved
the mismatch-free nulls of `make transistor-codes` from +1.23 to +2.13 at tt and from -4.61 to -3.05
at slow, with residuals of +74.07 and +71.38 dBm (doc/records/transistor_codes_*.csv at cf3400a).

ktm_core is drawn (`make layout`, doc/layout.png, doc/notes/layout.md). `make extracted` reduces
Magic's netlist of it (layout/reduce.py merges fingers and units and lumps the couplings that no RF,
LO, CS or IF net sees), and the main configuration names that netlist as ktm_core's `extracted`
netlist. Every row that is not met stands in signoff/pending with its best figure.

The Verilog-A model (model/keitrimmixer.va, doc/notes/model.md) takes its parameters from block runs
that the model bench makes at each corner, with the capacitors of the ktm_core netlist placed where
they were drawn, and its quad carries R_lo fitted from the LO phasors of the transistor quad. Each
switch is a charge-based EKV channel with DIBL and channel-length modulation, fitted on a
two-dimensional sweep of one switch on current, gds and gate capacitance, whose drain factor is held
above a floor so that the model keeps the circuit's operating point
(tests/test_model_operating_point.py). The law alone makes too little of the IM2 that the switches draw
from the load's imbalance while the IF swings, so the quad carries a drain term across the IF, fitted
on the quad-alone tone runs at two tone levels (`make drain-term`). With it the quad alone meets four
of its five figures at every corner (`make quad-alone` at 8f0e02e, doc/notes/quad_alone.md), and the
whole model holds the gain within 0.034 dB and the trim's lever within 4.3 % of the drawn core's (`make
model` at 8f0e02e). Its mismatch-free null still lies 10 to 19 codes from the transistors' and its
residual 5 to 11 dB above theirs, so its code sweep, trimmed samples and blocker sweep (doc/records/,
from earlier laws) do not hold for the product and are listed as model_trim_lever, and the yield record
(`make model-yield`) is listed as model_yield. The CI model bench compares the gain of the law without
the term. The transistor runs against code (`make transistor-codes`) and `make samples` hold. The trim
register ktm_trim_reg (rtl/, doc/notes/trim_register.md) loads the code over a 3-wire serial port. Its
testbench and reset test run in Icarus on the RTL and on yosys' gates, the stock OpenROAD flow routes
it, and a d_cosim bench loads a code through it into the whole mixer at each corner. doc/datasheet.md
is generated by `make datasheet` from the limits, a snapshot of signoff's values, the model records and
the transistor runs against code, with its text taken from ktm/datasheet_template.md.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice-45 and the
IHP SG13G2 kit under `PDK_ROOT`. The model needs OpenVAF, and the trim register needs Icarus Verilog,
yosys and OpenROAD-flow-scripts under `FLOW_HOME`. Only a `signoff run` whose last line is SIGNOFF
PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, these two commands do all the set-up:

    make typical    # draws and extracts the core, then gain, IIP2 and IIP3 at tt
    make test       # the measurement, sizing and budget tests

| target | what it does |
|---|---|
| `make gmid` | sweeps sg13_lv nMOS and pMOS at tt 27 C and writes the gm/ID tables to build/gmid/ |
| `make sizes` | prints every device size from the tables and sizing/targets.toml |
| `make typical` | gain and two-tone benches at tt on the drawn core |
| `make trim CORNER=slow SAMPLE=3` | the trim fit and confirm run for one corner and mismatch sample, on the drawn core (`CORE=` for the schematic) |
| `make test` | the tests under tests/ |
| `make check` | `signoff run` on the whole configuration, then prints signoff/pending |
| `make layout` | draws ktm_core into build/gds/ktm_core.gds from layout/ktm_core.py (`make layout-png` for the picture) |
| `make extracted` | extracts the drawn core and writes its reduced netlist, build/extracted/ktm_core_reduced.spice, and extracts the drawn bias block |
| `make layout-bias`, `make extracted-bias` | draws ktm_bias into build/gds/ktm_bias.gds from layout/ktm_bias.py and extracts it into build/extracted/ktm_bias.spice (`make layout-bias-png` for the picture) |
| `make selfmix CORNER=slow CROSSED=1` | the mismatch-free trim with C_k, straight or crossed, so the fit shows the LO-leakage term |
| `make samples CORNER=tt SAMPLES=20` | the trim over mismatch samples on the drawn core, side by side, tabled in doc/samples_CORNER.md (`CROSSED=1` crosses C_k) |
| `make crossings` | gain, two-tone, the mismatch-free trim and the crossed-coupling trim at the crossings, tabled in doc/crossings.md |
| `make quadphase` | the quad alone with the LO-frequency current at CS swept over its phase (doc/notes/lo_leakage_im2.md) |
| `make floor`, `make convergence` | recorded design runs outside CI |
| `make tonesoff` | the two-tone bench with its tones off at codes -16, 0 and +15 at three corners, drawn core, so that its window reads only the IF's settling tail, into doc/records/tonesoff_*.csv |
| `make quad-alone` | ktm_quad alone on the trimmed load, on ideal resistors and with its IF held, transistor quad against the model quad with its drain term, five figures at three corners, into doc/records/quad_alone_*.csv |
| `make drain-term` | fits the model quad's drain term on the quad-alone tone runs at two tone levels at the three corners, into doc/records/drain_term_*.csv |
| `make model` | fits the model with its drain term at tt, slow and fast on the drawn core and compares its gain, null and residual (doc/records/model_fit_*.csv), then its IM2 phasors against the transistor records at five codes and at tt at -40 and -20 dBm (doc/records/model_compare_*.csv) |
| `make model-cases` | the tt model netlists, without mismatch and of sample 7, that the model's operating-point tests run (tests/cases/model_tt_*.spice) |
| `make model-codes`, `make model-samples`, `make model-blocker` | the model's IIP2 over the 64 codes, its trim of the mismatch samples and its IIP2 against tone power, into doc/records/ |
| `make transistor-codes` | transistor two-tone runs at codes -32, -16, 0, +15 and +31 at tt, slow and fast on the drawn core without mismatch, into doc/records/transistor_codes_*.csv, and the fit's null and residual printed |
| `make model-yield` | the model's trim of 200 mismatch samples at tt and 100 at slow, its share at +50 dBm or more, its share clipped and its code histogram, with the transistor trims of the three worst samples, into doc/records/model_yield_*.csv |
| `make model-fault` | the model fitted on a copy with the planted GB-diode fault |
| `make logic` | the trim register's testbench and reset test in Icarus, on the RTL and on gates |
| `make flow` | the stock OpenROAD flow on the trim register, then its slack at slow and fast |
| `make cosim CORNER=tt` | the d_cosim bench: the register in Icarus loads a code into the mixer on the drawn core |
| `make datasheet` | writes doc/datasheet.md and doc/plots/ from the committed limits, signoff/pending and the records in doc/records/ (`make datasheet-check` rebuilds it aside and compares) |

`python3 sizing/budget.py` prints the gain, power, headroom and IIP2 budgets beside the bench figures
that check them.

## Ports

| port | direction | description |
|---|---|---|
| RFP, RFN | in | RF input, capacitive (6 pF per side into the Gm gates) |
| LOP, LON | in | LO input, capacitive (1.5 pF per side, then 275 ohm into the switch gates), +2 dBm from 100 ohm |
| IFP, IFN | out | differential IF output, drives 1 pF differential |
| IREF | in | 50 uA reference current sunk into the bias diode |
| T5..T0 | in | trim word W = c + 32 for the signed code c in -32..+31, CMOS levels at VDD |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Layout of the repository

| folder | contents |
|---|---|
| layout/ | the gdstk scripts that draw ktm_core and ktm_bias, the reduction of the core's extracted netlist, and the PNG writer |
| blocks/ | one SPICE subcircuit a file: ktm_gm, ktm_quad, ktm_load, ktm_bias, ktm_core, keitrimmixer |
| rtl/ | the trim register, ktm_trim_reg |
| flow/ | the OpenROAD flow's configuration and constraints for the trim register |
| model/ | the Verilog-A model |
| benches/ | ngspice decks: gain, twotone, trimspan, power, noise, cosim, the shared fixture, the model's block decks in benches/model/, and the register's Icarus testbenches in benches/logic/ |
| ktm/ | measurement code: phasors, intercepts, the trim fit, the trim, convergence, model, logic and flow commands, and the datasheet generator |
| sizing/ | gm/ID sweep, sizing script, budget script |
| signoff/ | configuration, the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, records of the model and timing |
| tests/ | tests, the project's own cases, and the planted faults |

The IM2 mechanisms follow "Second-Order Intermodulation Mechanisms in CMOS Downconverters"
(Manstretta, Brandolini and Svelto, IEEE Journal of Solid-State Circuits, March 2003), sections III
to V.
