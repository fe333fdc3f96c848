* stand-in fai netlist for tests whose fit is replaced; it is never simulated
.subckt fai P N XP XN VDD VSS IBIAS C0 C1 C2 C3
.ends fai
