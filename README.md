# rigyro

rigyro sizes gyrator-C floating active inductors (FAIs) and proves them on IHP SG13G2 blocks. You give
it a target inductance, frequency and load. It characterises the kit's sg13_lv_nmos and sg13_lv_pmos
with its own ngspice sweeps, sizes the FAI from those tables, closes the sizing on a small-signal run,
writes the SPICE netlist and a layout drawn from rigyro's own primitives, and hands the cell to
`signoff`. The first block is the FAI of a trimmable 2.5 GHz active-inductor LC-VCO. The VCO itself, its
trim search and the lattice all-pass filter follow in later deliveries.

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
Inductors for a Wide Range of CMOS Implementations, Section 2.3.4). Two degenerated pseudo-differential
NMOS stages are connected back to back and DC-coupled. The first stage (gm1) is crossed, so the loop
holds one inversion and the port is inductive. Each of the four nodes has a PMOS current source, mirrored
from IBIAS, and a diode plus cross-coupled PMOS pair that holds the node pair's common mode without
loading the difference. C1 is the capacitance of XP and XN to VSS, a cap_cmim plus the devices' own.

| pin | direction | function |
|---|---|---|
| P, N | analog | inductor ports |
| XP, XN | analog | internal nodes, brought out for the stage measurements; leave them open in use |
| VDD, VSS | supply | 1.2 V |
| IBIAS | input | bias current into the cell (the sizing record gives its value) |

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
design/vco.toml (fai_ac at each corner, `build/signoff/fai/spec/fai_ac/CORNER/command.log`), run on the
commit that brought in the table-driven sizer.

| figure | tt | slow_hot | fast_cold | row |
|---|---|---|---|---|
| fitted L (nH) | 46.03 | 64.43 | 33.84 | |
| fitted L against the equation (%) | 0.08 | 0.59 | 0.07 | l_agreement, at most 20 |
| fitted L against the sizer's target of 44.81 nH (%) | 2.7 | | | l_target, at most 20, tt only |
| stage gm (mS) | 1.413 | 1.191 | 1.651 | |
| C1 per internal node (fF) | 183.6 | 184.0 | 184.4 | |
| C2 per port (fF) | 169.7 | 168.7 | 172.1 | |
| self-resonance (GHz) | 2.55 | 2.16 | 2.95 | |
| Q at 2.5 GHz | 0.49 | -8.4 | 4.0 | q, at least 10 (stretch, unmet) |
| 2 gm1 gm2 / go1 (mS) | 19.5 | 16.0 | 21.3 | |
| common-mode loop gain | 0.30 | 0.39 | 0.22 | |
| supply current (mA) | 2.61 | 2.09 | 3.50 | |

The same run gives a cell area of 1369 um2 and 107.2 fF of extracted wiring capacitance. The spread of L
over the corners is for the VCO's trim to absorb. The cell resonates on its own near 2.5 GHz, so Q at
2.5 GHz is low and changes sign at slow_hot; doc/design_review.rst (F2) follows this. The fit finds Rp
through the self-resonance, and prints rp_kohm and rp_model_err_pct only where the data fix it. On this
cell they do not: the stage gm lags by about 6 degrees at 2.5 GHz, which puts a negative conductance
across the port that cancels go2/2, so no positive Rp describes the port and the stretch row
rp_agreement reads "not measured" in the run above.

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

    python3 -m rigyro size-fai --nh 45 --ghz 2.5 --load-ff 180 --swing-mvpp 600
    python3 -m rigyro size-fai --design design/vco.toml --fit

The first form sizes for a given inductance, and the second takes the VCO's tank capacitance, swing,
coarse span and supply row from the design file and aims L at the lossy resonance of the tank,
omega^2 = 1/(L C) - (go1/C1)^2. The sizer reads the tables at tt (`--tables`, default build/tables) and
works out the cell from them. The stage gm follows from L and C1 by the equation module. Each pair
device carries 1.5 times its peak signal current at the design swing. The common-mode load runs at the
gm/ID that gives a common-mode loop gain of 0.3, which sets the node voltage, and the pair's Vgs plus its
degeneration drop must meet that voltage. The widths follow from the current densities, and the node
capacitance and conductance from the tables. Where the devices give less than C1, a cap_cmim fills the
rest, and where they give more, C1 grows with the gm until it settles.

With `--fit`, the sizer runs fai_ac at tt on the netlist of each pass, folds the measured over the
predicted gm, C1, go1, common-mode loop gain and the fit's agreement with the equation into the next
pass, and stops when the fitted L is within 1% of its aim with the loop gain between 0.24 and 0.3. It
prints `first_pass_l_err_pct`, the error of the tables alone, and `fitted_l_nh`. For design/vco.toml
the first pass was 6.4% off and the second 0.91% (`make sizing`). Without `--fit` the record holds the
tables' prediction only.

The sizer writes build/sizing/fai.json. It ends with an error and writes nothing when a target is not a
positive number, when a table is missing or garbled or a point lies outside it, when the devices put
more than three times the asked C1 on a node, when no bias meets the node voltage, when the cell passes
the supply row at the highest coarse code, or when the closing does not settle in eight passes.

`python3 -m rigyro netlist` and `python3 -m rigyro layout` write build/spice/fai.spice and
build/gds/fai.gds from the sizing record, both through the one block description in rigyro/blocks.py.

## The lattice all-pass filter

    python3 -m rigyro lattice-scale --ohms 50 --ghz 3.6 0.4735H 0.1184F 0.1184H 0.4735F

scales lattice prototypes to an impedance and frequency (L = Lp R / (2 pi f), C = Cp / (R 2 pi f)) and
prints `l1_nh = 1.0467`, `c2_ff = 104.69`, `l3_nh = 0.26172` and `c4_ff = 418.67`, within 0.05% of
Table 5.1 of the thesis. `python3 -m rigyro lattice-study` writes doc/lattice_study.md, which runs the
denominator procedure of Figure 5.1 and Equations (5.2) and (5.3) of the thesis on the delay of
Equation (5.4) and compares the result and its prototypes with Equation (5.5) and Table 5.1.

The lattice's larger inductor is an FAI of 1.047 nH at 3.6 GHz:

    python3 -m rigyro size-fai --nh 1.047 --ghz 3.6 --load-ff 105 --fit

The sizer first tries the VCO's degenerated cell and refuses it, because its common-mode load would put
894 fF on each internal node where 105 fF is asked. It then sizes the tailed cell (rigyro/sizing_tailed.py
and `blocks.fai_tailed`), which is built at schematic level only. Each NMOS pair sits on its own tail, so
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
tank at 500 mVpp, closes each on fai_ac at tt at C = 100, and measures it at tt, slow_hot and fast_cold
at C = 000 and C = 111 with 0.2 mA drawn out of each port for the VCO pair. It writes
doc/fai_topologies.md, one table a candidate with every rule's figure, limit and verdict, and the
choice, which design/vco.toml records under `[fai]`. The first cell is measured beside them for
reference. The study takes about a minute on eight cores and runs outside CI; `tests/test_fai_chosen.py`
runs the chosen cell in CI. Every candidate cell has the pins P, N, XP, XN, VDD, VSS, IBIAS (50 uA) and
C[2:0], and the study's benches set the code with `code=` and the sinks with `sink_a=`.

## The bank unit cell

`rigyro.bank.unit` describes one unit of the VCO's fine bank: a cap_cmim from each port to a switch node,
an NMOS switch between the two switch nodes and small pull-downs, all driven by the bit, and rppd
hold-offs that keep the switch nodes at ground when the bit is off. `rigyro.bank.size_unit` sizes it from
the tables for a step of 1.2% of the frequency, and `rigyro.bank.measure` runs benches/bank_ac.sp. At tt
the unit gives 8.02 fF per port on and 3.83 fF off, a step of 1.16% on the 180 fF tank, with a Q of 56
on and 11 off (`tests/test_bank.py`).

## Benches

| bench | what it does | figures |
|---|---|---|
| fai_ac (rigyro/fai_ac.py, benches/fai_ac.sp) | drives each stage on the named nets with the other node pair held at AC ground by bench capacitors, sweeps the port impedance, and fits the network of Figure 2.6 | l_nh, l_model_err_pct, l_target_err_pct, rs/cp/rp_model_err_pct, q, the stage figures, cm_loop_gain |
| fai_large (rigyro/fai_large.py, benches/fai_large.sp) | drives the port with a 2.5 GHz differential sine at the design swing through 500 Ohm, measures the fundamental over eight periods, and takes the small-signal Cp and Rp off it | l_fund_nh, l_fund_err_pct against the small-signal fit, the common-mode shift of both node pairs |
| fai_op (rigyro/fai_studies.py) | operating point of every device, on the schematic netlist | Vds minus Vdsat per device |
| fai_cmstep (rigyro/fai_studies.py) | a common-mode current step into one node pair | overshoot and settling |

The bench fails, and prints why, when the port is not inductive below its resonance, when Im(Z) falls
with frequency there, or when a stage figure has the wrong sign.

## Sign-off

| configuration | cell | checks |
|---|---|---|
| signoff/fai.toml | fai | drc, lvs, pex, spec (fai_ac at three corners), faults |
| signoff/vco.toml | vco, not drawn yet | every row stays open until the VCO is built |

The project's own layout check, `python3 -m rigyro.checks.guard_ring GDS CELL`, requires one closed ring
of substrate tie (Activ, pSD, Cont and Metal1) around every device shape of the cell.

The faults in tests/faults/ are deliberate bugs that `signoff` plants in a copy of the project.

## Design review

doc/design_review.rst follows each finding of the reviews of the plan, with the test or run that covers
it and the parts that are not built yet.
