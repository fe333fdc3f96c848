vco_tran: active-inductor VCO transient at one trim code
* rigyro.trim fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"
X1 OUTP OUTN VDD 0 IREF EN C0 C1 C2 C3 F0 F1 F2 F3 vco
Vdd VDD 0 {vdd}
Iref VDD IREF 50u

* enable
Ven EN 0 @ENABLE@

* coarse and fine code levels
@CODE@

* bench load on each output
Cloadp OUTP 0 20f
Cloadn OUTN 0 20f

* Kick the tank differentially from the operating point. A short current pulse into OUTP and out of
* OUTN moves the outputs apart and leaves the common mode and every bias node where the operating
* point put them.
Ikick OUTN OUTP dc 0 @KICK@

* Solve with KLU, which takes the extracted netlist about nine times faster than the default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames

* run at a fixed step from the operating point
save outp outn vdd#branch
tran @STEP@ @T_STOP@ 0 @STEP@

* write the outputs and the supply current
let vd = v(OUTP) - v(OUTN)
let vc = (v(OUTP) + v(OUTN)) / 2
let idd = -i(Vdd)
wrdata @DATA@ vd vc idd

* print the operating point the run started from
let vcm_start = vc[0]
let idd_start = idd[0]
print vcm_start idd_start
echo "vco_tran_done = 1"
.endc
.end
