fai_large: floating active inductor under a large differential sine
* rigyro.fai_large fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"
X1 P N XP XN VDD 0 IBIAS@PINS@ fai
Vdd VDD 0 {vdd}
Ib VDD IBIAS @IBIAS@

* coarse code levels and the VCO pair's DC current out of the ports
@CODE@
@SINKS@

* a floating sine source behind a resistor, so the cell alone sets the port common mode
Vdrive DN N sin(0 @AMPLITUDE@ @FREQ@)
Rsource DN DP @RSOURCE@
Vsense DP P 0
.control
set wr_singlescale
set wr_vecnames

* print the operating point
op
let vcm_port_op = (v(P) + v(N)) / 2
let vcm_internal_op = (v(XP) + v(XN)) / 2
print vcm_port_op vcm_internal_op

* run at a fixed step, keeping the probes of the device margins
@SAVES@
tran @STEP@ @T_STOP@ 0 @STEP@

* write port and internal waveforms
let vdm = v(P) - v(N)
let idrive = i(Vsense)
let vcm = (v(P) + v(N)) / 2
let xdm = v(XP) - v(XN)
let xcm = (v(XP) + v(XN)) / 2
wrdata @DATA@ vdm idrive vcm xdm xcm

* least margin of each device over the measured periods
@MARGINS@
echo "fai_large_done = 1"
.endc
.end
