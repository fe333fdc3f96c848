* unbalanced_vco: a stand-in vco cell whose outputs sit 7.7 mV apart at the operating point, past the 5 mV that rigyro.rules allows
.subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3
RPU VDD OUTP 1k
RPD OUTP VSS 3k
RNU VDD OUTN 1k
RND OUTN VSS 2.9k
RREF IREF VSS 10k
.ends vco
