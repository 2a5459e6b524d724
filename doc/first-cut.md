# First cut of vdta_osc

The first cut is the whole oscillator in sg13_hv devices, sized from a hand calculation, with the gm1 bias fixed. It has no amplitude loop and no enable kick yet, so the amplitude is set by gm1 running into its tail current. The netlist, design/vdta_osc.spice, is hand-written.

## Circuit

### gm1

gm1 is a PMOS pair in weak inversion with a 3 uA tail, each side two 3 um / 0.5 um devices. The z output is the drain of the v- side, folded into an NMOS cascode at node fa and delivered to node 1 against a cascoded PMOS load. The fold sink carries 6 uA and the load 4.5 uA, so the net z current swings between -1.5 and +1.5 uA, and the DC balance only rests on currents of the same size as the signal. The copy zc is a second, identical pair and fold into node 3, which makes the copy positive without a mirror.

Both pairs take their gates through 4 uA NMOS source followers, bp from node 1 and bm from node 2. Without them, the common source of each pair follows node 2 whenever the v- side conducts, and the Cgs of the v+ side couples node 2 into node 1. That is a capacitance C12 from node 2 to node 1, and the loop multiplies it by k. A phasor split of the node 1 currents in a schematic transient at itune = 0.4 uA (with the earlier C1 of 2 pF) found that the gm1 output supplied 1.28 uS of the 1.83 uS that R1 took, the rest coming from that Cgs. With the followers the split was 1.66 uS of 1.84 uS, and the remaining 0.11 uS came from the gm2 input. The followers shift the pair down by one Vgs, so the fold cascodes take their gate from their own tap (vbf, 0.4 vdd) and the pair keeps 0.5 V of Vds.

C1 is 6 pF and R1 184 kOhm. The first version of this cut (commit dc3296a) had 2 pF and 555 kOhm, and C1 was tripled with R1 cut to a third, so R1 C1 and k are unchanged. At a fixed R1 C1 the ceiling that C12 puts on f0 grows as sqrt(C1 / C12), and the larger gm1 currents make the fold 10 times faster. A schematic run at tt with itune = 12 uA and C12 added on purpose gave 9.25, 8.54 and 7.27 MHz for 0, 1 and 3 fF, and 10.01 MHz for -1 fF, so every femtofarad of layout coupling from node 2 into node 1 costs about 0.7 MHz at the top of the range.

### gm2

gm2 is an NMOS pair (2 x 50 um / 0.5 um a side) with a tail of 20 times itune. x+ is the drain of the device whose gate is on vcm1, through an NMOS cascode into node 2, with a cascoded PMOS load of 10 times itune. x- is the drain of the device on node 1, through an NMOS cascode into node 4, with a cascoded PMOS load of 9 times itune. The loop holds the x+ current at zero on average, so any error between the two loads and the tail ends up at x-, doubled. The x- load is therefore 10 % short, so that the rest of the x- current always flows out of the vcm3 follower, which can source any current but sink only its 10 uA bias. With a full x- load, the mirror error cut the follower off for part of each cycle and moved vcm3 by 0.14 V.

### References and enable

| Net | Source | Value |
|---|---|---|
| vref | 20-unit rhigh divider, 1 pF | vdd / 2 |
| vbf, vbp, vbn | 40-unit rhigh divider, 1 pF each | 0.4, 0.55 and 0.625 vdd |
| vcm0 | OTA around a 5 uA NMOS follower, 1 pF | vref |
| vcm1 | 20 uA follower, gate through 100 kOhm and 1 pF, 2 pF | R1 return and gm2 reference |
| vcm2, vcm3 | 5 uA and 10 uA followers, gates filtered the same way | R2 and R3 returns |
| nb | iref into a 5-finger NMOS diode | 1 uA a finger |
| nt, pt | itune into a 10 um / 1 um NMOS diode, 2 pF on nt | itune a unit |

The OTA only regulates the replica vcm0. The three followers run at the same current density (0.25 uA a micron of width), so their outputs sit within a few millivolts of vcm0, and at the oscillation frequency each is a plain 1 / gm source with no loop around it. R1, R2 and R3 each return to a follower of their own, so the output current of one resistor never moves the reference of another node or of gm2. Two earlier versions failed here. With one shared vcm, the R3 current moved vcm1 by 60 mV. With one OTA for each return, each loop crossed over near 4.5 MHz, where the follower output is half reactive, and a schematic run at tt put two of the adjacent steps at 76 and 108 degrees. With the filtered replicas the same run gives 89.7, 92.9, 90.3 and 87.2 degrees. The cascode taps sit on a divider of their own, because the x+ cascodes couple the swing of node 2 into their gates.

When en is low every bias current stops: the iref and itune switches open, nb and nt are pulled to vss, pb, pt and the OTA mirror are pulled to vdd, the follower gates to vss, and the PMOS switches at the top of both dividers open, so that every tap falls to vss. An earlier version switched the dividers at the bottom, which let the taps float to vdd. The OTA input pair then conducted from the mirror pull-up into the output pull-down, and a transient with en low drew 70 uA.

### Passives

| Element | Drawn | Value (tt) |
|---|---|---|
| R1 | 10 rppd segments, 0.5 um x 36 um | 184 kOhm |
| C1 | cmim 63.2 um x 63.2 um | 6.0 pF |
| C2 | cmim 7 um x 7 um | 75 fF |
| R2 | rppd 1 um x 15 um | 4 kOhm |
| R3 | rppd 1 um x 7.5 um | 2 kOhm |

## Hand calculation

The formulas are in sizing/firstcut.py and are tested in tests/test_firstcut.py. The tables below are its output (`python3 -m sizing.firstcut`) and the runs named with them. The schematic figures come from `signoff sim signoff/vdta_osc.toml BENCH --schematic --corner C` on the netlist as committed with this note.

### k at each corner

rppd moves by +-10 % and cmim by +-10 %, so k = w C1 R1 at 4 MHz is 0.81 of typical at the fast corner and 1.21 at the slow one. C2' is C2 plus the 50 fF load plus 59 fF of node 2 inside the block, read from the delay bench on the schematic at tt.

| Corner | R1 (kOhm) | C1 (pF) | C2' (fF) | k at 4 MHz | atan(1/k) (deg) |
|---|---|---|---|---|---|
| tt | 185 | 6.00 | 184 | 27.9 | 2.05 |
| slow | 203 | 6.60 | 191 | 33.8 | 1.70 |
| fast | 166 | 5.40 | 176 | 22.6 | 2.53 |

k at the fast corner is 22.6, above the 19.1 that the k term alone needs for the specification's 3 degrees.

### Phase budget at 4 MHz, fast corner

The terms use the delay bench on the schematic at the fast corner with itune = 3 uA: R_vx = 4.01 MOhm, tau1 = 0 (it reads -1 ps), tau2 = 627 ps, and follower output resistances of 7.92 kOhm (vcm2) and 4.06 kOhm (vcm3). Node 3 and node 4 are taken as the 50 fF load plus 5 fF and 30 fF of drains.

| Term | Steps it moves | Size (deg) |
|---|---|---|
| k = w C1 R1 | vo3-vo4, vo4-vo1 | 2.53 |
| node 3 pole, R2 and its follower | vo3-vo4, vo4-vo1 | 0.94 |
| zc delay (as gm1) | vo3-vo4, vo4-vo1 | 0.00 |
| node 2 loss R_vx | vo1-vo2, vo2-vo3 | 3.21 |
| x+ delay of gm2 | vo1-vo2, vo2-vo3 | 0.90 |
| node 4 pole, R3 and its follower | vo2-vo3, vo3-vo4 | 0.70 |

Combined with their signs, the four steps are:

| Step | vo1-vo2 | vo2-vo3 | vo3-vo4 | vo4-vo1 |
|---|---|---|---|---|
| fast, 4 MHz (deg) | 87.69 | 93.91 | 89.57 | 88.83 |

The worst step is 3.9 degrees from 90 before mismatch. The node 2 loss is the largest term after k. R_vx must rise to tens of megaohms (longer x+ cascodes and loads) before the row can be met. The budget leaves out the lag of the copy zc behind z: it counts zc's delay as gm1's, 0.00 degrees, yet zc lags z by a few degrees, which moves the vo3-vo4 and vo4-vo1 steps. A schematic transient at tt with itune = 2.5 uA (5.6 MHz), with the fundamental of each output taken over its last whole cycles, gave steps of 89.7, 92.9, 90.3 and 87.2 degrees. After extraction the first cut fails both phase rows, at every corner and over the 30 mismatch samples, worst on the vo4-vo1 step, which extraction takes out of the row.

### Supply current

Every bias current except gm2 comes from iref. In the benches the iref and itune sources hang from the vdd supply, so the supply figure of a bench includes both pin currents.

| Branch | Current |
|---|---|
| PMOS reference (pb) | 1 uA |
| two dividers | 4.6 uA at 3.3 V |
| OTA | 2 uA |
| vcm0, vcm1, vcm2 and vcm3 followers | 5 + 20 + 5 + 10 uA |
| gm1 input followers | 2 x 4 uA |
| gm1 and its copy, tail and load | 2 x 7.5 uA |
| gm2 tail (x+ and x- loads and the vcm3 follower) | 20 itune |
| pt reference branch | itune |
| iref pin | 5 uA |
| itune pin | itune |
| total | 75.6 uA + 22 itune |

8 MHz at the slow corner needs gm2 = 0.65 mS with no delay (R1 C1 = 1.34 us, C2' = 191 fF). With gm / ID = 13 for the pair at that corner, that is 100 uA a side, itune = 10 uA and a total of 296 uA, against the specification's 400 uA. At the top of the first-cut range, itune = 12 uA, the hand sum is 340 uA, and the op bench reads 351, 344 and 361 uA at tt, slow and fast, pin currents included. The mirrors run with more Vds than their diodes, which accounts for the 1 to 6 % difference.

### Output amplitudes

With gm1 limiting hard at +-1.5 uA, the fundamental of the z current is 4 / pi x 1.5 uA, so Vo2 = 4 / pi x 1.5 uA x R1 = 0.35 V peak at tt. This is the expected amplitude of design/operating.sp. The other outputs follow from it at 4 MHz, where gm2 = 0.13 mS.

| Output | Relation | Peak at tt, 4 MHz |
|---|---|---|
| Vo2 | 4 / pi x I_lim x R1 | 353 mV |
| Vo1 | Vo2 / k | 12.6 mV |
| Vo4 | Vo2 (R2 + 8.7 kOhm) / R1 | 24.2 mV |
| Vo3 | gm2 (R3 + 4.5 kOhm) Vo1 | 10.7 mV |

The schematic transient at 5.6 MHz gave 7.3, 320, 13.7 and 20.5 mV for Vo1 to Vo4. The outputs differ widely in amplitude, because Vo1 is Vo2 / k and R2 is kept small against R1 to hold the phase of node 3. The 300 mV stretch row for Vo1 is out of reach with k near 28, since Vo2 would have to be k times 300 mV, far beyond the 3.3 V supply.

### Operating point and headroom

The op bench holds nodes 1 and 2 at vdd / 2 with itune = 12 uA, the top of the range, and prints the saturation margin Vds - Vdsat of the devices that set headroom.

| Net or margin (V) | tt | slow, 2.97 V | fast, 3.63 V |
|---|---|---|---|
| vcm1 / vcm3 | 1.645 / 1.608 | 1.478 / 1.431 | 1.812 / 1.781 |
| vbn / vbp / vbf | 2.06 / 1.81 / 1.32 | 1.85 / 1.63 / 1.18 | 2.26 / 1.99 / 1.45 |
| gm1 tail | 1.64 | 1.47 | 1.82 |
| gm1 pair | 0.80 | 0.73 | 0.82 |
| fold sink | 0.40 | 0.24 | 0.56 |
| gm1 load | 0.40 | 0.26 | 0.55 |
| gm2 tail | 0.60 | 0.40 | 0.80 |
| gm2 pair | 0.17 | 0.11 | 0.22 |
| x+ NMOS cascode | 0.40 | 0.43 | 0.35 |
| x+ PMOS load | 0.27 | 0.12 | 0.43 |
| x- NMOS cascode | 0.34 | 0.35 | 0.30 |
| node 2 window | 1.25 to 2.63 | 1.06 to 2.40 | 1.47 to 2.82 |

The gm2 pair and the x+ load are the tightest at the slow corner, with about 0.1 V each. Node 2 has 0.42 V below vcm1 at the slow corner, against the 0.35 V that the hand calculation gives for Vo2. vcm3 sits 30 to 50 mV under vcm1 because its follower carries the tenth of the x- current that the x- load leaves out.

### Loop delays

The delay bench holds every output at vdd / 2 and takes the phase of each transconductor at 4 MHz (itune = 3 uA) and at 8 MHz (itune = 12 uA) against 1 kHz, on the schematic and on the extracted netlist (`signoff sim signoff/vdta_osc.toml delay`, with and without --schematic).

| Figure | tt | slow | fast | tt, extracted | slow, extracted | fast, extracted |
|---|---|---|---|---|---|---|
| gm1 (uS) | 10.5 | 8.8 | 11.8 | 10.6 | 8.9 | 11.9 |
| tau1 at 4 MHz (ps) | 14 | 62 | -1 | 153 | 259 | 115 |
| tau1 at 8 MHz, itune 12 uA (ps) | 299 | 369 | 274 | 590 | 734 | 528 |
| gm2 at itune 3 uA (uS) | 329 | 275 | 369 | 324 | 271 | 363 |
| tau2 at 4 MHz (ps) | 624 | 624 | 627 | 888 | 867 | 944 |
| tau2 at 8 MHz, itune 12 uA (ps) | 322 | 322 | 325 | 410 | 406 | 427 |
| R_vx at 4 MHz (MOhm) | 4.9 | 6.2 | 4.0 | 7.5 | 9.8 | 5.7 |

Both delays are well above the 50 ps in each transconductor that a first-order budget allows for 8 MHz without a lead. With a pole on each transconductor the loop settles at gm1 R1 = 1 / (1 + k w (tau1 + tau2)), so k multiplies every delay. tau1 does not act as a fixed delay: on the schematic at tt it is 14 ps at 4 MHz and 299 ps at 8 MHz. An ideal v+ buffer in place of the follower removed 110 ps of 322 ps at 8 MHz (itune = 12 uA, in a run before nodes 3 and 4 were held), and the rest comes from the v- follower and the fold, which were not split further. In tau2, diagnostic runs on an earlier version (1.1 ns at tt) traced about 0.5 ns to the ripple on vcm1, which the Cgs and Cgd of the reference-side device move by 0.3 % of Vo1 at 4 MHz, and 0.2 to 0.3 ns to the gm2 tail diode nt, which the 20 uA vcm1 follower, the 2 pF on vcm1 and the 2 pF on nt reduced.

Taken as pure delays, the schematic tau1 = 369 ps and tau2 = 322 ps would cap f0 at the slow corner at 7.1 and 7.6 MHz (1 / 2 pi sqrt(R1 C1 tau) with R1 C1 = 1.34 us), yet the schematic transient reaches 9.0 MHz there. These phases do not act as pure delays in the loop. The node 2 loss leads by 1 / (w^2 C2' R_vx), which is about 330 ps at 8 MHz at the slow corner and cancels most of tau2. The sizing tool's predictor has to model the transconductor poles and the node losses together rather than as one delay.

Extraction roughly doubles tau1 at 8 MHz. The wiring from node 2 nets into node 1 nets lands on gm1's output as a current in quadrature, which reads as a phase lag of gm1: the 290 ps added at 8 MHz at tt correspond to 3 fF of C12 (gm1 times the added delay).

## Transient at both ends of the range

The tune bench enables the block and runs it at itune = 0.2 uA and 12 uA with the 50 fF loads, and its figures pass the oscillation guard of sizing/waveform.py (doc/tuning.md). On the schematic (`signoff sim signoff/vdta_osc.toml tune --schematic`) it gave:

| Corner | f at 0.2 uA (MHz) | f at 12 uA (MHz) | Vo2 peak at 12 uA (V) | Supply at 12 uA (uA) |
|---|---|---|---|---|
| tt, 27 C | 1.65 | 9.25 | 0.37 | 344 |
| slow, 85 C | 1.35 | 8.98 | 0.25 | 337 |
| fast, 0 C | 1.96 | 9.86 | 0.41 | 354 |

The block oscillates at both ends at every corner. doc/tuning.md gives the extracted figures at 0 and 85 C, where the top of the range falls by about 20 %.

### Against the hand calculation

At itune = 12 uA and tt, gm2 is 0.87 mS (delay bench), C2' = 184 fF, R1 C1 = 1.11 us, and the cascode node of x+ gives (Cgs + Cdb) / gm = 65 ps. f0 = sqrt(gm2 / (R1 C1 (C2' + gm2 tau))) / 2 pi = 9.09 MHz, against 9.25 MHz from the schematic tune bench, 2 % apart. tests/test_benches.py reruns the tune bench at tt and fails when the two differ by more than 20 %, which catches a factor of 2.

At the low end the same formula gives more than the transient, because the extra negative conductance at node 1 lowers the gm1 that the loop settles at, and f0^2 follows gm1 gm2 / (C1 C2).

## Layout

layout/vdta_osc.py draws the block from the netlist with the kit's PCells, in rows on tap rails with its own channel routing. It is 212.7 um x 229.2 um (48,742 um2, above the 40,000 um2 stretch row), and the decoupling and compensation capacitors take about 45 % of it.

| Group | Arrangement |
|---|---|
| gm1 pair and its copy | ABBA with a dummy at each end, drains to the middle |
| gm2 pair | ABBA with a dummy at each end |
| OTA pair and mirror | split in halves, ABBA |
| pt and nt mirrors | outputs split either side of the diode, except XMNTP |
| nb and pb mirrors | diode in the middle of its outputs, not common-centroid |
| R1 | ten strips joined in Metal1 at alternating ends |

The channels order their tracks so that the node 2 nets (vo2, bm, ta, tb) and the node 1 nets (vo1, fa, bp, vcm1 and the R1 chain) are far apart, with supply tracks between them as shields. After extraction, vo1 and vo2 share no capacitance, and the coupling between the two groups is 2.34 fF (bp-ta 0.79, bp-tb 0.76, fa-ta 0.53, bm-fa 0.20, bm-bp 0.06). Extractions of single devices put about 2.2 fF of that inside the pair transistors themselves.

## Open in this cut

| Item | State |
|---|---|
| Amplitude | set by the gm1 tail, 0.42 to 0.62 V peak on Vo2 after extraction at both ends of the range, at every corner without mismatch (doc/predictor.md, accuracy) |
| Phase | fails both phase rows after extraction (phase budget) |
| Loop delays | gm2 phase of 0.4 to 0.9 ns, against 50 ps planned |
| f0 at the top | 7.22 MHz after extraction at the slow corner and 85 C, itune = 12 uA |
| Start-up | fails at every corner, because the references settle for longer than 5 us after enable, and again on return from power-down: the vcm0 OTA's output slews on its 2 uA tail into its compensation capacitor and the three follower gate filters, and node 2 sits at a rail until vcm1 has settled; no enable kick |
| Mismatch | fails the f0_high and phase rows and puts Vo2 outside the span above: gm1's DC balance rests on currents as large as its signal (gm1), so mismatch moves node 2's mean level, and f0 and the amplitude with it |
| Mirrors | nb and pb are not common-centroid |
| Area | 48,742 um2 against the 40,000 um2 stretch row |
