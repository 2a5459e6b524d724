* vdta_osc_loop tuning range: f0 and supply current at both ends of the itune range
.include "$ROOT/design/operating.sp"
.csparam itune_high = {itune_high}

Vdd vdd 0 {vdd}
Vsup vdd vddb 0
Ven en 0 pwl(0 0 100n 0 110n {vdd})
Viref vdd irefs 0
Iref irefs iref {iref_nom}
Vitune vdd itunes 0
Itune itunes itune {itune_low}
X1 vddb 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Cl1 vo1 0 50f
Cl2 vo2 0 50f
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
set num_threads=1

* the amplitude loop settles 83 to 191 us after enable from rest
* (doc/amplitude-loop.md, range over itune), so both ends run 300 us

* low end
tran 2n 300u uic
wrdata tune_low.txt v(vo2) i(Vsup) i(Viref) i(Vitune)

* high end
alter Itune dc = itune_high
tran 2n 300u uic
wrdata tune_high.txt v(vo2) i(Vsup) i(Viref) i(Vitune)
.endc
.end
