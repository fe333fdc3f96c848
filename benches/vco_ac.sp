vco_ac: differential impedance of the enabled VCO at its operating point
* rigyro.rules fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"
X1 OUTP OUTN VDD 0 IREF EN C0 C1 C2 C3 F0 F1 F2 F3 vco
Vdd VDD 0 {vdd}
Iref VDD IREF 50u

* enable
Ven EN 0 dc {vdd}

* coarse and fine code levels
@CODE@

* bench load on each output
Cloadp OUTP 0 20f
Cloadn OUTN 0 20f

* differential test current into OUTP, out of OUTN
Iin OUTN OUTP dc 0 ac 1

* Solve with KLU, which takes the extracted netlist about seven times faster than the default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames

* operating point with no drive
op
let idd_ma = -i(Vdd) * 1e3
let vcm_v = (v(OUTP) + v(OUTN)) / 2
let voff_mv = (v(OUTP) - v(OUTN)) * 1e3
print idd_ma vcm_v voff_mv

* sweep the differential impedance
ac dec @POINTS@ @FSTART@ @FSTOP@
let z = v(OUTP) - v(OUTN)
let zr = real(z)
let zi = imag(z)
wrdata @DATA@ zr zi
echo "vco_ac_done = 1"
.endc
.end
