# Linear gm1 and the amplitude loop

gm1 is now a PMOS pair whose tail current an amplitude loop sets. The pair sees a third of each input through resistive dividers, so it stays linear over the Vo2 amplitude that the loop holds, and every current that reaches the z node is a ratio of the loop's control current or a fixed current sunk through a replica of its load. The loop senses the peak of node 2 with a DC-coupled follower, compares it with a follower of vcm1 plus the target, and drives the control through a proportional and integral network. The netlist, design/vdta_osc_loop.spice, is hand-written. It is the candidate for the cell and not yet the vdta_osc that signoff judges, for the reasons under status at the end.

## gm1

| Part | Devices | Value |
|---|---|---|
| input followers | XMFP (vo1 to bp), XMFM (vo2 to bm), XMFR (vcm1 to vr) | 12 uA each |
| dividers | XRPT, XRPB and XRMT, XRMB, rppd | 20 kOhm over 10 kOhm, a = 1/3 |
| lead capacitors | XCPT (bp to bpd), XCMT (bm to bmd), cmim | 40 fF |
| pair and copy pair | XMQ1A1 to XMQ2B2, 4 um / 0.5 um, bulk on the tail | tail 2 Ic each |
| fold sinks | XMNSA, XMNSB from nc; XMNFA, XMNFB from nf | 3 Ic + 2 uA |
| fold loads | XMPLA, XMPLB from pc; XMPLFA, XMPLFB from pb | 2 Ic + 2 uA |
| control | XMNC with XRC (150 kOhm) from vctl, XMNFL floor | Ic = 0.25 uA + (vctl - VGS) / 150 kOhm |

The pair's z side carries Ic at balance, so the fold sink of 3 Ic less Ic leaves 2 Ic for the cascode, which the load of 2 Ic returns. The control current goes through the diode pc, whose copies set the tails and loads, and through a second diode nc for the sinks, so that the z node stays balanced while the loop moves Ic from 0.25 uA to about 10 uA. With a fixed sink and load the z current would be tens of microamps off balance at enable, when the loop has moved the tail by a factor of about 25 from its settled value, and node 1 or node 2 would leave its window. `build/venv/bin/python doc/loop_balance.py` holds nodes 1 and 2 at vcm1 and the control at 0 to 2 V (tt, itune 3.17 uA), and the cell then drives 10 nA into node 1 at 0 V (the floor), 40 nA at 1 V and 233 nA at 2 V. A fixed 2 uA runs through each cascode as well, so that the fold stays fast when the loop sits at its floor. Its sink is a mirror of nf, a diode fed by a copy of the load with the same cascode (XMPFR, XMPFC). An earlier netlist drew sink and load from nb and pb separately, and its operating point at tt with the control at 1.4 V put them 0.4 uA apart, about 80 mV of node 2 at the settled gm1 (a run that was not kept).

With a third of the input, the pair sees about 90 mV of the 0.27 V on Vo2. It runs in moderate inversion, where the linear range of a pair is about 2 / (gm/ID), and the THD at Vo1 stays near 1 % (table below). Toward weak inversion the range does not shrink with the tail, so the loop moves the small-signal gm1 and not only a clipping level.

`build/venv/bin/python doc/loop_divider.py` measures the divider taps at 4 MHz (tt, itune 3.17 uA, nodes 1 and 2 held at vcm1). Without the lead capacitors each tap lags its follower by 0.145 ns, a load of about 22 fF at the divider's 6.7 kOhm. With the 40 fF across each upper resistor the taps lead by 0.42 ns, so the capacitors more than cancel the dividers' lag and give gm1's input a lead of about 0.4 ns against the loop delay. To first order the lead is 20 kOhm x 40 fF less 6.7 kOhm x (40 + 22) fF, 0.39 ns. An earlier figure of 0.26 ns (38 fF), from a run that was not kept, does not hold for this netlist. pc, nc and pb each have 1 pF of decoupling, because the tails' drains follow the pair's common mode and pb picked up node 2 through the error amplifier's tail, and the loads on these nets then carried node 2 into node 1 (AC runs at 12 uA with node 1 held, in which each current into node 1 was taken apart). For the same reason the cascode taps vbn and vbp now have 4 pF each. vbn moved by 14 mV per volt of Vo2 through the x+ cascode, and the gm2 tail then coupled node 2 into the gm2 gates on node 1 (0.40 fF equivalent, 0.12 fF with the larger capacitor). The decoupling figures of this paragraph (the 14 mV per volt and the 0.40 and 0.12 fF) come from AC runs at tt with nodes 1 and 2 held, made with scratch decks on netlists before commit 0c6d559. Those decks were not kept, so these figures cannot be repeated from this repository.

Two forms were tried first and dropped. A long pair in strong inversion (2 x 1 um / 5 um) has a gate charge that couples node 2 into z whatever its current. Its 3.7 to 5.9 fF of equivalent C12 made the block oscillate at 2 MHz with gm1 at its floor, because C12 gm2 / C2 alone exceeded 1 / R1. A fold that carried only ratios of Ic was slow at the floor, and its lag added another 0.7 fF. Both forms, and the AC runs and transients that gave these figures, were not kept.

## Amplitude loop

| Part | Devices | Value |
|---|---|---|
| peak detector | XMPK follower on vo2, XCPK, XMNPK | 2 pF, 0.25 uA |
| target | XMPTG into XRT from vcm1, follower XMPR | 1 uA x 200 kOhm, pr at vcm1 + 0.2 V - VGS |
| ripple filter | XRF, XCF, then XCP on vctl | 500 kOhm and 1 pF, 0.25 pF |
| error amplifier | XMPEA, XMPEB with XRDA, XRDB, tail XMPOT | 2 uA tail, 500 kOhm each side, about 2 uS |
| PI network | XRZ in series with XCI | 1.2 MOhm, 8.3 pF |
| power-down | XMPDC pulls vctl to vss, XMPUC pulls pc to vdd, XMPDN pulls nc to vss | |

The detector reads pk = peak of Vo2 - VGS, and the loop settles where the filtered pk equals pr. The loss of the follower, which conducts only near the peak, adds about 0.07 V to the 0.2 V target, so Vo2 settles near 0.27 V. The ripple filter has three poles (the detector's hold capacitor, XRF with XCF, and XCP against XRZ), all near 2 to 3.6 Mrad/s, and the integral zero sits at 0.1 Mrad/s. In schematic transients from enable on earlier netlists (not kept), a loop with an error amplifier of about 5 uS and a 0.5 pF filter squegged at the low end of the range, where the ripple at 0.7 to 1.7 MHz came through, and one of 3.7 uS rang with a period of about 20 cycles at 4 MHz.

## Settled state at 4 MHz

`build/venv/bin/python doc/loop_corners.py` predicts the loop's state at two itune values around 4 MHz and starts a schematic transient of 12 us from the state interpolated to 4 MHz. A second transient runs at an itune corrected by the first run's f0 along the predicted slope of f0 against itune, as the steady bench's probe does, and the table's THD, phase and amplitude come from the last ten cycles of that second run. The script also gives gm1 R1 of the small signal with the control held at 0 V (the floor) and at vdd (the ceiling), and the settled gm1 R1, all three at the first itune. The corners run at their temperatures of the specification (tt 27 C, slow 85 C, fast 0 C).

| Corner | itune predicted (uA) | f0 run (MHz) | itune corrected (uA) | f0 run (MHz) | control predicted / run (V) | Vo2 predicted / run (V) | gm1 R1 settled | floor | ceiling | THD Vo1 (%) | phase error predicted / run (deg) | steps of the run (deg) | drift (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.17 | 4.179 | 2.33 | 4.015 | 0.785 / 0.824 | 0.272 / 0.270 | 0.39 | 0.20 | 2.32 | 0.83 | 1.26 / 1.27 | 90.85, 91.25, 89.16, 88.73 | -0.38 |
| slow | 7.36 | 4.090 | 6.47 | 4.009 | 0.704 / 0.724 | 0.269 / 0.264 | 0.31 | 0.16 | 1.87 | 1.18 | 2.09 / 2.25 | 90.83, 91.75, 87.75, 89.67 | -0.72 |
| fast | 1.55 | 4.301 | 1.05 | 3.940 | 0.804 / 0.869 | 0.255 / 0.257 | 0.49 | 0.22 | 2.80 | 1.21 | 1.98 / 1.97 | 90.80, 90.74, 90.42, 88.03 | 0.67 |

predict puts 4 MHz at 3.17, 7.36 and 1.55 uA, where the candidate runs 2 to 8 % fast. Near 4 MHz f0 moves only slowly with itune (design review R27), so the corrected itune is 26 % lower at tt, 12 % at slow and 32 % at fast, and the one correction lands within 0.4 % of 4 MHz at tt and slow and 1.5 % below it at fast.

The predicted phase error comes from predict's output phases at the settled root (equation (5) with the measured ports), and the run's from the steady bench's measurement (sizing/waveform.py) on the transient. The two agree within 0.16 degrees at every corner, which is the second calculation for phase_error_deg. The worst step is the Vo4 to Vo1 step at tt and fast and the Vo3 to Vo4 step at slow, the two steps that the k term and the node 3 pole move.

The AGC target is the 0.27 V on Vo2 that the detector holds, and the excess gain at enable is the ceiling over the settled gm1 R1: 5.9 at tt, 6.0 at slow and 5.7 at fast. At these amplitudes the THD at Vo1 is 0.8 to 1.2 %, against the specification's 3 %. The ceiling must stay below the gm1 at which the copy with nine of ten R1 segments bypassed (the planted R1 fault) would oscillate. Estimated with the first cut's delays and node 2 loss, that is about 4.8 / R1 at slow, 2.6 times the candidate's ceiling there. Against the same figure the factor is 2.1 at tt and 1.7 at fast. The threshold of the candidate's own fault copy was not computed.

The settled gm1 R1 is well below one, 0.31 to 0.49, because the lag of gm2 and the coupling from node 2 into node 1 supply the rest at 4 MHz (settled gm1 R1 about 1 / (1 + k w tau)). The loop therefore works near the bottom of its range, and the first cut's spread (0.76 to 1.29) does not describe this block.

## Range over itune

`build/venv/bin/python -m sizing predict design/vdta_osc_loop.spice --corner CORNER --itune 0.15u,12u` on the candidate's schematic, at both ends of the itune range from 0.15 to 12 uA:

| Corner | itune (uA) | f0 (MHz) | Vo2 (V) | gm1 R1 settled | control (V) |
|---|---|---|---|---|---|
| tt | 0.15 / 12 | 1.404 / 4.425 | 0.290 / 0.296 | 0.75 / 0.17 | 1.06 / floor |
| slow | 0.15 / 12 | 1.138 / 4.460 | 0.289 / 0.270 | 0.77 / 0.27 | 1.18 / 0.65 |
| fast | 0.15 / 12 | 1.684 / 4.815 | 0.272 / 0.529 | 0.73 / 0.14 | 0.93 / floor |

At the top of the range the loop reaches its floor at tt and fast. gm1 then limits the amplitude above the target, which is what the first cut did everywhere. The predicted f0 rises only from about 4 to 4.4 MHz between 3 and 12 uA, because gm1 settles ever lower as gm2 rises and f0 follows sqrt(gm1 gm2). The first cut reached 9 MHz at 12 uA on the schematic because its node 2 had a loss of about 2 MOhm at the top of the range, which raised the gm1 that the loop needed. The same loss cost 3.2 degrees of phase at 4 MHz in the first cut's budget, and this block's node 2 now sees 23 to 38 MOhm at 12 uA (r_vx_mohm of the range runs above). So f0_high misses by more than before and stays listed. The ceiling is set by the delays of the two transconductors (tau2 of 0.54 to 0.78 ns at 12 uA in the same runs, against a lead of 0.01 to 0.16 ns on gm1), which k multiplies, and a lead that cancels them is the fix rather than more loss (design review R23 and R28).

## Settling and the start-up budget

`build/venv/bin/python doc/loop_enable.py` starts the candidate with every node at 0 V (uic, as the tune bench does) and en rising at 1 us, and takes the time after which every cycle's amplitude of Vo2 stays within 2 % of the mean of the last 20 cycles of a 200 us run. At the first itune of the table above:

| Corner | itune (uA) | settled to 2 % after enable (us) | Vo2 (V) | control (V) |
|---|---|---|---|---|
| tt | 3.17 | 64.0 | 0.281 | 0.759 |
| slow | 7.36 | 89.8 | 0.269 | 0.706 |
| fast | 1.55 | 62.7 | 0.271 | 0.797 |
| slow | 0.2 | 119.6 | 0.255 | 1.238 |

The last row is `doc/loop_enable.py slow=0.2u`, the bottom of the range. From rest the nodes swing by a volt, the detector holds the excursion, and the loop needs 60 to 90 us at 4 MHz and 120 us at the bottom of the range at slow. Started 5 % below its settled control, the loop settled in about 8 us at tt with less than 1 % overshoot, in a schematic run from a preset state whose deck was not kept. The steady bench therefore starts from the predicted state, because a transient that settles from enable at every corner and in each of the 30 samples would not fit in the 60 minutes of CI, and on the candidate the tune bench has to start from it as well. The start-up bench must release from a preset that lands within a few percent of the settled control, because the loop alone cannot meet the specification's 5 us. predict gives the settled control and amplitude, and does not yet give t90 (startup_prediction stays listed).

## Mismatch

The z node balance rests on mirrors of a few microamps, and under mismatch it moves by 0.1 to 0.3 uA. At the settled gm1 of about 2 uS that moves node 2 by up to 150 mV, which the detector, referred to vcm1, reads as amplitude. These two figures come from the samples' operating points in an earlier run whose post-processing was not kept. `signoff sim signoff/vdta_osc.toml steady --schematic --corner tt -j 6 -D variant=_loop` runs the steady bench on the candidate at tt and in its 30 mismatch samples (3 min 38 s on 8 cores). The corner run needed its one probe and settled at 3.977 MHz with itune 2.19 uA, with a phase error of 1.34 degrees and THD at Vo1 of 0.80 %. The samples start from the typical state at the predicted 3.17 uA and never probe:

| Samples | Result |
|---|---|
| 10 | settled, phase error 1.13 to 1.69 degrees, THD at Vo1 1.22 to 4.40 % |
| 12 | envelope drift of 2.1 to 52 % over the last ten cycles |
| 8 | Vo2 amplitude 11 to 122 mV, below half of the expected 0.27 V |

A detector of peak to valley, with a PMOS valley follower, was drawn and run on a netlist that was not kept. It removes the DC level from the reading, but its twice larger gain made the loop ring, and with the gain halved the samples still did not settle within 12 us and reached 4.5 degrees, so it was taken out again. A detector that takes the peak against node 2's own mean, held before release (design review R26 and R31), a servo of node 2's DC level while the block is held (R20) and larger fold mirrors are the way to close the phase row under mismatch.

## Predictor

predict finds the loop's state for each itune. It holds the control net vctl with a source in every deck, measures the ports at a first control of 1 V, runs the detector with node 2 driven by sines of 0.15 to 0.45 V at the predicted f0 and every other node held, and takes the amplitude at which the error amplifier's current into the held control is zero. A DC sweep of gm1 at nine controls gives the describing-function gm1 at that amplitude, and a secant on the control, with the ports measured again at each step, finds where it equals the gm1 that equation (5) needs. Below the range the loop rests at its floor and the amplitude is that at which the floor's gm1 limits. The coupling that bypasses gm1 is read from a copy held at the other end of the control range, in place of the copy with node 2 steered 0.6 V off, which this gm1 follows through its divider. A lead of gm1 (the compensated divider) is modelled as a zero.

Against the schematic transients of the corner table, predict's f0 is 2 to 7 % low, its control 20 to 65 mV low and its amplitude within 2 %. The range runs above took about 2 minutes per itune on one thread, with six other ngspice runs sharing the machine's eight cores.

## Status

The candidate is not the cell that signoff judges yet. A layout of it was drawn by the generator with a floorplan for the new devices and passed drc, lvs and pex at 211 x 311 um (65,635 um2). That floorplan is not in this repository, so the layout and the figures below that rest on it cannot be repeated from here. They are kept because they show what stops the signoff run:

| Item | Measured | Needed |
|---|---|---|
| predict on the extracted candidate | 7 min 55 s for one itune (tt, 0 C, 0.15 uA, one thread, an otherwise idle machine) | the tune bench needs two itune values in each of its twelve runs and the steady bench two or three at each corner, within the 60 minutes of CI |
| predict's accuracy after extraction | 3.04 MHz and a control of 0.32 V at tt and 3.17 uA, against 3.35 MHz and 0.62 V in a transient of the extracted netlist started from that state | the project's tune_prediction row holds 10 % at both ends |
| phase after extraction | worst step 86.60 degrees (3.4 from 90), with THD at Vo1 of 1.87 %, in the same transient, f0 20 % below the schematic's | 3 degrees |

The extracted coupling between node 2 and node 1 nets is 2.80 fF with bpd, bmd and pk counted (bpd-ta 0.92, bpd-tb 0.88, fa-ta 0.68 fF), most of it inside the gm1 pairs, and it makes predict's model oscillate for any gm1 at 12 uA. predict then takes f0 from the root at the loop's floor and the detector's target as the amplitude.

The cell that signoff judges therefore stays the first cut, on which the steady bench runs but prints nan, because the first cut has no loop state to start from.
