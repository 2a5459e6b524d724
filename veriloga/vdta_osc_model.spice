* vdta_osc behavioural view on the zc_vdta Verilog-A model, for the sizing tool only and never part of the signed-off block
* needs build/osdi/zc_vdta.osdi loaded, from make osdi

* passives
.param c1 = 6p
.param r1 = 184k
.param c2 = 184f
.param r2 = 4k
.param r3 = 2k

* transconductors
.param gm1 = 6.5u
.param i1max = 1.6u
.param alpha1 = 1
.param alpha2 = 1
.param beta1 = 1
.param beta2 = 1
.param gm2_per_amp = 110
.param tau1 = 0
.param tau2 = 0.6n

* parasitics, off
.param r1p = 1e12
.param c1p = 0
.param rvx = 1e12
.param c2p = 0
.param c12 = 0
.param r3p = 1e12
.param c3p = 0
.param r4p = 1e12
.param c4p = 0

.subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4
.model zc_vdta zc_vdta gm1={gm1} i1max={i1max} alpha1={alpha1} alpha2={alpha2} beta1={beta1} beta2={beta2}
+ gm2_per_amp={gm2_per_amp} tau1={tau1} tau2={tau2} r1p={r1p} c1p={c1p} rvx={rvx} c2p={c2p} c12={c12}
+ r3p={r3p} c3p={c3p} r4p={r4p} c4p={c4p}

* every node sits at mid-supply, as in the cell
Emid mid vss vdd vss 0.5

* vp vn z zc xp xn tune gnd
N1 vo1 vo2 vo1 vo4 vo2 vo3 itune mid zc_vdta
R1 vo1 mid {r1}
C1 vo1 mid {c1}
C2 vo2 mid {c2}
R2 vo4 mid {r2}
R3 vo3 mid {r3}
Rref iref vss 1k
.ends vdta_osc
