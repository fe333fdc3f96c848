vco_dc: operating point and differential DC sweep of the VCO
* rigyro's VCO tests fill the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"
X1 OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3 vco
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Iref VREF IREF 50u
Ven EN 0 {vdd * @EN@}

* coarse and fine code levels
@CODE@

* bench load on each output
Cloadp OUTP VSS 20f
Cloadn OUTN VSS 20f

* differential current into OUTP, out of OUTN
Idiff OUTN OUTP dc 0

.control
set wr_singlescale
set wr_vecnames

* operating point with no drive
op
let idd_ma = -i(Vdd) * 1e3
let vcm_port = (v(OUTP) + v(OUTN)) / 2
let voff_mv = (v(OUTP) - v(OUTN)) * 1e3
let bias_v = v(IREF)
let stage1_ma = @n.x1.xfai.xmt1.nsg13_lv_nmos[ids] * 1e3
let stage2_ma = @n.x1.xfai.xmt2.nsg13_lv_nmos[ids] * 1e3
let pair_ma = @n.x1.xm5t.nsg13_lv_nmos[ids] * 1e3
print idd_ma vcm_port voff_mv bias_v stage1_ma stage2_ma pair_ma

* sweep the drive up, then down
dc Idiff -@SPAN@ @SPAN@ @STEP@
let vd = v(OUTP) - v(OUTN)
wrdata @UP@ vd
dc Idiff @SPAN@ -@SPAN@ -@STEP@
let vd = v(OUTP) - v(OUTN)
wrdata @DOWN@ vd
echo "vco_dc_done = 1"
.endc
.end
