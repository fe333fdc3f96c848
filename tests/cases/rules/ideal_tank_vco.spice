* ideal_tank_vco: a stand-in vco cell, 10 nH across 190 fF between OUTP and OUTN with 2 kOhm of loss
.subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3
LT OUTP OUTN 10n
CT OUTP OUTN 190f
RT OUTP OUTN 2k
RPU VDD OUTP 10k
RPD OUTP VSS 10k
RNU VDD OUTN 10k
RND OUTN VSS 10k
RREF IREF VSS 10k
.ends vco
