* stand-in vco netlist for tests whose measurement is replaced; it is never simulated
.subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3
.ends vco
