# rigyro

rigyro sizes gyrator-C floating active inductors (FAIs) and proves them on IHP SG13G2 blocks. You give
it a target inductance, frequency and load. It sizes the FAI with its own ngspice runs, writes the SPICE
netlist and a layout drawn from rigyro's own primitives, and hands the cell to `signoff`. The first block
is the FAI of a trimmable 2.5 GHz active-inductor LC-VCO. The VCO itself, its trim search and the
lattice all-pass filter follow in later deliveries.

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
design/vco.toml (fai_ac at each corner, `build/signoff/fai/spec/fai_ac/CORNER/command.log`).

| figure | tt | slow_hot | fast_cold | row |
|---|---|---|---|---|
| fitted L (nH) | 45.65 | 63.47 | 33.83 | |
| fitted L against the equation (%) | 0.15 | 0.49 | 0.62 | l_agreement, at most 20 |
| fitted L against the sizer's target of 44.80 nH (%) | 1.9 | | | l_target, at most 20, tt only |
| C1 per internal node (fF) | 182.5 | 182.8 | 182.5 | |
| C2 per port (fF) | 169.9 | 168.8 | 171.2 | |
| self-resonance (GHz) | 2.56 | 2.19 | 2.96 | |
| Q at 2.5 GHz | 0.77 | -9.1 | 4.4 | q, at least 10 (stretch, unmet) |

The same run gives a cell area of 1369 um2 and 106.7 fF of extracted wiring capacitance. The spread of L
over the corners is for the VCO's trim to absorb. The cell resonates on its own near 2.5 GHz, so Q at
2.5 GHz is low and changes sign at slow_hot; doc/design_review.rst (F2) follows this.

## Sizing

    python3 -m rigyro size-fai --nh 45 --ghz 2.5 --load-ff 180
    python3 -m rigyro size-fai --design design/vco.toml

The first form sizes for a given inductance. The second takes the VCO's tank capacitance and frequency
from the design file and aims L at the lossy resonance of the tank, omega^2 = 1/(L C) - (go1/C1)^2.
The sizer sets each pair device's current to 1.5 times its peak signal current at the design swing,
scales the cell to the gm that the target needs, sizes the common-mode load for a common-mode loop gain
of 0.3 at tt, and fills C1 with a cap_cmim. It closes these loops on ngspice runs at tt, prints each step,
and writes build/sizing/fai.json. A target that is not a positive number, or whose gm stages would pass
the 6 mA supply row at the highest coarse code, ends with an error and writes nothing.

`python3 -m rigyro netlist` and `python3 -m rigyro layout` write build/spice/fai.spice and
build/gds/fai.gds from the sizing record, both through the one block description in rigyro/blocks.py.

## Benches

| bench | what it does | figures |
|---|---|---|
| fai_ac (rigyro/fai_ac.py, benches/fai_ac.sp) | drives each stage on the named nets with the other node pair held at AC ground by bench capacitors, sweeps the port impedance, and fits the network of Figure 2.6 | l_nh, l_model_err_pct, l_target_err_pct, rs/cp/rp_model_err_pct, q, the stage figures, cm_loop_gain |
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
