* coupling test netlist with a garbled capacitor line
Cw0 vo2 vo1 0.10f
Cw1 vo1 vo2 tiny
