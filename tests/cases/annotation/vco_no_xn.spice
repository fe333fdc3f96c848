* vco, no net xn, else the hand case for rigyro.annotate: figures in fF, sums in tests/test_annotation.py
.subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 F0 F1 F2 F3
X0 xm OUTP xfai_t1 VSS sg13_lv_nmos w=1u l=0.13u
X1 xp OUTN xfai_t1 VSS sg13_lv_nmos w=1u l=0.13u
Rfloat0 net_1 0 1e15
Cw0 OUTN OUTP 3e-15
Cw1 OUTP VSS 20e-15
Cw2 OUTN VSS 21e-15
Cw3 OUTP xp 0.5e-15
Cw5 OUTP F0 2e-15
Cw7 VSS xp 10e-15
Cw9 IREF xp 1e-15
Cw10 Outp VDD 1e-15
.ends
