* vdta_osc steady state at 4 MHz, started from the predicted state of the amplitude loop
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/design/operating.sp"
.param itune = 3u

Vdd vdd 0 {vdd}
Vsup vdd vddb 0
Ven en 0 {vdd}
Viref vdd irefs 0
Iref irefs iref {iref_nom}
Vitune vdd itunes 0
Itune itunes itune {itune}
X1 vddb 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Cl1 vo1 0 50f
Cl2 vo2 0 50f
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
set num_threads=1
tran 1n 30u
wrdata steady.txt v(vo1) v(vo2) v(vo3) v(vo4) v(x1.vctl)
.endc
.end
