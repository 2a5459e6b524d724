Design review
=============

The first table holds the findings R1 to R22 of the design review of the architecture, each with its failing case, its severity, the fix and the test or run of this project that covers it. Where the fix is not built yet, the row names the part, not built yet, that will cover it.

A finding is high when a row of the specification or a check of our own passes or fails falsely, or when the block cannot work or cannot meet a row, medium when a figure is off or a margin is lost, and low when only cost or time is at stake.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With gm1 R1 just above 1 the oscillation grows by a few percent over the whole run, yet t90 against the run's own final amplitude passes and an FFT still finds a tone. A steady run started from .ic shows a sine that is really dying.
     - high
     - A bench takes its figures only when Vo2 is at least half the expected amplitude, drifts less than 2 % over the last ten cycles and has no flat tops, and prints nan otherwise. t90 is the last entry of the Vo2 envelope into the 10 % band, and the steady bench sets .ic on node 2 as well.
     - ``sizing/waveform.py`` applies the guard in the tune bench. Covered by ``tests/test_waveform.py`` on the waveforms of ``tests/cases/`` (a dying, a growing and a clipped oscillator, drifts of 1.9 %, 2.1 % and -2.1 %, amplitudes of 0.51 and 0.49 of the expected one, and garbled files) and by ``tests/test_tune_post.py::test_dead_end_gives_nan``. The steady bench sets .ic on node 2 (R10). The t90 rule comes with the start-up bench, not written yet (``vdta_osc:spec:startup`` in ``signoff/pending``).
   * - R2
     - With en low the iref source keeps pushing 1 uA into a pin whose switch is off, and the pin rises to 17.9 V. The power-down figure is then the bench's and not the block's.
     - high
     - The block opens iref and itune when en is low. The powerdown bench sets both sources to zero, holds both pins at vdd and prints the sum of the currents into vdd, iref and itune.
     - ``benches/powerdown.sp`` prints the three currents beside their sum, 0.0222 nA after extraction at tt (``doc/tuning.md``, power-down). The iref current equals the off current of its switch drawn alone in the same deck, and ``tests/test_benches.py::test_powerdown_against_switch_off_current`` fails when the two differ by more than 25 %.
   * - R3
     - Two runs of one trnoise deck give different node voltages even with a seed set, while trrandom with a fixed seed repeats. A start-up seeded by noise alone moves t90 by about 10 %, which fails the start-up prediction row on a bad draw.
     - high
     - The tool sizes the trnoise current from .noise and checks it against .noise on a static case. The start-up bench in sign-off injects the same density as seeded trrandom, and a study deck runs the trnoise form ten times and must show a t90 spread under 1 %.
     - Not built yet. The noise source at node 1 and the start-up bench that injects it will cover it, neither written yet (``sizing:noise_source`` and ``vdta_osc:spec:startup`` in ``signoff/pending``).
   * - R4
     - k = w C1 R1 follows R1 C1, and at the fast corner rhigh is 0.80 and cmim 0.90 of typical, so k = 30 falls to 21.5. The k term alone is then 2.66 of the specification's 3 degrees, and the node 3 pole adds to it on the Vo4 to Vo1 step.
     - high
     - R1 is drawn in rppd (+-10 %), k is sized at the fast corner with the node 3 term included, and the phase budget is split term by term.
     - ``doc/first-cut.md``, k at each corner and phase budget. The rppd R1 gives k = 22.6 at the fast corner, and the worst step is 3.9 degrees from 90 in the hand calculation before mismatch, so the row is not met yet. Covered by ``tests/test_firstcut.py::test_k_follows_r1_c1_spread``, ``test_k_meets_phase_floor_at_fast_corner`` and ``test_k_phase_term_just_past_three_degrees``. The steady bench is built. On the first cut it prints nan, because there is no loop state to start from. On the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``) the schematic's worst step at fast is 1.59 degrees from 90 (1.54 predicted), and after extraction a transient at tt and 3.17 uA (3.35 MHz) gave 3.4 degrees, so the row stays listed.
   * - R5
     - The Hdl21 venv fails to install and the emitter quietly writes the plain deck. CI stays green and the Hdl21 path is not run again.
     - high
     - Without Hdl21 the emitter stops with an error unless ``--plain`` is given, and ``.ci/run`` fails when the venv does not import. A test checks that both forms hold the same devices, sizes and nets.
     - Not built yet. The Hdl21 emitter, not written yet, will cover it (``sizing:hdl21`` in ``signoff/pending``). The first cut's netlist is hand-written and has no emitter.
   * - R6
     - With R1 to R3 returned to vss the signal nodes sit at 0 V, where the gm1 input pair, the cascoded outputs and the gm2 input cannot be biased at 2.97 V.
     - high
     - R1, R2, R3 and the gm2 reference return to a buffered mid-supply reference that powers down with en. C1 and C2 go to vss.
     - ``doc/first-cut.md``, operating point and headroom. R1, R2 and R3 return to the buffered nets vcm1, vcm2 and vcm3, and the op bench (``benches/op.sp``) prints each node and saturation margin that sets headroom at the three corners. The gm2 pair and the x+ load are the tightest, with about 0.1 V each at the slow corner.
   * - R7
     - The start-up bench trims itune until f0 is 4 MHz, and the prediction row then compares 4 MHz with the specified 4 MHz, which cannot fail.
     - high
     - The tool writes its f0 and start-up predictions per corner as a table over itune. The benches start from the tool's itune for 4 MHz with at most one correction probe, and the error is taken at the itune actually used. A test shifts the table by 20 % and the f0_prediction row must fail.
     - Partly built. ``python -m sizing predict`` writes f0, the Vo2 amplitude and the growth rate as a table over itune at each corner (``doc/predictor.md``), and the tune bench compares it with the extracted transient at the two itune values it actually ran, in the project's row tune_prediction (worst 6.6 % at fast, 0 C, in every signoff run). The comparison at the trimmed itune and the test with a table shifted by 20 % come with the start-up bench, not written yet (``vdta_osc:spec:f0_prediction`` in ``signoff/pending``).
   * - R8
     - The node 3 pole limits R2 to about 14 kOhm, so Vo4 is only about Vo2 / 60. With k near 42 the slow corner needs gm2 of 1.4 to 1.65 mS at 8 MHz, about 110 uA in each input device, against the specification's 400 uA.
     - high
     - The sizing file lists each branch current, the excess gain, k and the four output amplitudes at each corner, and C2 is kept as small as its parasitics allow. The hand calculation shows the current at 8 MHz at the slow corner.
     - ``doc/first-cut.md``, supply current and output amplitudes. k is 28 at tt, where Vo1 to Vo4 peak at 12.6, 353, 10.7 and 24.2 mV. The hand calculation gives 296 uA at 8 MHz at the slow corner, and the op bench reads 344 to 361 uA at the top of the itune range. The tune bench measures the supply with the pin currents at both ends of the range, 353.7 uA worst after extraction (``doc/tuning.md``). Covered by ``tests/test_firstcut.py::test_supply_hand_sum`` and ``tests/test_benches.py::test_tune_against_hand_calculation``. The sizing file comes with the sizer, not written yet (``sizing:sizer`` in ``signoff/pending``).
   * - R9
     - A delay tau in gm1 or gm2 settles the loop at gm1 R1 = 1 / (1 + k w tau) and puts a ceiling on f0 that no gm2 can pass. A mirror lag of 1.4 ns caps f0 at 3.2 MHz, and a predictor that takes gm1 = 1 / R1 misses f0 by 12 % at 0.2 ns.
     - high
     - z and x+ come straight from the input-pair drains through cascodes, with no mirror in the loop. The sizer keeps k w tau near 0.2 at 8 MHz at the slow corner (tau about 50 ps), and the predictor gives alpha1 and beta1 a first-order pole fitted from the AC response. The first cut has no mirror in the loop, but its delays are 0.4 to 0.9 ns.
     - ``doc/first-cut.md``, loop delays. The delay bench measures tau1 and tau2 on the schematic and the extracted netlist, and ``sizing/firstcut.py`` gives the delay-limited f0, covered by ``tests/test_firstcut.py::test_delay_limited_f0_matches_design_review`` (the review's ideal runs) and ``test_delay_ceiling_never_exceeded``. The tune bench at the slow corner reaches 7.22 MHz after extraction, and ``doc/tuning.md`` traces the shortfall to the coupling that extraction adds to gm1. The predictor gives alpha1 and beta1 a first-order pole matched to the measured port admittance at the root's frequency (``doc/predictor.md``). ``tests/test_predict_model.py::test_f0_with_loop_delay`` holds it against ngspice transients of the Verilog-A model at tau2 = 0.2 and 0.5 ns (+1.4 and +2.7 %), and ``tests/test_condition.py::test_delay_lowers_the_settled_gain`` against the exact 1 - k w tau and the review's formulas. The worked example of ``doc/predictor.md`` traces 1.4 MHz of the extracted shortfall at slow and 85 C to tau1 (1.1 ns extracted against 0.53 ns in the schematic).
   * - R10
     - With .ic on the AGC node at its settled value, gm1 R1' is 1 and the growth rate is zero. Each of the 30 samples and 3 corners of the steady bench either does not oscillate or grows from numerical residue.
     - high
     - The steady bench sets .ic on the whole predicted state without uic (the AGC node, node 2 at its DC level plus the predicted amplitude, nodes 1, 3 and 4 at their DC levels). It prints the amplitude drift, and a run that has not settled prints nan.
     - ``benches/steady.py`` starts from the state that predict gives (control, integrator node, detector, node 2 at its DC level plus the amplitude, nodes 1, 3 and 4 at their DC levels) with .ic and without uic, and prints the drift. Covered by ``tests/test_bench.py::test_initial_conditions_hold_every_node_without_uic``, ``tests/test_steady.py::test_unsettled_run_prints_nan_for_every_figure`` and ``tests/test_waveform.py::test_dead_line``. From enable with every node at rest the candidate's loop takes 64.0, 89.8 and 62.7 us at tt, slow and fast to settle within 2 % (``doc/loop_enable.py``), which is why the bench starts from the predicted state.
   * - R11
     - About 100 extracted devices at 1 ns steps cost about 1.8 s per simulated microsecond. With an itune search of 4 to 8 probes, the 33 steady runs alone take 38 to 65 minutes of ngspice, against 60 minutes for the whole CI run.
     - low
     - predict writes itune for 4 MHz at each corner, the decks make at most one correction probe, and the mismatch samples reuse the typical value.
     - ``doc/budget.md`` gives the measured time of each bench run and of the whole CI run on a clean clone (659 s on 8 cores and 1303 s on 2 cores with the gm/ID tables), and ``.ci/run`` prints its wall time and the number of cores. The steady bench starts from predict's itune for 4 MHz with at most one probe, and its samples reuse the typical prediction (``tests/test_steady.py::test_never_a_second_probe`` and ``test_sample_never_probes``). The start-up bench, not written yet, is to do the same.
   * - R12
     - At enable the nodes leave the rails by 0.3 to 1 V, about ten thousand times the noise, so a noise-based formula does not describe start-up. Growth from 70 uV of noise already takes 3.5 to 4.6 us at the slow corner, and the spread of the noise moves it by about 13 %.
     - high
     - Nodes 1 to 4 are held while vcm and the biases settle and are then released from a defined state. A kick of about 10 % of the AGC target on node 2 was the first answer, and a release from a point of the settled oscillation replaced it (R18 to R22). The trnoise source stays at node 1.
     - Not built yet. The release at enable, the noise source and the start-up bench at each corner will cover it, with the trnoise study of R3 (``vdta_osc:spec:startup`` and ``sizing:noise_source`` in ``signoff/pending``). The first cut fails the row at every corner (``doc/first-cut.md``, open in this cut).
   * - R13
     - v- swings the whole Vo2 while v+ hardly moves, so the pair's sources carry Vo2 / 2 and the VGS of a triode degeneration between them moves at f0. This gives 5 to 23 % of second harmonic at Vo1 for Vo2 = 0.2 V and 8.5 to 26 % at 0.35 V.
     - high
     - A triode degeneration takes its gate from the sources' common mode through a level shift, so that the loop sets its overdrive and the signal does not.
     - Built in the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``), not signed off yet. It uses no triode degeneration: the pair sees a third of each input through resistive dividers and the loop sets its tail, so no gate sees the sources' common mode. THD at Vo1 is 1.35 % at tt and 3.13 % at fast on the schematic at 4 MHz in the steady bench, and nan at slow, where the run still drifted (``doc/amplitude-loop.md``, settled state). The steady bench's thd row stays listed until the candidate is the cell.
   * - R14
     - gm1 R1 = 5 at enable at the slow corner needs 42 uA on the z side, against the first cut's fixed 6 uA fold sink and 4.5 uA load. Node 1 goes to its limit, node 2 would sit about 1.6 V off against a 0.42 V window, and nothing oscillates.
     - high
     - The fold sink and load are fixed ratios of the loop-controlled current, so that only mismatch is left at z.
     - Built in the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``). Fold sinks and loads are copies of the diodes that carry the control current, plus a fixed 6 uA sunk through a replica of its load. With nodes 1 and 2 held at vcm1, the schematic at tt and itune 0.94 uA drives -26 nA into node 1 at the floor, +54 nA at a control of 1 V and +378 nA at 2 V (``doc/loop_balance.py``). Under mismatch the steady bench's samples did not settle in 23 of 30 (``vdta_osc:spec:phase`` in ``signoff/pending``). The start from enable is left to the start-up bench, not written yet (``vdta_osc:spec:startup``).
   * - R15
     - A 5 / 2 um pair with a start-up gain of 5, held by the loop at Vo2 = 0.35 V, gives 3.2, 4.3 and 4.8 % of third harmonic at Vo1 at slow, typical and fast, against the specification's 3 %.
     - high
     - The start-up gain comes from a boost that the loop removes, so that the steady pair keeps its overdrive, or the sizer caps Vo2 where the steady pair stays linear.
     - Built in the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``). The loop raises the tail up to gm1 R1 of 0.95 to 1.22 at 1.5 V of control, and 1.2 to 1.8 at 2.4 V (the sizer's ceiling and reach), while the pair sees only a third of Vo2. THD at Vo1 is 1.35 % at tt and 3.13 % at fast in the steady bench (``doc/amplitude-loop.md``, settled state). The thd row stays listed until the candidate is the cell (``vdta_osc:spec:thd``). The sizer does not estimate THD yet (``sizing:sizer``).
   * - R16
     - At a start-up gain of 5 each start-up clips node 2, and the loop must cut gm1 by about 25. In an envelope model the loop settles in 3.9 to 36 us depending on its form, plus about 1.5 us of bias wake-up, while ln 9 / sigma gives 1.5 us, 4 to 20 times short.
     - high
     - A proportional and integral loop with a ripple filter of at least second order and a short bias wake-up. The predictor models the loop as a state and takes t90 as wake-up plus growth plus loop settling.
     - Built in the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``): a proportional and integral loop (1.2 MOhm, 8.3 pF) behind a three-pole ripple filter. predict gives its settled control and amplitude (``tests/test_loop.py``) but not t90. From a control 5 % off it settled in about 8 us in a run whose deck was not kept. From enable with every node at rest it takes 97 to 193 us to settle within 2 % at both ends of the range at every corner at 0 and 85 C (``doc/loop_enable.py``, with ``tests/test_loop_enable.py``). The 5 us row therefore needs the release from a preset, which comes with the start-up bench, not written yet (``vdta_osc:spec:startup`` and ``vdta_osc:spec:startup_prediction``).
   * - R17
     - The steady bench needs the settled AGC node and Vo2 amplitude, which only a describing-function gm1 gives, and that model had been left to the sizer. Started from a guess, each of the 30 samples needs 10 to 36 us of loop settling against about 10 us simulated, and prints nan.
     - high
     - The predictor carries the describing-function gm1 and is held against the tune bench's f0 and Vo2 amplitude. With the amplitude loop it adds the loop's settled state, and a tune prediction row of the project checks the predictor on the new gm1 in each CI run.
     - Partly built. The predictor carries the describing-function gm1 and is held against the extracted tune bench at every corner and at 0, 27 and 85 C in each signoff run. The f0 row tune_prediction is met (worst 6.6 %). The amplitude row tune_amplitude_prediction misses at fast and at tt, 0 C (worst 14.4 %, case P4) and is listed in ``signoff/pending`` (``vdta_osc:spec:tune_amplitude_prediction``). predict now gives the loop's settled state for a cell that has one (control, detector level, DC levels, the amplitude that the detector holds), and the steady bench starts from it.
   * - R18
     - The settled gm1 R1 spreads from 0.76 at slow to 1.29 at fast at 4 MHz, so a replica preset of 1.00 leaves envelope errors of up to 19 % and t90 of 5.1 to 8.3 us. The R1-fault copy oscillates once gm1 reaches 4.77 / R1 at slow, so a start-up gain of 5 on that preset lets the fault pass.
     - high
     - The loop's range covers the spread over corners and itune, and t90 is budgeted as wake-up plus recovery from the worst preset error. The gm1 ceiling stays below the value at which the fault copy oscillates.
     - In the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``) the loop's range runs from a floor of 0.16 to 0.22 / R1 to a ceiling of 1.87 to 2.80 / R1, against a settled gm1 R1 of 0.31 to 0.49 at 4 MHz and 0.14 to 0.77 over the itune range. The ceiling stays 2.6 times below the 4.8 / R1 at which the R1-fault copy oscillates at slow. The start-up bench with the R1 fault, neither built yet, will cover the fault (``vdta_osc:spec:startup`` and ``fault:short_r1``).
   * - R19
     - An error at node 1 returns at node 2 multiplied by the ratio of the Vo2 to the Vo1 amplitude. At slow a 2 kOhm follower and a 1 kOhm switch put node 1 4 mV off, +12 % of the release amplitude and +30 % with a 2 % ratio error in gm2's loads, which costs 0.6 to 1.2 us.
     - medium
     - Node 1 is sensed on its own side of the hold switch, or gm1's output is steered to a dummy during the hold. The gm2 offset is budgeted to about 0.3 A / k.
     - Not built yet. The start-up bench, not written yet, is to check the release amplitude against the target (``vdta_osc:spec:startup``).
   * - R20
     - The true DC level of node 2 carries the z imbalance over gm1, and 0.13 uA fills the 35 mV band at slow. The first cut's z mirrors give a sigma of 0.17 uA, and switch injection adds 5 to 10 mV.
     - medium
     - A two-phase hold first servoes node 2 until node 1's hold current is zero and then adds the amplitude as a charge step from a capacitor ratio.
     - Not built yet. The start-up bench, not written yet, run under mismatch samples (``vdta_osc:spec:startup``).
   * - R21
     - Vo2 is static during the hold, so a mean rectifier reads pi / 2 of its settled value and drives the fast corner to -12.9 % after an exact preset. An AC-coupled rectifier reads zero and drives +20 to +27 %.
     - medium
     - A DC-coupled peak detector, or rectifier and filter states held at the target reading with the proportional path off until one cycle after release.
     - The candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``) senses the peak with a DC-coupled follower on 2 pF, whose level predict gives and the steady bench presets. A peak-to-valley form was tried and taken out (``doc/amplitude-loop.md``, mismatch). The release from a held state comes with the start-up bench, not written yet (``vdta_osc:spec:startup``).
   * - R22
     - At fast with a 200 kHz loop, a gm1 preset of 1.000 gives -10.17 % and t90 = 3.06 us, and 1.008 gives -9.90 % and 1.50 us. A 0.3 % change of amplitude halves t90, so no prediction holds it within 10 % near the band's edge.
     - high
     - The predicted worst excursion stays within 5 % at each corner, or the release sits well below the band (about 0.6 A) with a damped approach from one side.
     - Not built yet. The start-up bench and the start-up prediction, neither written yet, with a test of the predictor's excursion at each corner against the bench (``vdta_osc:spec:startup_prediction``).

Second review
-------------

A second review read how the design was to meet each row of the specification, with its benches and the way each figure is taken, and found four more cases. Each held for that approach as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A slow amplitude loop passes every row, because no bench looks at the output between enable and the steady state.
     - high
     - The start-up bench takes THD and adjacent phase from 5 us after a real enable and prints nan when either misses its limit. The pending entry of the startup row carries this rule.
     - The loop of the candidate ``design/vdta_osc_loop.spice`` (``doc/amplitude-loop.md``) settled in about 8 us from a control 5 % off (a run not kept) and settles in 62.7 to 89.8 us from enable (``doc/loop_enable.py``), so the rule stays in the pending entry of the startup row until the start-up bench is written (``vdta_osc:spec:startup`` in ``signoff/pending``).
   * - 2
     - Signal current in a shared vcm turns the phase of Vo4 and feeds back into gm2. With R2 and R3 on vcm1, the delay bench on the schematic at tt gave 420,000 ppm of vcm1 per volt at node 4, and a transient at 5.1 MHz put two adjacent steps at 51 and 130 degrees.
     - high
     - Fixed in the first cut. Separate followers with filtered gates give 2,400 ppm, and 2,200 to 3,600 ppm after extraction.
     - The delay bench, with the rows ``vcm1_isolation`` and ``vcm2_isolation`` in ``signoff/vdta_osc.toml``. They hold both figures at 5,000 ppm, which keeps each phase term under 0.25 degrees at 4 MHz.
   * - 3
     - A femtofarad of coupling from node 2 into node 1 caps f0. At the slow corner 0.36 fF alone brings the ceiling down to 8 MHz.
     - high
     - Still open and listed. The first cut buffers the gm1 inputs and raises C1 to 6 pF, and the layout keeps the node 2 nets away from the node 1 nets. After extraction 0.73 fF remains, against 0.36 fF at the slow corner, and f0_high misses at 7.22 MHz.
     - ``sizing/coupling.py`` measures the extracted coupling. Covered by ``tests/test_firstcut.py::test_c12_ceiling_matches_second_review``, ``tests/test_coupling.py::test_budget_edges`` and ``test_layout_within_c12_budget``, which holds it to the budget as the listed miss ``miss:c12_layout``. ``doc/tuning.md`` traces the shortfall, and the sizer with the lead, not written yet, is to close f0_high with the coupling and delay terms together (R29, ``sizing:sizer``).
   * - 4
     - The active supply figure may leave out the current through iref and itune.
     - high
     - Fixed with the tune bench, whose supply figure is the sum of the currents into vdd, iref and itune at each end of the range.
     - ``benches/tune_post.py``, covered by ``tests/test_tune_post.py::test_idd_max_takes_the_larger_end`` and ``tests/test_benches.py::test_tune_against_hand_calculation``.

gm/ID tables
------------

These cases were found while the gm/ID tables were built and checked, by the interpolation study doc/gmid_accuracy.py and by reading the tests.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - A few pmos gm entries near VGS = 0 are negative from leakage, and the look-up then interpolated the whole VGS column linearly. Between two VSB points the pmos gm read up to 261 % high while ID was right, in the run of ``doc/gmid_accuracy.py`` before the fix.
     - high
     - Fixed. The log scale is chosen for each VGS entry, and only the negative entries are taken linearly.
     - ``tests/test_gmid.py::test_leakage_entries_leave_the_log_scale_elsewhere`` and the VSB rows of ``doc/gmid_accuracy.py`` (``doc/gmid.md``, checks against a second simulation).
   * - T2
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless told otherwise, so a comparison of capacitances per um (1e-15), noise densities (1e-25) or small conductances passed whatever the values were. Two asserts of ``tests/test_coupling.py`` on femtofarad sums had the same fault.
     - high
     - Fixed. Every comparison of the table tests and of ``tests/test_coupling.py`` gives ``abs=0`` with its relative tolerance. With that, the thermal noise check needed its tolerance set from the measured difference, and one point showed the junction case T4.
     - ``tests/test_tables_direct.py``, ``tests/test_coupling.py::test_pairs_in_both_orders_add_up``.
   * - T3
     - Between the coarser grid points the look-up misses 1 %: the pmos between VSB = 1.0 and 1.4 V near threshold (15 % in ID), the nmos between the same VSB points in moderate inversion (4 %), and the nmos between L = 0.5 and 0.6 um in weak inversion (7 %).
     - medium
     - Not fixed. A finer VSB or L grid costs build time and disk in proportion, and the 2-core build is already at 253 s of the 5 minutes allowed. Devices are drawn at grid lengths, and ``doc/gmid.md`` says where the look-up is exact.
     - ``tests/test_tables_direct.py::test_interpolation_between_coarse_grid_points``, listed as ``miss:gmid_pmos_vsb``, ``miss:gmid_nmos_vsb`` and ``miss:gmid_nmos_short_l``.
   * - T4
     - The table's GDS is the channel's gds. At 0.23 nA/um and 85 C (pmos, ss, L 3 um) the drain junction adds 3.5 % in an AC run (printed by ``python -m tests.test_tables_direct``).
     - low
     - Not fixed. At the nine other points of the direct check the difference is under 0.5 % (``doc/gmid.md``, checks against a second simulation).
     - ``tests/test_tables_direct.py::test_drain_conductance_at_nanoamps``, listed as ``miss:gmid_junction_gds``.


Predictor
---------

These cases were found while the equation (5) predictor was built and held against the tune bench, the Verilog-A model and the formulas.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A numpy float minus a ``poly1d`` subtracts from each coefficient, so the characteristic polynomial built with a scaled gm1 was wrong and every root came out at -0.5 +- 0.87j of the scaled frequency. No gm1 crossed the j-omega axis.
     - high
     - Fixed. The polynomial is built with ``np.polymul`` and ``np.polysub`` on plain floats.
     - ``tests/test_condition.py::test_growth_rate_of_equation_6`` and ``test_settled_scale_without_delay`` against equation (6) in closed form.
   * - P2
     - ngspice prints "Warning: singular matrix" before gmin stepping clears the operating point of the first cut, and the tool's log check took it for an error, so predict stopped on the schematic.
     - medium
     - Fixed. A singular-matrix line that ngspice marks as a warning is not an error; a failed gmin or source stepping still is.
     - ``tests/test_tables.py::test_singular_matrix_warning_that_gmin_stepping_clears``.
   * - P3
     - C12 read from Y12 at 10 GHz, where gm1 has rolled off, misses the coupling that reaches node 1 through the fold, and the model then scales that coupling with gm1. At the top of the range the extracted f0 came out 10 to 16 % low.
     - high
     - Fixed. A fifth copy holds node 2 0.6 V off its level, which steers the pair off, and its Y12 gives the coupling that does not scale with gm1.
     - The project's row tune_prediction in every signoff run (worst 6.6 %), and ``tests/test_predict_model.py``.
   * - P4
     - The first-harmonic describing function of a hard-limiting, asymmetric gm1 misses the settled Vo2 amplitude by up to 14.4 % (fast, 0 C). A copy with a symmetric characteristic is missed by 13 % the other way. A replay of the settled transient traced it to gm1's phase: while the v- side carries the tail, the tail node follows node 2 and its charging current reaches node 1 (Im Y12 / w of +22 to +28 fF there, against -0.17 fF where the steered copy reads C12), together with the harmonics of the asymmetric square wave.
     - medium
     - Not fixed. A harmonic balance with gm1 as its characteristic plus the measured C(u) met the low end within 3 % but missed the top of the range by 21 %, where the tail node slews, so it was not adopted. The candidate ``design/vdta_osc_loop.spice`` replaces the limiting pair by a linear gm1 under an amplitude loop. The row tune_amplitude_prediction binds at the specification's 10 % and is listed in ``signoff/pending`` with its worst figure and this cause.
     - The row tune_amplitude_prediction in every signoff run, ``doc/predictor_coupling.py``, and ``doc/predictor.md``, the amplitude of a limiting gm1.
   * - P5
     - A netlist whose nodes sit near a rail gives a one-sided DC sweep, and the slope at the operating point was then read from the end of the sweep. The first behavioural view, with every node at 0 V, read gm1 5 % low with no error.
     - high
     - Fixed. A sweep must reach 0.1 V either side of the operating level, or predict stops with an error. The behavioural view returns its passives to a mid-supply node, as the cell does.
     - ``tests/test_condition.py::test_sweep_off_centre_fails``.
   * - P6
     - Equation (5)'s condition reads 0 for the extracted first cut at 3 and 12 uA, where the cell oscillates, because it counts the node 2 loss and not the loop delay.
     - low
     - No fix needed. The CSV prints it as eq5_condition beside the growth rate of the extended equation, and ``doc/predictor.md`` explains the difference.
     - ``tests/test_condition.py::test_condition_agrees_with_the_roots`` where both apply.
   * - P7
     - The tune post took the larger of the two ends' errors with ``max()``, which keeps a nan only when it comes first. A prediction with no amplitude at the high end then printed the low end's error and could pass.
     - high
     - Fixed. Any error that is not finite makes the figure nan.
     - ``tests/test_tune_post.py::test_no_amplitude_at_either_end_gives_nan`` and ``test_unmeasured_end_gives_nan``, each with the nan at either end.

Amplitude loop
--------------

These cases were found while the candidate with the linear gm1 and the amplitude loop (``design/vdta_osc_loop.spice``) was built and run on its schematic and its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - A long pair in strong inversion (2 x 1 um / 5 um) couples node 2 into z through its gate charge whatever its current, 3.7 to 5.9 fF of equivalent C12. With gm1 at its floor, C12 gm2 / C2 alone exceeded 1 / R1 and the block oscillated at about 2 MHz, with the loop unable to cut it.
     - high
     - Fixed in the candidate. The pair runs in moderate inversion at 4 um / 0.5 um and sees a third of each input through dividers.
     - ``doc/amplitude-loop.md``, gm1. The equivalent C12 of the candidate is 0.45 to 0.66 fF in predict on the schematic.
   * - L2
     - A fold whose sink and load are drawn from nb and pb separately is 0.4 uA out of balance at z, which moves node 2 by about 80 mV at the settled gm1. A fold that carries only ratios of the control is slow at the floor and adds 0.7 fF of equivalent C12.
     - medium
     - Fixed in the candidate: ratios of the control plus a fixed 2 uA sunk through a replica of the load.
     - ``doc/amplitude-loop.md``, gm1, with the DC runs of the current into node 1.
   * - L3
     - Bias nets shared with stages that see node 2 (pb through the error amplifier's tail, vbn and vbp through the x+ cascodes) carry node 2 into node 1 through the loads on them, 0.4 fF through the gm2 gates alone.
     - medium
     - Fixed in the candidate with 1 pF on pc, nc and pb and 4 pF on vbn and vbp.
     - ``doc/amplitude-loop.md``, gm1.
   * - L4
     - Under mismatch the z imbalance moves node 2's DC level by up to 150 mV, which a detector referred to vcm1 reads as amplitude. 20 of 30 samples at tt did not settle from the typical state.
     - high
     - Not fixed. A peak-to-valley detector removed the DC level but doubled the loop's gain, and with the gain halved the samples still did not settle and reached 4.5 degrees. A detector against node 2's own mean (R26, R31), a servo of node 2's DC level in the hold (R20) and larger fold mirrors are to close it, none built yet.
     - ``vdta_osc:spec:phase`` in ``signoff/pending``, with the steady bench's samples.
   * - L5
     - From enable with every node at rest the loop needs 62.7 to 89.8 us to settle within 2 % at 4 MHz and 119.6 us at slow and 0.2 uA (``doc/loop_enable.py``), so a tune bench that starts from enable prints nan and fails rows that the first cut meets.
     - high
     - The steady bench starts from the predicted state, and the tune bench has to as well once the candidate is the cell. The start-up from a preset comes with the start-up bench, not written yet (``vdta_osc:spec:startup``).
     - ``doc/loop_enable.py`` with ``tests/test_loop_enable.py``, and ``doc/amplitude-loop.md``, settling and the start-up budget.
   * - L6
     - predict on the extracted candidate takes 7 min 55 s per itune and was 9 % low in f0 at tt and 3.17 uA, with the control 0.3 V low. At 12 uA its model oscillates for any gm1, because the extracted coupling supplies the loss.
     - high
     - Not fixed. The candidate stays off the signoff run until predict's loop state is several times cheaper and holds the tune prediction row after extraction. Where the model oscillates for any gm1, predict now takes f0 from the root at the floor and the detector's target as the amplitude.
     - ``doc/amplitude-loop.md``, status, and ``doc/budget.md``, steady bench.

Review of the loop candidate
----------------------------

A review ran the candidate ``design/vdta_osc_loop.spice`` again with its own decks and post-processing, and solved a linear model of the loop with its poles and C12, which an ngspice run of the same model checked (Design review of the architecture, measurements at the review of the loop candidate). R28 to R32 come from a reading of the revised approach to excess phase, the detector's reference and the budgets, with short calculations on the linear loop model, the gm/ID tables and the kit's resistor and capacitor models (same document, review of the excess-phase revision). The candidate now has a passive lead, the delays cut at their sources and a sizer that checks the residual and C12 together, and on its schematic the tune bench finds the range held at every corner at 0, 27 and 85 C. Its lead does not track the delays and its detector is still referred to vcm1, so several rows stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R23
     - Without a lead, the delays of gm1 and gm2 hold f0 below 1 / (2 pi sqrt(R1 C1 (tau1 + tau2))) whatever gm2 is, 4.15 MHz at the slow corner with tau1 = 0.5 ns and tau2 = 0.6 ns. The candidate's transients at itune = 12 uA gave 4.62 MHz at tt, 4.59 MHz at slow and 85 C and 5.34 MHz at fast, against the specification's 8 MHz.
     - high
     - Fixed on the schematic. Most of gm2's delay came from node 4 reaching vcm1 and from the tail moving nt (D2, D3), and most of gm1's from the fold node, so these were cut at their sources. The lead capacitors in gm1's input path cancel most of the rest, and node 2's loss adds a lead of its own (D7). On the schematic the tune bench gives 8.21 to 9.78 MHz at 12 uA at every corner at 0, 27 and 85 C, the least at slow and 0 C, 3.7 % above the limit.
     - The tune bench on the candidate's schematic, ``signoff sim signoff/vdta_osc.toml tune --schematic -D variant=_loop`` (D1), and ``doc/loop_enable.py`` at the same points. After extraction, not run yet (``vdta_osc:spec:f0_high``).
   * - R24
     - tau2 falls as the gm2 bias rises. With tau2 proportional to 1 / sqrt(gm2 bias) and a lead fixed at its 4 MHz value of 1.1 ns, the settled gm1 R1 is 0.90, 1.00, 1.27 and 1.70 at 2, 4, 6 and 8 MHz, and near 420 uS of gm2 the loop has no solution. Sized for tau1 + tau2 at 8 MHz at slow (0.77 ns), the lead keeps it within 0.76 to 0.83.
     - high
     - Fixed as the row asks. The sizer takes the lead at the top of the range at slow and 85 C and checks the settled gm1 R1 at both ends of the range at every corner at 0 and 85 C against the loop's floor and its ceiling at 1.5 V of control. The settled gm1 R1 stays within 0.4 to 0.9 at the top and near 0.75 at the bottom.
     - ``python -m sizing size`` (``design/vdta_osc.sizes.toml``) and ``tests/test_size.py::test_settled_gain_against_the_ceiling``, ``test_settled_gain_against_the_floor``.
   * - R25
     - With the delays cancelled, 8 MHz at slow allows a net C12 of at most 0.33 fF. The candidate's extraction put 2.80 fF between node 2 and node 1 nets, and the first cut's 0.73 fF, so neither reaches the top of the range with any lead.
     - high
     - Not fixed. On the schematic predict reads -0.25 to 0.32 fF at the top of the range, inside the joint budget with the residual. It is 0.08 fF at slow and 0 C, the tightest point, but its magnitude is above the 0.1 fF that would leave the layout room at the other five. Node 2 nets are to be kept from node 1 nets in the layout.
     - ``tests/test_coupling.py::test_layout_within_c12_budget`` holds the extracted first cut to 0.36 fF and fails as the listed miss ``miss:c12_layout``. The sizer checks C12 with the residual at every top end (R29).
   * - R26
     - In the 30 mismatch samples at tt the z imbalance moved node 2 by up to 150 mV at the settled gm1 of about 2 uS. The detector, referred to vcm1, took the shift for amplitude, and 20 samples did not settle within the run (case L4).
     - high
     - Not fixed yet. The peak is to be taken against node 2's own mean, held as R31 describes, when the candidate becomes the cell that signoff judges. The lead has raised the settled gm1 R1 at 4 MHz to about 0.75 (from 0.3 to 0.5), which shrinks the shift. In the candidate's latest run 23 of 30 samples settled, at Vo2 of 0.15 to 0.36 V, and 7 did not.
     - ``signoff sim signoff/vdta_osc.toml steady --schematic --corner tt -D variant=_loop`` runs the steady bench and its 30 mismatch samples on the candidate. The row stays listed as ``vdta_osc:spec:phase`` in ``signoff/pending``.
   * - R27
     - Without the lead, f0 moves as itune to the power 0.12 near 4 MHz. predict's f0 at tt was 4 % low, which put itune at 3.17 uA, where the candidate runs at 4.18 MHz, while 4 MHz needs about 2.26 uA. One correction probe on a square-root law overshoots again.
     - medium
     - Fixed on the schematic. With the lead f0 moves as itune to about the power 0.5 near 4 MHz again (the sizer's 4 MHz search at each corner). predict's own f0 error on the candidate remains (D9). The steady bench's probe takes the slope between predict's two itune points, and the bench prints the f0 and itune it ran at (f0_mhz, itune_ua).
     - The steady bench on the candidate: one probe lands at 4.0003, 4.0012 and 3.9996 MHz at tt, slow and fast (``doc/amplitude-loop.md``, settled state). ``tests/test_steady.py::test_one_probe_beyond_one_percent`` and ``test_never_a_second_probe`` check the probe.
   * - R28
     - The transconductor delays follow temperature (gm over Cgg is 13 to 26 % higher at 0 C than at 85 C, and within 3 % between ss and ff at 85 C), while a lead of rppd and cmim follows the passive corner (0.81 to 1.20) and hardly the temperature. A lead of 1.1 ns sized at slow and 85 C leaves +0.36 ns at fast and 85 C, where the top of the range falls to 6.3 to 7.1 MHz, and -0.18 ns at slow and 0 C, where the loop would need gm1 R1 of 5 to 6.5.
     - high
     - Not fixed. The lead is still rppd and cmim. Cutting the delays at their sources made the needed lead small and nearly flat over process (gm2's part 178 to 197 ps), so the passive lead's spread now fits the joint budget at all six points. The effective residual still runs from +58 ps at fast and 85 C to +117 ps at slow and 85 C. A lead that a second loop trims until the settled gm1 equals a replica of 1 / R1 is still the fix that holds by design.
     - The sizer's joint budget at the six corner and temperature points (``design/vdta_osc.sizes.toml``), and the tune bench on the candidate's schematic at every corner at 0, 27 and 85 C.
   * - R29
     - At slow, a residual delay of 0.1 ns and a net C12 of 0.3 fF, each inside its own budget, reach only 6.4 MHz at 1.2 times the ideal gm2, and 6.7 MHz for any gm2.
     - high
     - Fixed. The sizer derives the budget line at slow, 85 C and 8 MHz from the gm2 measured at 12 uA and checks each top end against its own balance, with node 2's lead counted (D7).
     - ``tests/test_size.py::test_balance_refuses_just_outside`` (the pair, the residual alone and C12 alone, each just inside and just outside) and ``test_balance_matches_the_architecture_example``.
   * - R30
     - In the candidate the node 2 devices of gm1 (2 x 4 um) drain into the z fold, and their gate-drain charge of about 1.3 fF gives 0.43 fF of equivalent C12 through the 1/3 divider. A dummy on the other input carries V1, about 1/35 of V2 and in quadrature, so it cancels almost nothing. Steering the pair off to read C12 also removes the tail's common-mode current.
     - high
     - Partly fixed. The signs do not allow z from the node 1 device without a mirror. The pair is half as wide (2 x 2 um) and its wells sit on vdd, which took the tail's drain-junction coupling out of z. The rest is counted in the sizer. predict reads the coupling from a copy held at the other end of the control range.
     - The sizer's C12 at every point. An AC run of the pair alone against predict's C12 is not written yet.
   * - R31
     - With node 2 held at DC + A before release, a low-pass mean settles to the peak and the detector reads zero at release, so the integral path drives gm1 up for several time constants. In the steady bench, .ic without uic holds node 2 at DC + A while the initial point is solved, and mismatch samples started from the typical state still begin up to 60 mV from their own DC level, 22 % of the amplitude.
     - high
     - Not fixed yet. The mean is to track node 2 only during the servo phase of the hold, be frozen before the charge step and be released with the loop. The steady bench is to start node 2 and the mean from each sample's own DC point, taken with the loop held. Today its samples reuse the typical state.
     - The steady bench's 30 samples (``vdta_osc:spec:phase``), then the start-up bench, not written yet (``vdta_osc:spec:startup``).
   * - R32
     - At the top of the range f0 moves 10 % for every 0.04 to 0.05 ns of residual delay, and gm1's delay and the lead move with the loop's control (the fold currents follow it, and the pair's gate capacitance shifts the divider lead by 0.03 to 0.05 ns). Ports measured once at a first control of 1 V, against a settled 0.7 V, miss by about 0.1 ns, or 20 % in f0.
     - high
     - Partly built. predict measures the ports again at each control of its secant, so the settled model uses ports taken at the solved control (``doc/amplitude-loop.md``, predictor). The cost is not within budget yet, because one itune on the extracted first candidate took 7 min 55 s (case L6). The sizer measures the lead and the loop's range at the settled control of each point.
     - predict at the top of the range against the tune bench at every corner and temperature, once the candidate is the cell. On the first cut the row tune_prediction makes this comparison in every signoff run.

Building the lead
-----------------

Rows D1 to D13 are failing cases found while the candidate was given its lead and the sizer was written, and while its benches were run, by the runs named in each row and by reading the sizer's and predict's code.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The tune bench enables the block and reads f0 at 15 us (top) and 40 us (bottom). The candidate's loop settles 83 to 191 us after enable (on the netlist of commit 1749fbf 97 to 193 us), so the bench found no oscillation at any corner on the schematic (``signoff sim signoff/vdta_osc.toml tune --schematic -D variant=_loop`` with the first cut's deck).
     - high
     - Fixed on the schematic. ``-D variant=_loop`` also selects benches/tune_loop.sp, the first cut's deck with both windows at 300 us, and the same post. The first cut keeps its deck, so the signoff run is unchanged. After extraction the longer windows would cost at least eleven times the first cut's tune runs, so the start-up presets, not built yet, are to bring the block to its state within a few microseconds before the candidate becomes the cell.
     - The tune bench on the candidate's schematic at every corner at 0, 27 and 85 C (``doc/amplitude-loop.md``, range over itune), and ``tests/test_tune_decks.py``, which holds the two decks equal but for their windows.
   * - D2
     - R3 carries the whole x- current, and the plain vcm3 follower put about 4 kOhm in series with it. vcm3 swung with node 4, and the swing reached vcm1, gm2's reference, through the shared gate filters. This path added 48 to 180 ps to gm2's delay at 8 MHz, most at the fast corner, and made the needed lead follow the passive corner.
     - high
     - Fixed. vcm3 is a super source follower (XMNF3, XMPF3, XMPS3, XMNS3).
     - ``doc/loop_delay.py`` on the netlist of commit 224a571 and on the present one (``doc/amplitude-loop.md``, loop delay).
   * - D3
     - gm2's tail node carries V1 / 2, and the tail device's gate-drain capacitance moved nt, which the 20-fold mirror turned into a tail current in quadrature with V1.
     - high
     - Fixed. The tail is cascoded (XMNTC), and the itune mirrors are low-voltage cascodes on the tap d13.
     - ``doc/loop_delay.py``: gm2's delay with nodes 3 and 4 held fell from 289 to 329 ps to 173 to 196 ps at 8 MHz.
   * - D4
     - The super source follower's output is inductive, about 4 uH, and with R3 it turned node 4's admittance by -3 degrees at 4 MHz, which moved Vo3 by 3 degrees and put the predicted worst step at 4.4 to 4.9 degrees.
     - high
     - Fixed. XC4 (1 pF) on node 4 cancels the inductance, because both terms grow with frequency.
     - The sizer's node4_deg at 4 MHz (``design/vdta_osc.sizes.toml``), and the steady bench's steps.
   * - D5
     - predict reads the loop's ceiling at a control of 2.4 V, but the error amplifier's PMOS input leaves saturation once vctl rises a PMOS threshold above pkf. At slow and 85 C vctl stopped at 1.64 V, below the settled control that predict gave (1.67 V), and the block did not start from enable at 12 uA (an enable run whose output was not kept).
     - high
     - Fixed. XRC is 94 kOhm in place of 150 kOhm, so the settled controls are lower, and the sizer reads the ceiling at 1.5 V (``CEILING_CONTROL``). predict's own control range is unchanged.
     - ``doc/loop_enable.py slow@85=12u``, and the sizer's range check (``tests/test_size.py::test_settled_gain_against_the_ceiling``).
   * - D6
     - At the bottom of the range at 85 C the peak detector drooped by about 0.1 V per cycle with its 0.25 uA sink, and the loop squegged: enable runs at fast and slow, whose output was not kept, found a 0.4 MHz envelope and no settled state.
     - high
     - Fixed. The detector and target followers sink 0.1 uA (XMNPK, XMNPR).
     - ``doc/loop_enable.py`` at 0.2 uA at every corner at 0 and 85 C.
   * - D7
     - The first-order forms leave node 2's loss out. With R_vx of 10.4 MOhm at fast, 85 C and 12 uA they gave 5.9 MHz where predict's model gave 8.97 MHz and the enable transient ran at 10.4 MHz (the netlist of commit 1749fbf), so a sizer on the plain forms refused a top that the block reaches.
     - high
     - Fixed. The sizer counts node 2's loss as a lead of 1 / (w^2 C2 R_vx) at the budget's frequency, in the budget and in the lead's target.
     - ``tests/test_size.py::test_node2_loss_counts_as_lead``, and ``test_first_order_at_a_point_of_the_candidate``, which holds predict's settled gm1 R1 and f0 to the forms with this term.
   * - D8
     - The sizer's first lead rule scaled the capacitors by tau1 alone. The capacitors also load the node 2 follower and change node 2's loss, so the proposed side swung from 4.8 to 4.4, 4.1 and 4.6 um on successive runs. With the whole effective residual the rule still cancels at one point, slow and 85 C, completely. On the 20 over 10 kOhm divider it proposed 4.6 um against the drawn 4.1 um, and at 4.6 um fast and 85 C was over-cancelled, the loop's control rose to about 1.06 V and the supply reached 406 uA (an enable run of ``doc/loop_enable.py`` on that netlist, whose output was not kept). On the 40 over 20 kOhm divider it proposes 3.9 um against the drawn 3.5 um. At 3.9 um the tune bench gave 9.87 MHz and 397.6 uA at slow and 85 C, 0.6 % under the specification's 400 uA at the row's own point, and the enable run there settled only after 310 us, beyond the deck's window, with the control at 1.40 V. The top at slow and 0 C rose from 8.30 to 8.88 MHz (the tune bench on that netlist, stopped after eight of its twelve runs, and ``doc/loop_enable.py``, output not kept).
     - high
     - Not fixed. The netlist keeps 3.5 um, on which every check of the sizer passes and the tune bench holds the range with 3.7 % and the supply with 4.3 % at every point. A loop with no residual left at slow and 85 C settles at a high control, so the rule's own point draws the most. A rule that weighs the supply and the most over-cancelled point against the least budget margin, or the trimmed lead of R28, is the fix.
     - ``tests/test_candidate_sizes.py::test_lead_matches_the_file`` fails, as the listed miss ``miss:candidate_lead``. The other tests of that file hold R1, C1, C2, R2 and R3 to the sizing file.
   * - D9
     - predict's Vo2 on the candidate of commit 1749fbf was 19 % above the steady bench's at tt (0.270 against 0.221 V). predict read the detector's target once, at its first control of 1 V, and kept it through the secant. The error amplifier's NMOS mirror sees the control as its output's drain voltage and its own gate voltage on the diode side, so its offset follows the control: with the control held at 1.0 V and at the settled 1.23 V the target was 0.269 and 0.241 V (tt, 0.913 uA), and the loop settled with pkf 27 mV below pr. The steady bench's short window added the rest (D12). predict also drops a negative node 2 conductance (R_vx set to infinity), and its f0 at the top of the range stays low at fast.
     - high
     - Fixed in part. predict reads the detector again at each control of its secant. At 4 MHz its Vo2 is now 6, 12 and 3 % above the steady bench's at tt, slow and fast. The f0 at the top of the range is still 7 to 12 % low at fast (the tune bench's prediction figures), and the negative conductance is still dropped.
     - ``tests/test_loop.py::test_detector_read_again_at_the_settled_control``, ``test_detector_read_twice_when_the_target_holds`` and ``test_detector_that_keeps_moving_the_control``; the tune bench's prediction figures and the steady bench on the candidate's schematic (``doc/amplitude-loop.md``, predictor).
   * - D10
     - Reading the sizer: k_min takes the copy's delay against gm1's own output rather than its own phase on the Vo4 to Vo1 step, the R1 fault copy divides all of node 1's conductance by ten rather than R1 alone, the joint budget is checked at the top of the range only, and its gm2 is the one measured at 12 uA rather than one derived from the supply.
     - medium
     - Not fixed. Listed in the reason of ``sizing:sizer``.
     - None yet.
   * - D11
     - After the fold, the vcm3 return and the control gain had grown, an enable run at fast and 85 C drew 406 uA at 12 uA with the lead at 4.6 um, over the specification's 400 uA, and 400 uA with the lead at 4.1 um. The gm1 currents follow the loop's control, and the control is highest where the lead over-cancels.
     - high
     - Fixed on the schematic. Cuts of the copy pair, the input followers, the fold's fixed current, the vcm1 follower and the PMOS reference of gm2's loads had been tried and taken back, because each moved node 2's loss or C12 enough to over-cancel the loop at 85 C (control up to 1.45 V and 413 to 419 uA in enable runs whose output was not kept), and the input followers at 4 uA stopped the block. The dividers of D13 did it instead: their lead spreads less towards fast, the control at fast and 85 C fell from 1.00 to 0.81 V, and the supply from 400.3 to 382.6 uA.
     - The tune bench on the candidate's schematic: at most 382.6 uA at 12 uA over every corner at 0, 27 and 85 C (``doc/amplitude-loop.md``, range over itune).
   * - D12
     - The steady bench ran 12 us from predict's state and took its figures from the last ten cycles. The loop's integral path settles with a time constant of about 10 us (the PI zero, 1.2 MOhm with 8.3 pF), and predict's Vo2 was 16 % high at tt (D9), so the bench measured the loop on its way: at tt Vo2 passed through a minimum of 0.220 V near 11 us, where the drift over ten cycles fell below the guard's 2 %, and settled at 0.232 V after about 35 us (a transient of 80 us from the same state, whose output was not kept). At slow the drift at 12 us was still 4.7 %, and the bench printed nan.
     - high
     - Fixed. The steady bench runs 30 us, and predict reads the detector at its settled control (D9). At tt Vo2 now starts 6 % above the value it settles at.
     - The steady bench on the candidate's schematic (``doc/amplitude-loop.md``, settled state): the drift over the last ten cycles is 0.06, 0.79 and 0.03 % at tt, slow and fast.
   * - D13
     - THD at Vo1 was 3.13 to 3.20 % at fast, over the specification's 3 %, and almost all of it second harmonic (3.15 % at Vo1, 1.83 % at Vo2). Node 2's input follower (XMFM, 6 uA) drove the 30 kOhm divider with 4.8 uA of signal current, so its current swung between about 1 and 11 uA in each cycle: its gain was 0.69 and its output carried 6.7 % of second harmonic, which the pair passed to z (a transient at fast from the steady bench's state, with the taps written, whose output was not kept).
     - high
     - Fixed. The dividers are 40 over 20 kOhm, and the lead capacitors 3.5 um square in place of 4.1 um, chosen with an AC run of the taps at 8 MHz to keep the lead at slow. The follower's signal current is 2.9 uA, its gain 0.77, and the second harmonic at Vo1 fell to 0.9 % in the same transient. The lead now spreads less towards fast, so the loop's control and the supply fell there as well (D11).
     - The steady bench on the candidate's schematic: THD at Vo1 0.46, 0.16 and 0.94 % at tt, slow and fast.

Review of commit 32f21e9
------------------------

A review of commit 32f21e9 tried the project as a new user would, and drew 40 mutants with seed 2612251 over ``sizing/waveform.py``, ``benches/steady.py``, ``benches/tune_post.py`` and predict's root-picking helpers. Of these, 28 were killed and 6 were equivalent.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - The README called the first cut the signed-off cell.
     - low
     - Fixed. The README calls it the cell that signoff judges, with its open rows in ``signoff/pending``.
     - Reading the README (the oscillator).
   * - U2
     - predict on the behavioural view stops with "Unknown model type zc_vdta" unless it is given ``--osdi build/osdi/zc_vdta.osdi``, and the README did not show the flag.
     - low
     - Fixed. The README's example on the behavioural view carries the flag.
     - ``tests/test_command_line.py::test_behavioural_view_prints_every_column`` runs the README's example, and ``test_behavioural_view_without_its_model_fails`` the same without the flag.
   * - U3
     - ``signoff sim`` takes every core unless it is given ``-j N``, and the README did not say so.
     - low
     - Fixed. The README says so beside its example, which runs the steady bench on the candidate with ``-j 2 -D variant=_loop``.
     - Reading the README (building and testing).
   * - U4
     - The machine tools that ``make`` needs were not named, and CI did not check for them.
     - low
     - Fixed. The README has a table of ngspice, klayout, openvaf, python3 with venv and signoff, and ``.ci/run`` stops with one line naming a missing one.
     - ``tests/test_ci_tools.py::test_missing_tool_is_named`` for each tool and ``test_python_without_venv``.
   * - U5
     - ``python -m sizing --help`` exited with status 2.
     - low
     - Fixed. It prints the steps and exits with 0. A length off the gm/ID grid now names its unit in the error.
     - ``tests/test_command_line.py::test_help_lists_every_step`` and ``tests/test_gmid.py::test_length_off_the_grid_names_its_unit``.
   * - U6
     - predict's CSV left vo1_dc_v to vo4_dc_v at nan on the first cut.
     - medium
     - Fixed. The four levels are printed for every cell, and ``doc/predictor.md`` lists every column. For a cell without the loop, Vo2's level is the operating point's plus the describing function's DC shift, and the tune bench now prints the cycle-averaged Vo2 of each end beside predict's level.
     - ``tests/test_command_line.py::test_behavioural_view_prints_every_column`` checks every column on the behavioural view. ``tests/test_benches.py::test_vo2_level_against_tune_transient`` is the second simulation, on the first cut's schematic at tt: the transient's Vo2 sits 135 and 125 mV above the operating point at the two ends, predict's level 113 and 106 mV, and the test holds the difference within 30 % of the shift.
   * - U7
     - The design notes and this table referred to work by the step numbers of a document outside the repository, and gave figures without a command to repeat them.
     - medium
     - Reworded. An open item names the part, not built yet, that will cover it. Figures of the loop candidate come from ``doc/loop_corners.py``, ``doc/loop_enable.py``, ``doc/loop_balance.py``, ``doc/loop_divider.py``, predict or the steady bench's ``-D variant=_loop`` run, and the others are marked as from runs not kept.
     - Reading the notes.
   * - U8
     - The candidate's note gave 4 MHz at itune 3.17 uA at tt, where a rerun found 4.18 MHz, and 30 to 60 us of settling from enable, where the review's runs found about 67, 94 and 63 us at tt, slow and fast.
     - medium
     - Corrected from runs of ``doc/loop_corners.py`` and ``doc/loop_enable.py``. The latter gives 64.0, 89.8 and 62.7 us to settle within 2 % at tt, slow and fast, at itune 3.17, 7.36 and 1.55 uA.
     - ``doc/loop_corners.py``, and ``doc/loop_enable.py`` with ``tests/test_loop_enable.py`` for its settling measurement.
   * - U9
     - ``benches/steady.py`` had never been run as a script, so a mutant that broke its import of sizing survived. A bench that cannot start prints nothing for its rows, which shows only at signoff time.
     - high
     - Fixed with a test that runs the script. A missing SIGNOFF_* variable, which ended in a traceback, now gives "steady: NAME is not set".
     - ``tests/test_steady_script.py`` runs the bench as signoff does, on a fake run folder with a fake ngspice (``test_settled_waveform_prints_every_figure``). A missing or garbled waveform and a missing or garbled run variable each fail with a one-line reason and a non-zero exit (``test_missing_waveform_fails``, ``test_garbled_waveform_fails``, ``test_missing_run_variable_fails`` and ``test_garbled_run_variable_fails``).
   * - U10
     - settle accepted an expected amplitude of nan, so a dead line of 1 mV passed the guard.
     - high
     - Fixed. An expected amplitude that is zero, negative, nan or infinite is refused.
     - ``tests/test_waveform.py::test_expected_amplitude_must_be_positive``.
   * - U11
     - No test took a Fourier window of one cycle.
     - low
     - Fixed with two tests.
     - ``tests/test_waveform.py::test_one_cycle_window`` (accepted, with exact harmonics) and ``test_window_far_under_one_cycle`` (refused).
   * - U12
     - The flat-top check passed a mutant that looks at the first cycle only.
     - high
     - Fixed. The check takes every cycle of the guard's ten, and two waves clipped away from the first cycle now test it.
     - ``tests/test_waveform.py::test_clipped_in_the_middle`` (``tests/cases/clipped_middle.txt``, two cycles in the middle of the window clipped at the same amplitude) and ``test_one_clipped_cycle_either_side_of_the_crest_limit`` (one cycle whose rms is 0.749 of its half peak-to-peak passes and one of 0.753 fails, against 0.75), both from ``tests/cases/make_waveforms.py``.
   * - U13
     - tune_amplitude_prediction had been made a stretch row.
     - medium
     - Fixed. It binds again at the specification's 10 % and is listed in ``signoff/pending`` with its worst figure, 14.4 % at fast and 0 C, and its cause, the first-harmonic describing function of the first cut's hard-limiting pair (case P4).
     - The row tune_amplitude_prediction in every signoff run, and ``vdta_osc:spec:tune_amplitude_prediction`` in ``signoff/pending``.
   * - U14
     - The pending reason of f0_prediction said that the tool does not predict f0.
     - low
     - Fixed. It says that the row's figure comes from the start-up bench, not written yet, and gives the tune rows' worst f0 error, 6.6 % at fast and 0 C.
     - ``vdta_osc:spec:f0_prediction`` in ``signoff/pending``.
   * - U15
     - Backing the note's figures with scripts found two that today's netlist does not bear out. The note said the dividers lag by 0.26 ns (38 fF) and the 40 fF lead capacitors cancel it. It also gave the z balance as -24, -54 and -250 nA into node 1.
     - medium
     - Corrected from the scripts. Without the lead capacitors the taps lag by 0.145 ns, and with them they lead by 0.42 ns at 4 MHz (tt). The capacitors therefore give gm1's input a fixed lead of about 0.4 ns rather than a neutral divider. The lead that tracks the loop delay comes with the sizer (R23, R28). The z balance is +10, +40 and +233 nA at controls of 0, 1 and 2 V.
     - ``doc/loop_divider.py`` with ``tests/test_loop_divider.py``, and ``doc/loop_balance.py``.

Review of the first cut's notes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The first cut's notes gave start-up and mismatch as unmeasured and phase by hand calculation alone, though the extracted cell fails those rows, and stated the amplitude without excluding mismatch.
     - medium
     - Reworded.
     - Reading ``doc/first-cut.md`` and ``signoff/pending``.
