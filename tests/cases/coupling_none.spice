* coupling test netlist without capacitors
X1 vo1 vss vss vss sg13_hv_nmos w=1u l=0.5u
