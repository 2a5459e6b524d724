* coupling test netlist, two-terminal capacitors only
.subckt vdta_osc vdd vss vo1 vo2
Cw0 vo2 vo1 0.10f
Cw1 vo1 vo2 5e-17
Cw2 fa bm 0.02f
Cw3 r1c ta 0.01f
Cw4 vo2 vss 8f
Cw5 bp ta 0.7f
X1 vo1 vss vss vss sg13_hv_nmos w=1u l=0.5u
.ends
