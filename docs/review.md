# Review table

Each finding of the design review of the architecture, with the test or run of this project that covers it, or the step of the architecture's order of work that will.

| ID | Finding | Covered by |
|---|---|---|
| R1 | A dead oscillator can pass | Not yet. The oscillation guard and its waveform tests come with the tuning bench (order of work, step 1 follow-up and step 5). The first-cut osc bench only prints the Vo2 peak-to-peak beside f0, and tests/test_osc_schematic.py requires more than 0.2 V at both ends. |
| R2 | Power-down current set by the bench's ideal sources | Not yet, the power-down bench comes next. The first cut opens iref and itune with NMOS switches and pulls every gate to a rail, see docs/first-cut.md (References and enable). |
| R3 | trnoise does not repeat | Step 5, with the noise source and the start-up bench. |
| R4 | The phase row fails at the fast corner with k = 30 | docs/first-cut.md, k at each corner and phase budget: R1 in rppd gives k = 22.6 at the fast corner, and the terms are split by step, 2.74 degrees worst before mismatch. The steady bench at the fast corner comes with step 6. |
| R5 | A silent fallback from Hdl21 to plain netlists | Step 4, with the emitter. |
| R6 | Passives returned to vss leave no headroom | docs/first-cut.md, operating point and headroom: R1, R2 and R3 return to three buffered vcm nets, and the op bench prints every headroom-setting node and margin at the three corners. |
| R7 | The f0 prediction compares 4 MHz with 4 MHz | Steps 3 and 5, with the predictor and the start-up bench. |
| R8 | k = 30 cannot meet phase, start-up and 400 uA together | docs/first-cut.md, supply current and output amplitudes: k = 28 at tt, 276 uA by hand at 8 MHz at the slow corner, 324 to 339 uA from the op bench at the top of the itune range, and the four amplitudes. |
| R9 | Loop delay, multiplied by k, caps f0 | docs/first-cut.md, loop delays: the delay bench measures tau1 and tau2 at each corner, sizing/firstcut.py gives the delay-limited f0 and is tested against the review's ideal runs (tests/test_firstcut.py). The tuning bench at the slow corner comes next. |
| R10 | The steady bench started at the settled AGC value never oscillates | Step 6, with the steady bench. |
| R11 | CI time | docs/budget.md comes with the tuning bench. .ci/run prints its wall time and the number of cores. |
| R12 | Start-up set by an undefined enable kick | Step 5, with the kick and the start-up bench. |
