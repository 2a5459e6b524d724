# Review table

Each finding of the design review of the architecture, with the test or run of this project that covers it, or the step of the architecture's order of work that will.

| ID | Finding | Covered by |
|---|---|---|
| R1 | A dead oscillator can pass | sizing/waveform.py guards every oscillation figure: at least half the expected Vo2, under 2 % envelope drift over the last ten cycles, no flat tops, or nan. tests/test_waveform.py runs it on the waveforms of tests/cases/ (dying, growing and clipped oscillators, drifts of 1.9 % and 2.1 %, amplitudes of 0.51 and 0.49, garbled files), and tests/test_tune_post.py checks that a dead end prints nan. |
| R2 | Power-down current set by the bench's ideal sources | benches/powerdown.sp holds both pins at vdd with the sources at zero and prints the currents into vdd, iref and itune beside their sum (docs/tuning.md, power-down). The iref current equals the off current of its switch drawn alone in the same deck, and tests/test_benches.py fails when they differ by more than 25 %. |
| R3 | trnoise does not repeat | Step 5, with the noise source and the start-up bench. |
| R4 | The phase row fails at the fast corner with k = 30 | docs/first-cut.md, k at each corner and phase budget: R1 in rppd gives k = 22.6 at the fast corner, and the terms are split by step, 3.9 degrees worst in the hand calculation before mismatch, so the row is not met yet. The steady bench at the fast corner comes with step 6. |
| R5 | A silent fallback from Hdl21 to plain netlists | Step 4, with the emitter. |
| R6 | Passives returned to vss leave no headroom | docs/first-cut.md, operating point and headroom: R1, R2 and R3 return to three buffered vcm nets, and the op bench prints every headroom-setting node and margin at the three corners. |
| R7 | The f0 prediction compares 4 MHz with 4 MHz | Steps 3 and 5, with the predictor and the start-up bench. |
| R8 | k = 30 cannot meet phase, start-up and 400 uA together | docs/first-cut.md, supply current and output amplitudes: k = 28 at tt, 296 uA from the hand calculation at 8 MHz at the slow corner, 344 to 361 uA from the op bench at the top of the itune range, and the four amplitudes. The tune bench measures the supply with the pin currents at both ends of the range (docs/tuning.md). |
| R9 | Loop delay, multiplied by k, caps f0 | docs/first-cut.md, loop delays: the delay bench measures tau1 and tau2 on the schematic and the extracted netlist, and sizing/firstcut.py gives the delay-limited f0, tested against the review's ideal runs (tests/test_firstcut.py). The tune bench at the slow corner reaches 7.22 MHz after extraction, and docs/tuning.md traces the shortfall to the coupling that extraction adds to gm1. |
| R10 | The steady bench started at the settled AGC value never oscillates | Step 6, with the steady bench. |
| R11 | CI time | docs/budget.md gives the measured time of every bench run and of the whole CI run. .ci/run prints its wall time and the number of cores. |
| R12 | Start-up set by an undefined enable kick | Step 5, with the kick and the start-up bench. |

## Second review

Four more cases were found by reading the plan and the specification. Each held for the plan as written.

| Case | Finding | State |
|---|---|---|
| 1 | A slow amplitude loop passes every row, because no bench looks at the output between enable and the steady state | Not built yet. The AGC and the start-up bench come later, and the pending row for the start-up row carries the rule: THD and adjacent phase from 5 us after a real enable, nan when either misses. |
| 2 | Signal current in a shared vcm turns Vo4 and feeds back into gm2 | Fixed in the first cut. With R2 and R3 on vcm1, the delay bench on the schematic at tt gives 420,000 ppm of vcm1 per volt at node 4 and a transient at 5.1 MHz put two adjacent steps at 51 and 130 degrees. The separate followers with filtered gates give 2,400 ppm, and 2,200 to 3,600 ppm after extraction. The project's rows vcm1_isolation and vcm2_isolation in signoff/vdta_osc.toml hold both at 5,000 ppm, which keeps each phase term under 0.25 degrees at 4 MHz. |
| 3 | A femtofarad between nodes 1 and 2 caps f0 | Still open and listed. The first cut buffers the gm1 inputs, raises C1 to 6 pF, and the layout keeps node 2 nets away from node 1 nets. After extraction 0.73 fF remains, against 0.36 fF at the slow corner, and f0_high misses at 7.22 MHz. sizing/coupling.py measures the extracted coupling, tests/test_coupling.py holds it to the budget as a listed miss (miss:c12_layout), and docs/tuning.md traces the shortfall. |
| 4 | The active supply figure may leave out the current through iref and itune | Fixed with the tune bench, whose supply figure is the sum of the currents into vdd, iref and itune at each end (benches/tune_post.py, tests/test_tune_post.py). |
