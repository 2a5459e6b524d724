# Run-time budget

Measured wall times. The last four rows are from .ci/run on clean clones after the gm/ID tables were added, the others from the first cut's. The per-run figures are the time between a run's command file and its log in build/signoff/vdta_osc/spec, from one `signoff run signoff/vdta_osc.toml` on 8 cores with all nine tune runs started together, so each run shared its core with others.

| Step | Runs | Wall time |
|---|---|---|
| drc, lvs and pex | 1 each | 6, 2 and 2 s |
| tune, extracted, one corner and temperature | 9 | 133 to 148 s each |
| powerdown, extracted, tt | 1 | 69 s |
| tune and delay, extracted, with the powerdown run, as the spec check | | 278 s |
| pytest, with the schematic tune and powerdown runs and one extraction, before the gm/ID tables | 1 | 53 s |
| gm/ID tables, in `make` on a clean clone | 30 | 113 s |
| pytest with the tables' tests | 1 | 93 s |
| .ci/run on a clean clone, all of the above and the installs | 1 | 659 s on 8 cores |
| .ci/run on a clean clone held to 2 cores (`taskset -c 0,1`): tables 247 s, pytest 106 s, spec check 923 s | 1 | 1303 s on 2 cores |

Both .ci/run figures are from clean clones of main with an empty HOME. The 8-core run was made on 6dd110d and recorded in f1ee438, and the 2-core run was recorded in 65683a5. On 2 cores .ci/run takes 22 of the 60 minutes of CI, and the spec check with its nine extracted tune runs is most of it. The tune bench simulates 40 us at the low end with a 2 ns step and 15 us at the top with a 1 ns step. The low end needs the long run because nt charges slowly at 0.2 uA and the start-up overshoot lasts about 15 us.

## gm/ID tables

`make` builds the thirty tables with one ngspice run each, as many at a time as there are cores (doc/gmid.md). Both figures are runs of `python -m sizing tables` on commit 6dd110d, the first held to two cores with `taskset -c 0,1`.

| Build | Jobs | Wall time | Per table |
|---|---|---|---|
| 2 cores | 2 | 253 s | 15 to 21 s |
| 8 cores | 8 | 105 s | 17 to 31 s |

The tables take 567 MB on disk. Sweeping eight VSB values rather than the four that the tables need at least doubles the sweeps, and the eight were kept because the followers and the gm2 pair sit at VSB of 0.6 to 1.65 V. At 2 cores the build takes about 4 minutes of the 60 minutes of CI, so no axis was coarsened.


## Predictor

The tune bench's post runs predict at both ends of the itune range on the netlist of its own run, and the tune prediction rows add the runs at 27 C, so the spec check now makes twelve extracted tune runs. Figures from `signoff run signoff/vdta_osc.toml` on 8 cores on the commit that added them (94fd9e9), and from one predict started alone on the same machine.

| Step | Runs | Wall time |
|---|---|---|
| predict at slow and 85 C, itune 0.2, 1, 3 and 12 uA, extracted netlist, one thread | 1 | 88 s, 0.6 of one extracted tune run |
| predict in the tune post, two itune values, extracted netlist | 12 | 42 s each |
| spec check with twelve tune runs and their posts, on 8 cores | 1 | 495 s |
| faults check, the flipped oscillation condition in a copy | 1 | 21 s |
| .ci/run on a clean clone of 94fd9e9, 8 cores, with a study sharing the machine | 1 | 755 s |
| .ci/run on a clean clone at f76af68 held to 2 cores (`taskset -c 0,1`): tables 237 s, pytest 130 s, spec check 1407 s | 1 | 1812 s |

On 2 cores CI now takes 30 of the 60 minutes. The twelve tune runs and their predict posts are the spec check's 1407 s, and DRC, which starts beside them, took 180 s instead of 9.

## Steady bench

The steady bench runs at each corner and in the 30 samples at tt, 33 runs in each signoff run. On the first cut each run finds no amplitude loop in its netlist and prints nan at once, so the bench adds about a second of work to the spec check. .ci/run on a clean clone of 0c6d559, the commit that added it (8 cores, empty HOME), took 792 s, with the spec check at 552 s. That commit was not run on 2 cores.

On the loop candidate (doc/amplitude-loop.md) each run starts with predict, which takes about 50 s for one itune on the schematic and 7 min 55 s on the extracted netlist (tt, 0 C, 0.15 uA, one thread on an otherwise idle machine). The steady bench needs two or three itune values at each corner and the samples reuse the typical one, and the tune bench two in each of its twelve runs, so the candidate's signoff run would spend about 4 hours of one core in predict alone. predict's loop state has to become several times cheaper before the candidate can be the cell within the 60 minutes of CI.

## Tests added with the review of the loop candidate

The tests of the steady bench as a script, the waveform cases and the machine-tool check each take under a few seconds. tests/test_benches.py now runs the schematic tune bench once for two tests, and the tune post prints the cycle-averaged Vo2 of each end. .ci/run on a clean clone of ef931e1 (8 cores, empty HOME) took 651 s: tables 77 s, pytest 101 s (298 passed, 5 expected failures), spec check 433 s. It was not run on 2 cores.

## Candidate's tune deck and steady window

The candidate's tune deck (benches/tune_loop.sp) simulates 300 us at each end, eleven times the first cut's 55 us, because the loop settles up to 191 us after enable from rest. On the candidate's schematic its twelve runs took 34 min with four at a time, and the steady bench, whose transient grew from 12 to 30 us, took 16 min 41 s for its 33 runs with four at a time on four more cores (`signoff sim ... -D variant=_loop`, doc/amplitude-loop.md). Neither is in CI: the signoff run judges the first cut, whose tune deck is unchanged and whose steady runs print nan at once. After extraction the candidate's tune runs would cost at least eleven times the first cut's, so the start-up presets have to shorten its settling before the candidate can be the cell within the 60 minutes of CI.
