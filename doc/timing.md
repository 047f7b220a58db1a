# Run times

Times are taken with `/usr/bin/time` on this machine, which shows 8 processors to ngspice. Every
ngspice run is single-threaded. signoff runs the corners and samples of a bench side by side.

## One two-tone run

`signoff sim signoff/keitrimmixer.toml twotone --corner tt` took 94.0 s of user CPU time and 93.6 s
of wall time. That run holds the operating point, one AC point and two 260 ns transients with a 5 ps
maximum step (the second with the LO reversed), plus the post script. It stays under the 2 CPU-minute
bound of a two-tone run by 26 s. The maximum step and the second transient set its time: a single
240 ns transient with a 10 ps step took about 30 s.

The trim at tt (`signoff sim ... trim --corner tt`), two samples side by side with five two-tone runs
each (two fits, the refit pair and the confirm run), took 882 s of user CPU time and 496 s of wall
time: 88 s a two-tone run on average over its ten, and 762 s over the 2 CPU-minute bound of one run.
The number of two-tone runs that a fit needs sets it, not any one run.

## One two-tone run at 6 ps

The two-tone bench now runs at a 6 ps maximum step and carries schematic copies of ktm_gm and
ktm_quad for its headroom figures. In the trim runs of the clean-clone CI run below, one two-tone run
took 69 to 76 s of CPU, as ktm.trim printed it for each run (trim: 25 runs, 1744 s; trimheld: 20
runs, 1445 s). The floor and CPU table against the step is in notes/numerical_floor.md.

## One two-tone run on the drawn core

CI now runs every bench of the mixer on the reduced extraction of the drawn core (notes/layout.md).
Its first measurement, `signoff sim signoff/keitrimmixer.toml twotone --corner tt --samples 0` with
five other runs on the machine, took 91 s of user CPU at tt and 95 s at slow. In the trim runs of the
clean-clone CI run at fcf2329, ktm.trim printed 2088 s of CPU for 26 two-tone runs (80 s a run) and
trimheld 1571 s for 20 runs (79 s a run), the longest runs of CI. Magic's own netlist, before the
reduction, took 847 s for one gain run and did not finish one two-tone run in 1798 s.

## Trims with the phase element

With the null near centre no trim needs the refit, so a mismatch-free or mismatched trim makes three
two-tone runs. On the drawn core with 275 ohm (b08f7df and 37077a2, the same design):

| run | user CPU | wall | note |
|---|---|---|---|
| `make selfmix CORNER=C CROSSED=X`, six side by side | 243 to 261 s each | 271 to 314 s each | three two-tone runs, 81 to 87 s a run |
| `make crossings JOBS=8` | 2386 s | 443 s | five selfmix trims, ten gain and two-tone runs, two crossed trims |
| `make samples CORNER=tt SAMPLES=20 JOBS=5` | 5017 s | 1155 s | beside the slow run below |
| `make samples CORNER=slow SAMPLES=10 JOBS=3` | 2896 s | 1006 s | beside the tt run above |
| `signoff sim signoff/keitrimmixer.toml quad_leak --corner tt --samples 0 --at phl=0,30,...,330 -j 3`, 350 ohm at be35b6c | 354 s | 129 s | twelve quad-alone transients, the run that `make quadphase` now makes |
| `make convergence CORNER=tt SAMPLE=1 CODE=15` | 418 s | not timed | the three runs' CPU as ktm.trim printed it: base 79 s, fine 169 s, late 170 s |

## Model, trim register and d_cosim benches

| run | user + system CPU | wall | note |
|---|---|---|---|
| `python3 -m ktm.model --corner tt --nominal --core build/extracted/ktm_core_reduced.spice` | 58 s | 60 s | of which 32 s the transistor gain run and about 5 s each of four transistor quad transients; the model's own runs take 0.5 to 4 s |
| `signoff sim signoff/keitrimmixer.toml model --corner tt` | about 60 s | 71 s | the same under signoff |
| `python3 -m ktm.model --corner C --nominal --core build/extracted/ktm_core_reduced.spice --record ...` at cb2596d, with the null and residual comparison | 175 s (tt), 187 s (slow), 182 s (fast) | 92 s, 97 s, 90 s | the three corners side by side; the comparison adds two transistor two-tone runs at codes -16 and +15, run side by side, and the model's two |
| `python3 -m ktm.modelrecords codes --corner C --jobs 3` at cb2596d, drawn core | 179 s (tt), 187 s (slow) | 85 s, 86 s | the two corners side by side |
| `make model-blocker JOBS=2` at cb2596d | 57 s | 51 s | beside the two code sweeps |
| `make model-samples JOBS=8` at 5944875, drawn core | 795 s user, 86 s system | 271 s | tt 20 samples (465 s of CPU as ktm.modelrecords printed it, 183 s wall), then slow 10 (214 s, 87 s); each sample's fit and two to five model two-tone runs |
| `python3 -m ktm.modelrecords codes --corner tt`, 64 model two-tone runs and the fit | 293 s | 145 s | 3 at a time |
| `python3 -m ktm.modelrecords samples --corner tt --samples 20` | 679 s | 464 s | 4 at a time, schematic |
| `python3 -m ktm.logic` | 0.75 s | 0.75 s | yosys and four Icarus runs |
| `python3 -m ktm.flow`, NUM_CORES=2 | 67 s and 75 s | 56 s and 64 s | two runs, the whole stock flow and two STA runs each |
| `signoff sim signoff/keitrimmixer.toml cosim --corner tt --samples 0` | 92 s | 93 s | drawn core, 360 ns transient; slow 99 s and fast 89 s, the three side by side |
| `signoff run signoff/keitrimmixer.toml` in a clean clone at 7a14806 | 4790 s | 823 s | after make extracted and make cosim-vvp, the run whose values doc/records/signoff_values.csv holds; spec 13 of 14 in 799 s, faults 3 of 3 in 23 s |

## The settled window, the charge-based model, the quad alone and the drawn bias

Each two-tone transient now runs to 420 ns instead of 260 ns (notes/settling_window.md), so a
two-tone run costs about 1.6 to 1.8 times its former CPU. The runs below were made while other runs
of this project shared the machine, which inflates each figure by an amount that was not measured.

| run | user CPU | wall | note |
|---|---|---|---|
| `make tonesoff` at e08e76d | 1308 s | 456 s | nine tones-off two-tone runs, three at a time, 138 to 158 s each |
| `make convergence CORNER=tt SAMPLE=1 CODE=15` at cf3400a | 609 s | 626 s | base 134 s, fine (3 ps) 269 s, late (to 620 ns) about 200 s |
| `make transistor-codes JOBS=5` at cf3400a | 1477 s | 319 s | ten two-tone runs, 146 to 150 s each as the records give them |
| `python3 -m ktm.coderuns --codes -16,15 --set prf=-40` (and -20) at tt, at 6c4e8e4's parent | 280 s and 275 s | 148 s and 142 s | two two-tone runs each, side by side |
| `make model` at 09ad02e, charge-based law | 958 s | 467 s | three corners one after the other; model two-tone runs 7 to 8 s each against 4 s with the EKV law |
| `make model-codes JOBS=2` at 09ad02e | 948 s | 576 s | 128 model two-tone runs and two fits |
| `make quad-alone` (QUAD_JOBS=2) | 3781 s | 1964 s | ten runs per quad and corner, about 60 s of CPU a run, working tree with the charge law uncommitted |
| `signoff run signoff/ktm_bias.toml` | 15.9 s | 9.2 s | DRC, LVS, extraction, bias_dc at three corners, the layout fault |
| `signoff sim signoff/ktm_bias.toml bias_dc --corner tt --samples 0`, extracted bias | 2.1 s | | one run of the new netlist |
| `signoff sim signoff/keitrimmixer.toml gain --corner tt --samples 0` on the extracted bias | 40.8 s | | 30.9 s on the schematic bias |
| `python3 -m ktm.modelrecords yield --corner tt --samples 4 --jobs 2 --no-transistor` | 194 s | 136 s | 47.8 s of CPU a sample |

## Records rerun on the settled window

The three records of notes/settling_window.md, rerun at a44cedc on the drawn core, each command timed
with bash `time`. The commands ran side by side with at most four ngspice runs of their own, while
other runs of this project shared the machine.

| run | user + system CPU | wall | jobs | note |
|---|---|---|---|---|
| `make samples CORNER=tt SAMPLES=20 JOBS=2` | 9885 s | 5195 s | 2 | 64 two-tone runs (two samples took the refit), beside the slow samples and then beside `make crossings` |
| `make samples CORNER=slow SAMPLES=10 JOBS=2` | 5555 s | 2948 s | 2 | 35 two-tone runs (three samples took the refit) |
| `make crossings JOBS=2` | 4191 s | 2225 s | 2 | five selfmix trims, ten gain and two-tone runs, two crossed trims |
| `make selfmix CORNER=C CROSSED=X`, six commands | 457 to 493 s each | 458 to 499 s each | 1 each | four side by side, then two; three two-tone runs each, 147 to 177 s a run as ktm.trim printed it |

## The drain term and the whole model's comparison

Runs at 8f0e02e in a worktree of that commit, drawn core, no mismatch, timed with bash `time`. The
three corners of each line ran side by side, and other runs of the project shared the machine, so
the wall times are long for their CPU.

| run | user + system CPU | wall | note |
|---|---|---|---|
| `python3 -m ktm.drainterm --corner C --jobs 2` | 1495, 1538 and 1474 s | 997, 1013 and 977 s | 24 quad-alone runs a corner; the records count 1476, 1520 and 1453 s, Python left out |
| `python3 -m ktm.quadalone --compare --floor --drain-term ... --jobs 2` | 1817, 1851 and 1804 s | 1218, 1240 and 1208 s | 28 runs a corner, both quads |
| `python3 -m ktm.model --corner C --nominal --drain-term ...` | 414, 420 and 408 s | 366, 366 and 364 s | two transistor and two model two-tone runs a corner |
| `python3 -m ktm.modelcompare --corner C --drain-term ... --jobs 2` | 114, 72 and 75 s | 112, 87 and 86 s | nine model two-tone runs at tt, five at slow and fast |
| `make model-cases` | 154 s | 152 s | two model fits with their gain runs |
| `python3 -m ktm.coderuns --corner fast --jobs 2` at a44cedc | 789 s | 472 s | five transistor two-tone runs |
| `python3 -m pytest -q tests/test_model_operating_point.py` | 14 s | 22 to 59 s | two short model transients, the first with the transistor bias and load; in make test |

## Whole sign-off

| run | user CPU | wall | note |
|---|---|---|---|
| `signoff run signoff/keitrimmixer.toml` in the working tree | 6501 s | 1222 s | a 10-minute convergence run shared the machine for its first half |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, first | 4204 s | 789 s | nothing else ran on the machine; the spec items took 768 s; the run ended SIGNOFF OPEN with exit 0 |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, second (commit 6707dd2) | 6619 s | 1222 s | nothing of this project's ran beside it; the spec items took 1190 s; 546 % CPU; the run ended SIGNOFF OPEN with exit 0 |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, third (commit 740ad03) | 7912 s | 1509 s | nothing of this project's ran beside it; the spec items took 1480 s; 528 % CPU; the run ended SIGNOFF OPEN with exit 0 and the same figures |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, commit 1e39518 | 3703 s | 858 s | a 4-job mismatch-sample run of this project shared the machine for its first 12 minutes; signoff/keitrimmixer.toml's spec items took 689 s and signoff/ktm_core.toml (DRC, LVS, extraction, core_dc and the layout fault) about 130 s; both verdicts as in the README |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, commit fcf2329, drawn core | 4241 s | 918 s | nothing else ran on the machine; signoff/keitrimmixer.toml's spec items took 722 s and signoff/ktm_core.toml about 150 s; both verdicts as in the README |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, commit 1214d94, drawn core | 4640 s | 1000 s | nothing else ran on the machine; the spec items took 815 s; same verdicts and figures as at fcf2329 |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, commit ad69eba, with the model, trim register, flow, d_cosim and datasheet | 5216 s (5292 s with system) | 1079 s | nothing else of this project's ran beside it; spec 13 of 14 in 771 s, faults 3 of 3; signoff/ktm_core.toml about 140 s; the three cosim runs side by side after sign-off; 490 % CPU. On 2 cores its CPU time needs at least 44 minutes, which has not been measured |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, commit 76b879b | 5064 s (5138 s with system) | 1060 s | the same benches, the logic and flow commands without time-outs; spec 13 of 14 in 751 s, faults 3 of 3; same figures and verdicts as at ad69eba |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 8c8ed54 | 4657 s (4724 s with system) | 994 s | LO source shared by the decks; spec 13 of 14 in 705 s, faults 3 of 3; the same sign-off values as doc/records/signoff_values.csv and the same verdicts |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 6fae0fb, with the phase element and the V_CS replica | 3795 s (3859 s with system) | 860 s | nothing else ran on the machine; spec 14 of 14 in 534 s, faults 3 of 3 in 26 s, signoff/ktm_core.toml spec in 125 s; both configurations ended SIGNOFF PASS; each trim made three two-tone runs, 256 to 266 s of CPU a trim as ktm.trim printed it; 449 % CPU. On 2 cores its CPU time needs at least 32 minutes, which has not been measured |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 1719d06 | 4197 s (4270 s with system) | 944 s | nothing else ran on the machine; the same sign-off values and verdicts as at 6fae0fb, both configurations SIGNOFF PASS; make test 392 passed |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 4dc3157, with the model bench's null and residual comparison | 3338 s (3396 s with system) | 699 s | nothing else ran on the machine; spec 14 of 14 in 450 s, faults 3 of 3 in 18 s, signoff/ktm_core.toml spec in 96 s; both configurations SIGNOFF PASS with the same sign-off values as doc/records/signoff_values.csv; make test 458 passed; CI printed its wall time as 699 s. The trims' 30 two-tone runs took 61.2 to 77.2 s of CPU each as ktm.trim printed it; the model bench's transistor two-tone runs at codes -16 and +15, which run side by side, printed 92.1 and 94.0 s at one corner; at the other two each printed 157 to 161 s, which also counts its neighbour's time, so the longest single run took about 94 s of CPU |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 661c3c2 | 3230 s (3283 s with system) | 677 s | nothing else ran on the machine; both configurations SIGNOFF PASS; build/signoff/keitrimmixer/spec/values.csv equal to doc/records/signoff_values.csv row for row; the model bench printed the same nulls and residuals as at 4dc3157; make test 459 passed; CI printed its wall time as 677 s |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 46e506d, first run with the settled window and the drawn bias | 8113 s | 1541 s | nothing else ran on the machine for most of it; spec 14 of 14 in 1184 s; the gb_diode_fingers fault failed to run, because its patch changed the bias schematic but not the drawn bias that the benches now simulate; trim's two-tone runs took 176 to 183 s of CPU each and Magic's unreduced bias netlist cost a gain run 40.8 s against 30.9 s |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 0ea7708, reduced bias extraction, model bench on gain alone | 5914 s (5997 s with system) | 1275 s | nothing else ran on the machine; both configurations and signoff/ktm_bias.toml SIGNOFF PASS; spec 14 of 14 in 878 s, faults 3 of 3 in 30 s; the trims' 18 two-tone runs took 139.9 to 168.0 s of CPU each as ktm.trim printed it, the longest run of CI; make test 505 passed; CI printed its wall time as 1275 s. It is within the 6,000 CPU-s by 3 s with system time, so the twin and the loop cannot be added to CI without a cheaper two-tone run |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-24, commit 16268de | 5476 s (5552 s with system) | 1234 s | nothing else ran on the machine; the same sign-off values as doc/records/signoff_values.csv (the run at 0ea7708) row for row; all three configurations SIGNOFF PASS; spec 14 of 14 in 842 s, faults 3 of 3; the trims' two-tone runs took 122.6 to 156.6 s of CPU each as ktm.trim printed it; make test 505 passed |
| `.ci/run` in a clean clone with an empty HOME beside a copy of shared/, 2026-12-24, commit d738cba, with the quad's drain term, the model's operating-point tests and the comparison harness | 5908 s (5990 s with system) | 1342 s | nothing else of this project's ran heavy work beside it; make test 560 passed in 106 s; spec 14 of 14 in 910 s, faults 3 of 3; ktm_core spec 126 s; every sign-off value as in doc/records/signoff_values.csv at 0ea7708 but model_gain, moved by 0.0004 dB at most, and the snapshot was retaken from this run |
| `.ci/run` in a clean clone with an empty HOME beside a copy of shared/, 2026-12-24, commit 8f7f272 | 5867 s (5946 s with system) | 1328 s | two diagnostic two-tone runs (about 310 s of CPU) shared the machine during its tests; make test 560 passed in 105 s; spec 14 of 14 in 891 s, faults 3 of 3; ktm_core spec 125 s; every sign-off value equal to the snapshot of d738cba |
| `.ci/run` in a clean clone with an empty HOME beside a copy of shared/, 2026-12-24, commit d99b0c5 | 5786 s (5866 s with system) | 1319 s | nothing else ran on the machine; make test 561 passed in 102 s; spec 14 of 14 in 862 s, faults 3 of 3; ktm_core spec 126 s; every sign-off value equal to the snapshot of d738cba |

In the run at commit fcf2329 the time from each run folder's creation to its last write, summed over
a bench's folders, was 237 s for twotone, 94 s for gain and under 5 s for each of noise, power and
trimspan, beside the 2088 s and 1571 s of CPU that trim and trimheld printed. On 2 cores its 4241 s
of CPU would need at least 36 minutes, which has not been measured.

In the run at commit 1e39518 the time from each run folder's creation to its last write, summed over
a bench's folders, was 260 s for twotone, 98 s for gain and under 10 s for each of noise, power and
trimspan, beside the 1744 s and 1445 s of CPU that trim and trimheld printed. The spec items took 689 s
of wall time against 1190 to 1480 s in the earlier runs. Part of that is the 6 ps step (69 to 76 s a
two-tone run against 88 s), and the rest was not measured. On 2 cores its 3703 s of CPU would need at least 31 minutes, which has not been measured.

The trim and trimheld benches take most of it: 6 and 4 samples, each with four to five two-tone runs.
In the second clean-clone run, the time from each run folder's creation to its last write, summed
over the folders of a bench, was 3287 s for trim, 2846 s for trimheld, 362 s for twotone, 142 s for
gain and under 10 s for each of noise, power and trimspan. Each folder holds one single-threaded
ngspice run at a time, so these sums are close to CPU time; together they make 6650 s against the
6619 s of user CPU that `/usr/bin/time` gave.

On 2 cores the CI run's 4204 to 7912 s of CPU time would need at least 35 to 66 minutes of wall
time, which has not been measured. The working-tree run's CPU time differs because it shared the
processors. The three clean-clone runs ran the same circuits and benches (the later commits change
only doc/); the cause of the second and third runs' 57 % and 88 % more CPU time than the first was
not found, and the host's other load, which this machine does not show, was not measured. The
longest of them is the figure to plan on.
