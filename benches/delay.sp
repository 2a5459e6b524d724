* vdta_osc transconductor delays and output loads from the AC response, every output held at vdd/2
.include "$ROOT/design/operating.sp"
.param itune_mid=3u
.csparam itune_high={itune_high}
.csparam itune_mid={itune_mid}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref {iref_nom}
Itune vdd itune {itune_mid}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Vh1 vo1 0 dc {vdd/2} ac 0
Vh2 vo2 0 dc {vdd/2} ac 1
Vh3 vo3 0 dc {vdd/2} ac 0
Vh4 vo4 0 dc {vdd/2} ac 0

.control
* ngspice gives one point for lin 2, so three points from 1 kHz to 4 MHz

* gm1 and node 2, driven from node 2, itune near 4 MHz
ac lin 3 1k 4meg
let g1 = -i(Vh1)
let y2 = -i(Vh2)
let gm1_us = mag(g1[2]) * 1e6
let tau1_ps = -ph(g1[2] / g1[0]) / (2 * pi * 4e6) * 1e12
let r_vx_mohm = 1 / real(y2[2]) / 1e6
let c2_par_ff = imag(y2[2]) / (2 * pi * 4e6) * 1e15
print gm1_us tau1_ps r_vx_mohm c2_par_ff

* gm2, driven from node 1, itune near 4 MHz
alter Vh1 ac = 1
alter Vh2 ac = 0
ac lin 3 1k 4meg
let g2 = -i(Vh2)
let gm2_us = mag(g2[2]) * 1e6
let tau2_ps = -ph(g2[2] / g2[0]) / (2 * pi * 4e6) * 1e12
print gm2_us tau2_ps

* gm2 at the top of the itune range, at 8 MHz
alter Itune dc = itune_high
ac lin 3 1k 8meg
let g2 = -i(Vh2)
let gm2_top_us = mag(g2[2]) * 1e6
let tau2_top_ps = -ph(g2[2] / g2[0]) / (2 * pi * 8e6) * 1e12
print gm2_top_us tau2_top_ps

* gm1 at 8 MHz, itune at the top
alter Vh1 ac = 0
alter Vh2 ac = 1
ac lin 3 1k 8meg
let g1 = -i(Vh1)
let tau1_top_ps = -ph(g1[2] / g1[0]) / (2 * pi * 8e6) * 1e12
print tau1_top_ps

* follower output resistance on the R2 and R3 returns, driven through them, and how far
* the R3 current reaches the references of gm2 and node 3
alter Itune dc = itune_mid
alter Vh2 ac = 0
alter Vh4 ac = 1
ac lin 3 1k 4meg
let z_f2_kohm = mag(v(x1.vcm2)[2] / i(Vh4)[2]) / 1e3
print z_f2_kohm
alter Vh4 ac = 0
alter Vh3 ac = 1
ac lin 3 1k 4meg
let z_f3_kohm = mag(v(x1.vcm3)[2] / i(Vh3)[2]) / 1e3
let vcm1_from_node4_ppm = mag(v(x1.vcm1)[2]) * 1e6
let vcm2_from_node4_ppm = mag(v(x1.vcm2)[2]) * 1e6
print z_f3_kohm vcm1_from_node4_ppm vcm2_from_node4_ppm
.endc
.end
