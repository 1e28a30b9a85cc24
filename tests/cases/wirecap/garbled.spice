* A hand-written netlist with a capacitor value that is not a number.
.subckt lna_core VSS G S1
Cw0 G S1 ten
.ends
