fai_ac: stage and port small-signal bench of the floating active inductor
* rigyro.fai_ac fills the fields between at-signs before each run
.include "@HEADER@"
.include "@NETLIST@"

* port bench: a differential AC current into P, out of N, both internal nodes free
* It comes first because ngspice draws the mismatch of each instance in netlist order, so the first cell
* takes the draws of the FAI that leads the vco cell at the same seed.
X3 P3 N3 XP3 XN3 VDD3 0 IB3@PINS@ fai
Vdd3 VDD3 0 {vdd}
Ib3 VDD3 IB3 @IBIAS@
Iin3 N3 P3 dc 0 ac 1

* stage 1 bench: P and N driven, XP and XN held at AC ground by bench capacitors
X1 P1 N1 XP1 XN1 VDD1 0 IB1@PINS@ fai
Vdd1 VDD1 0 {vdd}
Ib1 VDD1 IB1 @IBIAS@
Cd1p P1 d1p 1
Vd1p d1p 0 dc 0 ac 0.5
Cd1n N1 d1n 1
Vd1n d1n 0 dc 0 ac -0.5
Ch1p XP1 h1p 1
Vh1p h1p 0 dc 0 ac 0
Ch1n XN1 h1n 1
Vh1n h1n 0 dc 0 ac 0

* stage 2 bench: XP and XN driven, P and N held
X2 P2 N2 XP2 XN2 VDD2 0 IB2@PINS@ fai
Vdd2 VDD2 0 {vdd}
Ib2 VDD2 IB2 @IBIAS@
Cd2p XP2 d2p 1
Vd2p d2p 0 dc 0 ac 0.5
Cd2n XN2 d2n 1
Vd2n d2n 0 dc 0 ac -0.5
Ch2p P2 h2p 1
Vh2p h2p 0 dc 0 ac 0
Ch2n N2 h2n 1
Vh2n h2n 0 dc 0 ac 0

* common-mode bench of stage 1: P and N driven together, XP and XN held
X4 P4 N4 XP4 XN4 VDD4 0 IB4@PINS@ fai
Vdd4 VDD4 0 {vdd}
Ib4 VDD4 IB4 @IBIAS@
Cd4p P4 d4p 1
Vd4p d4p 0 dc 0 ac 1
Cd4n N4 d4n 1
Vd4n d4n 0 dc 0 ac 1
Ch4p XP4 h4p 1
Vh4p h4p 0 dc 0 ac 0
Ch4n XN4 h4n 1
Vh4n h4n 0 dc 0 ac 0

* common-mode bench of stage 2: XP and XN driven together, P and N held
X5 P5 N5 XP5 XN5 VDD5 0 IB5@PINS@ fai
Vdd5 VDD5 0 {vdd}
Ib5 VDD5 IB5 @IBIAS@
Cd5p XP5 d5p 1
Vd5p d5p 0 dc 0 ac 1
Cd5n XN5 d5n 1
Vd5n d5n 0 dc 0 ac 1
Ch5p P5 h5p 1
Vh5p h5p 0 dc 0 ac 0
Ch5n N5 h5n 1
Vh5n h5n 0 dc 0 ac 0

* coarse code levels and the VCO pair's DC current out of every port
@CODE@
@SINKS@

.control
set wr_singlescale
set wr_vecnames

* operating point of the free cell
op
let idd_fai = -i(Vdd3)
let vcm_port = (v(P3) + v(N3)) / 2
let vcm_internal = (v(XP3) + v(XN3)) / 2
let voff_port = v(P3) - v(N3)
print idd_fai vcm_port vcm_internal voff_port

* sweep every bench
ac dec @POINTS@ @FSTART@ @FSTOP@

* stage figures: output current at one side per volt, node admittance per node
let vd1 = v(P1) - v(N1)
let gm1 = (i(Vh1p) - i(Vh1n)) / (2 * vd1)
let y2 = (i(Vd1n) - i(Vd1p)) / vd1
let vd2 = v(XP2) - v(XN2)
let gm2 = (i(Vh2n) - i(Vh2p)) / (2 * vd2)
let y1 = (i(Vd2n) - i(Vd2p)) / vd2

* port impedance
let z = v(P3) - v(N3)

* common-mode transconductance and node admittance
let vc4 = (v(P4) + v(N4)) / 2
let gc1 = -(i(Vh4p) + i(Vh4n)) / (2 * vc4)
let yc2 = -(i(Vd4p) + i(Vd4n)) / (2 * vc4)
let vc5 = (v(XP5) + v(XN5)) / 2
let gc2 = -(i(Vh5p) + i(Vh5n)) / (2 * vc5)
let yc1 = -(i(Vd5p) + i(Vd5n)) / (2 * vc5)

* write the complex vectors
let gm1r = real(gm1)
let gm1i = imag(gm1)
let gm2r = real(gm2)
let gm2i = imag(gm2)
let y1r = real(y1)
let y1i = imag(y1)
let y2r = real(y2)
let y2i = imag(y2)
let zr = real(z)
let zi = imag(z)
let gc1r = real(gc1)
let gc1i = imag(gc1)
let gc2r = real(gc2)
let gc2i = imag(gc2)
let yc1r = real(yc1)
let yc1i = imag(yc1)
let yc2r = real(yc2)
let yc2i = imag(yc2)
wrdata @DATA@ gm1r gm1i gm2r gm2i y1r y1i y2r y2i zr zi gc1r gc1i gc2r gc2i yc1r yc1i yc2r yc2i
echo "fai_ac_done = 1"
.endc
.end
