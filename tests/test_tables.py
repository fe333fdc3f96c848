"""Device tables"""

import math
import shutil
import subprocess
import sys

import pytest

from rigyro import kit, tables
from rigyro.blocks import NMOS, PMOS
from tests.build import ROOT, built

SMALL = ROOT / "tests" / "cases" / "tables"
FULL = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def small():
    return tables.load(SMALL, "tt")


def copy_small(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(SMALL, folder)
    return folder


def test_small_tables_hold_both_devices(small):
    print("the committed small tables at tt")
    assert small.nmos.device == NMOS and small.pmos.device == PMOS
    point = small.nmos.at(0.2, 0.6, 0.6)
    assert 5 < point["gm_id"] < 15
    assert point["id_a_per_um"] > 0 and point["cgg_ff_per_um"] > point["cgd_ff_per_um"] > 0


@pytest.mark.parametrize("l_um, vgs, vds, finger, axis", [
    (0.129, 0.6, 0.6, 2.0, "L"), (0.301, 0.6, 0.6, 2.0, "L"), (0.2, 0.199, 0.6, 2.0, "Vgs"),
    (0.2, 1.201, 0.6, 2.0, "Vgs"), (0.2, 0.6, 0.099, 2.0, "Vds"), (0.2, 0.6, 1.201, 2.0, "Vds"),
    (0.2, 0.6, 0.6, 0.99, "finger width"), (0.2, 0.6, 0.6, 4.01, "finger width")])
def test_point_just_outside_the_grid_fails(small, l_um, vgs, vds, finger, axis):
    print(f"lookup at L {l_um}, Vgs {vgs}, Vds {vds}, fingers of {finger} um, outside on {axis}")
    with pytest.raises(tables.TableError, match=axis):
        small.nmos.at(l_um, vgs, vds, finger)


def test_points_on_the_grid_edges_are_held(small):
    print("lookups on the corners of the grid")
    for finger in (1.0, 4.0):
        for l_um in (0.13, 0.3):
            for vgs, vds in ((0.2, 0.1), (1.2, 1.2)):
                assert small.pmos.at(l_um, vgs, vds, finger)["id_a_per_um"] > 0


def test_gm_id_search_round_trip_and_reach(small):
    print("Vgs for a gm/ID, inside and just past the device's reach")
    vgs = small.nmos.vgs_for(0.2, 9.0, 0.6)
    assert small.nmos.at(0.2, vgs, 0.6)["gm_id"] == pytest.approx(9.0, rel=1e-4)
    diode = small.pmos.vgs_for(0.13, 8.0)
    assert small.pmos.at(0.13, diode, diode)["gm_id"] == pytest.approx(8.0, rel=1e-4)
    top = max(small.nmos.at(0.2, v, 0.6)["gm_id"] for v in (0.2, 0.25, 0.3, 0.35, 0.4))
    with pytest.raises(tables.TableError, match="beyond"):
        small.nmos.vgs_for(0.2, top * 1.02, 0.6)
    low = small.nmos.at(0.2, 1.2, 0.6)["gm_id"]
    with pytest.raises(tables.TableError, match="needs more"):
        small.nmos.vgs_for(0.2, low * 0.98, 0.6)


def test_missing_table_fails(tmp_path):
    print("a folder without tables")
    with pytest.raises(tables.TableError, match="no device table"):
        tables.load(tmp_path, "tt")


def test_unknown_corner_fails():
    print("a corner that the limits do not name")
    with pytest.raises(ValueError, match="unknown corner"):
        tables.load(SMALL, "nokit")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: ["# written by hand"] + lines[1:], "not a rigyro table"),
    (lambda lines: lines[:2] + [lines[2].replace("gm_id", "gm")] + lines[3:], "unexpected columns"),
    (lambda lines: lines[:3] + [lines[3].replace(",", ",x", 1)] + lines[4:], "unreadable"),
    (lambda lines: lines[:3] + lines[4:], "do not fill a grid"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0] + ",nan"] + lines[4:], "not finite"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], "wrong width"),
    (lambda lines: [lines[0], "# device=sg13_lv_nmos"] + lines[2:], "no known device and corner"),
])
def test_garbled_device_table_fails(tmp_path, damage, message):
    print(f"a device table damaged so that it reads '{message}'")
    folder = copy_small(tmp_path)
    path = tables.table_path(folder, NMOS, "tt")
    path.write_text("\n".join(damage(path.read_text().split("\n"))))
    with pytest.raises(tables.TableError, match=message):
        tables.load(folder, "tt")


def test_swapped_device_tables_are_refused(tmp_path):
    print("NMOS and PMOS files exchanged")
    folder = copy_small(tmp_path)
    n, p = tables.table_path(folder, NMOS, "tt"), tables.table_path(folder, PMOS, "tt")
    text = n.read_text()
    n.write_text(p.read_text())
    p.write_text(text)
    with pytest.raises(tables.TableError, match="not sg13_lv_nmos"):
        tables.load(folder, "tt")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("rppd_sheet_ohm,", "rppd_sheet_ohm,x"), "unreadable"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("cmim_ff_per_um2")),
     "no value for cmim_ff_per_um2"),
    (lambda text: text.replace("rppd_sheet_ohm,", "rppd_sheet_ohm,-"), "not positive"),
])
def test_garbled_passives_fail(tmp_path, damage, message):
    print(f"a passives table that reads '{message}'")
    folder = copy_small(tmp_path)
    path = tables.passives_path(folder, "tt")
    path.write_text(damage(path.read_text()))
    with pytest.raises(tables.TableError, match=message):
        tables.load(folder, "tt")


def test_unreadable_sweep_data_fails(tmp_path):
    print("sweep data that is absent, garbled or short")
    with pytest.raises(tables.TableError, match="no data file"):
        tables.read_columns(tmp_path / "none.data", 3)
    bad = tmp_path / "bad.data"
    bad.write_text(" v-sweep a b\n1 2 x\n")
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.read_columns(bad, 3)
    short = tmp_path / "short.data"
    short.write_text(" v-sweep a b\n1 2 3\n")
    with pytest.raises(tables.TableError, match="expected 4 rows"):
        tables.read_columns(short, 3, rows=4)


def test_unknown_grid_fails(tmp_path):
    print("a grid name that rigyro does not have")
    with pytest.raises(tables.TableError, match="unknown grid"):
        tables.build(tmp_path, grid_name="dense")


def test_command_writes_small_tables(tmp_path):
    print("python3 -m rigyro tables on the small grid at tt")
    done = subprocess.run([sys.executable, "-m", "rigyro", "tables", "--grid", "small", "--corners", "tt",
                           "--out", str(tmp_path / "out"), "--work", str(tmp_path / "runs")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "[2/2]" in done.stdout
    first = tables.table_path(tmp_path / "out", NMOS, "tt").read_text().split("\n")[0]
    assert first.startswith("# generated by rigyro.tables (python3 -m rigyro tables --grid small")
    assert tables.load(tmp_path / "out", "tt").nmos.at(0.2, 0.6, 0.6) == \
        pytest.approx(tables.load(SMALL, "tt").nmos.at(0.2, 0.6, 0.6), rel=1e-5)


def test_command_refuses_a_bad_corner(tmp_path):
    print("python3 -m rigyro tables with a corner that does not exist")
    done = subprocess.run([sys.executable, "-m", "rigyro", "tables", "--corners", "nokit", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "unknown corner" in done.stderr


OP_DECK = """op point
.include "{header}"
Vg g 0 dc {vg} ac 1
Vd d 0 {vd}
Vr r 0 0.1
X1 d g 0 0 {device} w={w}u l={l}u ng={ng}
XR r 0 0 rppd w=2u l=4u b=0
.control
op
let ids = abs(@n.x1.n{device}[ids])
let gm = @n.x1.n{device}[gm]
let ir = abs(i(Vr))
print ids gm ir
ac lin 1 1e8 1e8
let cgg = imag(i(Vg)) / (2 * pi * 1e8)
print cgg
.endc
.end
"""


@pytest.mark.parametrize("device, corner", [(NMOS, "tt"), (PMOS, "tt"), (NMOS, "slow_hot")])
def test_interpolation_against_a_fresh_operating_point(tmp_path, device, corner):
    # an off-grid point on a device of eight 3 um fingers, between the table's 2 um and 4 um
    l_um, vgs, vds = 0.16, 0.6125, 0.575
    sign = -1 if device == PMOS else 1
    header = tmp_path / "header.spice"
    header.write_text(kit.header(corner))
    text = OP_DECK.format(header=header, vg=sign * vgs, vd=sign * vds, device=device, w=24, l=l_um, ng=8)
    _, values = kit.ngspice(text, tmp_path / "op", "op")
    table = tables.load(built(FULL), corner)
    own = table.nmos if device == NMOS else table.pmos
    other = table.pmos if device == NMOS else table.nmos
    point, wrong = own.at(l_um, vgs, vds, 3.0), other.at(l_um, vgs, vds, 3.0)
    ids, gm = values["ids"], values["gm"]
    cgg = abs(values["cgg"])
    print(f"{device} at {corner}: ID {ids * 1e6:.2f} uA against {point['id_a_per_um'] * 24e6:.2f} uA, "
          f"gm/ID {gm / ids:.3f} against {point['gm_id']:.3f} /V, Cgg {cgg * 1e15:.2f} against "
          f"{point['cgg_ff_per_um'] * 24:.2f} fF")
    assert point["id_a_per_um"] * 24 == pytest.approx(ids, rel=0.03)
    assert point["gm_id"] == pytest.approx(gm / ids, rel=0.03)
    assert point["cgg_ff_per_um"] * 24 == pytest.approx(cgg * 1e15, rel=0.03)

    # the other device's table misses the same run by far more
    assert abs(wrong["id_a_per_um"] * 24 / ids - 1) > 0.3

    # rppd from the fitted sheet and ends
    r = 0.1 / values["ir"]
    print(f"rppd 2 x 4 um: {r:.1f} Ohm against {table.rppd_ohm(2.0, 4.0):.1f} Ohm from the table")
    assert table.rppd_ohm(2.0, 4.0) == pytest.approx(r, rel=0.01)


def test_mim_capacitance_against_its_area():
    print("cap_cmim of 10 um by 10 um from the tables and from 1.5 fF/um2 plus 0.04 fF/um at tt")
    table = tables.load(built(FULL), "tt")
    assert table.cmim_ff(10.0) == pytest.approx(1.5 * 100 + 0.04 * 40, rel=0.01)
    assert math.isclose(table.rppd_length(2.0, table.rppd_ohm(2.0, 3.0)), 3.0, rel_tol=1e-9)
