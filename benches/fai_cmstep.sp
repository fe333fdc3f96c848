fai_cmstep: common-mode current step into one node pair of the floating active inductor
* rigyro.fai_studies fills the fields between at-signs
.include "@HEADER@"
.include "@NETLIST@"
X1 P N XP XN VDD 0 IBIAS@PINS@ fai
Vdd VDD 0 {vdd}
Ib VDD IBIAS @IBIAS@

* coarse code levels and the VCO pair's DC current out of the ports
@CODE@
@SINKS@

* the same current into both nodes of the pair
Ia 0 @NODE_A@ pwl(0 0 @T_STEP@ 0 @T_EDGE@ @STEP@)
Ib2 0 @NODE_B@ pwl(0 0 @T_STEP@ 0 @T_EDGE@ @STEP@)
.control
set wr_singlescale
set wr_vecnames
tran 2p @T_STOP@
let vcm = (v(@NODE_A@) + v(@NODE_B@)) / 2
let vdm = v(@NODE_A@) - v(@NODE_B@)
wrdata @DATA@ vcm vdm
echo "fai_cmstep_done = 1"
.endc
.end
