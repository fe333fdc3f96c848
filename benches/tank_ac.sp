tank_ac: differential impedance of the VCO tank with the cross-coupled pair biased
* rigyro.tank fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"
X1 OUTP OUTN VDD 0 IBIAS IPAIR C0 C1 C2 C3 F0 F1 F2 F3 tank
Vdd VDD 0 {vdd}
Ib VDD IBIAS @IBIAS@
Ipair VDD IPAIR @IPAIR@

* bench load on each output
Cloadp OUTP 0 @LOAD@
Cloadn OUTN 0 @LOAD@

* coarse and fine code levels
@CODE@

* differential test current into OUTP, out of OUTN
Iin OUTN OUTP dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* operating point of tank and pair
op
let idd_tank = -i(Vdd)
let vcm_port = (v(OUTP) + v(OUTN)) / 2
let voff_port = v(OUTP) - v(OUTN)
print idd_tank vcm_port voff_port
@PROBES@

* sweep the differential impedance
ac dec @POINTS@ @FSTART@ @FSTOP@
let z = v(OUTP) - v(OUTN)
let zr = real(z)
let zi = imag(z)
wrdata @DATA@ zr zi
echo "tank_ac_done = 1"
.endc
.end
