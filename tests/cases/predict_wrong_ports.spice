* vdta_osc with its outputs in another order
.subckt vdta_osc vdd vss en iref itune vo2 vo1 vo3 vo4
R1 vo1 vss 1k
.ends vdta_osc
