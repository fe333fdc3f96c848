* garbled vco netlist: the cell calls a subcircuit that no file defines
.subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3
XFAI OUTP OUTN XP XN VDD VSS IREF C0 C1 C2 C3 no_such_cell
.ends vco
