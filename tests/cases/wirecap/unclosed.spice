* A hand-written netlist cut off inside lna_core.
.subckt lna_core VSS G S1
Cw0 G S1 10f
