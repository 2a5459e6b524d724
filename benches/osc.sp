* vdta_osc first-cut transient at both ends of the itune range
.include "$ROOT/design/operating.sp"
.csparam itune_high={itune_high}

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 100n 0 110n {vdd})
Iref vdd iref {iref_nom}
Itune vdd itune {itune_low}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Cl1 vo1 0 50f
Cl2 vo2 0 50f
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
set num_threads=1

* low end, where nt charges slowly and the start-up overshoot lasts about 15 us
tran 1n 30u uic
meas tran vo2_hi max v(vo2) from=22u to=30u
meas tran vo2_lo min v(vo2) from=22u to=30u
let vo2_mid = (vo2_hi + vo2_lo) / 2
meas tran ta when v(vo2)=vo2_mid rise=2 from=22u
meas tran tb when v(vo2)=vo2_mid rise=8 from=22u
let f_low_mhz = 6 / (tb - ta) / 1e6
let vo2_pp_low_v = vo2_hi - vo2_lo
meas tran idd_low avg i(Vdd) from=22u to=30u
let idd_low_ua = -idd_low * 1e6
print f_low_mhz vo2_pp_low_v idd_low_ua

* high end
alter Itune dc = itune_high
tran 1n 20u uic
meas tran vo2_hi max v(vo2) from=14u to=20u
meas tran vo2_lo min v(vo2) from=14u to=20u
let vo2_mid = (vo2_hi + vo2_lo) / 2
meas tran ta when v(vo2)=vo2_mid rise=2 from=14u
meas tran tb when v(vo2)=vo2_mid rise=22 from=14u
let f_high_mhz = 20 / (tb - ta) / 1e6
let vo2_pp_high_v = vo2_hi - vo2_lo
meas tran idd_high avg i(Vdd) from=14u to=20u
let idd_high_ua = -idd_high * 1e6
print f_high_mhz vo2_pp_high_v idd_high_ua
.endc
.end
