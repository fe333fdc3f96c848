tank_tran: VCO tank oscillating from a small differential kick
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

* differential current kick into OUTP, out of OUTN, after the bias has settled
Ikick OUTN OUTP dc 0 pulse(0 @KICK@ @T_KICK@ 10p 10p @W_KICK@)

.control
set wr_singlescale
set wr_vecnames

* operating point before the kick
op
let vcm_port = (v(OUTP) + v(OUTN)) / 2
let voff_port = v(OUTP) - v(OUTN)
print vcm_port voff_port

* run at a fixed step, keeping only the outputs
save v(OUTP) v(OUTN)
tran @STEP@ @T_STOP@ 0 @STEP@

* write the differential and common-mode output
let vd = v(OUTP) - v(OUTN)
let vc = (v(OUTP) + v(OUTN)) / 2
wrdata @DATA@ vd vc
echo "tank_tran_done = 1"
.endc
.end
