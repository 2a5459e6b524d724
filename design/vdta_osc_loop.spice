* vdta_osc: four-phase ZC-VDTA oscillator with gm1 under an amplitude loop (hand-written)
* node 1 = vo1, node 2 = vo2, node 3 = vo4, node 4 = vo3

.subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4

* enable inverter
XMINVP enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMINVN enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* iref input, switch and NMOS reference
XMSWI iref en nb vss sg13_hv_nmos w=2u l=0.5u ng=1
XMPDI nb enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMNB nb nb vss vss sg13_hv_nmos w=10u l=2u ng=5

* PMOS reference for the gm1 tails and loads
XMNPB pb nb vss vss sg13_hv_nmos w=2u l=2u ng=1
XMPPB pb pb vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMPUB pb en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* vcm reference divider, 20 rhigh units
XMSWR ru enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XRR1 vss r1 vss rhigh w=0.5u l=44u
XRR2 r1 r2 vss rhigh w=0.5u l=44u
XRR3 r2 r3 vss rhigh w=0.5u l=44u
XRR4 r3 r4 vss rhigh w=0.5u l=44u
XRR5 r4 r5 vss rhigh w=0.5u l=44u
XRR6 r5 r6 vss rhigh w=0.5u l=44u
XRR7 r6 r7 vss rhigh w=0.5u l=44u
XRR8 r7 r8 vss rhigh w=0.5u l=44u
XRR9 r8 r9 vss rhigh w=0.5u l=44u
XRR10 r9 vref vss rhigh w=0.5u l=44u
XRR11 vref r11 vss rhigh w=0.5u l=44u
XRR12 r11 r12 vss rhigh w=0.5u l=44u
XRR13 r12 r13 vss rhigh w=0.5u l=44u
XRR14 r13 r14 vss rhigh w=0.5u l=44u
XRR15 r14 r15 vss rhigh w=0.5u l=44u
XRR16 r15 r16 vss rhigh w=0.5u l=44u
XRR17 r16 r17 vss rhigh w=0.5u l=44u
XRR18 r17 r18 vss rhigh w=0.5u l=44u
XRR19 r18 r19 vss rhigh w=0.5u l=44u
XRR20 r19 ru vss rhigh w=0.5u l=44u
XCR vref vss cap_cmim w=26u l=26u

* cascode bias divider, 40 rhigh units
XMSWD du enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XRD1 vss d1 vss rhigh w=0.5u l=22u
XRD2 d1 d2 vss rhigh w=0.5u l=22u
XRD3 d2 d3 vss rhigh w=0.5u l=22u
XRD4 d3 d4 vss rhigh w=0.5u l=22u
XRD5 d4 d5 vss rhigh w=0.5u l=22u
XRD6 d5 d6 vss rhigh w=0.5u l=22u
XRD7 d6 d7 vss rhigh w=0.5u l=22u
XRD8 d7 d8 vss rhigh w=0.5u l=22u
XRD9 d8 d9 vss rhigh w=0.5u l=22u
XRD10 d9 d10 vss rhigh w=0.5u l=22u
XRD11 d10 d11 vss rhigh w=0.5u l=22u
XRD12 d11 d12 vss rhigh w=0.5u l=22u
XRD13 d12 d13 vss rhigh w=0.5u l=22u
XRD14 d13 d14 vss rhigh w=0.5u l=22u
XRD15 d14 d15 vss rhigh w=0.5u l=22u
XRD16 d15 vbf vss rhigh w=0.5u l=22u
XRD17 vbf d17 vss rhigh w=0.5u l=22u
XRD18 d17 d18 vss rhigh w=0.5u l=22u
XRD19 d18 d19 vss rhigh w=0.5u l=22u
XRD20 d19 d20 vss rhigh w=0.5u l=22u
XRD21 d20 d21 vss rhigh w=0.5u l=22u
XRD22 d21 vbp vss rhigh w=0.5u l=22u
XRD23 vbp d23 vss rhigh w=0.5u l=22u
XRD24 d23 d24 vss rhigh w=0.5u l=22u
XRD25 d24 vbn vss rhigh w=0.5u l=22u
XRD26 vbn d26 vss rhigh w=0.5u l=22u
XRD27 d26 d27 vss rhigh w=0.5u l=22u
XRD28 d27 d28 vss rhigh w=0.5u l=22u
XRD29 d28 d29 vss rhigh w=0.5u l=22u
XRD30 d29 d30 vss rhigh w=0.5u l=22u
XRD31 d30 d31 vss rhigh w=0.5u l=22u
XRD32 d31 d32 vss rhigh w=0.5u l=22u
XRD33 d32 d33 vss rhigh w=0.5u l=22u
XRD34 d33 d34 vss rhigh w=0.5u l=22u
XRD35 d34 d35 vss rhigh w=0.5u l=22u
XRD36 d35 d36 vss rhigh w=0.5u l=22u
XRD37 d36 d37 vss rhigh w=0.5u l=22u
XRD38 d37 d38 vss rhigh w=0.5u l=22u
XRD39 d38 d39 vss rhigh w=0.5u l=22u
XRD40 d39 du vss rhigh w=0.5u l=22u
XCBP vbp vss cap_cmim w=52u l=52u
XCBN vbn vss cap_cmim w=52u l=52u
XCBF vbf vss cap_cmim w=26u l=26u

* vcm buffer: OTA around a replica follower, then RC-filtered followers for each return
XMNOT ot nb vss vss sg13_hv_nmos w=4u l=2u ng=2
XMNOP om vref ot vss sg13_hv_nmos w=8u l=1u ng=2
XMNON gv vcm0 ot vss sg13_hv_nmos w=8u l=1u ng=2
XMPOD om om vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMPOM gv om vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMPUO om en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMPDG gv enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XCC gv vss cap_cmim w=26u l=26u
XMNF0 vdd gv vcm0 vss sg13_hv_nmos w=20u l=1u ng=5
XMNS0 vcm0 nb vss vss sg13_hv_nmos w=10u l=2u ng=5
XCD0 vcm0 vss cap_cmim w=26u l=26u

XRG1 gv g1 vss rhigh w=0.5u l=37u
XCG1 g1 vss cap_cmim w=26u l=26u
XMPDG1 g1 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMNF1 vdd g1 vcm1 vss sg13_hv_nmos w=56u l=1u ng=14
XMNS1 vcm1 nb vss vss sg13_hv_nmos w=28u l=2u ng=14
XCD vcm1 vss cap_cmim w=36.5u l=36.5u

XRG2 gv g2 vss rhigh w=0.5u l=37u
XCG2 g2 vss cap_cmim w=26u l=26u
XMPDG2 g2 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMNF2 vdd g2 vcm2 vss sg13_hv_nmos w=20u l=1u ng=5
XMNS2 vcm2 nb vss vss sg13_hv_nmos w=10u l=2u ng=5

XRG3 gv g3 vss rhigh w=0.5u l=37u
XCG3 g3 vss cap_cmim w=26u l=26u
XMPDG3 g3 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* R3 carries the whole x- current, so vcm3 is a super source follower: with a plain
* follower its swing reached vcm1, the gm2 reference, through the shared gate filters
XMNF3 f3 g3 vcm3 vss sg13_hv_nmos w=12u l=1u ng=3
XMPF3 f3 pb vdd vdd sg13_hv_pmos w=12u l=2u ng=6
XMPUF f3 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMPS3 vcm3 f3 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4
XMNS3 vcm3 nb vss vss sg13_hv_nmos w=24u l=2u ng=12

* gm1 input followers and dividers: the pair sees a third of each input against vr,
* and the capacitors across the upper resistors are the loop's lead; at 40 + 20 kOhm
* node 2's signal current stays well inside its follower's 6 uA, which at 20 + 10 kOhm
* swung far enough to set THD
XMFP vdd vo1 bp vss sg13_hv_nmos w=12u l=0.5u ng=3
XMNFP bp nb vss vss sg13_hv_nmos w=12u l=2u ng=6
XMFM vdd vo2 bm vss sg13_hv_nmos w=12u l=0.5u ng=3
XMNFM bm nb vss vss sg13_hv_nmos w=12u l=2u ng=6
XMFR vdd vcm1 vr vss sg13_hv_nmos w=12u l=0.5u ng=3
XMNFR vr nb vss vss sg13_hv_nmos w=12u l=2u ng=6
XRPT bp bpd vss rppd w=0.5u l=80u
XRPB bpd vr vss rppd w=0.5u l=40u
XRMT bm bmd vss rppd w=0.5u l=80u
XRMB bmd vr vss rppd w=0.5u l=40u
XCPT bp bpd cap_cmim w=3.5u l=3.5u
XCMT bm bmd cap_cmim w=3.5u l=3.5u

* gm1 bias: the amplitude loop sets the current of pc, and tails, loads and fold sinks are its ratios
XMNC pc vctl rc vss sg13_hv_nmos w=4u l=1u ng=1
XRC rc vss vss rhigh w=0.5u l=30u
XMNFL pc nb vss vss sg13_hv_nmos w=0.5u l=2u ng=1
XMPC pc pc vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMPUC pc en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMPNC nc pc vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMNNC nc nc vss vss sg13_hv_nmos w=4u l=2u ng=2
XMPDN nc enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XCPC pc vdd cap_cmim w=26u l=26u
XCNC nc vss cap_cmim w=26u l=26u

* fixed part of the fold current, sunk through a replica of the load; it sets
* the fold cascodes' gm and with it most of gm1's delay
XMPFR nfp pb vdd vdd sg13_hv_pmos w=24u l=2u ng=12
XMPFC nf vbp nfp vdd sg13_hv_pmos w=12u l=0.5u ng=2
XMNCN nf vbf nfr vss sg13_hv_nmos w=6u l=0.5u ng=1
XMNNF nfr nf vss vss sg13_hv_nmos w=8u l=2u ng=4
XCPB pb vdd cap_cmim w=26u l=26u

* gm1: PMOS pair, z folded into node 1; the wells sit on vdd so that the
* drain junctions do not couple the tail, which carries V2 / 6, into z
XMPTA ta pc vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XMQ1A1 vss bpd ta vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMQ2A1 fa bmd ta vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMQ2A2 fa bmd ta vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMQ1A2 vss bpd ta vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMNSA fa nc vss vss sg13_hv_nmos w=12u l=2u ng=6
XMNFA fa nf vss vss sg13_hv_nmos w=8u l=2u ng=4
XMNCA vo1 vbf fa vss sg13_hv_nmos w=6u l=0.5u ng=1
XMPLA la pc vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XMPLFA la pb vdd vdd sg13_hv_pmos w=24u l=2u ng=12
XMPCA vo1 vbp la vdd sg13_hv_pmos w=12u l=0.5u ng=2

* gm1 copy: second PMOS pair, zc folded into node 3
XMPTB tb pc vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XMQ1B1 vss bpd tb vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMQ2B1 fb bmd tb vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMQ2B2 fb bmd tb vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMQ1B2 vss bpd tb vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMNSB fb nc vss vss sg13_hv_nmos w=12u l=2u ng=6
XMNFB fb nf vss vss sg13_hv_nmos w=8u l=2u ng=4
XMNCB vo4 vbf fb vss sg13_hv_nmos w=6u l=0.5u ng=1
XMPLB lb pc vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XMPLFB lb pb vdd vdd sg13_hv_pmos w=24u l=2u ng=12
XMPCB vo4 vbp lb vdd sg13_hv_pmos w=12u l=0.5u ng=2

* amplitude loop: peak of node 2 against vcm1 plus the target
XMPK vdd vo2 pk vss sg13_hv_nmos w=8u l=0.5u ng=2
XMNPK pk nb vss vss sg13_hv_nmos w=0.5u l=5u ng=1
XCPK pk vss cap_cmim w=36.5u l=36.5u
XMPTG vt pb vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XRT vt vcm1 vss rhigh w=0.5u l=64u
XMPR vdd vt pr vss sg13_hv_nmos w=8u l=0.5u ng=2
XMNPR pr nb vss vss sg13_hv_nmos w=0.5u l=5u ng=1
XRF pk pkf vss rhigh w=0.5u l=160u
XCF pkf vss cap_cmim w=26u l=26u

* error amplifier into the PI network
XMPOT et pb vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XRDA et sa vss rhigh w=0.5u l=160u
XRDB et sb vss rhigh w=0.5u l=160u
XMPEA ea pr sa sa sg13_hv_pmos w=4u l=1u ng=1
XMPEB vctl pkf sb sb sg13_hv_pmos w=4u l=1u ng=1
XMNEA ea ea vss vss sg13_hv_nmos w=4u l=2u ng=2
XMNEB vctl ea vss vss sg13_hv_nmos w=4u l=2u ng=2
XRZ vctl zi vss rhigh w=0.5u l=384u
XCI zi vss cap_cmim w=74u l=74u
XCP vctl vss cap_cmim w=13u l=13u
XMPDC vctl enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* itune input, switch and low-voltage cascode references; XMNOF takes 0.1 uA
* off itune, which sets the bottom of the range
XMSWT itune en nt vss sg13_hv_nmos w=10u l=0.5u ng=1
XMPDT nt enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMNC0 nt d13 nr vss sg13_hv_nmos w=10u l=0.5u ng=1
XMNT0 nr nt vss vss sg13_hv_nmos w=10u l=1u ng=1
XCNT nt vss cap_cmim w=36.5u l=36.5u
XMNOF nt nb vss vss sg13_hv_nmos w=1u l=10u ng=1
XMNTP ptc nt vss vss sg13_hv_nmos w=10u l=1u ng=1
XMNCT pt d13 ptc vss sg13_hv_nmos w=10u l=0.5u ng=1
XCBT d13 vss cap_cmim w=26u l=26u
XMPT0 pt pt vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XMPUT pt en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* gm2: NMOS pair, x+ to node 2 and x- to node 4; the cascoded tail keeps the
* tail node's swing off nt, which would move the tail current at f0
XMNT2 tc nt vss vss sg13_hv_nmos w=200u l=1u ng=20
XMNTC t2 d13 tc vss sg13_hv_nmos w=200u l=0.5u ng=20
XMNA1 da vo1 t2 vss sg13_hv_nmos w=50u l=0.5u ng=5
XMNB1 db vcm1 t2 vss sg13_hv_nmos w=50u l=0.5u ng=5
XMNB2 db vcm1 t2 vss sg13_hv_nmos w=50u l=0.5u ng=5
XMNA2 da vo1 t2 vss sg13_hv_nmos w=50u l=0.5u ng=5
XMNCX vo3 vbn da vss sg13_hv_nmos w=50u l=0.5u ng=5
XMNCP vo2 vbn db vss sg13_hv_nmos w=50u l=0.5u ng=5
XMPKX kx pt vdd vdd sg13_hv_pmos w=180u l=2u ng=18
XMPKP kp pt vdd vdd sg13_hv_pmos w=200u l=2u ng=20
XMPCX vo3 vbp kx vdd sg13_hv_pmos w=100u l=0.5u ng=10
XMPCP vo2 vbp kp vdd sg13_hv_pmos w=100u l=0.5u ng=10

* passives: R1 in ten rppd segments, C1 and C2 in cmim; R1 follows design/vdta_osc.sizes.toml
XR1S1 vo1 r1a vss rppd w=0.5u l=34.8u
XR1S2 r1a r1b vss rppd w=0.5u l=34.8u
XR1S3 r1b r1c vss rppd w=0.5u l=34.8u
XR1S4 r1c r1d vss rppd w=0.5u l=34.8u
XR1S5 r1d r1e vss rppd w=0.5u l=34.8u
XR1S6 r1e r1f vss rppd w=0.5u l=34.8u
XR1S7 r1f r1g vss rppd w=0.5u l=34.8u
XR1S8 r1g r1h vss rppd w=0.5u l=34.8u
XR1S9 r1h r1i vss rppd w=0.5u l=34.8u
XR1S10 r1i vcm1 vss rppd w=0.5u l=34.8u
XR2 vo4 vcm2 vss rppd w=1u l=7.5u
XR3 vo3 vcm3 vss rppd w=1u l=7.5u
* XC4 cancels the inductance of the vcm3 return at node 4
XC4 vo3 vss cap_cmim w=26u l=26u
XC1 vo1 vss cap_cmim w=63.2u l=63.2u
XC2 vo2 vss cap_cmim w=3u l=3u

.ends vdta_osc
