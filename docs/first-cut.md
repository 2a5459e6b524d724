# First cut of vdta_osc

The first cut is the whole oscillator in sg13_hv devices, sized by hand, with the gm1 bias fixed. It has no amplitude loop and no enable kick yet, so the amplitude is set by gm1 running into its tail current. The netlist is design/vdta_osc.spice, written by hand.

## Circuit

### gm1

gm1 is a PMOS pair in weak inversion with a 1 uA tail. The z output is the drain of the v- device, folded into an NMOS cascode at node fa and delivered to node 1 against a cascoded PMOS load. The fold sink carries 2 uA and the load 1.5 uA, so the net z current swings between -0.5 and +0.5 uA and the DC balance only depends on currents of the same size as the signal. The copy zc is a second, identical pair and fold into node 3, which makes the copy positive without a mirror.

Both pairs take their gates through NMOS source followers (bp from node 1, bm from node 2). Without them, the common source of each pair follows node 2 whenever the v- device conducts, and the Cgs of the v+ device couples node 2 into node 1. That coupling is a capacitance C12 from node 2 to node 1, which the loop multiplies by k. An early schematic run without the followers settled with Vo2 swinging rail to rail at 3 MHz instead of 5.3 MHz, because the 1.5 fF of Cgs on node 1 acted as a negative conductance of 0.55 uS next to the 1.8 uS of R1. The followers shift the pair down by one Vgs, and the fold cascodes take their gate from their own tap (vbf, 0.4 vdd) so that the pair keeps 0.5 V of Vds.

### gm2

gm2 is an NMOS pair (2 x 50 um / 0.5 um a side) with a tail of 20 times itune. x+ is the drain of the device whose gate is on vcm1, through an NMOS cascode into node 2, with a cascoded PMOS load of 10 times itune. x- is the drain of the device on node 1, through an NMOS cascode into node 4. x- has no PMOS load: its DC current returns through R3 from the vcm3 follower, which can source any current. An early cut with a PMOS load on x- pushed 4 uA of mirror error into vcm3 at itune = 1.5 uA, more than its follower could sink.

### References and enable

| Net | Source | Value |
|---|---|---|
| vref | 20-unit rhigh divider, 1 pF | vdd / 2 |
| vbf, vbp, vbn | 40-unit rhigh divider, 1 pF each | 0.4, 0.55 and 0.625 vdd |
| vcm1 | OTA and 20 uA NMOS follower, 2 pF | R1 return and gm2 reference |
| vcm2, vcm3 | own OTA and 5 uA follower each | R2 and R3 returns |
| nb | iref into a 5-finger NMOS diode | 1 uA a finger |
| nt, pt | itune into a 10 um / 1 um NMOS diode, 2 pF on nt | itune a unit |

R1, R2 and R3 each return to a buffer of their own, so the output current of one resistor never moves the reference of another node or of gm2. With one shared vcm, the R3 current through the follower moved the shared OTA output and vcm1 by 60 mV. The cascode taps sit on a divider of their own, because the x+ cascodes couple the 1 V swing of node 2 into their gates.

When en is low every bias current stops: the iref and itune switches open, nb and nt are pulled to vss, pb and pt and the OTA mirrors are pulled to vdd, the follower gates to vss, and the PMOS switches at the top of both dividers open, so that every tap falls to vss. An earlier version switched the dividers at the bottom, which let the taps float to vdd. The OTA input pair then conducted from the mirror pull-up into the output pull-down, and a transient with en low drew 70 uA. With the switches at the top the same transient draws 16 pA from vdd.

### Passives

| Element | Drawn | Value (tt) |
|---|---|---|
| R1 | 10 rppd segments, 0.5 um x 108 um | 555 kOhm |
| C1 | cmim 36.5 um x 36.5 um | 2.00 pF |
| C2 | cmim 7 um x 7 um | 75 fF |
| R2 | rppd 1 um x 15 um | 4 kOhm |
| R3 | rppd 1 um x 7.5 um | 2 kOhm |

## Hand calculation

The formulas are in sizing/firstcut.py and are tested in tests/test_firstcut.py. The tables below are its output (`python3 -m sizing.firstcut`) and the runs named with them.

### k at each corner

rppd moves by +-10 % and cmim by +-10 %, so k = w C1 R1 at 4 MHz is 0.81 of typical at the fast corner and 1.21 at the slow one. C2' is C2 plus the 50 fF load plus 61 fF of node 2 inside the block, read from the delay bench at tt.

| Corner | R1 (kOhm) | C1 (pF) | C2' (fF) | k at 4 MHz | atan(1/k) (deg) |
|---|---|---|---|---|---|
| tt | 555 | 2.00 | 186 | 28.0 | 2.05 |
| slow | 610 | 2.20 | 193 | 33.8 | 1.69 |
| fast | 499 | 1.80 | 178 | 22.6 | 2.53 |

k at the fast corner is 22.6, above the 19.1 that the k term alone needs for the specification's 3 degrees.

### Phase budget at 4 MHz, fast corner

The terms use the delay bench on the schematic at itune = 3 uA: R_vx = 5.48 MOhm, tau1 = 260 ps, tau2 = 661 ps, and follower output resistances of 7.7 kOhm (vcm2) and 1.65 kOhm (vcm3). Node 3 and node 4 are taken as the 50 fF load plus 5 fF and 30 fF of drains.

| Term | Steps it moves | Size (deg) |
|---|---|---|
| k = w C1 R1 | vo3-vo4, vo4-vo1 | 2.53 |
| node 3 pole, R2 and its follower | vo3-vo4, vo4-vo1 | 0.93 |
| zc delay (as gm1) | vo3-vo4, vo4-vo1 | 0.37 |
| node 2 loss R_vx | vo1-vo2, vo2-vo3 | 2.32 |
| x+ delay of gm2 | vo1-vo2, vo2-vo3 | 0.95 |
| node 4 pole, R3 and its follower | vo2-vo3, vo3-vo4 | 0.42 |

Combined with their signs, the four steps are:

| Step | vo1-vo2 | vo2-vo3 | vo3-vo4 | vo4-vo1 |
|---|---|---|---|---|
| fast, 4 MHz (deg) | 88.63 | 92.74 | 91.09 | 87.54 |

The worst step is 2.74 degrees from 90 before mismatch, which leaves 0.26 degrees for three sigma of mismatch. Mismatch is not estimated in this cut. The node 2 loss is the largest term after k, and R_vx must rise (longer x+ cascodes) before the phase row can be met with margin.

### Supply current

Every bias current except gm2 comes from iref. The currents below are design values. The tt run of the op bench at itune = 12 uA reads 330 uA from vdd, 8 % above the hand sum, because the mirrors run with more Vds than their diodes.

| Branch | Current from vdd |
|---|---|
| PMOS reference (pb) | 1 uA |
| two dividers | 4.6 uA at 3.3 V |
| three OTAs | 6 uA |
| vcm1, vcm2 and vcm3 followers | 20 + 5 + 5 uA |
| gm1 input followers | 4 uA |
| gm1 and its copy, tail and load | 2 x 2.5 uA |
| gm2 tail (x+ load and vcm3 follower) | 20 itune |
| pt reference branch | itune |
| iref pin | 5 uA |
| itune pin | itune |
| total | 55.6 uA + 22 itune |

8 MHz at the slow corner needs gm2 = 0.66 mS with no delay (R1 C1 = 1.35 us, C2' = 194 fF). With gm / ID = 13 for the pair at that corner, that is 100 uA a side, itune = 10 uA and a total of 276 uA, against the specification's 400 uA. At the top of the first-cut range, itune = 12 uA, the total is 320 uA by hand and 341 uA from the op bench at the slow corner (324 uA into vdd and 17 uA into the pins).

### Output amplitudes

With gm1 limiting hard at +-0.5 uA, the fundamental of the z current is 4 / pi x 0.5 uA, so Vo2 = 4 / pi x 0.5 uA x R1 = 0.35 V peak at tt. The other outputs follow from it at 4 MHz.

| Output | Relation | Peak at tt, 4 MHz |
|---|---|---|
| Vo2 | 4 / pi x I_lim x R1 | 350 mV |
| Vo1 | Vo2 / k | 12.5 mV |
| Vo4 | Vo2 (R2 + 8.4 kOhm) / R1 | 7.8 mV |
| Vo3 | gm2 (R3 + 1.8 kOhm) Vo1 | 16 mV |

The schematic runs show more than this at the low end of the range, where Vo2 swings close to the rails (2.3 V peak to peak at tt). Negative conductance at node 1 from the gm2 input and the loop delays adds to the excess gain there, and only the amplitude loop of a later cut will hold the amplitude. The 300 mV stretch row for Vo1 is out of reach with k near 28.

### Operating point and headroom

The op bench holds nodes 1 and 2 at vdd / 2 with itune = 12 uA, the top of the range, and prints the saturation margin Vds - Vdsat of the devices that set headroom (`signoff sim signoff/vdta_osc.toml op --schematic --corner C`).

| Net or margin (V) | tt | slow, 2.97 V | fast, 3.63 V |
|---|---|---|---|
| vcm1 | 1.645 | 1.478 | 1.812 |
| vbn / vbp / vbf | 2.06 / 1.81 / 1.32 | 1.85 / 1.63 / 1.18 | 2.26 / 1.99 / 1.45 |
| gm1 tail | 1.62 | 1.44 | 1.81 |
| gm1 pair | 0.82 | 0.76 | 0.83 |
| fold sink | 0.40 | 0.25 | 0.57 |
| gm1 load | 0.40 | 0.26 | 0.55 |
| gm2 tail | 0.60 | 0.40 | 0.80 |
| gm2 pair | 0.17 | 0.11 | 0.22 |
| x+ NMOS cascode | 0.40 | 0.43 | 0.35 |
| x+ PMOS load | 0.27 | 0.12 | 0.43 |
| x- cascode | 0.15 | 0.16 | 0.12 |
| node 2 window | 1.25 to 2.63 | 1.06 to 2.40 | 1.47 to 2.82 |

The gm2 pair and the x+ load are the tightest at the slow corner, with about 0.1 V each. Node 2 has 0.42 V below vcm1 at the slow corner, against the 0.35 V that the hand calculation gives for Vo2.

### Loop delays

The delay bench holds nodes 1 and 2 at vdd / 2 and takes the phase of each transconductor at 4 MHz (itune = 3 uA) and at 8 MHz (itune = 12 uA) against 1 kHz.

| Figure | tt | slow | fast |
|---|---|---|---|
| gm1 (uS) | 3.51 | 2.92 | 3.94 |
| tau1 at 4 MHz (ps) | 261 | 285 | 260 |
| tau1 at 8 MHz, itune 12 uA (ps) | 323 | 372 | 313 |
| gm2 at itune 3 uA (uS) | 334 | 278 | 375 |
| tau2 at 4 MHz (ps) | 710 | 759 | 661 |
| tau2 at 8 MHz, itune 12 uA (ps) | 405 | 405 | 414 |
| R_vx at 4 MHz (MOhm) | 6.0 | 6.5 | 5.5 |

Both delays are well above the 50 ps of the plan. In tau2, about 0.3 ns comes from the gm2 tail and its diode (nt), which the 2 pF on nt roughly halved, and most of the rest from vcm1, which the Cgs and Cgd of the reference-side device move by 0.3 % of Vo1 at 4 MHz. Taken as pure delays, tau1 = 372 ps and tau2 = 405 ps would cap f0 at the slow corner at 7.1 and 6.8 MHz (1 / 2 pi sqrt(R1 C1 tau) with R1 C1 = 1.35 us). The schematic transient reaches 9.0 MHz there, so these phases do not act as pure delays in the loop. The node 2 loss leads by 1 / (w^2 C2' R_vx), which is 310 ps at 8 MHz and cancels most of tau2. The sizing tool's predictor has to model the transconductor poles and the node losses together rather than as one delay.

## Schematic transient

The osc bench enables the block at 0.1 us and runs it at itune = 0.25 uA and 12 uA with the 50 fF loads (`signoff sim signoff/vdta_osc.toml osc --schematic`). f0 is taken over 6 cycles at the low end and 20 at the high end, after 6 or 8 us.

| Corner | f at 0.25 uA (MHz) | Vo2 p-p (V) | f at 12 uA (MHz) | Vo2 p-p (V) | vdd at 12 uA (uA) |
|---|---|---|---|---|---|
| tt | 1.49 | 2.33 | 9.17 | 0.69 | 322 |
| slow | 1.27 | 2.17 | 9.04 | 0.44 | 316 |
| fast | 1.73 | 1.82 | 9.65 | 0.78 | 332 |

The block oscillates at both ends at every corner. These are schematic figures at each corner's own temperature, so they do not stand for the f0_low and f0_high rows, which need 0 and 85 C at every corner and the extracted netlist.

### Against the hand calculation

At itune = 12 uA and tt, gm2 is 0.91 mS from the op point (half the side gm of the pair, 1.82 mS), C2' = 186 fF, R1 C1 = 1.11 us, and the cascode node of x+ gives (Cgs + Cdb) / gm = 65 ps. f0 = sqrt(gm2 / (R1 C1 (C2' + gm2 tau))) / 2 pi = 9.42 MHz, against 9.17 MHz from the transient, 3 % apart. tests/test_osc_schematic.py reruns the transient at tt and fails when the two differ by more than 20 %, which catches a factor of 2.

At the low end the same formula gives 2.46 MHz for 1.49 MHz measured. The hand calculation does not hold there, because the extra negative conductance at node 1 lowers the gm1 that the loop settles at, and f0^2 follows gm1 gm2 / (C1 C2).

## Open in this cut

| Item | State |
|---|---|
| Amplitude | set by the gm1 tail; near the rails at the low end of the range |
| Phase | 2.74 degrees worst by hand at the fast corner before mismatch |
| Loop delays | 0.3 ns in gm1 and 0.4 to 0.7 ns in gm2, against 50 ps planned |
| Start-up | no enable kick; t90 not measured |
| Mismatch | not simulated |
| Mirrors | the references and outputs are multi-finger devices, not common-centroid |
