* vdta_osc without C1
.subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4
XMNC pc vctl rc vss sg13_hv_nmos w=4u l=1u ng=1
XRPT bp bpd vss rppd w=0.5u l=40u
XCPT bp bpd cap_cmim w=5.2u l=5.2u
XCMT bm bmd cap_cmim
+ w=5.2u l=5.2u
XR1S1 vo1 r1a vss rppd w=0.5u l=36u
XR1S2 r1a r1b vss rppd w=0.5u l=36u
XR1S3 r1b r1c vss rppd w=0.5u l=36u
XR1S4 r1c r1d vss rppd w=0.5u l=36u
XR1S5 r1d r1e vss rppd w=0.5u l=36u
XR1S6 r1e r1f vss rppd w=0.5u l=36u
XR1S7 r1f r1g vss rppd w=0.5u l=36u
XR1S8 r1g r1h vss rppd w=0.5u l=36u
XR1S9 r1h r1i vss rppd w=0.5u l=36u
XR1S10 r1i vcm1 vss rppd w=0.5u l=36u
XR2 vo4 vcm2 vss rppd w=1u l=15u
XR3 vo3 vcm3 vss rppd w=1u l=7.5u
XC2 vo2 vss cap_cmim w=7u l=7u
.ends vdta_osc
