vco_peaks: least Vds - Vdsat of every device of the oscillating VCO
* tests/test_vco_peaks.py fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"
X1 OUTP OUTN VDD 0 IREF EN C0 C1 C2 C3 F0 F1 F2 F3 vco
Vdd VDD 0 {vdd}
Iref VDD IREF 50u
Ven EN 0 {vdd}

* coarse and fine code levels
@CODE@

* bench load on each output
Cloadp OUTP 0 20f
Cloadn OUTN 0 20f

* kick the tank apart from its operating point
Ikick OUTN OUTP dc 0 @KICK@

.control
* run at a fixed step, keeping the outputs and every device's Vds and Vdsat
@SAVES@
tran @STEP@ @T_STOP@ 0 @STEP@

* measure the settled swing
let vd = v(OUTP) - v(OUTN)
meas tran vd_max max vd from=@T_FROM@ to=@T_STOP@
meas tran vd_min min vd from=@T_FROM@ to=@T_STOP@
let vpp_mv = (vd_max - vd_min) * 1e3
print vpp_mv

* take the least margin of each device over the settled window
@MARGINS@
echo "vco_peaks_done = 1"
.endc
.end
