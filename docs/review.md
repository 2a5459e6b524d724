# Review table

Each finding of the design review of the architecture, with the test or run of this project that covers it, or the step of the architecture's order of work that will.

| ID | Finding | Covered by |
|---|---|---|
| R1 | A dead oscillator can pass | sizing/waveform.py guards every oscillation figure: at least half the expected Vo2, under 2 % envelope drift over the last ten cycles, no flat tops, or nan. tests/test_waveform.py runs it on the waveforms of tests/cases/ (dying, growing and clipped oscillators, drifts of 1.9 % and 2.1 %, amplitudes of 0.51 and 0.49, garbled files), and tests/test_tune_post.py checks that a dead end prints nan. |
| R2 | Power-down current set by the bench's ideal sources | benches/powerdown.sp holds both pins at vdd with the sources at zero and prints the currents into vdd, iref and itune beside their sum (docs/tuning.md, power-down). The iref current equals the off current of its switch drawn alone in the same deck, and tests/test_benches.py fails when they differ by more than 25 %. |
| R3 | trnoise does not repeat | Step 5, with the noise source and the start-up bench. |
| R4 | The phase row fails at the fast corner with k = 30 | docs/first-cut.md, k at each corner and phase budget: R1 in rppd gives k = 22.6 at the fast corner, and the terms are split by step, 3.9 degrees worst by hand before mismatch, so the row is not met yet. The steady bench at the fast corner comes with step 6. |
| R5 | A silent fallback from Hdl21 to plain netlists | Step 4, with the emitter. |
| R6 | Passives returned to vss leave no headroom | docs/first-cut.md, operating point and headroom: R1, R2 and R3 return to three buffered vcm nets, and the op bench prints every headroom-setting node and margin at the three corners. |
| R7 | The f0 prediction compares 4 MHz with 4 MHz | Steps 3 and 5, with the predictor and the start-up bench. |
| R8 | k = 30 cannot meet phase, start-up and 400 uA together | docs/first-cut.md, supply current and output amplitudes: k = 28 at tt, 296 uA by hand at 8 MHz at the slow corner, 344 to 361 uA from the op bench at the top of the itune range, and the four amplitudes. The tune bench measures the supply with the pin currents at both ends of the range (docs/tuning.md). |
| R9 | Loop delay, multiplied by k, caps f0 | docs/first-cut.md, loop delays: the delay bench measures tau1 and tau2 on the schematic and the extracted netlist, and sizing/firstcut.py gives the delay-limited f0, tested against the review's ideal runs (tests/test_firstcut.py). The tune bench at the slow corner reaches 7.22 MHz after extraction, and docs/tuning.md traces the shortfall to the coupling that extraction adds to gm1. |
| R10 | The steady bench started at the settled AGC value never oscillates | Step 6, with the steady bench. |
| R11 | CI time | docs/budget.md gives the measured time of every bench run and of the whole CI run. .ci/run prints its wall time and the number of cores. |
| R12 | Start-up set by an undefined enable kick | Step 5, with the kick and the start-up bench. |
