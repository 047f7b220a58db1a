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

## Whole sign-off

| run | user CPU | wall | note |
|---|---|---|---|
| `signoff run signoff/keitrimmixer.toml` in the working tree | 6501 s | 1222 s | a 10-minute convergence run shared the machine for its first half |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, first | 4204 s | 789 s | nothing else ran on the machine; the spec items took 768 s; the run ended SIGNOFF OPEN with exit 0 |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, second (commit 6707dd2) | 6619 s | 1222 s | nothing of this project's ran beside it; the spec items took 1190 s; 546 % CPU; the run ended SIGNOFF OPEN with exit 0 |
| `.ci/run` in a clean clone with an empty HOME, 2026-12-23, third (commit 740ad03) | 7912 s | 1509 s | nothing of this project's ran beside it; the spec items took 1480 s; 528 % CPU; the run ended SIGNOFF OPEN with exit 0 and the same figures |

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
