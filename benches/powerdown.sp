* vdta_osc power-down current with en low, both references at zero and their pins held at vdd
.include "$ROOT/design/operating.sp"

Vdd vdd 0 {vdd}
Vsup vdd vddb 0
Ven en 0 0
Vhref vdd iref 0
Vhtune vdd itune 0
Iref vdd iref 0
Itune vdd itune 0
X1 vddb 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Cl1 vo1 0 50f
Cl2 vo2 0 50f
Cl3 vo3 0 50f
Cl4 vo4 0 50f

* the iref switch alone, for its off current
Vsw dsw 0 {vdd}
Xsw dsw 0 0 0 sg13_hv_nmos w=2u l=0.5u ng=1

.control
set num_threads=1

* from every node at rest; floating nodes charge by leakage, so the last 20 us are taken
tran 10n 200u uic
meas tran i_vdd avg i(Vsup) from=180u to=200u
meas tran i_iref avg i(Vhref) from=180u to=200u
meas tran i_itune avg i(Vhtune) from=180u to=200u
let i_vdd_na = i_vdd * 1e9
let i_iref_na = i_iref * 1e9
let i_itune_na = i_itune * 1e9
let idd_na = i_vdd_na + i_iref_na + i_itune_na
meas tran i_switch avg i(Vsw) from=180u to=200u
let i_switch_off_na = -i_switch * 1e9
print i_vdd_na i_iref_na i_itune_na idd_na i_switch_off_na
.endc
.end
