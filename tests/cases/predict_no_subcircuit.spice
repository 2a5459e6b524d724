* a netlist that holds another cell
.subckt other_cell a b
R1 a b 1k
.ends other_cell
