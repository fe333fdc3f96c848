* garbled_vco: a vco cell that calls a model the kit does not have
.subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3
XM1 OUTP OUTN VSS VSS sg13_no_such_nmos w=1u l=0.13u
.ends vco
