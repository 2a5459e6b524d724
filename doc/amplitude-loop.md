# Linear gm1, the amplitude loop and the lead

gm1 is a PMOS pair whose tail current an amplitude loop sets. The pair sees a third of each input through resistive dividers, so it stays linear over the Vo2 amplitude that the loop holds, and every current that reaches the z node is a ratio of the loop's control current or a fixed current sunk through a replica of its load. Capacitors across the upper divider resistors give gm1's input a lead, which cancels most of the delay around the loop. The loop senses the peak of node 2 with a DC-coupled follower, compares it with a follower of vcm1 plus the target, and drives the control through a proportional and integral network. The netlist, design/vdta_osc_loop.spice, is hand-written. Its passives follow design/vdta_osc.sizes.toml, which `python -m sizing size` writes, and its lead capacitors stay smaller than the file's for the reason given under the lead. It is the candidate for the cell and not yet the vdta_osc that signoff judges, for the reasons under status at the end.

## gm1

| Part | Devices | Value |
|---|---|---|
| input followers | XMFP (vo1 to bp), XMFM (vo2 to bm), XMFR (vcm1 to vr) | 6 uA each |
| dividers | XRPT, XRPB and XRMT, XRMB, rppd | 20 kOhm over 10 kOhm, a = 1/3 |
| lead capacitors | XCPT (bp to bpd), XCMT (bm to bmd), cmim 4.1 um square | 26 fF |
| pair and copy pair | XMQ1A1 to XMQ2B2, 2 um / 0.5 um, wells on vdd | tail 2 Ic each |
| fold sinks | XMNSA, XMNSB from nc; XMNFA, XMNFB from nf | 3 Ic + 6 uA |
| fold loads | XMPLA, XMPLB from pc; XMPLFA, XMPLFB from pb | 2 Ic + 6 uA |
| control | XMNC with XRC (94 kOhm) from vctl, XMNFL floor | Ic = 0.25 uA + (vctl - VGS) / 94 kOhm |

The pair's z side carries Ic at balance, so the fold sink of 3 Ic less Ic leaves 2 Ic for the cascode, which the load of 2 Ic returns. The control current goes through the diode pc, whose copies set the tails and loads, and through a second diode nc for the sinks, so that the z node stays balanced while the loop moves Ic over its range. With a fixed sink and load the z current would be tens of microamps off balance at enable, and node 1 or node 2 would leave its window. A fixed 6 uA runs through each fold cascode as well. It sets the cascode's gm, and with it the pole of the fold node, which was most of gm1's delay. Its sink is a mirror of nf, a diode fed by a copy of the load with the same cascode (XMPFR, XMPFC), and the diode sits under its own cascode (XMNCN) at the fold node's level, because at this current the diode's larger VDS put the sink a few percent off the load and moved node 2 by about 60 mV. `build/venv/bin/python doc/loop_balance.py` holds nodes 1 and 2 at vcm1 and the control at 0 to 2 V (tt, itune 0.94 uA) and prints the current that the cell drives into node 1: -26, -26, +54, +247 and +378 nA at 0, 0.5, 1, 1.5 and 2 V. The settled controls lie between 0.8 and 1.3 V, where the imbalance is under 0.2 uA.

With a third of the input, the pair sees about 90 mV of the 0.27 V on Vo2. It runs in moderate inversion, where the linear range of a pair is about 2 / (gm/ID), and the THD at Vo1 stays near 1 % (settled state, below). The pair's wells sit on vdd. With the bulk on the tail, the drain junctions of the node 2 devices coupled the tail, which carries V2 / 6, into z.

`build/venv/bin/python doc/loop_divider.py` measures the divider taps at 4 MHz (tt, itune 0.94 uA, nodes 1 and 2 held at vcm1), with and without the lead capacitors: without them each tap lags its follower by 0.13 ns, a load of about 19 fF at the divider's 6.7 kOhm, and with the 26 fF capacitors the taps lead by 0.22 ns.

## Amplitude loop

| Part | Devices | Value |
|---|---|---|
| peak detector | XMPK follower on vo2, XCPK, XMNPK | 2 pF, 0.1 uA |
| target | XMPTG into XRT from vcm1, follower XMPR with XMNPR | 1 uA x 200 kOhm, pr at vcm1 + 0.2 V - VGS |
| ripple filter | XRF, XCF, then XCP on vctl | 500 kOhm and 1 pF, 0.25 pF |
| error amplifier | XMPEA, XMPEB with XRDA, XRDB, tail XMPOT | 2 uA tail, 500 kOhm each side, about 2 uS |
| PI network | XRZ in series with XCI | 1.2 MOhm, 8.3 pF |
| power-down | XMPDC pulls vctl to vss, XMPUC pulls pc to vdd, XMPDN pulls nc to vss | |

The detector reads pk = peak of Vo2 - VGS, and the loop settles where the filtered pk equals pr. The loss of the follower, which conducts only near the peak, adds about 0.07 V to the 0.2 V target, so Vo2 settles near 0.27 V at 4 MHz. The detector's sink is 0.1 uA. With 0.25 uA it drooped by about 0.1 V in each cycle at the bottom of the range at 85 C, and the loop squegged there with an envelope near 0.4 MHz (enable runs whose output was not kept, design review D6). The error amplifier's PMOS input leaves saturation once vctl rises above pkf by |Vtp|, 1.64 V at slow and 85 C, so XRC is 94 kOhm and the settled controls stay below 1.25 V (D5).

## Loop delay and the lead

At the top of the range f0 is set by the delays of the two transconductors and the coupling C12 from node 2 into node 1, which k multiplies. To first order

    gm1 R1 = (1 - gm2 R1 C12 / C2) / (1 + gm2 res / C2)
    w0^2   = wi^2 (1 - wi^2 R1^2 C1 C12) / (1 + wi^2 R1 C1 res),   wi^2 = gm2 / (R1 C1 C2)

where res is tau1 + tau2 less the lead. Node 2's loss helps here. A conductance beside C2 advances V2 by 1 / (w C2 R_vx), which acts as a lead of 1 / (w^2 C2 R_vx), and the sizer subtracts it from the residual (sizing/size.py, node2_lead). At fast, 85 C and 12 uA the candidate's 10.4 MOhm is worth 0.28 ns at 8 MHz. With it the forms give 8.97 MHz and a settled gm1 R1 of 0.517, as predict's model does, and without it 5.9 MHz and 0.22 (tests/cases/candidate_point.json, written by tests/cases/make_candidate_point.py, and tests/test_size.py::test_first_order_at_a_point_of_the_candidate).

The first candidate (commit 224a571) ran at 4.6 MHz at 12 uA at tt, and predict put it at 4.4 to 4.8 MHz at the six corner and temperature points, with gm2's delay at 0.5 to 0.9 ns (predict runs whose output was not kept). Most of that delay did not belong to gm2. `build/venv/bin/python doc/loop_delay.py NETLIST` measures gm2's delay at 8 MHz and 12 uA with nodes 3 and 4 held and with them on their loads:

| Corner | Temp (C) | 224a571: held (ps) | on loads (ps) | node 4 into node 2 (uS) | today: held (ps) | on loads (ps) | node 4 into node 2 (uS) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 298 | 385 | 1.99 | 181 | 183 | 0.69 |
| tt | 85 | 316 | 403 | 2.04 | 174 | 180 | 0.73 |
| slow | 0 | 289 | 344 | 1.58 | 197 | 199 | 0.61 |
| slow | 85 | 305 | 353 | 1.63 | 186 | 189 | 0.65 |
| fast | 0 | 307 | 472 | 2.73 | 187 | 195 | 0.83 |
| fast | 85 | 329 | 509 | 2.80 | 182 | 194 | 0.89 |

R3 carries the whole x- current, and the old vcm3 follower put about 4 kOhm in series with it. vcm3 swung with node 4, and the swing reached vcm1, gm2's reference input, through the gate filters that the vcm followers share. The path showed as a conductance from node 4 into node 2 and added up to 0.18 ns, most at the fast corner, which made the needed lead follow the passive corner the wrong way. vcm3 is now a super source follower (XMNF3 with its drain load XMPF3, and XMPS3 from vdd), whose output resistance is small against R3. Its output is inductive, and with R3 that turned node 4's phase by -3.0 to -3.4 degrees at 4 MHz (node4_deg of a sizer run without XC4, whose output was not kept), so XC4 (1 pF) sits on node 4. The inductive and the capacitive term both grow with frequency, so they cancel over the range. The second part of gm2's old delay came through its tail. The tail node carries V1 / 2, and the tail device's gate-drain capacitance moved nt, which the 20-fold mirror turned into a tail current in quadrature. The tail is now cascoded (XMNTC), and the itune mirrors are low-voltage cascodes on the divider tap d13, so that all three mirror devices see the same VDS. XMNOF takes 0.1 uA from the itune input, which lowers the bottom of the range to keep f0_low at the fast corner.

The lead capacitors sit across the upper divider resistors, so they follow the passive corner and hardly the temperature. The sizer sizes them at the top of the range at slow and 85 C (design review R24), where the budget is tightest, to what they take off the residual less node 2's lead on a copy of the netlist without them. C2 is 3 um square in place of 7 um, so that gm2 at 12 uA is 1.59 times the gm2 that ideally gives 8 MHz at slow and 85 C.

`build/venv/bin/python -m sizing size design/vdta_osc_loop.spice --jobs 8` measured, at both ends of the itune range (design/vdta_osc.sizes.toml, 11 min 8 s with eight jobs):

| Corner | Temp (C) | itune (uA) | tau1 (ps) | tau2 (ps) | tau_z (ps) | residual (ps) | node 2 lead (ps) | C12 (fF) | gm1 R1 settled | floor | ceiling | f0 predicted (MHz) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 12 | -35 | 184 | 284 | 148 | 113 | 0.38 | 0.41 | 0.19 | 1.10 | 8.06 | 0.029 |
| tt | 0 | 0.2 | 9 | 3295 | 295 | 3304 | 18 | 0.62 | 0.74 | 0.20 | 1.10 | 1.43 | |
| tt | 85 | 12 | 6 | 180 | 278 | 186 | 162 | 0.38 | 0.52 | 0.13 | 1.05 | 8.11 | 0.060 |
| tt | 85 | 0.2 | 138 | 4469 | 289 | 4608 | 12 | 0.25 | 0.74 | 0.13 | 1.05 | 1.19 | |
| slow | 0 | 12 | -28 | 199 | 352 | 171 | 109 | 0.21 | 0.51 | 0.21 | 1.00 | 8.03 | 0.020 |
| slow | 0 | 0.2 | 221 | 3366 | 364 | 3586 | 17 | -0.47 | 0.75 | 0.21 | 1.00 | 1.31 | |
| slow | 85 | 12 | 81 | 188 | 344 | 269 | 173 | -0.13 | 0.70 | 0.14 | 0.95 | 8.44 | 0.281 |
| slow | 85 | 0.2 | 170 | 4607 | 358 | 4777 | 11 | 0.01 | 0.74 | 0.14 | 0.95 | 1.08 | |
| fast | 0 | 12 | 8 | 194 | 221 | 202 | 194 | 0.43 | 0.39 | 0.18 | 1.21 | 8.74 | 0.471 |
| fast | 0 | 0.2 | 23 | 3209 | 233 | 3232 | 19 | 0.86 | 0.73 | 0.18 | 1.22 | 1.58 | |
| fast | 85 | 12 | 26 | 192 | 214 | 217 | 280 | 0.51 | 0.52 | 0.12 | 1.16 | 8.97 | 0.583 |
| fast | 85 | 0.2 | 67 | 4284 | 226 | 4351 | 14 | 0.84 | 0.74 | 0.12 | 1.16 | 1.32 | |

tau1 holds the lead, tau_z is what the lead capacitors take off the residual less node 2's lead, and node 2's lead is taken at 8 MHz. The margin is the real-part balance at 8 MHz, which must not be negative. The budget line at slow and 85 C allows 109 ps of residual with no C12, or 0.35 fF of C12 with no residual, at a gm2 of 1.59 times the ideal. At 4 MHz the sizer gives:

| Corner | itune (uA) | k | k window | Vo1, Vo2, Vo3, Vo4 (mV) | k term | node 2 | node 3 | node 4 | copy | x- | worst step | left (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.942 | 28.0 | 24.8 to 28.4 | 8.2, 271, 1.97, 13.3 | 2.05 | 0.63 | 0.92 | 0.10 | -0.73 | -0.30 | 2.20 | 0.80 |
| slow | 1.326 | 33.1 | 27.8 to 33.7 | 6.8, 259, 2.11, 13.8 | 1.73 | 0.53 | 1.18 | 0.38 | -0.74 | -0.27 | 2.10 | 0.90 |
| fast | 0.735 | 23.1 | 22.5 to 27.3 | 9.0, 257, 1.65, 12.0 | 2.48 | 0.69 | 0.67 | -0.50 | -0.71 | -0.33 | 2.42 | 0.58 |

The phase terms are in degrees. The worst step is predict's, from its four output phases, and what is left for mismatch is the specification's 3 degrees less that step. The AGC target is 0.27 V on Vo2. R1 is sized for k = 28 at tt (35 um segments, 179 kOhm), and R2 is 7.5 um, half the first candidate's, to halve node 3's term. The sizer proposes 4.6 um for the lead, while the netlist keeps 4.1 um. Its rule cancels the effective residual at slow and 85 C, where it is +96 ps, but node 2's lead is largest at fast and 85 C, which is already over-cancelled by 63 ps. At 4.6 um the loop's control there rose to about 1.06 V and the supply to 406 uA, over the specification's 400 uA, in an enable run whose output was not kept (design review D8, listed as ``miss:candidate_lead``).

In that run every top end lies inside the joint budget at 8 MHz, the settled gm1 R1 stays between the loop's floor (control 0 V) and its ceiling (1.5 V), and the loop's reach at 2.4 V stays far below the gm1 at which the copy with nine of ten R1 segments bypassed would oscillate. The margins are small. The least is 0.020, at slow and 0 C, where predict puts the top at 8.03 MHz. The effective residual (residual less node 2's lead) still runs from -63 ps at fast and 85 C to +96 ps at slow and 85 C, because the passive lead does not track the delays (design review R28). predict's C12 in the same run is -0.13 to 0.51 fF at the top, above the 0.1 fF that would leave the layout its part of the budget. A lead that trims itself until the settled gm1 equals a replica of 1 / R1, preset at enable, is the next step, and C12 has to come down before extraction.

The lead was reached in three attempts. The first candidate's 40 fF gave 4.6 MHz at tt, and widening the capacitors alone to 96 and 150 fF gave 5.1 and 5.8 MHz, with no start from enable at 216 fF (design review, measurements at the review of the loop candidate). With the delays cut at their sources as above, the passive lead brought the top to 8.1 MHz and more at every point (range over itune, below). While the sizer's rule took the lead from tau1 alone, its proposals swung between 4.1 and 4.8 um on successive runs, because the capacitors also load the node 2 follower and change node 2's loss. The rule now takes the whole effective residual (D8).

## Range over itune

`build/venv/bin/python doc/loop_enable.py tt@0=12u tt@85=12u slow@0=12u slow@85=12u fast@0=12u fast@85=12u tt@0=0.2u tt@85=0.2u slow@0=0.2u slow@85=0.2u fast@0=0.2u fast@85=0.2u` enables the candidate from rest, with every node at 0 V as in the tune bench, and runs each point for 400 us on one thread. f0 is taken over the last 20 cycles and the supply current, which takes in iref and itune, over the last 10 us.

| Corner | Temp (C) | itune (uA) | settled to 2 % after enable (us) | f0 (MHz) | Vo2 (V) | control (V) | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 12 | 115.2 | 8.371 | 0.297 | 0.809 | 366 |
| tt | 85 | 12 | 134.9 | 8.526 | 0.258 | 0.926 | 379 |
| slow | 0 | 12 | 148.4 | 8.095 | 0.284 | 0.930 | 364 |
| slow | 85 | 12 | 192.5 | 8.498 | 0.217 | 1.152 | 383 |
| fast | 0 | 12 | 97.5 | 9.738 | 0.284 | 0.801 | 375 |
| fast | 85 | 12 | 119.5 | 10.417 | 0.250 | 1.003 | 400 |
| tt | 0 | 0.2 | 143.4 | 1.425 | 0.258 | 1.104 | 124 |
| tt | 85 | 0.2 | 118.9 | 1.154 | 0.242 | 1.081 | 131 |
| slow | 0 | 0.2 | 192.7 | 1.315 | 0.245 | 1.204 | 120 |
| slow | 85 | 0.2 | 157.4 | 1.075 | 0.215 | 1.201 | 127 |
| fast | 0 | 0.2 | 103.3 | 1.543 | 0.261 | 1.000 | 131 |
| fast | 85 | 0.2 | 109.5 | 1.246 | 0.253 | 0.985 | 139 |

The range holds at every point: the top lies 1.2 % above the specification's 8 MHz at slow and 0 C and up to 10.4 MHz at fast and 85 C, and the bottom 23 % below its 2 MHz at fast and 0 C. The supply at the top reaches the specification's 400 uA at fast and 85 C with no margin, because the gm1 currents follow the loop's control, which is highest where the lead over-cancels (design review D11). The 12 runs took 13 minutes with six at a time, beside a steady run on three more cores.

The tune bench itself cannot judge the candidate yet. It reads f0 at 15 us after enable at the top and 40 us at the bottom, and the candidate's loop needs 100 to 280 us from rest, so on the schematic it found no oscillation at any corner (design review D1). The start-up presets are to bring the block to its state within a few microseconds.

## Settled state at 4 MHz

`signoff sim signoff/vdta_osc.toml steady --schematic -j 5 -D variant=_loop` runs the steady bench on the candidate at each corner and in the 30 mismatch samples at tt (8 min 29 s). At each corner the bench brackets 4 MHz with predict around the sizer's itune_4mhz_ua, starts the transient from the loop's predicted state and makes at most one correction probe.

| Corner | itune (uA) | f0 (MHz) | phase error (deg) | steps (deg) | THD Vo1 (%) | Vo2 run / predicted (V) | Vo1 (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.913 | 4.000 | 2.20 | 90.17, 90.94, 91.10, 87.80 | 1.35 | 0.220 / 0.270 | 6.9 |
| slow | | | nan | | nan | | |
| fast | 0.713 | 4.000 | 2.45 | 90.20, 90.50, 91.75, 87.55 | 3.13 | 0.244 / 0.256 | 8.9 |

At tt and fast one probe lands within 0.02 % of 4 MHz (design review R27), and the phase error matches the sizer's predicted worst step within 0.01 degrees at tt and 0.03 degrees at fast. The worst step is Vo4 to Vo1, where the k term and node 3 add. At slow the run drifted by -4.7 % over its last ten cycles, so the guard printed nan.

`build/venv/bin/python doc/loop_corners.py` repeats these runs with its own probe and also reads gm1 R1 with the control held at 0 V and at vdd. It gives the same steps at tt and fast and the same drift at slow. predict's phase error from its output phases is 2.22 and 2.47 degrees against 2.20 and 2.45 in the runs, and its control 1.235 and 1.094 V against 1.238 and 1.101 V. With the control at vdd, gm1 R1 reaches 1.88 at tt and 2.35 at fast, and at 0 V it is 0.17 and 0.18.

At tt the amplitude settled 19 % below predict's, although the control agrees, so predict's detector target is off on this netlist (D9). THD at fast is 3.13 %, over the specification's 3 %, at Vo2 of 0.244 V. The phase row holds at both corners that settled, with 0.55 to 0.80 degrees left for mismatch.

## Mismatch

The same run's 30 samples start from the typical state at tt and never probe:

| Samples | Result |
|---|---|
| 7 | settled, phase error 2.11 to 2.32 degrees, THD at Vo1 0.37 to 5.95 % |
| 14 | envelope drift of 2.2 to 7.1 % (either sign) over the last ten cycles |
| 9 | Vo2 amplitude below half of the expected |

The z node balance rests on mirrors of a few microamps, and under mismatch it moves node 2's DC level by the imbalance over gm1. The detector, referred to vcm1, reads the shift as amplitude (design review R26), and the samples that do not settle are those. A detector that takes the peak against node 2's own mean, held before release (R26, R31), and a servo of node 2's DC level while the block is held (R20) are the way to close the phase row under mismatch. The settled samples stay within 2.32 degrees, so the phase itself is not what fails.

## Predictor

predict finds the loop's state for each itune. It holds the control net vctl with a source in every deck, measures the ports at a first control of 1 V, runs the detector with node 2 driven by sines of 0.15 to 0.45 V at the predicted f0 and every other node held, and takes the amplitude at which the error amplifier's current into the held control is zero. A DC sweep of gm1 at nine controls gives the describing-function gm1 at that amplitude, and a secant on the control, with the ports measured again at each step, finds where it equals the gm1 that equation (5) needs. Below the range the loop rests at its floor and the amplitude is that at which the floor's gm1 limits. The coupling that bypasses gm1 is read from a copy held at the other end of the control range. A lead of gm1 is modelled as a zero.

Against the enable runs above, predict's f0 (the sizer's table) is 0.4 to 5.6 % off at the bottom of the range and 0.7 to 16 % low at the top, most at fast, where node 2's lead is largest. At 4 MHz its f0 is 1.5 to 1.7 % low and its control within 8 mV of the runs' (``doc/loop_corners.py``), but its Vo2 is 19 % high at tt and 5 % at fast. The cause is not found yet (design review D9). One row takes about 50 s on one thread on the schematic.

## Status

The candidate is not the cell that signoff judges yet. A layout of the first candidate (commit 224a571) was drawn by the generator with a floorplan for its devices and passed drc, lvs and pex at 211 x 311 um (65,635 um2). That floorplan is not in this repository, and the netlist has changed since, so these figures cannot be repeated from here. They are kept because they show what stops the signoff run:

| Item | Measured on the first candidate | Needed |
|---|---|---|
| predict on the extracted netlist | 7 min 55 s for one itune (tt, 0 C, 0.15 uA, one thread, an otherwise idle machine) | the tune bench needs two itune values in each of its twelve runs and the steady bench two or three at each corner, within the 60 minutes of CI |
| predict's accuracy after extraction | 3.04 MHz and a control of 0.32 V at tt and 3.17 uA, against 3.35 MHz and 0.62 V in a transient of the extracted netlist started from that state | the project's tune_prediction row holds 10 % at both ends |
| phase after extraction | worst step 86.60 degrees (3.4 from 90), with THD at Vo1 of 1.87 %, in the same transient | 3 degrees |
| coupling after extraction | 2.80 fF between node 2 and node 1 nets (bpd-ta 0.92, bpd-tb 0.88, fa-ta 0.68 fF), most of it inside the gm1 pairs | the sizer's C12 budget, 0.35 fF at 8 MHz with no residual |

The tune bench cannot run the candidate from enable (D1), predict is too slow on an extracted netlist and not yet accurate enough on this one (D9), and the steady bench's samples need a detector against node 2's own mean (design review R26, R31). The cell that signoff judges therefore stays the first cut, on which the steady bench prints nan, because the first cut has no loop state to start from.
