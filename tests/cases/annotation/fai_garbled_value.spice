* fai, a garbled Cw value, else the hand case for rigyro.annotate: figures in fF, sums in tests/test_annotation.py
.subckt fai P N XP XN VDD VSS IBIAS C0 C1 C2
X0 XN P t1 VSS sg13_lv_nmos w=1u l=0.13u
X1 XP N t1 VSS sg13_lv_nmos w=1u l=0.13u
Rfloat0 net_1 0 1e15
Cw0 N P 1e-15
Cw1 P VSS 4e-15
Cw2 N VSS 4.5e-15
Cw3 P XP 0.5e-15
Cw4 N XN 0.5f
Cw5 XN XP 2e-15
Cw6 VSS XP 10e-15x
Cw7 VDD XN 11e-15
Cw8 IBIAS xp 1e-15
.ends
