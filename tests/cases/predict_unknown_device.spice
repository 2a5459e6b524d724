* vdta_osc whose only device names a model that no kit has
.subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4
XM1 vo1 vo2 vss vss nokit_nmos w=1u l=1u
.ends vdta_osc
