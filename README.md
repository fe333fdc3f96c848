# rigyro

rigyro sizes gyrator-C floating active inductors (FAIs) and proves them on IHP SG13G2 blocks. You give
it a target inductance, frequency and load. It characterises the kit's sg13_lv_nmos and sg13_lv_pmos
with its own ngspice sweeps, sizes the FAI from those tables, closes the sizing on a small-signal run,
writes the SPICE netlist and a layout drawn from rigyro's own primitives, and hands the cell to
`signoff`. The first block is the FAI of a trimmable 2.5 GHz active-inductor LC-VCO. The VCO is laid out,
centred for its extracted netlist by back-annotating the wiring into the sizer, and signed off on that
netlist. The lattice all-pass filter follows in a later delivery.

## Getting started

On a fresh machine, from the repository's root:

    make
    make test

`make` builds every view of the default design (design/vco.toml) into build/. `make test` runs every
test and every sign-off, then prints the open items of signoff/pending. `.ci/run` installs what these
need and calls `make test`.

rigyro needs these tools on the PATH: ngspice, KLayout (and its Python module `klayout`), Magic, Netgen
and `signoff`, the project's sign-off command. It also needs the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk) and Python 3.11 with the packages that pyproject.toml names.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## The floating active inductor

The FAI is the differential gyrator-C of Figures 2.5 and 2.6 of the thesis (The Suitability of Active
Inductors for a Wide Range of CMOS Implementations, Section 2.3.4), built as the tailed pair that the
topology study chose (doc/fai_topologies.md). Two NMOS pairs are connected back to back and DC-coupled,
each on its own tail. The first pair (gm1, M1A and M1B) is crossed, so the loop holds one inversion and
the port is inductive. Each node has a PMOS current source, mirrored from the coded tail current, and
each node pair has a diode plus cross-coupled PMOS load, driven through an rppd level shift, that holds
the common mode without loading the difference. A small cross-coupled NMOS pair on its own coded tail
sits on each node pair and cancels part of the node loss. C1 is the capacitance of XP and XN to VSS, the
devices' own plus a cap_cmim where the sizer asks for more. The default design needs none.

C[3:0] sets the current of both tails through a binary-weighted PMOS DAC of 21 units plus 2, 4, 8 and 16
units on C0 to C3, so the stage current steps by about 2.2 from C = 0000 to C = 1111 (the design file's
span). The cross-coupled NMOS pairs on each node
pair cancel the whole node loss at the design's bias, which raises the cell's Q to about 10. The ports carry
the VCO pair's DC current (0.2 mA each), which fixed PMOS sources on P and N supply, so every FAI bench
draws it out of the ports.

| pin | direction | function |
|---|---|---|
| P, N | analog | inductor ports |
| XP, XN | analog | internal nodes, brought out for the stage measurements; leave them open in use |
| VDD, VSS | supply | 1.2 V |
| IBIAS | input | bias current into the cell, 50 uA |
| C0 to C3 | input | coarse code, C3 the most significant bit, at VDD or VSS |

The equivalent circuit follows Equation (2.8) of the thesis, with gm1 and gm2 the transconductance of a
whole stage (output current at one side per volt of differential input):

| element | equation |
|---|---|
| L | C1 / (2 gm1 gm2) |
| Rs | (go1 / 2) / (gm1 gm2) |
| Cp | C2 / 2 |
| Rp | 2 / go2 |

## Figures of the default design

These come from `signoff run signoff/fai.toml` on the extracted netlist of the sizing of
design/vco.toml (fai_ac at each corner at the middle code, C = 1000, with the port sinks,
`build/signoff/fai/spec/fai_ac/CORNER/command.log`), run on the sizing that the back-annotation loop
settled (doc/back_annotation.md). Every row passes, but the run ends in SIGNOFF FAIL, because the planted
fault gm1_width_halved no longer fails row l_target (signoff/pending).

| figure | tt | slow_hot | fast_cold | row |
|---|---|---|---|---|
| fitted L (nH) | 13.79 | 17.98 | 11.22 | |
| fitted L against the equation (%) | 1.43 | 1.30 | 1.54 | l_agreement, at most 20 |
| fitted L against the sizer's target of 14.36 nH (%) | 3.94 | | | l_target, at most 20, tt only |
| stage gm (mS) | 2.020 | 1.755 | 2.256 | |
| C1 per internal node (fF) | 110.8 | 109.0 | 112.9 | |
| C2 per port (fF) | 130.2 | 128.4 | 132.0 | |
| self-resonance (GHz) | 5.24 | 4.73 | 5.96 | |
| Q at 2.5 GHz | 14.92 | 10.59 | 14.38 | q, at least 10 (stretch) |
| 2 gm1 gm2 / go1 from the stage figures (mS) | 68.3 | 46.0 | 76.7 | |
| common-mode loop gain | 0.092 | 0.103 | 0.074 | |
| supply current with the port sinks (mA) | 2.60 | 2.47 | 2.79 | |

The same run gives a cell area of 3646 um2. The sizer's target for the laid-out cell is the whole L, with
the 23.5 fF of wiring that design/wiring.csv gives each internal node counted into C1, and the schematic is
closed on that L scaled by C1 over C1 with its wiring (11.41 nH). Because the loss-cancelling pairs cancel
go2 as well, 2 / go2 no longer describes the fitted Rp. In this run the fit's Rp runs to its upper bound at
every corner, so fai_ac prints no Rp and the stretch row rp_agreement gives no value. The spread of L over the corners is for the coarse code and the VCO's trim to absorb.

`make sizing` also measures the rules of the revision on the schematic at three corners and both extreme
codes, and prints each with its verdict (build/sizing/fai_rules.json, from `make sizing` on the settled
sizing). Five are missed, and each stays a row of signoff/pending.

| rule | figure | limit | worst at |
|---|---|---|---|
| common-mode loop gain | 0.132 | at most 0.5 | slow_hot, C = 1111 |
| common-mode step | no ringing | no ringing of either node pair | every corner and code |
| coarse path, stage current ratio | 2.11 to 2.14 | monotone, within 10% of 2.2 | three corners, 16 codes |
| headroom at the operating point | 29 mV on MQTX (missed) | at least 50 mV | slow_hot, C = 1111 |
| headroom at the 500 mVpp swing peaks | -197 mV on MXXN (missed) | at least 50 mV | fast_cold, C = 1111 |
| L at 500 mVpp against the fit | 82.8% (missed) | at most 10% | fast_cold, C = 0000 |
| common-mode shift at 500 mVpp | 58.3 mV (missed) | at most 50 mV | fast_cold, C = 1111 |
| C2 | 103.9 fF (missed) | at most 72 fF at tt | tt, C = 1111 |
| self-resonance | 4.35 GHz | at least 4.0 GHz at slow_hot | slow_hot, C = 0000 |
| supply with the port sinks | 3.50 mA | at most 5 mA (5.4 mA less the pair's 0.4 mA budget) | fast_cold, C = 1111 |

The C2 limit stays at 72 fF, 40% of the 180 fF tank that the revision planned, although the design file
now plans 280 fF. The VCO pair's 0.4 mA leaves 0.2 mA to each port sink, whose sources add to C2, and the
centring for extraction raised the stage current to 0.78 mA at the middle code, with C1 left to the devices'
own capacitance. The rules at the swing peaks and the linear range are missed by more than before, because
the FAI now carries a larger swing (doc/design_review.rst, F19 and F20).

## Device tables

    python3 -m rigyro tables

sweeps both devices at tt, slow_hot and fast_cold and writes one table a device and corner to
build/tables, with a table of the rppd and cap_cmim figures of each corner. Every device is swept with
eight fingers, over five finger widths (0.5 to 8 um), ten lengths (0.13 to 1 um), Vgs from 0.1 to 1.2 V
and Vds from 0.05 to 1.2 V, with the source on the bulk. A DC sweep gives the current, gm, gmb, gds,
Vth and Vdsat from the model's operating-point values, and an AC point at 100 MHz at every bias gives
Cgg, Cdd and Cgd from the terminal currents. Each device and corner is one ngspice run with one thread
in its own folder under build/runs/tables, and the runs share the cores (`--jobs N`). A run of
`python3 -m rigyro tables` took 39 s on eight cores and 85 s on two (the CI run of .ci/run under
taskset).

| column | unit | meaning |
|---|---|---|
| finger_um, l_um, vgs, vds | um, V | the point (magnitudes for the PMOS) |
| id_a_per_um | A/um | drain current per um of width |
| gm_id, gmb_id, gds_id | 1/V | gm, gmb and gds over the drain current |
| cgg_ff_per_um, cdd_ff_per_um, cgd_ff_per_um | fF/um | gate, drain and gate-to-drain capacitance per um of width |
| vth, vdsat | V | threshold and saturation voltage |

The capacitances come from the AC currents and not from the model's operating-point values, because
those leave out the overlap and fringe capacitance, which is two thirds of Cgg at L = 0.13 um. For a
10 um by 0.13 um sg13_lv_nmos at Vgs 0.6 V and Vds 0.65 V, the operating point reports 3.9 fF while the
gate current at 100 MHz gives 13 fF (an ngspice `op` and `ac` of that device at tt). The NMOS current per
um also grows by two thirds from 0.5 um to 10 um fingers, which is why the finger width is an axis. The
reader interpolates linearly (the current on a logarithmic scale) and refuses a point outside the grid,
a garbled or incomplete table, and a table of the wrong device or corner. `--grid small --corners tt`
writes the coarse tables that the unit tests read (tests/cases/tables).

## Sizing

    python3 -m rigyro size-fai --design design/vco.toml --fit
    python3 -m rigyro size-fai --nh 45 --ghz 2.5 --load-ff 180 --swing-mvpp 500 --cell tailed_pair

The first form is the one `make sizing` runs. It takes the VCO's tank capacitance, swing, coarse span,
pair current and supply row from the design file, sizes the cell that its `[fai] topology` names, and
aims L at the lossy resonance of the tank, omega^2 = 1/(L C) - (go1/C1)^2. The design file's
`[back_annotation]` names the wiring table and the centring table, whose wiring the sizer counts into the
tank and into C1 and whose centring it folds into the aim (doc/back_annotation.md). The second form sizes a named
cell for a given inductance. The sizer reads the tables at tt (`--tables`, default build/tables) and
works out the cell from them. The stage gm follows from L and C1 by the equation module, the pair's
gm/ID from the headroom that the stack leaves at 1.2 V, and the widths from the current densities. Where
the devices give less than C1, a cap_cmim fills the rest.

With `--fit`, the sizer runs fai_ac at tt at the middle code, C = 1000, with half the pair's current drawn out of each port, on the netlist
of each pass, folds the measured over the predicted figures into the next pass, and stops when the
fitted L is within 1% of its aim. It prints `first_pass_l_err_pct`, the error of the tables alone, and
`fitted_l_nh`. For design/vco.toml the first pass was 10.35% off and the closing reached 11.37 nH against
its aim of 11.41 nH (`make sizing` in the last pass of `make annotate`). Without `--fit` the record holds the tables' prediction only.

With `--design` and `--fit`, the sizer then measures the revision's rules on the cell at three corners
and both extreme codes (`--jobs N` runs them in parallel), prints one line a rule with its figure, limit
and verdict, ends with `rules_missed`, and writes the figures beside the record in
build/sizing/fai_rules.json. A missed rule does not stop the sizer, because it is a figure of the design
that stays listed in signoff/pending.

The sizer writes build/sizing/fai.json. It ends with an error and writes nothing when a target is not a
positive number, when the design file names an unknown cell, when a table is missing or garbled or a
point lies outside it, when no bias meets the node voltage, or when the closing does not settle.

`python3 -m rigyro netlist` and `python3 -m rigyro layout` write build/spice/fai.spice and
build/gds/fai.gds from the sizing record, both through the one block description in rigyro/blocks.py.
The layout places the rows of the cell mirrored about a vertical axis, with the tails on the axis, routes
the mirrored nets as mirror images and rings the cell with a substrate tie.

## The lattice all-pass filter

    python3 -m rigyro lattice-scale --ohms 50 --ghz 3.6 0.4735H 0.1184F 0.1184H 0.4735F

scales lattice prototypes to an impedance and frequency (L = Lp R / (2 pi f), C = Cp / (R 2 pi f)) and
prints `l1_nh = 1.0467`, `c2_ff = 104.69`, `l3_nh = 0.26172` and `c4_ff = 418.67`, within 0.05% of
Table 5.1 of the thesis. `python3 -m rigyro lattice-study` writes doc/lattice_study.md, which runs the
denominator procedure of Figure 5.1 and Equations (5.2) and (5.3) of the thesis on the delay of
Equation (5.4) and compares the result and its prototypes with Equation (5.5) and Table 5.1.

The lattice's larger inductor is an FAI of 1.047 nH at 3.6 GHz:

    python3 -m rigyro size-fai --nh 1.047 --ghz 3.6 --load-ff 105 --fit

The sizer sizes the tailed lattice cell (rigyro/sizing_tailed.py and `blocks.fai_tailed`), which is
built at schematic level only. The first cell could not serve, because its common-mode load would have put
894 fF on each internal node where 105 fF is asked (doc/design_review.rst, F5). Each NMOS pair sits on its own tail, so
the difference sees the whole gm and the common mode sees almost none. Every node has a PMOS current
source, and each node pair has rppd sense resistors and a divider whose tap drives the tail under that
pair's drains, which holds the node common mode at about 0.89 V. The command prints
`fitted_l_nh = 1.0486`, 0.15% over the target, after two passes whose first was 2.1% off. The same run
gives a stage gm of 9.8 mS, C1 of 206 fF (the devices alone, about twice the 105 fF asked), Q of 1.16 at
3.6 GHz, a self-resonance of 15 GHz and 9.3 mA. The record goes to build/sizing/fai_1.047nh_3.6ghz.json.
The cell is sized and fitted at tt only. Run unchanged at slow_hot its loads keep only 3 mV above
Vdsat, and its common-mode step reads as an overshoot, as doc/design_review.rst (F6) describes.

## The FAI topology study

    make study        (python3 -m rigyro.fai_study)

sizes each candidate of the revision in rigyro/candidates/ (the tailed pair, the pseudo-differential
pair with a common-mode tail resistor and the inverter-based Nauta cell) from the tables for the VCO's
tank at 500 mVpp, closes each on fai_ac at tt at its middle code, and measures it at tt, slow_hot and
fast_cold at its lowest and highest coarse code with half the design file's pair current drawn out of each port. It writes
doc/fai_topologies.md, one table a candidate with every rule's figure, limit and verdict, and the
choice, which design/vco.toml records under `[fai]`. The study takes about a minute on eight cores and runs outside CI; `tests/test_fai_chosen.py`
runs the chosen cell in CI. Every candidate cell has the pins P, N, XP, XN, VDD, VSS, IBIAS (50 uA) and a
coarse code, C[3:0] for the tailed pair and C[2:0] for the two others, and the study's benches set the code
with `code=` (a `rigyro.fai_ac.Code` of the cell's bits) and the sinks with `sink_a=`.

## The bank unit cell

`rigyro.bank.unit` describes one unit of the VCO's fine bank: a cap_cmim from each port to a switch node,
an NMOS switch between the two switch nodes and small pull-downs, all driven by the bit, and rppd
hold-offs that keep the switch nodes at ground when the bit is off. `rigyro.bank.size_unit` sizes it from
the tables for a step of 1.2% of the frequency, and `rigyro.bank.measure` runs benches/bank_ac.sp. At tt
the unit gives 8.02 fF per port on and 3.83 fF off, a step of 1.16% on the 180 fF tank, with a Q of 56
on and 11 off (`tests/test_bank.py`).

## The tank study

    python3 -m rigyro.tank        (after make tables sizing netlist)

builds the VCO's tank at schematic level from the FAI of build/spice/fai.spice, a cross-coupled NMOS pair
M5A and M5B on its own tail (sized from the tables at gm/ID 12 for the design's 0.4 mA), the 4-bit fine
bank (bit k holds 2^k unit cells, each an instance of its own) and a 20 fF load on each port. It finds the
.ac resonance (Im Z between OUTP and OUTN falling through zero) at every coarse code with F = 0000 and
F = 1111 at tt, slow_hot and fast_cold, and runs a transient from a small kick at C = 1111, F = 0000 at
slow_hot and at C = 0000, F = 1111 at fast_cold, each again at half the time step. The shift between the
oscillation and the .ac resonance sets the margin of the coverage judgement. The study writes
doc/tank_plan.md and doc/tank_plan.json, and takes about three minutes on three cores.

The run that made the committed plan (`python3 -m rigyro.tank --jobs 2`) misses coverage at every corner at
the low end: the lowest code stays 57.4% (tt), 36.3% (slow_hot) and 77.5% (fast_cold) above what the plan's
shift band asks, while the top code clears its mark by 28.1% to 60.0%. The plan runs on the schematic, and
the back-annotated sizer aims the schematic well above the extracted VCO, so the plan's coverage no longer
stands for the chip's. Reach is judged on the extracted netlist instead, by `rigyro.reach`
(doc/extracted_rules.md). The oscillation runs 21.1% (slow_hot, C = 1111, 511 mVpp) and 28.9% (fast_cold,
C = 0000, 350 mVpp) under the .ac resonance, because the FAI compresses at the larger swing of the 0.4 mA
pair. doc/design_review.rst (F12, F15, F19, F20) follows this. `tests/test_tank.py` runs the extreme codes at three corners in CI, judges them with
the plan's shift and compares one resonance with 1 / (2 pi sqrt(L C / 2)) from the parts.

## The VCO

    python3 -m rigyro.vco        (make netlist)

sizes the VCO around the FAI of build/sizing/fai.json and writes build/sizing/vco.json and
build/spice/vco.spice, which holds the subcircuits fai, bank_unit and vco. The cross-coupled NMOS pair
M5A and M5B (gm/ID 12, 16.5 um at 0.13 um in 8 fingers for 0.4 mA) sits on its own tail M5T, 40 fingers
mirrored from the five of the FAI's bias diode on IREF. The pair runs in moderate inversion rather than near
weak inversion, because that gives it more gm per fF of port capacitance. It needs that margin at fast
devices and 85 C, where the FAI's loss-cancelling pairs leave the most loss in the tank. The tail's gate
comes from IREF through a 10.0 kOhm rppd into a 97 fF cap_cmim and its own 323 fF of gate, a time constant
of 4.2 ns, so that the pair comes up after the FAI's stage tails. The resistor is sized for that time
constant from the tail's gate capacitance in the tables. Bit k of F[3:0] switches the number of unit cells that
`rigyro.vco.BANK_WEIGHTS` gives it (1, 2, 4 and 8), each an instance of its own. When EN is low, MOFF
grounds the bias line, which takes IREF and turns every tail off.

| pin | direction | function |
|---|---|---|
| OUTP, OUTN | output | tank nodes, loaded by 20 fF each in every bench |
| VDD, VSS | supply | 1.2 V |
| IREF | input | 50 uA reference current into the block |
| EN | input | high enables every tail current |
| C0 to C3 | input | coarse code, C3 the most significant bit, steps both FAI tails |
| F0 to F3 | input | fine code, F3 the most significant bit, switches the bank |

`signoff run signoff/vco.toml` names the VCO's layout, so every row of the specification is judged on the
netlist that signoff extracts from build/gds/vco.gds, at three corners and over 40 mismatch samples at tt.
The design is centred for that netlist (see Centring for extraction), and every row is met at the three
sign-off corners. At ff with bcs passives and 85 C, which sign-off does not run, `tests/test_fast_hot.py`
trims the extracted VCO with no start code to C = 0100, F = 0110 (2.4976 GHz), trims four mismatch
samples within 1% and starts the start-up bench's code within 20 ns, but the swing there is 320.4 mVpp,
under the row's 400 mVpp (signoff/pending, rigyro:vco_rule_crossing_swing).

| row | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| supply current at the trimmed code (mA) | 2.509 | 2.650 | 2.385 | at most 6 |
| trimmed error (%) | 0.175 | 0.254 | 0.072 | at most 1 |
| trimmed error, 40 mismatch samples at tt (%) | at most 0.378 | | | at most 1 |
| codes within 1% of 2.5 GHz | 3 | 2 | 3 | at least 1 |
| swing at the trimmed code (mVpp) | 403.6 | 436.1 | 402.0 | at least 400 |
| t90 from EN (ns) | 12.64 | 16.70 | 11.19 | at most 20 |
| area (um2) | 12644 | | | at most 20000 |

The figures come from the spec stage of `signoff run signoff/vco.toml` (build/signoff/vco/spec/values.csv)
on the settled design, a run that shared the machine with other runs and took 1505 s for the spec stage. It
ran on the layout before a via stack was moved off a Metal1 notch, which moved the extracted middle code by
0.002%. The swing meets its row by 2 to 4 mVpp at tt and fast_cold. At the start-up bench the outputs hold to
one side for up to about 2 ns at fast_cold while the FAI's bias comes up, and t90 counts from the end of that
hold. Under the planted faults gm1_width_halved and bank_msb_lsb_swapped the VCO still trims into the window,
because the fourth bit's range absorbs them, so both stay open in signoff/pending with their figures.
doc/trim_table.md gives the trimmed code of each corner on the extracted netlist without mismatch
(`python3 -m rigyro.trim table`).

A trimmed code holds the 1% window only near the temperature at which the search ran. A code found at 27 C
leaves the window at 85 C with typical and fast devices, so run the search again after the temperature
changes. The table gives the error of a code found at 27 C and then held at 0 C and at 85 C, on
build/extracted/vco.spice of commit 4177284 at 1.2 V with 50 uA into IREF: the whole search of
rigyro.trim at 27 C (`rigyro.trim.corner_trim`), then one trim-bench transient of the held code at each
temperature (`rigyro.trim.measure`), in a scratch run of the three device sets with only `.temp` changed.
Held, the code's frequency rises by 0.9% to 2.0% from 27 C to 85 C and falls by 0.4% to 0.8% from 27 C to
0 C.

| devices and passives | code found at 27 C | error at 27 C (%) | error at 0 C (%) | error at 85 C (%) |
|---|---|---|---|---|
| tt, typ | C = 0111, F = 0100 | -0.18 | -0.71 | +1.25 (outside) |
| ff, bcs | C = 0100, F = 0011 | +0.11 | -0.65 | +2.15 (outside) |
| ss, wcs | C = 1010, F = 0001 | -0.25 | -0.62 | +0.69 |

| bench | what it does | figures |
|---|---|---|
| trim (`python3 -m rigyro.trim trim`) | the trim search in one ngspice session that reads the circuit once and sets each code by altering the code sources, each evaluation a 6.235 ns transient at a fixed 6 ps step with the KLU solver from a differential charge kick, measured over five periods after 3 ns. A code that oscillates under 1.7 GHz, or has not settled by then, is run again to 11.5 ns and measured after 6 ns. A mismatch sample starts at its corner's coarse code in doc/trim_table.md | idd_ma, ferr_pct, vpp_mv, coarse, fine, f_ghz |
| sweep (`python3 -m rigyro.trim sweep`) | the trim search, then the 16 fine codes at the trimmed coarse code, in the same session | window_codes |
| startup (`python3 -m rigyro.trim startup`) | EN steps high at 0.1 ns and a 0.2 mV kick follows at 3 ns, at C = 1000, F = 1000, for 30 ns | t90_ns |
| vco_dc (benches/vco_dc.sp, `tests/test_vco_dc.py`) | the operating point with EN high and low, and a DC sweep of +-0.5 mA of differential current, up and down | supply, port common mode, stage and pair currents, hysteresis |
| restart (`python3 -m rigyro.restart`, benches/vco_noise.sp and benches/vco_restart.sp) | a .noise run refers the VCO's output noise at 2.5 GHz to a differential current across the outputs, and a Gaussian current of that density, drawn every 96 ps from its own seed, starts the VCO in place of a kick. EN steps high at 0.1 ns, stays high for 30 ns, goes low for each given time and comes back for 30 ns, at a fixed 6 ps step with the KLU solver. The code is the corner's code in doc/trim_table.md unless given | noise_pa_rthz, t90 of the first start and of each return against the startup row |

With EN high, `tests/test_vco_dc.py` holds the VCO's operating point to the FAI bench's stage currents
within 3% and the pair's 0.4 mA within 5% at three corners. The pair draws 0.377 mA at tt and 0.368 mA at
slow_hot, so those two cases are listed misses in signoff/pending. The DC sweep folds back near its ends at
three corners (listed misses with their figures in signoff/pending), while the balanced point at zero drive
is unique (DR3).

`tests/test_vco_tuning.py` measures every coarse code at F = 0000 and F = 1111 at three corners on the
transient and holds each coarse step under the fine range less 2%. It also compares the swing with a pair
that switches its whole tail current into the tank, runs the sweep at tt against the search's own codes,
starts the VCO with EN edges of 0.1, 5 and 20 ns at three corners, and follows the frequency for 150 ns
after EN. doc/design_review.rst (DR3, DR6, F13) gives the figures, and signoff/pending lists the cases
that miss.

`tests/test_trim_second.py` holds the trim bench's figures against a second deck of its own at tt on the
schematic: a 24 ns run gives the swing at C = 1000, F = 0000 within 10% of the bench's, a run that steps
F[3:0] through all 16 codes at the sweep's coarse code gives every code within 0.3% of the sweep's
frequency, and the bench's frequency lies within 0.1% of the frequency that the 24 ns run settles at. The
test prints each figure.

`python3 -m rigyro.restart --corner slow_hot --off 10 15 20 --seeds 1 2 3` times the start-up from noise on
build/extracted/vco.spice at the slow_hot code of doc/trim_table.md (C = 1010, F = 0010). The .noise run
gives an equivalent noise current of 23.96 pA/sqrt(Hz) at 2.5 GHz, and every case meets the startup row.

| seed | first start t90 (ns) | after 10 ns off (ns) | after 15 ns off (ns) | after 20 ns off (ns) |
|---|---|---|---|---|
| 1 | 16.79 | 16.37 | 17.38 | 17.34 |
| 2 | 16.80 | 16.71 | 17.07 | 17.18 |
| 3 | 16.64 | 16.50 | 16.99 | 17.18 |

Each seed is one run of 165 ns, which took 468 to 653 s with two runs at once on a machine that other runs
shared. The outputs keep 1.7 to 8.5 mV of the oscillation in the last nanosecond before EN comes back.
`tests/test_restart.py` runs 10 and 20 ns off with seed 1, two runs at once.

## The VCO layout

    make layout        (python3 -m rigyro.layout.bank, python3 -m rigyro.layout.vco)

draws the fine bank's unit cell into build/gds/bank_unit.gds (with its netlist build/spice/bank_unit.spice)
and the whole VCO into build/gds/vco.gds, from the same block descriptions as the netlists. The VCO's top
cell holds three parts, each in its own substrate-tie ring, on one vertical axis:

| part | cell | contents |
|---|---|---|
| FAI | fai | the FAI's own layout, as `make layout` draws build/gds/fai.gds |
| core | vco_core | the cross-coupled pair in the order A B B A, each half of M5A and M5B with a dummy gate at each end, the tail M5T, the tail's gate filter R5T and C5T, and the enable MOFF, MIP and MIN |
| bank | bank_unit | 15 unit cells in three columns of five under the core, the middle column on the axis, each column's units stacked on shared ring sides so that their Metal3 trunks run through it |

The array takes the bank column's order (`rigyro.layout.vco.column_of`: the bit with the most units on every
other slot, the next on every fourth and so on) row by row (`array_of`), so a slot and its image through the
array's centre hold one bit, the one-unit bit sits on the centre and every bit's centroid is the centre in both
directions, for any binary bit-to-weight map; a map with fewer units leaves an even number of slots empty at
both ends. Every unit keeps its P trunk on its left, so the array is its own mirror image with OUTP and OUTN
exchanged. Metal5 tank buses join the columns' trunks: along the array's top edge OUTP joins the left and
middle columns and OUTN the middle and right ones; under the array the other way round, on two tracks that
cross between the middle column's trunks, each net taking one long drop, one short drop and one step. OUTP,
OUTN, IREF and VDD join the parts on Metal5: the outputs drop from the pair's drains straight onto the top
buses, and run through channels beside the core up into the FAI's ports. The rings join across the gaps on
Metal1. Each column carries a Metal3 bus for each bit it holds over its left ring side, dropping onto its
units' EN lines, and the buses of a bit join on a Metal2 bar under the array that carries F0 to F3. Every
port is labelled in the top cell. For the default design the generator draws 12644 um2 (the area row of
`signoff run signoff/vco.toml`). A via stack that drops a net's bus onto its own metal is placed only where it
leaves no gap under the minimum space to another shape of that net, since the two would merge through a
third into one polygon with a notch.

On the three-bit design, before the fourth bit was merged, a scratch `signoff run signoff/vco.toml --only
drc,lvs,pex` of the array found no DRC violation, an LVS match of 168 devices and 13 ports, and 1005 fF of
wiring in the extraction against 966 fF with the long column (doc/design_review.rst, F16). The array drew
12689 um2 against the column's 10960 um2. OUTP carried 64.4 fF and OUTN 65.1 fF of that wiring (the sum of
every Magic Cw capacitor on the net, 6.6 fF of it between the two; 60.1 and 60.4 fF with the column), of
which the FAI's own ports carried about 19 fF each and each unit cell about 1.9 fF a port, 0.66 fF of that
in its Metal3 trunk. design/wiring.csv gives the settled four-bit design's figures. A planted fault, cross_drain_open,
opens the drain of one half of M5A in the layout generator, and lvs catches it.
`tests/test_layout_vco.py` checks the pair's order and dummies, the column and the array's centroids, the
axis, the tank buses' symmetry and the labels, and runs
the guard-ring check on the FAI inside the VCO.

## Centring for extraction

    make annotate                    (python3 -m rigyro.annotate, python3 -m rigyro.centre)
    python3 -m rigyro.reach --full --jobs 2 --write

The sizer aims past the layout's wiring. `python3 -m rigyro.annotate --write` sums the extracted wiring
capacitance of the internal nodes XP and XN, the FAI's ports and the tank nets OUTP and OUTN into
design/wiring.csv, and `python3 -m rigyro.centre --write` adds the extracted middle code's frequency at tt
against the 2.5 GHz aim to design/centring.csv. The sizer counts the tank nets' wiring into the tank and
C1's into C1, shrinks C1's cap_cmim so that the gm stays that of the bare tank, raises the gm where the
cap_cmim is gone (as on the default design), and folds the centring into its aim. The bank unit is kept as sized. `make annotate` repeats build, extraction and both measurements until
the table moves by less than 5% and the middle code lies within 1% of the aim, at most four passes, and logs
each pass in doc/back_annotation.md. Each new centring steps along the secant of the last two passes in
log-log, bounded in slope, because once the cap_cmim is gone the sizer raises gm and the frequency then moves
about twice as far as the centring. On the default design it settled in four passes (the table moved 3.82%,
0.55%, 2.64% and 1.68%, and the middle code lay -2.20%, -1.16%, -1.06% and +0.80% from the aim), and in one
pass after the tail filter changed (+0.80%). `tests/test_annotation.py` holds the committed table to
a fresh extraction within 10%, so a layout change that moves the wiring fails CI until the loop is run again.

`python3 -m rigyro.reach` judges the extracted VCO at three corners, each corner's codes in one trim bench
held open. The top code (C = 1111, F = 0000) must run at least 3.5 sigma + 2% above 2.5 GHz and the lowest
code (C = 0000, F = 1111) as far below it, with each corner's sigma from the mismatch study, and the middle
code (C = 1000, F = 1000) must lie within 2% of the aim at tt. `--full` measures every coarse code at both
fine ends too and holds each coarse step under the fine range of the code above less 2%, and `--lowest N`
does so for the coarse codes up to N. `--write` writes doc/extracted_rules.md. `tests/test_reach.py` runs the
reach and the middle code in CI, with the first coarse step alone: the DAC steps the current linearly, so
the first step is the largest in ratio, and the full run finds it the least margin at every corner. The full
form runs outside CI.

| rule | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| top code above 2.5 GHz (%) | +34.90 | +18.62 | +51.36 | 3.5 sigma + 2%: 14.11, 12.26, 15.32 |
| lowest code below 2.5 GHz (%) | 37.02 | 45.21 | 27.69 | the same |
| least coarse-step margin (%) | +0.37 | +1.08 | -0.08 (missed) | positive, C = 0000 to 0001 at each corner |
| middle code against the aim (%) | +0.80 | | | within 2, tt only |

The figures come from `python3 -m rigyro.reach --full --jobs 2 --write` on the settled design
(doc/extracted_rules.md), which took 2314 s while it shared the machine with other runs. The first coarse step at fast_cold misses its 2% overlap by 0.08% (signoff/pending,
rigyro:vco_rule_coarse_step).

## Matching and mismatch

    python3 -m rigyro.pelgrom          (make pelgrom)
    python3 -m rigyro.mismatch         (make mismatch)
    python3 -m rigyro.rules shift
    python3 -m rigyro.rules crossings

`python3 -m rigyro.pelgrom` runs 250 pairs of each device in one deck, four decks a size at tt with fixed
seeds, takes the threshold and current-factor difference of every pair from its drain currents at gm/ID
near 15 and 6, and fits AVT and Abeta for a pair at two sizes. It writes design/pelgrom.csv, which is
committed and which the sizer reads. A third size checks the fit, and the fitted AVT is compared with the
kit's own delvto by hand. The fit leaves out the kit's dl and dw draws, which do not shrink with area, so
it understates the current-factor mismatch of the PMOS sources at L = 0.13 um (5.93 times at 28 x 0.13 um
in the run that wrote the table, a listed miss).

The sizer prints the predicted sigma of the stage current and of L at the middle code from the chain that carries
IBIAS to the tails (the IBIAS diode MR, the DAC mirror MRD, the DAC diode MPD and units MU, the tail diode
MNT and a tail MT), with the gm pairs' offset. For the default design it predicts 2.55% for the stage
current and 3.28% for L (`make sizing`).

`python3 -m rigyro.mismatch` measures the VCO at C = 1000, F = 0000 on the schematic over seeds 101 to 120
at every corner, and fits the bare FAI's L over the same seeds at tt. It prints the sigma at each corner
against the rule of at most 1.5% and writes doc/mismatch_study.md. `--samples 6` is the short form that
`tests/test_mismatch.py` runs in CI. `--draw` names the groups of the block description, as cell.group
(fai.bias, fai.code, fai.gm1, vco.pair and so on), whose devices keep their mismatch, and runs every other kit
device with `mm_ok=0`, so that you can see where the spread comes from. A device left out no longer takes
its draws from the sequence, so a seed then stands for another die than in the full study.

`python3 -m rigyro.rules shift` measures the oscillation against the VCO's .ac resonance at both extreme
codes and three corners (rule: at most 5%), and `python3 -m rigyro.rules crossings` trims the schematic at
ff and ss with both passive corners at 85 C and 0 C and judges the swing (rule: at least 400 mVpp). Both
write their section of doc/vco_rules.md, and `tests/test_rules.py` runs them in CI. The rules that the
design misses stay in signoff/pending with their figures.

## Trim search

`rigyro.trim.search(measure)` finds the VCO's trim code for 2.5 GHz from a function that measures the
frequency at a coarse and fine code. It runs a successive approximation over C[3:0] at F = 0000 for the
lowest coarse code at or above the target, then one over F[3:0] that keeps a fine bit while the frequency
stays at or above the target, and keeps the nearer of the final code and the code just beneath it. When
every fine bit is kept, the code beneath is the lower coarse code at F = 0000, so that a coarse step wider
than the fine range still gives the nearest code. The search measures each code once, at most nine in
all, and ends with an error, never a code, when a measurement fails or when the target lies past either
end of the range. Where the measured frequencies are not monotone in the codes, the trim, sweep and table
commands print a warning and go on as trim logic on the chip would, so that the trimmed error shows what
the disorder costs. `search(..., strict=True)`, the default, stops there instead. When the target is out
of reach, the search reports the code at the nearer end, where trim logic stops (C = 1111, F = 0000 at the
top, C = 0000, F = 1111 at the bottom), and the trim command prints that code's figures, so the trimmed error
shows how far the target lies outside. The sweep then counts the codes within 1% at that coarse code, which
is usually none. `rigyro.trim.window_codes` counts the fine codes within 1% of the target at one coarse code.

`search(measure, start=C)` runs the fine search at coarse code C, then at its neighbour on the target's
side when the target is not bracketed at C (F = 0000 below it, or F = 1111 above it), and the whole search,
reusing every code already measured, when it is bracketed at neither. The fine ranges of neighbouring coarse
codes overlap, so a sample that mismatch moves by less than a coarse step lands on the neighbour. A
mismatch sample of the trim bench (`$SIGNOFF_SEED` set) starts this way at its corner's coarse code in
doc/trim_table.md and takes about four evaluations, where the whole search takes up to nine. `--start C`
gives the code by hand. The sample fails with an error when the table is missing or garbled or gives no code
at its corner.

`tests/test_trim.py` runs the search on stand-in maps, and `tests/test_trim_bench.py` runs its evaluation on
the VCO. `python3 -m rigyro.trim table` trims the extracted netlist (build/extracted/vco.spice, from
`make extracted`) at the three corners without mismatch and writes doc/trim_table.md, with every code that
each search measured.

## Benches

| bench | what it does | figures |
|---|---|---|
| fai_ac (rigyro/fai_ac.py, benches/fai_ac.sp) | sets the coarse code (the middle code, C = 1000, for sign-off) and draws the record's port sink (0.2 mA) out of each port, drives each stage on the named nets with the other node pair held at AC ground by bench capacitors, sweeps the port impedance, and fits the network of Figure 2.6 | l_nh, l_model_err_pct, l_target_err_pct, rs/cp/rp_model_err_pct, q, the stage figures, cm_loop_gain |
| fai_large (rigyro/fai_large.py, benches/fai_large.sp) | drives the port with a 2.5 GHz differential sine at the design swing (500 mVpp) through 500 Ohm at a given corner and code, measures the fundamental over eight periods, and takes the small-signal Cp and Rp off it | l_fund_nh, l_fund_err_pct against the small-signal fit, the common-mode shift of both node pairs |
| fai_op (rigyro/fai_studies.py) | operating point of every device, on the schematic netlist | Vds minus Vdsat per device |
| fai_cmstep (rigyro/fai_studies.py) | a common-mode current step into one node pair | overshoot and settling |
| tank_ac, tank_tran (rigyro/tank.py, benches/tank_*.sp) | the VCO tank's differential impedance with the pair biased, and its oscillation from a kick | resonance, loop gain, tank resistance, oscillation frequency and swing |

The bench fails, and prints why, when the port is not inductive below its resonance, when Im(Z) falls
with frequency there, or when a stage figure has the wrong sign.

## Sign-off

| configuration | cell | checks |
|---|---|---|
| signoff/fai.toml | fai | drc, lvs, pex, spec (fai_ac at three corners at C = 1000), faults (sizer_factor_two, guard_ring_removed, gm1_width_halved) |
| signoff/vco.toml | vco, with the fai inside | drc, lvs, pex, spec (trim, sweep and startup on the extracted netlist at three corners, trim at 40 mismatch samples at tt, area), faults (gm1_width_halved on trim_reach, bank_msb_lsb_swapped on trimmed_error, cross_drain_open on lvs) |

The project's own layout check, `python3 -m rigyro.checks.guard_ring GDS CELL`, requires one closed ring
of substrate tie (Activ, pSD, Cont and Metal1) around every device shape of the cell.

The faults in tests/faults/ are deliberate bugs that `signoff` plants in a copy of the project; those that
the present design does not catch stay in signoff/pending with their figures.

## Design review

doc/design_review.rst follows each finding of the reviews of the plan, with the test or run that covers
it and the parts that are not built yet.
