# Tuning range and power-down of the extracted first cut

The tune bench runs the extracted block at the two ends of the itune range that design/operating.sp gives for the datasheet (0.2 uA and 12 uA, with iref at 5 uA), with a 50 fF load on every output. It enables the block at 0.1 us and writes Vo2 and the supply, iref and itune currents to two waveform files. benches/tune_post.py then applies the oscillation guard of sizing/waveform.py and prints the figures.

## Oscillation guard

A figure is only taken from the last ten whole cycles of Vo2, and only when all of these hold:

| Check | Limit |
|---|---|
| Vo2 amplitude, mean half peak-to-peak of the ten cycles | at least half of vo2_expected (0.35 V) |
| envelope drift, last cycle against the first of the ten | under 2 % either way |
| flat tops, rms over half peak-to-peak | at most 0.75 (a sine gives 0.71) |

Otherwise the bench prints nan for every figure and the rows fail. f0 is ten cycles over the time between the first and the last rising crossing of the ten, and the supply current is averaged over exactly those cycles. A missing, short or garbled waveform file stops the script with an error, which voids the run. The guard's tests (tests/test_waveform.py) use the waveforms of tests/cases/, written by tests/cases/make_waveforms.py: a settled sine, drifts of 1.9 %, 2.1 % and -2.1 %, amplitudes of 0.51 and 0.49 of the expected one, a dying, a growing and a clipped oscillator, and garbled files.

## Results after extraction

From `signoff run signoff/vdta_osc.toml` on the extracted netlist. The supply figure is the sum of the currents into vdd, iref and itune.

| Corner | Temp (C) | f at 0.2 uA (MHz) | f at 12 uA (MHz) | Vo2 at 12 uA (V peak) | Supply at 12 uA (uA) |
|---|---|---|---|---|---|
| tt | 0 | 1.60 | 7.96 | 0.57 | 343 |
| tt | 27 | 1.54 | 7.79 | 0.57 | 344 |
| tt | 85 | 1.44 | 7.48 | 0.55 | 346 |
| slow | 0 | 1.40 | 7.59 | 0.50 | 333 |
| slow | 85 | 1.27 | 7.22 | 0.48 | 337 |
| fast | 0 | 1.80 | 8.38 | 0.62 | 354 |
| fast | 85 | 1.64 | 7.91 | 0.59 | 355 |

| Row | Limit | Worst | Where | State |
|---|---|---|---|---|
| f0_low | at most 2 MHz | 1.80 MHz | fast, 0 C | met |
| f0_high | at least 8 MHz | 7.22 MHz | slow, 85 C | missed, five of six points |
| idd_active | at most 400 uA | 353.7 uA | fast | met |
| idd_off | at most 50 nA | 0.022 nA | tt | met |

The supply is always larger at the top of the range, where gm2 takes 264 uA. The low end draws 81 to 88 uA.

## f0_high

The top of the range misses by 0.78 MHz (9.8 %) at the slow corner and 85 C. On the schematic the same point reaches 8.98 MHz, so the block has the gm2 for 8 MHz before layout. In the hand calculation, 8 MHz at the slow corner needs gm2 = 0.65 mS with no delay (doc/first-cut.md, supply current), and the tune bench's itune = 12 uA gives 0.73 mS there (delay bench). What extraction takes is the loop delay of gm1: the delay bench puts tau1 at 8 MHz at 734 ps after extraction at the slow corner, against 369 ps on the schematic. The added 365 ps are the coupling from node 2 nets into node 1 nets, about 3 fF of C12 seen through gm1, of which the extracted capacitors show 2.3 fF between the node 2 nets and the node 1 nets with the follower output bp counted, and 0.73 fF without it (the measure of sizing/coupling.py). Most of it lies inside the gm1 pair devices. A schematic run with C12 added on purpose lost 0.7 MHz a femtofarad at the top of the range. Node 2 also gains 19 fF of wiring, which costs about 5 % of f0.

Raising itune_high does not close the gap inside the supply row. f0 rises about as itune^0.42 between the two ends, so 8 MHz at the slow corner needs about 15 uA, and the fast corner would then draw about 425 uA. The fix belongs in gm1 (less Cgs between the node 2 and node 1 sides of the pairs, or a neutralising capacitance from an inverted copy of node 2) and is left to the sizing and phase work.

## Power-down

The powerdown bench holds en low from the start, sets both reference sources to zero, holds the iref and itune pins at vdd through their own 0 V sources, and averages the currents over the last 20 us of 200 us, after the floating nodes have charged through leakage. It prints the three currents and their sum.

| Current | Extracted, tt (nA) |
|---|---|
| into vdd | 0.0217 |
| into iref | 0.000116 |
| into itune | 0.000344 |
| sum, idd_off | 0.0222 |

The iref pin sees only the drain of its 2 um / 0.5 um switch, with gate and source at vss. A lone device of that size in the same deck conducts 0.000116 nA at vdd, equal to the pin current within 0.2 %, and tests/test_benches.py fails when the two differ by more than 25 % on the schematic. A device listing of an earlier schematic version put most of the vdd current in the PMOS pull-ups of pb, pt and the OTA mirror.

## Checks against a second calculation

| Figure | Second calculation | Result | Test |
|---|---|---|---|
| tune f0 at 12 uA, tt | sqrt(gm2 / (R1 C1 (C2' + gm2 tau))) / 2 pi = 9.09 MHz | 9.25 MHz on the schematic, 2 % | tests/test_benches.py, within 20 % |
| tune supply at 12 uA, tt | hand sum of the branches, 75.6 uA + 22 itune = 340 uA | 344 uA on the schematic, 1 % | tests/test_benches.py, within 10 % |
| powerdown iref leakage | off current of the lone switch | equal within 0.2 % | tests/test_benches.py, within 25 % |
