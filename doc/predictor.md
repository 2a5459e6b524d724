# Predictor

`python -m sizing predict` (sizing/predict.py) predicts the oscillation of any netlist that holds vdta_osc with the cell's ports. It measures the netlist at its own operating point in ngspice, builds the non-ideal characteristic equation (5) of the reference paper (section III) with a pole on each transconductor and the coupling C12, and solves it for the settled state. It reads nothing inside the subcircuit by name, so the schematic, the extracted netlist of a signoff run and the behavioural view in veriloga/ are treated alike.

    build/venv/bin/python -m sizing predict design/vdta_osc.spice --corner slow --temp 85 --itune 0.2u,1u,3u,12u

The corner's process, supply, resistor and capacitor sections come from signoff/vdta_osc.limits.toml, and `--temp` replaces its temperature. The behavioural view also needs its compiled model, `--osdi build/osdi/zc_vdta.osdi`. Every run uses the bench's 50 fF loads, iref from design/operating.sp and one ngspice thread, and writes its decks under `--folder` (build/predict by default).

## Output

One CSV row for each itune, with these columns:

| Column | Unit | Value |
|---|---|---|
| itune_ua | uA | itune |
| f0_mhz | MHz | f0 at the settled root |
| vo2_peak_v | V | Vo2 amplitude (peak) |
| gm1_r1_settled | | m gm1 R1' at the settled root |
| sigma_per_us | 1/us | growth rate of the dominant root at enable |
| damping | | -Re s / \|s\| of that root, negative while the oscillation grows |
| k | | w C1' R1' at f0 |
| c12_ff, r_vx_mohm, alpha1, beta1, tau1_ps, tau2_ps, gm1_us, gm2_us, r1_kohm, c1_pf, c2_ff | fF, MOhm, ..., pF, fF | parameters of the extended equation at f0 (tau1 is negative for a lead) |
| eq5_condition | 0 or 1 | the oscillation condition in the form of equation (5), at enable |
| phase_vo1_deg to phase_vo4_deg | deg | phase of each output against Vo1, in (-360, 0] |
| vo1_peak_mv, vo3_peak_mv, vo4_peak_mv | mV | amplitude (peak) of the other outputs |
| control_v | V | settled loop control vctl, nan for a cell without the loop |
| peak_v | V | detector level pk that the loop holds, nan without the loop |
| vo1_dc_v to vo4_dc_v | V | DC level of each output in oscillation: the loop's settled levels, or for a cell without the loop the operating point with Vo2 moved by the describing function's DC shift |

## Measurement at the ports

Each itune takes three ngspice runs. The first finds the operating point of the free cell. The other two hold the four outputs at those levels with voltage sources, so that the current each source drives in is the cell's response.

| Run | Copies of the cell | Gives |
|---|---|---|
| op | one, free | the DC levels of vo1 to vo4 |
| admittance | five, all outputs held; copy k drives node k with ac 1, copy 5 drives node 2 with node 2 held 0.6 V above its level | the 4 x 4 port admittance Y(f) from 1 kHz to 10 GHz, and Y12 with the gm1 pair steered off |
| characteristic | one, all outputs held | gm1's DC characteristic (the node 1 current against node 2's level, 10 mV steps over +-1.2 V) and gm2's (the node 2 current against node 1's level) |

Nodes 3 and 4 are folded into nodes 1 and 2 with their own admittances (a Schur complement of Y), which leaves the two-node matrix of the paper's analysis.

## The extended equation

With gm1 scaled by a factor m for its amplitude, the two nodes obey det Y(s) = 0 with

| Entry | Model |
|---|---|
| Y11 | 1/R1' + s (C1' + C12) - m alpha1 gm1 / (1 + s tau1) |
| Y12 | m alpha1 gm1 / (1 + s tau1) - s C12 |
| Y21 | -beta1 gm2 / (1 + s tau2) |
| Y22 | 1/R_vx + s C2' |

With m = 1 and tau1 = tau2 = C12 = 0 this is equation (5) divided by R1' R_vx. Multiplied by (1 + s tau1)(1 + s tau2) it is a polynomial of fourth order, whose roots numpy finds after the frequency has been scaled to order one.

gm1 and gm2 are the DC slopes of the two characteristics at the operating point. The other parameters are matched to the measured Y at one frequency, which makes the model exact there.

| Parameter | From |
|---|---|
| R1', C1' | Y11 + Y12, in which gm1 cancels |
| R_vx, C2' | Y22 |
| C12 | Y12 of the steered copy, less what is left of gm1's slope there; this is the part of node 2's current into node 1 that does not pass through the pair and does not scale with m |
| alpha1, tau1 | the rest of Y12: its magnitude over gm1, and its phase as a first-order pole |
| beta1, tau2 | -Y21, in the same way; a coupling from node 1 into node 2 stays in them, because gm2 is a hundred times larger |

Because the parameters move with frequency (the vcm1 follower and the fold show up below a few megahertz), they are taken again at each root's frequency until the frequency changes by less than 1e-7. The first cut's transconductors are not first-order: Y12's phase grows faster than linearly with frequency, so a pole fitted over a band missed the measured Y by 2 % and was dropped for the matched one. That fit, on the schematic at tt and 3 uA, was made with a scratch script that was not kept.

## Settled state and start-up

The settled state is where the dominant root (the upper-half-plane root of greatest real part) reaches the j-omega axis. The tool searches m from 0.001 to 50 for the first crossing, and the root's frequency there is f0. gm1_r1_settled is m gm1 R1'.

The amplitude comes from the describing function of gm1's characteristic F. For a node 2 amplitude A, node 2's DC level shifts by delta so that F(delta + A sin) has the operating point's mean (node 1's DC level is held by gm2's balance), and N(A) is the fundamental of that current over A. Vo2's peak is the smallest A at which N(A) falls to m gm1. Vo1, Vo3 and Vo4 follow from the model at the settled root, with nodes 3 and 4 from the measured Y and the copy's terms scaled by m.

The growth rate sigma and the damping are those of the dominant root at m = 1, the gm1 of enable. The settled state (m, A, f0) is kept together in one record (`Row`), which for a cell with the amplitude loop also holds the loop's state.

## Cells with an amplitude loop

A cell whose vdta_osc holds the net vctl has the amplitude loop, and predict then holds vctl with a source in every deck and finds the loop's settled state (doc/amplitude-loop.md, predictor). The amplitude is the one that the detector holds, taken from held copies with sines on node 2, and the control is where the describing-function gm1 at that amplitude equals m gm1. The detector is read again at each control of the secant, because the error amplifier's offset moves with its output level: its mirror sees the control as the drain voltage on one side and its own gate voltage on the other. Its gm1 sees node 2 through a divider of one third, so node 2 0.6 V off no longer steers the pair. The fifth copy of the admittance deck therefore holds the control at the other end of its range instead, and C12 is what is left of Y12 after the part that scales with gm1's DC slope between the two copies. A lead of gm1, which the compensated divider gives, is modelled as a zero, 1 - s tau1 with tau1 negative. Where the model's parameters change so fast with frequency that the root's frequency swaps between two values, the fixed point is bracketed and solved by bisection.

## Oscillation condition

`oscillation_condition` is the check in the form of equation (5): the loop grows when its s term is negative, that is when alpha1 gm1 R1' > 1 + C1' R1' / (C2' R_vx). With R_vx open this is gm1 R1' > 1. The CSV prints it at enable as eq5_condition. It is the paper's condition and ignores the delays, so it can disagree with the roots. At slow, 85 C and 3 or 12 uA it reads 0 for the extracted first cut, because R_vx of 8.0 and 2.6 MOhm asks for alpha1 gm1 R1' above about 1.9 and 3.8 against 1.6 at enable (the four-itune run of the run-time section below), yet the cell oscillates, since the loop delay lowers the gain it needs more than the node 2 loss raises it. tests/test_condition.py checks it at gm1 R1' of 1.01 and 0.99 with and without node 2 loss, and the fault flip_oscillation_condition of signoff/vdta_osc.toml plants tests/faults/flip_oscillation_condition.patch, which flips its sense, in a copy. With the patch six of those tests fail, and signoff's faults check reports the fault caught.

## Worked example: slow, 85 C, itune = 12 uA

At this point the extracted first cut reaches 7.22 MHz in the tune bench, against 8.98 MHz for the schematic, and f0_high is open. The figures below are from `build/venv/bin/python doc/predictor_example.py build/signoff/vdta_osc/spec/tune/slow/cells.spice`, run on the extracted netlist of a signoff run on commit 94fd9e9.

| | Schematic | Extracted |
|---|---|---|
| gm1, gm2 (uS) | 8.04, 738 | 8.04, 738 |
| R1' (kOhm), C1' (pF) | 199.6, 6.81 | 198.4, 6.88 |
| C2' (fF), R_vx (MOhm) | 194, 1.81 | 187, 2.62 |
| alpha1, tau1 (ps) | 1.021, 576 | 1.028, 1105 |
| beta1, tau2 (ps) | 0.986, 323 | 0.974, 493 |
| C12 (fF) | -0.31 | -1.70 |
| settled m, gm1 R1' | 0.71, 1.15 | 0.44, 0.70 |
| sigma at enable (1/us) | 0.79 | 2.51 |
| predicted f0 (MHz) | 9.04 | 7.12 |
| tune bench f0 (MHz) | 8.98 | 7.22 |
| predicted Vo2 (V) | 0.238 | 0.466 |

The extracted loop is the same at DC. What changes is the phase of the gm1 path at 7 MHz: tau1 doubles, and C12 turns further negative, so the pair's current into node 1 lags node 2 more. The loop then needs less gm1 (m falls from 0.71 to 0.44), and with k = w C1' R1' of 61 each picosecond of lag costs f0. Setting one parameter of the extracted model back to the schematic's, both taken at 7.12 MHz:

| Parameter set back | f0 (MHz) | m |
|---|---|---|
| none | 7.12 | 0.436 |
| tau1, 1105 to 533 ps | 8.56 | 0.629 |
| R_vx, 2.62 to 1.73 MOhm | 8.06 | 0.559 |
| tau2, 493 to 388 ps | 7.33 | 0.462 |
| C12, -1.70 to -0.52 fF | 6.46 | 0.359 |
| C1', C2', R1', alpha1, beta1 | 7.01 to 7.14 | 0.43 to 0.44 |

Taken alone, the lag that layout adds inside gm1 costs about 1.4 MHz, and the higher R_vx of the extracted node 2 about 0.9 MHz (node 2's loss leads the loop and offsets part of the delay). The two do not add, because each moves the gm1 at which the loop settles. This is the coupling into the pair's nets that tests/test_coupling.py measures (fa-ta 0.53 fF and bm-fa 0.20 fF, miss:c12_layout). Most of it lands on the pair's own nets, so it shows up as lag of the gm1 path (tau1) rather than as C12. The split between tau1 and C12 rests on the steered copy, whose pair sits at another bias, so the two rows are not independent.

## Accuracy

Against the extracted tune transients of a signoff run on commit 94fd9e9 (`signoff run signoff/vdta_osc.toml`, figures in each tune run's post.log), the larger error of the two tuning ends:

| Corner, temperature | f0 low (MHz), predicted / tune | f0 high | Vo2 low (V) | Vo2 high | f error | Vo2 error |
|---|---|---|---|---|---|---|
| tt, 0 C | 1.676 / 1.595 | 7.992 / 7.960 | 0.411 / 0.459 | 0.516 / 0.567 | 5.1 % | 10.6 % |
| tt, 27 C | 1.603 / 1.541 | 7.723 / 7.789 | 0.422 / 0.459 | 0.535 / 0.568 | 4.0 % | 8.1 % |
| tt, 85 C | 1.467 / 1.442 | 7.265 / 7.480 | 0.440 / 0.455 | 0.552 / 0.552 | 2.9 % | 3.4 % |
| slow, 0 C | 1.469 / 1.403 | 7.648 / 7.594 | 0.439 / 0.484 | 0.458 / 0.505 | 4.7 % | 9.2 % |
| slow, 27 C | 1.408 / 1.359 | 7.442 / 7.459 | 0.452 / 0.485 | 0.468 / 0.503 | 3.6 % | 6.8 % |
| slow, 85 C | 1.292 / 1.273 | 7.120 / 7.216 | 0.473 / 0.484 | 0.466 / 0.480 | 1.5 % | 2.9 % |
| fast, 0 C | 1.922 / 1.804 | 8.480 / 8.380 | 0.374 / 0.436 | 0.546 / 0.617 | 6.6 % | 14.4 % |
| fast, 27 C | 1.834 / 1.743 | 8.169 / 8.208 | 0.384 / 0.435 | 0.571 / 0.616 | 5.2 % | 11.7 % |
| fast, 85 C | 1.678 / 1.637 | 7.591 / 7.906 | 0.398 / 0.423 | 0.605 / 0.593 | 4.0 % | 5.8 % |

The clean-clone CI run on commit ef931e1 gave the same figures to the digits shown. f0 holds the 10 % of the project's tune_prediction row everywhere, with 3.4 points to spare at fast and 0 C. The Vo2 amplitude misses 10 % at fast (0 and 27 C) and at tt, 0 C.

Against the Verilog-A model (tests/test_predict_model.py, a symmetric tanh gm1 of 1.3 / R1 at itune = 3 uA), predict and an ngspice transient of the model agree on f0 within +1.4 % at tau2 = 0.2 ns and +2.7 % at 0.5 ns, on Vo2 within -2.8 % and -4.7 %, and on every output phase within 0.05 degrees. With the paper's negative copy, both put Vo4 at -92 degrees. Given tau1 = 0.3 ns, tau2 = 0.5 ns, C12 = 1 fF and R_vx = 5 MOhm, predict reads back 300.6 ps, 497.7 ps, 1.000 fF and 5.000 MOhm, and R1', C1', C2', gm1 and gm2 within 0.6 % (``test_parameters_read_back``). In tests/test_condition.py the roots give exactly gm1 R1 = 1 - k w tau for a pole on gm2, against the 1 / (1 + k w tau) of the design review's R9, which is 7.5 % higher at k w tau = 0.26.

## The amplitude of a limiting gm1

The describing function keeps the fundamental and takes gm1 as a static characteristic with the small-signal lag of the operating point. The first cut's pair breaks both assumptions. It limits hard between -2.29 and +0.99 uA about its operating point (tt, 27 C), because the fold's sink and load put the operating point 0.65 uA off the middle of the 3.29 uA swing, so its current is an asymmetric square wave with a second harmonic of about 60 % of the fundamental. And while the v- side carries the tail, the tail node follows node 2, and the current that charges it reaches node 1 through the fold. `doc/predictor_coupling.py` shows the second effect: at tt, itune = 0.2 uA and 1.654 MHz, Im Y12 / w is -0.05 fF at the operating point and -0.17 fF with the pair steered by +0.6 V, where the steered copy reads C12, but +22 to +28 fF from 0.25 V below the operating point down, so gm1 leads node 2 there.

A replay found the term. The settled node voltages of a schematic transient (tt, 0.2 uA) were driven onto a held copy, whose holders then drew under 1.3 nA at every harmonic, so the replayed state is the cell's own. Against that replay the model's gm2, node 2 admittance, DC shift and nodes 3 and 4 were within about 1 nA, and gm1's fundamental lagged by 0.33 degrees, 4.6 nA in quadrature. Because |V2 / V1| is about 16 at that point, 4.6 nA is 0.37 uS at node 1, 6.7 % of 1 / R1. In a harmonic balance each 0.1 degree of gm1 lead moved f0 by +1.2 % and the amplitude by -2.3 %.

| Model of gm1, schematic at tt | 0.2 uA: f0 (MHz), Vo2 (V) | 12 uA: f0, Vo2 |
|---|---|---|
| transient (tune bench) | 1.654, 0.388 | 9.252, 0.368 |
| describing function, as predict | 1.760, 0.336 | 9.489, 0.323 |
| harmonic balance, static characteristic, 5 harmonics | 1.565, 0.434 | |
| harmonic balance, i1(u) + C(u) du/dt, 3 harmonics | 1.686, 0.368 | 9.988, 0.290 |
| harmonic balance, i1(u) + C(u) du/dt, 5 harmonics | 1.670, 0.376 | 9.940, 0.294 |

With gm1 taken as its characteristic plus the measured C(u) times the slew of node 2, the low end comes within 1 % in f0 and 3 % in amplitude, but the top of the range moves away (8 % and 21 %), where the tail node's charging current at 9 MHz is a large part of the 3.29 uA tail and no longer follows a small-signal C(u). predict therefore keeps the first-harmonic describing function, whose two errors partly cancel on the first cut. Only the first two rows and `doc/predictor_coupling.py` can be repeated from this repository. The replay and the three harmonic-balance rows came from scratch scripts that were not kept, and predict relies on none of them.

The error belongs to a pair that switches its whole tail at f0 with its tail node following node 2. The candidate with a linear gm1 under an amplitude loop (doc/amplitude-loop.md) keeps the pair in its linear range, and its tail node should be kept from following node 2 as well. Until that candidate is the cell, the specification's tune_amplitude_prediction row misses at fast and at tt, 0 C, and signoff/pending lists it with its worst figure. The tune_prediction row for f0 holds.

## Run time

One predict at slow and 85 C over four itune values (0.2, 1, 3 and 12 uA) on the extracted netlist took 88 s on one thread of an otherwise idle machine, against 133 to 148 s for one extracted tune run (doc/budget.md), a ratio of about 0.6. The tune bench's post runs predict at its two ends, which added 42 s to each tune run.
