fai_op: operating point of every device of the floating active inductor
* rigyro.fai_studies fills the fields between at-signs and writes the probe lines
.include "@HEADER@"
.include "@NETLIST@"
X1 P N XP XN VDD 0 IBIAS@PINS@ fai
Vdd VDD 0 {vdd}
Ib VDD IBIAS @IBIAS@

* coarse code levels and the VCO pair's DC current out of the ports
@CODE@
@SINKS@
.control
op
@PROBES@
echo "fai_op_done = 1"
.endc
.end
