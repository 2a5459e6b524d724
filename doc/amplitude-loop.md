# Linear gm1, the amplitude loop and the lead

gm1 is a PMOS pair whose tail current an amplitude loop sets. The pair sees a third of each input through resistive dividers, so it stays linear over the Vo2 amplitude that the loop holds, and every current that reaches the z node is a ratio of the loop's control current or a fixed current sunk through a replica of its load. Capacitors across the upper divider resistors give gm1's input a lead, which cancels most of the delay around the loop. The loop senses the peak of node 2 with a DC-coupled follower, compares it with a follower of vcm1 plus the target, and drives the control through a proportional and integral network. The netlist, design/vdta_osc_loop.spice, is hand-written. Its passives follow design/vdta_osc.sizes.toml, which `python -m sizing size` writes, and its lead capacitors stay smaller than the file's for the reason given under the lead. It is the candidate for the cell and not yet the vdta_osc that signoff judges, for the reasons under status at the end.

## gm1

| Part | Devices | Value |
|---|---|---|
| input followers | XMFP (vo1 to bp), XMFM (vo2 to bm), XMFR (vcm1 to vr) | 6 uA each |
| dividers | XRPT, XRPB and XRMT, XRMB, rppd | 40 kOhm over 20 kOhm, a = 1/3 |
| lead capacitors | XCPT (bp to bpd), XCMT (bm to bmd), cmim | 3.5 um square |
| pair and copy pair | XMQ1A1 to XMQ2B2, 2 um / 0.5 um, wells on vdd | tail 2 Ic each |
| fold sinks | XMNSA, XMNSB from nc; XMNFA, XMNFB from nf | 3 Ic + 6 uA |
| fold loads | XMPLA, XMPLB from pc; XMPLFA, XMPLFB from pb | 2 Ic + 6 uA |
| control | XMNC with XRC (94 kOhm) from vctl, XMNFL floor | Ic = 0.25 uA + (vctl - VGS) / 94 kOhm |

The pair's z side carries Ic at balance, so the fold sink of 3 Ic less Ic leaves 2 Ic for the cascode, which the load of 2 Ic returns. The control current goes through the diode pc, whose copies set the tails and loads, and through a second diode nc for the sinks, so that the z node stays balanced while the loop moves Ic over its range. With a fixed sink and load the z current would be tens of microamps off balance at enable, and node 1 or node 2 would leave its window. A fixed 6 uA runs through each fold cascode as well. It sets the cascode's gm, and with it the pole of the fold node, which was most of gm1's delay. Its sink is a mirror of nf, a diode fed by a copy of the load with the same cascode (XMPFR, XMPFC), and the diode sits under its own cascode (XMNCN) at the fold node's level, because at this current the diode's larger VDS put the sink a few percent off the load and moved node 2 by about 60 mV. `build/venv/bin/python doc/loop_balance.py` holds nodes 1 and 2 at vcm1 and the control at 0 to 2 V (tt, itune 0.94 uA) and prints the current that the cell drives into node 1: -26, -26, +54, +247 and +378 nA at 0, 0.5, 1, 1.5 and 2 V. The settled controls lie between 0.69 and 1.33 V (range over itune and settled state, below), where the imbalance is under 0.2 uA.

With a third of the input, the pair sees about 75 mV of the 0.25 V on Vo2 at fast (the transient with the taps written, below). It runs in moderate inversion, where the linear range of a pair is about 2 / (gm/ID), and THD at Vo1 stays below 1 % at the three corners (settled state, below). The pair's wells sit on vdd. With the bulk on the tail, the drain junctions of the node 2 devices coupled the tail, which carries V2 / 6, into z.

The dividers are 40 over 20 kOhm so that node 2's follower stays well inside its 6 uA. With 20 over 10 kOhm the follower drove 4.8 uA of signal current into the divider, its current swung between about 1 and 11 uA in each cycle, and its output carried 6.7 % of second harmonic, which the pair passed to node 1: THD at Vo1 was 3.2 % at fast, almost all of it second harmonic (design review D13). With 60 kOhm the signal current is 2.9 uA, the follower's gain rises from 0.69 to 0.77, and the second harmonic at Vo1 falls to 0.9 % (transients at fast from the steady bench's state with the taps written, whose output was not kept).

`build/venv/bin/python doc/loop_divider.py` measures the divider taps at 4 MHz (tt, itune 0.94 uA, nodes 1 and 2 held at vcm1), with and without the lead capacitors: without them each tap lags its follower by 0.27 to 0.28 ns, a load of about 20 fF at the divider's 13.7 kOhm (the drawn rppd at tt), and with the 3.5 um capacitors the taps lead by 0.24 ns.

## Amplitude loop

| Part | Devices | Value |
|---|---|---|
| peak detector | XMPK follower on vo2, XCPK, XMNPK | 2 pF, 0.1 uA |
| target | XMPTG into XRT from vcm1, follower XMPR with XMNPR | 1 uA x 200 kOhm, pr at vcm1 + 0.2 V - VGS |
| ripple filter | XRF, XCF, then XCP on vctl | 500 kOhm and 1 pF, 0.25 pF |
| error amplifier | XMPEA, XMPEB with XRDA, XRDB, tail XMPOT | 2 uA tail, 500 kOhm each side, about 2 uS |
| PI network | XRZ in series with XCI | 1.2 MOhm, 8.3 pF |
| power-down | XMPDC pulls vctl to vss, XMPUC pulls pc to vdd, XMPDN pulls nc to vss | |

The detector reads pk = peak of Vo2 - VGS, and the loop settles where the filtered pk equals pr. The loss of the follower, which conducts only near the peak, adds about 0.07 V to the 0.2 V target, and the error amplifier's offset takes about 0.03 V off (predictor, below), so Vo2 settles at 0.20 to 0.25 V at 4 MHz. The detector's sink is 0.1 uA. With 0.25 uA it drooped by about 0.1 V in each cycle at the bottom of the range at 85 C, and the loop squegged there with an envelope near 0.4 MHz (enable runs whose output was not kept, design review D6). The error amplifier's PMOS input leaves saturation once vctl rises above pkf by |Vtp|, 1.64 V at slow and 85 C, so XRC is 94 kOhm and the settled controls stay below 1.35 V (D5).

## Loop delay and the lead

At the top of the range f0 is set by the delays of the two transconductors and the coupling C12 from node 2 into node 1, which k multiplies. To first order

    gm1 R1 = (1 - gm2 R1 C12 / C2) / (1 + gm2 res / C2)
    w0^2   = wi^2 (1 - wi^2 R1^2 C1 C12) / (1 + wi^2 R1 C1 res),   wi^2 = gm2 / (R1 C1 C2)

where res is tau1 + tau2 less the lead. Node 2's loss helps here. A conductance beside C2 advances V2 by 1 / (w C2 R_vx), which acts as a lead of 1 / (w^2 C2 R_vx), and the sizer subtracts it from the residual (sizing/size.py, node2_lead). At fast, 85 C and 12 uA the candidate's 14.7 MOhm is worth 0.20 ns at 8 MHz. With it the forms give 8.59 MHz and a settled gm1 R1 of 0.459, as predict's model does, and without it 6.6 MHz and 0.27 (tests/cases/candidate_point.json, written by tests/cases/make_candidate_point.py, and tests/test_size.py::test_first_order_at_a_point_of_the_candidate).

The first candidate (commit 224a571) ran at 4.6 MHz at 12 uA at tt, and predict put it at 4.4 to 4.8 MHz at the six corner and temperature points, with gm2's delay at 0.5 to 0.9 ns (predict runs whose output was not kept). Most of that delay did not belong to gm2. `build/venv/bin/python doc/loop_delay.py NETLIST` measures gm2's delay at 8 MHz and 12 uA with nodes 3 and 4 held and with them on their loads:

| Corner | Temp (C) | 224a571: held (ps) | on loads (ps) | node 4 into node 2 (uS) | this netlist: held (ps) | on loads (ps) | node 4 into node 2 (uS) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 298 | 385 | 1.99 | 179 | 182 | 0.69 |
| tt | 85 | 316 | 403 | 2.04 | 173 | 178 | 0.73 |
| slow | 0 | 289 | 344 | 1.58 | 196 | 197 | 0.61 |
| slow | 85 | 305 | 353 | 1.63 | 185 | 188 | 0.65 |
| fast | 0 | 307 | 472 | 2.73 | 186 | 194 | 0.83 |
| fast | 85 | 329 | 509 | 2.80 | 180 | 192 | 0.89 |

R3 carries the whole x- current, and the old vcm3 follower put about 4 kOhm in series with it. vcm3 swung with node 4, and the swing reached vcm1, gm2's reference input, through the gate filters that the vcm followers share. The path showed as a conductance from node 4 into node 2 and added up to 0.18 ns, most at the fast corner, which made the needed lead follow the passive corner the wrong way. vcm3 is now a super source follower (XMNF3 with its drain load XMPF3, and XMPS3 from vdd), whose output resistance is small against R3. Its output is inductive, and with R3 that turned node 4's phase by -3.0 to -3.4 degrees at 4 MHz (node4_deg of a sizer run without XC4, whose output was not kept), so XC4 (1 pF) sits on node 4. The inductive and the capacitive term both grow with frequency, so they cancel over the range. The second part of gm2's old delay came through its tail. The tail node carries V1 / 2, and the tail device's gate-drain capacitance moved nt, which the 20-fold mirror turned into a tail current in quadrature. The tail is now cascoded (XMNTC), and the itune mirrors are low-voltage cascodes on the divider tap d13, so that all three mirror devices see the same VDS. XMNOF takes 0.1 uA from the itune input, which lowers the bottom of the range to keep f0_low at the fast corner.

The lead capacitors sit across the upper divider resistors, so they follow the passive corner and hardly the temperature. The sizer sizes them at the top of the range at slow and 85 C (design review R24), where the budget is tightest, to what they take off the residual less node 2's lead on a copy of the netlist without them. C2 is 3 um square in place of 7 um, so that gm2 at 12 uA is 1.58 times the gm2 that ideally gives 8 MHz at slow and 85 C.

`build/venv/bin/python -m sizing size design/vdta_osc_loop.spice --jobs 8` measured, at both ends of the itune range (design/vdta_osc.sizes.toml, 17 min 33 s with eight jobs, on the netlist with R1 at 35 um segments, which then took the file's 34.8 um):

| Corner | Temp (C) | itune (uA) | tau1 (ps) | tau2 (ps) | tau_z (ps) | residual (ps) | node 2 lead (ps) | C12 (fF) | gm1 R1 settled | floor | ceiling | f0 predicted (MHz) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 12 | -16 | 183 | 456 | 166 | 62 | 0.23 | 0.41 | 0.21 | 1.19 | 8.04 | 0.021 |
| tt | 0 | 0.2 | 22 | 3302 | 467 | 3324 | 18 | 0.49 | 0.74 | 0.21 | 1.20 | 1.43 | |
| tt | 85 | 12 | 30 | 179 | 452 | 210 | 114 | 0.21 | 0.50 | 0.15 | 1.16 | 8.02 | 0.010 |
| tt | 85 | 0.2 | 145 | 4481 | 465 | 4627 | 12 | 0.14 | 0.74 | 0.15 | 1.16 | 1.19 | |
| slow | 0 | 12 | -31 | 197 | 556 | 166 | 65 | 0.08 | 0.53 | 0.22 | 1.08 | 8.18 | 0.099 |
| slow | 0 | 0.2 | 191 | 3372 | 569 | 3563 | 17 | -0.48 | 0.75 | 0.22 | 1.08 | 1.30 | |
| slow | 85 | 12 | 74 | 187 | 551 | 260 | 143 | -0.25 | 0.73 | 0.16 | 1.04 | 8.60 | 0.379 |
| slow | 85 | 0.2 | 666 | 4619 | 567 | 5285 | 11 | -2.07 | 0.75 | 0.16 | 1.04 | 1.08 | |
| fast | 0 | 12 | 43 | 194 | 364 | 237 | 128 | 0.26 | 0.36 | 0.20 | 1.33 | 8.53 | 0.376 |
| fast | 0 | 0.2 | 56 | 3217 | 375 | 3273 | 19 | 0.69 | 0.73 | 0.20 | 1.33 | 1.59 | |
| fast | 85 | 12 | 70 | 192 | 360 | 262 | 204 | 0.32 | 0.46 | 0.14 | 1.29 | 8.57 | 0.380 |
| fast | 85 | 0.2 | 104 | 4297 | 372 | 4401 | 14 | 0.65 | 0.74 | 0.14 | 1.29 | 1.33 | |

tau1 holds the lead, tau_z is what the lead capacitors take off the residual less node 2's lead, and node 2's lead is taken at 8 MHz. The margin is the real-part balance at 8 MHz, which must not be negative. The budget line at slow and 85 C allows 107 ps of residual with no C12, or 0.34 fF of C12 with no residual, at a gm2 of 1.58 times the ideal. At the bottom of the range at slow and 85 C predict read tau1 at 666 ps and C12 at -2.1 fF, far from the neighbouring points; the bottom's f0 rests on gm2's 4.6 ns and agrees with the tune bench within 0.5 %, so this point was not traced further. At 4 MHz the sizer gives:

| Corner | itune (uA) | k | k window | Vo1, Vo2, Vo3, Vo4 (mV) | k term | node 2 | node 3 | node 4 | copy | x- | worst step | left (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.942 | 28.2 | 25.1 to 28.8 | 7.7, 257, 1.85, 12.5 | 2.03 | 0.62 | 0.92 | 0.10 | -0.70 | -0.30 | 2.23 | 0.77 |
| slow | 1.311 | 33.7 | 28.7 to 35.4 | 5.9, 223, 1.81, 12.0 | 1.70 | 0.53 | 1.18 | 0.38 | -0.68 | -0.28 | 2.16 | 0.84 |
| fast | 0.735 | 23.0 | 22.5 to 26.2 | 8.9, 256, 1.64, 11.9 | 2.49 | 0.68 | 0.67 | -0.50 | -0.71 | -0.33 | 2.43 | 0.57 |

The phase terms are in degrees. The worst step is predict's, from its four output phases, and what is left for mismatch is the specification's 3 degrees less that step. The AGC target is 0.26 V on Vo2 at tt. R1 is sized for k = 28 at tt (34.8 um segments, 180 kOhm), and R2 is 7.5 um, half the first candidate's, to halve node 3's term.

The sizer proposes 3.9 um for the lead, while the netlist keeps 3.5 um. Its rule cancels the effective residual (residual less node 2's lead) at slow and 85 C, where it is +117 ps, completely, and a loop with no residual left settles at a high control. At 3.9 um the tune bench gave 9.87 MHz and 397.6 uA at slow and 85 C, 0.6 % under the specification's 400 uA, with the control at 1.40 V and a settling time of 310 us from enable, and it raised the top at slow and 0 C from 8.30 to 8.88 MHz (the tune bench stopped after eight of its twelve runs and ``doc/loop_enable.py``, on that netlist, output not kept). 3.5 um keeps both margins near 4 % (design review D8, listed as ``miss:candidate_lead``).

In the sizer's run above, every top end lies inside the joint budget at 8 MHz, the settled gm1 R1 stays between the loop's floor (control 0 V) and its ceiling (1.5 V), and the loop's reach at 2.4 V stays far below the gm1 at which the copy with nine of ten R1 segments bypassed would oscillate. The least margin is 0.010, at tt and 85 C, where predict puts the top at 8.02 MHz; the tune bench runs that point at 8.40 MHz (range over itune, below). The effective residual runs from +58 ps at fast and 85 C to +117 ps at slow and 85 C, because the passive lead does not track the delays (design review R28). predict's C12 in the same run is -0.25 to 0.32 fF at the top. Its magnitude is above the 0.1 fF that would leave the layout its part of the budget at five of the six points, all but slow and 0 C (0.08 fF). A lead that trims itself until the settled gm1 equals a replica of 1 / R1, preset at enable, is the next step, and C12 has to come down before extraction.

The lead was reached in four steps. The first candidate's 40 fF gave 4.6 MHz at tt, and widening the capacitors alone to 96 and 150 fF gave 5.1 and 5.8 MHz, with no start from enable at 216 fF (design review, measurements at the review of the loop candidate). With the delays cut at their sources as above, the passive lead brought the top to 8.1 MHz and more at every point. While the sizer's rule took the lead from tau1 alone, its proposals swung between 4.1 and 4.8 um on successive runs, because the capacitors also load the node 2 follower and change node 2's loss, so the rule now takes the whole effective residual (D8). With the dividers at 40 over 20 kOhm for THD (D13), an AC run of the taps at 8 MHz at slow and fast put the lead of the 4.1 um capacitors on the old divider between those of 3.4 and 3.8 um on the new one (a scratch deck whose output was not kept), and 3.5 um raised the least top, slow at 0 C, from 8.10 to 8.30 MHz.

## Range over itune

`signoff sim signoff/vdta_osc.toml tune --schematic -j 4 -D variant=_loop` runs the tune bench on the candidate's schematic with benches/tune_loop.sp, which differs from the first cut's deck only in its windows: both ends run 300 us from enable, against 40 and 15 us for the first cut, because the loop settles 83 to 191 us after enable from rest (below). The post script is the first cut's, so the f0 and Vo2 of each end come from the last ten cycles, behind the same oscillation guard, and predict runs on the netlist of each run. Twelve runs, each corner at its own temperature and at 0, 27 and 85 C, took 34 min with four at a time, beside the steady run on four more cores:

| Corner | Temp (C) | f0 at 0.2 uA (MHz) | f0 at 12 uA (MHz) | supply at 12 uA (uA) | Vo2 at 0.2 / 12 uA (V) | predicted f0 at 0.2 / 12 uA (MHz) | predicted Vo2 (V) | f0 error (%) | Vo2 error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.438 | 8.301 | 363.1 | 0.264 / 0.299 | 1.434 / 8.046 | 0.280 / 0.319 | 3.1 | 6.4 |
| tt | 27 | 1.342 | 8.208 | 364.9 | 0.258 / 0.290 | 1.342 / 7.931 | 0.273 / 0.306 | 3.4 | 5.7 |
| tt | 85 | 1.169 | 8.398 | 373.0 | 0.248 / 0.265 | 1.190 / 8.026 | 0.260 / 0.283 | 4.4 | 6.8 |
| slow | 0 | 1.319 | 8.297 | 363.1 | 0.257 / 0.287 | 1.306 / 8.188 | 0.288 / 0.319 | 1.3 | 11.8 |
| slow | 27 | 1.233 | 8.280 | 366.2 | 0.248 / 0.273 | 1.223 / 8.171 | 0.276 / 0.301 | 1.3 | 11.4 |
| slow | 85 | 1.079 | 8.721 | 380.5 | 0.230 / 0.227 | 1.079 / 8.610 | 0.254 / 0.249 | 1.3 | 10.4 |
| fast | 0 | 1.582 | 9.173 | 366.9 | 0.259 / 0.285 | 1.595 / 8.543 | 0.265 / 0.295 | 6.9 | 3.6 |
| fast | 27 | 1.476 | 9.174 | 369.4 | 0.256 / 0.278 | 1.498 / 8.427 | 0.262 / 0.290 | 8.1 | 4.2 |
| fast | 85 | 1.283 | 9.782 | 382.6 | 0.251 / 0.260 | 1.335 / 8.585 | 0.259 / 0.280 | 12.2 | 7.7 |

On the schematic the range holds at every point with margin. The top lies 3.7 % above the specification's 8 MHz at slow and 0 C, the least, and the bottom 21 % below its 2 MHz at fast and 0 C. The supply at the top is at most 382.6 uA, at fast and 85 C, 4.3 % under the specification's 400 uA; the row idd_active takes the corners at their own temperatures, where the most is 380.5 uA at slow. With the dividers at 20 over 10 kOhm and 4.1 um capacitors the same points gave 8.09 MHz at slow and 0 C and 400.3 uA at fast and 85 C (the same command on commit 1749fbf with this deck, output not kept): the new divider's lead spreads less towards fast, where the loop was over-cancelled, so the control there fell from 1.00 to 0.81 V and the gm1 currents with it (design review D11, D13).

predict's f0 is low at the top, by 1.3 % at slow up to 12.2 % at fast and 85 C, and its Vo2 is high by 3.6 to 11.8 %. Both are over the 10 % of the project's prediction rows at some points (design review D9).

`build/venv/bin/python doc/loop_enable.py tt@0=12u tt@85=12u slow@0=12u slow@85=12u fast@0=12u fast@85=12u tt@0=0.2u tt@85=0.2u slow@0=0.2u slow@85=0.2u fast@0=0.2u fast@85=0.2u` enables the candidate in the same way and runs each point for 400 us on one thread. It also gives the time to settle and the control. f0 is taken over the last 20 cycles and the supply current, which takes in iref and itune, over the last 10 us. Three runs of four points each, beside other runs:

| Corner | Temp (C) | itune (uA) | settled to 2 % after enable (us) | f0 (MHz) | Vo2 (V) | control (V) | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 12 | 106.3 | 8.301 | 0.299 | 0.758 | 363 |
| tt | 85 | 12 | 122.7 | 8.398 | 0.265 | 0.837 | 373 |
| slow | 0 | 12 | 145.7 | 8.297 | 0.287 | 0.914 | 363 |
| slow | 85 | 12 | 190.5 | 8.721 | 0.227 | 1.117 | 381 |
| fast | 0 | 12 | 83.3 | 9.174 | 0.285 | 0.693 | 367 |
| fast | 85 | 12 | 103.1 | 9.783 | 0.260 | 0.813 | 383 |
| tt | 0 | 0.2 | 141.9 | 1.439 | 0.264 | 1.045 | 120 |
| tt | 85 | 0.2 | 111.1 | 1.169 | 0.248 | 1.011 | 126 |
| slow | 0 | 0.2 | 185.1 | 1.319 | 0.257 | 1.146 | 117 |
| slow | 85 | 0.2 | 152.8 | 1.079 | 0.230 | 1.127 | 122 |
| fast | 0 | 0.2 | 105.8 | 1.582 | 0.259 | 0.939 | 126 |
| fast | 85 | 0.2 | 96.2 | 1.283 | 0.251 | 0.911 | 132 |

Both benches agree within 0.01 MHz and 1 uA where they share a point. The loop settles 83 to 191 us after enable from rest, because the oscillation first grows while the bias nets are still charging, node 2 leaves its window, the peak detector charges to near the rail, and the loop's control then waits for the detector's 0.1 uA sink and climbs at the error amplifier's 0.2 uA into XCI (the waveforms of the same enable runs on the netlist of commit 1749fbf, read at tt and 0 C and slow and 85 C at 12 uA and at fast and 85 C at 0.2 uA). The start-up presets, not built yet, are to bring the block to its state within the specification's 5 us, and with them the tune bench's windows can come back to those of the first cut (design review D1).

## Settled state at 4 MHz

`signoff sim signoff/vdta_osc.toml steady --schematic -j 4 -D variant=_loop` runs the steady bench on the candidate at each corner and in the 30 mismatch samples at tt (16 min 41 s, beside a tune run on four more cores). At each corner the bench brackets 4 MHz with predict around the sizer's itune_4mhz_ua, starts a transient of 30 us from the loop's predicted state, makes at most one correction probe, and takes its figures from the last ten cycles.

| Corner | itune (uA) | f0 (MHz) | phase error (deg) | steps (deg) | THD Vo1 (%) | Vo2 run / predicted (V) | Vo1 (mV) | drift (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.903 | 4.000 | 2.27 | 90.18, 90.92, 91.16, 87.73 | 0.46 | 0.241 / 0.256 | 7.6 | 0.06 |
| slow | 1.262 | 4.001 | 2.21 | 90.15, 91.07, 90.99, 87.79 | 0.16 | 0.198 / 0.222 | 5.4 | 0.79 |
| fast | 0.698 | 4.000 | 2.49 | 90.25, 90.51, 91.72, 87.51 | 0.94 | 0.248 / 0.256 | 9.2 | 0.03 |

At each corner one probe lands within 0.03 % of 4 MHz (design review R27), and the phase error lies within 0.06 degrees of the sizer's predicted worst step. The worst step is Vo4 to Vo1, where the k term and node 3 add. The phase row holds at all three corners, with 0.51 to 0.79 degrees left for mismatch, and THD at Vo1 is below 1 %. The Vo1 amplitude, 5 to 9 mV, is far from the 300 mV of the stretch row, because Vo1 is Vo2 over k.

The loop's integral path settles with a time constant of about 10 us (XRZ with XCI), so the bench runs 30 us. With 12 us it took its figures on the loop's way to the settled state, and at slow it printed nan (design review D12). At slow the drift is still 0.79 % over the last ten cycles, inside the guard's 2 %.

`build/venv/bin/python doc/loop_corners.py` repeats these runs with its own probe and also reads gm1 R1 with the control held at 0 V and at vdd (7 min 30 s, the three corners at once):

| Corner | f0 at predict's itune (MHz) | control predicted / run (V) | Vo2 predicted / run (V) | gm1 R1 settled | at 0 V | at vdd | phase error predicted / run (deg) |
|---|---|---|---|---|---|---|---|
| tt | 4.076 | 1.134 / 1.157 | 0.256 / 0.241 | 0.85 | 0.19 | 1.96 | 2.28 / 2.27 |
| slow | 4.069 | 1.302 / 1.327 | 0.221 / 0.199 | 0.89 | 0.16 | 1.32 | 2.19 / 2.21 |
| fast | 4.100 | 0.986 / 1.014 | 0.256 / 0.248 | 0.80 | 0.20 | 2.41 | 2.51 / 2.49 |

Its probes land on the steady bench's itune and give the same steps and THD. predict's phase error from its output phases lies within 0.02 degrees of the runs', its f0 is 1.7 to 2.5 % low, and its control 23 to 28 mV low. At slow the control settles at 1.33 V, below the error amplifier's limit of 1.64 V (D5).

## Mismatch

The same run's 30 samples start from the typical state at tt and never probe:

| Samples | Result |
|---|---|
| 23 | settled, phase error 2.17 to 2.47 degrees, Vo2 0.15 to 0.36 V, THD at Vo1 0.19 to 4.45 % |
| 2 | envelope drift of 2.6 and 4.1 % over the last ten cycles |
| 5 | Vo2 amplitude below half of the expected (0.05 to 0.12 V) |

The z node balance rests on mirrors of a few microamps, and under mismatch it moves node 2's DC level by the imbalance over gm1. The detector, referred to vcm1, reads the shift as amplitude (design review R26): the settled samples hold Vo2 anywhere from 0.15 to 0.36 V, THD follows the amplitude, and the samples that do not settle are those whose shift is largest. A detector that takes the peak against node 2's own mean, held before release (R26, R31), and a servo of node 2's DC level while the block is held (R20) are the way to close the phase row under mismatch. The settled samples stay within 2.47 degrees, so the phase itself is not what fails. The longer window and predict's detector at the settled control raised the settled samples from 7 to 23.

## Predictor

predict finds the loop's state for each itune. It holds the control net vctl with a source in every deck, measures the ports at a first control of 1 V, runs the detector with node 2 driven by sines of 0.15 to 0.45 V at the predicted f0 and every other node held, and takes the amplitude at which the error amplifier's current into the held control is zero. A DC sweep of gm1 at nine controls gives the describing-function gm1 at that amplitude, and a secant on the control, with the ports measured and the detector run again at each step, finds where it equals the gm1 that equation (5) needs. Below the range the loop rests at its floor and the amplitude is that at which the floor's gm1 limits. The coupling that bypasses gm1 is read from a copy held at the other end of the control range. A lead of gm1 is modelled as a zero.

The detector is run again because the error amplifier's offset follows the control. Its NMOS mirror sees the control as the output's drain voltage and its own gate voltage on the diode side, so the loop settled with pkf about 27 mV below pr at tt and 31 mV at slow, and read at 1.0 V and at the settled 1.23 V the target was 0.269 and 0.241 V (tt, 0.913 uA; transients of 80 us from the steady bench's states and predict runs on the netlist of commit 1749fbf, whose output was not kept). While predict read it once at 1 V, its Vo2 was 16 % above the settled run at tt (design review D9).

Against the tune bench (range over itune, above), predict's f0 is within 4 % at the bottom of the range and 1.3 to 12.2 % low at the top, most at fast, where node 2's lead is largest, and its Vo2 is 3.6 to 11.8 % high. At 4 MHz its Vo2 is 6, 12 and 3 % above the steady bench's at tt, slow and fast. One row took 1 min 45 s on one thread on the schematic (tt, 0.9 uA, with three other runs on the machine), where it took about 50 s while the detector was read once.

## Status

The candidate is not the cell that signoff judges yet. A layout of the first candidate (commit 224a571) was drawn by the generator with a floorplan for its devices and passed drc, lvs and pex at 211 x 311 um (65,635 um2). That floorplan is not in this repository, and the netlist has changed since, so these figures cannot be repeated from here. They are kept because they show what stops the signoff run:

| Item | Measured on the first candidate | Needed |
|---|---|---|
| predict on the extracted netlist | 7 min 55 s for one itune (tt, 0 C, 0.15 uA, one thread, an otherwise idle machine) | the tune bench needs two itune values in each of its twelve runs and the steady bench two or three at each corner, within the 60 minutes of CI |
| predict's accuracy after extraction | 3.04 MHz and a control of 0.32 V at tt and 3.17 uA, against 3.35 MHz and 0.62 V in a transient of the extracted netlist started from that state | the project's tune_prediction row holds 10 % at both ends |
| phase after extraction | worst step 86.60 degrees (3.4 from 90), with THD at Vo1 of 1.87 %, in the same transient | 3 degrees |
| coupling after extraction | 2.80 fF between node 2 and node 1 nets (bpd-ta 0.92, bpd-tb 0.88, fa-ta 0.68 fF), most of it inside the gm1 pairs | the sizer's C12 budget, 0.35 fF at 8 MHz with no residual |

The tune bench judges the candidate only with windows of 300 us, which after extraction would cost at least eleven times the first cut's tune runs, until the start-up presets are built (D1). predict is too slow on an extracted netlist, and its top f0 is still 12 % low at fast and 85 C on the schematic (D9). The steady bench's samples need a detector against node 2's own mean (design review R26, R31). The cell that signoff judges therefore stays the first cut, on which the steady bench prints nan, because the first cut has no loop state to start from.
