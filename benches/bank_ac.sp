bank_ac: differential admittance of one fine-bank unit with its bit off and on
* rigyro.bank fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"

* bit off: EN at VSS, ports at the tank common mode, driven in antiphase
X1 P1 N1 EN1 0 bank_unit
Ven1 EN1 0 0
Vp1 P1 0 dc @VCM@ ac 0.5
Vn1 N1 0 dc @VCM@ ac -0.5

* bit on: EN at VDD
X2 P2 N2 EN2 0 bank_unit
Ven2 EN2 0 {vdd}
Vp2 P2 0 dc @VCM@ ac 0.5
Vn2 N2 0 dc @VCM@ ac -0.5

.control

* check switch-node bias
op
let v_switch_off = v(x1.sp)
let v_switch_on = v(x2.sp)
print v_switch_off v_switch_on

* sweep at design frequency
ac lin 1 @F0@ @F0@
let omega = 2 * pi * @F0@

* form differential admittances
let y_off = (i(Vn1) - i(Vp1)) / (2 * (v(P1) - v(N1)))
let y_on = (i(Vn2) - i(Vp2)) / (2 * (v(P2) - v(N2)))

* measure the off state
let c_off_diff_ff = 1e15 * imag(y_off) / omega
let c_off_port_ff = 2 * c_off_diff_ff
let q_off = imag(y_off) / real(y_off)
print c_off_port_ff c_off_diff_ff q_off

* measure the on state
let c_on_diff_ff = 1e15 * imag(y_on) / omega
let c_on_port_ff = 2 * c_on_diff_ff
let q_on = imag(y_on) / real(y_on)
print c_on_port_ff c_on_diff_ff q_on

* take step per port
let c_step_port_ff = c_on_port_ff - c_off_port_ff
print c_step_port_ff
echo "bank_ac_done = 1"
.endc
.end
