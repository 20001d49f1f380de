* a netlist whose subcircuit is cut off before its ports
.subckt
Rin iin rest 5k
.ends
