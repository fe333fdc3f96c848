"""Tailed FAI for the lattice filter"""

import json
import re
import subprocess
import sys

import pytest

from rigyro import blocks, fai_studies, kit, sizing, sizing_tailed
from tests.build import ROOT, TABLES, assert_kit_cell, tables_at

LATTICE = dict(l_nh=1.047, f_ghz=3.6, load_ff=105.0)
L_BAR = 0.20


def topology(block):
    return "tailed" if any(d.name == "MT1" for d in block.devices) else "other"


@pytest.fixture(scope="module")
def tab():
    return tables_at("tt")


@pytest.fixture(scope="module")
def record(tab):
    return sizing_tailed.design(sizing.Target(**LATTICE, swing_mvpp=None), tab, progress=print)


def test_exactly_one_stage_is_crossed(record):
    print("crossing of gm1 and gm2 in the tailed cell")
    block = blocks.block(record)
    assert [s.name for s in block.stages] == ["gm1", "gm2"]
    assert [s.name for s in block.stages if blocks.crossed(block, s)] == ["gm1"]


def test_each_stage_has_its_tail_and_sense(record):
    print("tail under each pair, sense resistors and divider onto its gate")
    block = blocks.block(record)
    for stage, nodes in (("1", ("XP", "XN")), ("2", ("P", "N"))):
        tail = block.device(f"MT{stage}")
        assert tail.model == blocks.NMOS
        assert (tail.nets["d"], tail.nets["g"], tail.nets["s"]) == (f"T{stage}", f"B{stage}", "VSS")
        drains = {block.device(f"M{stage}{side}").nets["d"] for side in "AB"}
        sources = {block.device(f"M{stage}{side}").nets["s"] for side in "AB"}
        assert drains == set(nodes) and sources == {f"T{stage}"}
        for node in nodes:
            assert block.device(f"RS{node}").nets == {"1": node, "2": f"S{stage}", "bn": "VSS"}
        assert block.device(f"RT{stage}").nets == {"1": f"S{stage}", "2": f"B{stage}", "bn": "VSS"}
        assert block.device(f"RB{stage}").nets == {"1": f"B{stage}", "2": "VSS", "bn": "VSS"}


def test_loads_are_mirrored_from_ibias(record):
    print("a current source on every node, and IBIAS into an NMOS diode")
    block = blocks.block(record)
    for node in ("P", "N", "XP", "XN"):
        load = block.device(f"ML{node}")
        assert load.model == blocks.PMOS and load.nets["d"] == node and load.ng == record["devices"]["fingers"]
    mirror = block.device("MR")
    assert mirror.nets["d"] == mirror.nets["g"] == "IBIAS"


def test_only_kit_devices_and_no_ideal_element(record):
    print("every device a kit model, every netlist line a subcircuit call, no multiplier")
    assert_kit_cell(blocks.block(record), "P N XP XN VDD VSS IBIAS")


def test_dispatcher_picks_the_cell(record):
    print("topology tailed gives the lattice's tailed cell")
    assert record["devices"]["topology"] == "tailed"
    assert topology(blocks.block(record)) == "tailed"
    assert record["predicted"]["cm_loop_aim"] is None


def test_c1_growth_just_past_the_limit_fails(tab, record):
    c1 = record["predicted"]["c1_ff"]
    print(f"the devices settle at {c1:.1f} fF a node; ask for a third of it, 1% either side")
    with pytest.raises(sizing.SizingError, match="more than 3 times"):
        sizing_tailed.design(sizing.Target(**LATTICE, c1_ff=c1 / 3 * 0.99), tab)
    inside = sizing_tailed.design(sizing.Target(**LATTICE, c1_ff=c1 / 3 * 1.01), tab)
    assert inside["predicted"]["c1_ff"] == pytest.approx(c1, rel=1e-3)


@pytest.mark.parametrize("values", [dict(vdd=1.0), dict(swing_mvpp=400.0)])
def test_headroom_refusal(tab, values):
    print(f"a stack without room for the current sources: {values}")
    with pytest.raises(sizing.SizingError, match=r"current sources have 0\.\d+ V, short of"):
        sizing_tailed.design(sizing.Target(**LATTICE, **values), tab)


def test_swing_sets_the_pair_current(tab):
    print("320 mVpp on a 45 nH target: each pair device carries 1.5 times its peak signal current")
    target = sizing.Target(45.0, 2.5, 180.0, swing_mvpp=320.0)
    p = sizing_tailed.design(target, tab)["predicted"]
    peak = p["gm1_ms"] * 1e-3 * target.swing_mvpp * 0.5e-3
    assert p["gm_id_pair"] < sizing_tailed.PAIR_GM_ID
    assert p["device_current_ma"] * 1e-3 == pytest.approx(sizing_tailed.CURRENT_MARGIN * peak, rel=1e-6)


def test_lattice_study(tmp_path):
    print("python3 -m rigyro size-fai --nh 1.047 --ghz 3.6 --load-ff 105 --fit")
    out = tmp_path / "lattice.json"
    done = subprocess.run([sys.executable, "-m", "rigyro", "size-fai", "--nh", "1.047", "--ghz", "3.6", "--load-ff",
                           "105", "--fit", "--tables", str(TABLES), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    printed = re.search(r"^fitted_l_nh = ([0-9.]+)$", done.stdout, re.M)
    assert printed, "size-fai printed no fitted_l_nh line"
    record = json.loads(out.read_text())
    assert record["devices"]["topology"] == "tailed"
    assert float(printed.group(1)) == pytest.approx(record["fitted"]["l_nh"], rel=1e-4)
    f, first = record["fitted"], record["first_pass"]
    print(f"first pass (tables alone): L {first['l_nh']:.4f} nH, {first['l_err_pct']:+.2f}% off {LATTICE['l_nh']} nH")
    print(f"fitted L {f['l_nh']:.4f} nH ({100 * (f['l_nh'] / LATTICE['l_nh'] - 1):+.2f}%), gm1 {f['gm1_ms']:.3f} mS, "
          f"C1 {f['c1_ff']:.1f} fF, C2 {f['c2_ff']:.1f} fF, go1 {f['go1_ms']:.3f} mS, Q {f['q']:.2f}, "
          f"fsr {f['fsr_ghz']:.2f} GHz, CM loop {f['cm_loop_gain']:.4f}, idd {f['idd_ma']:.2f} mA")
    assert abs(f["l_nh"] / LATTICE["l_nh"] - 1) < L_BAR
    assert f["cm_loop_gain"] < 1

    # read the operating point of every MOS device
    block = blocks.block(record)
    header, netlist = tmp_path / "header.spice", tmp_path / "fai.spice"
    header.write_text(kit.header("tt"))
    netlist.write_text(block.spice())
    margins = fai_studies.op_margins(block, header, netlist, record["bias"]["ibias_ua"] * 1e-6, tmp_path / "op")
    for name, margin in sorted(margins.items(), key=lambda item: item[1]):
        print(f"  {name}: Vds - Vdsat = {margin * 1e3:.0f} mV")
    assert set(margins) == {d.name for d in block.devices if d.model in (blocks.NMOS, blocks.PMOS)}
    assert fai_studies.saturation_faults(margins) == []


def test_common_mode_step_settles_without_ringing(record, tmp_path):
    # a common-mode current step into each node pair of the lattice cell at tt
    block = blocks.block(record)
    header, netlist = tmp_path / "header.spice", tmp_path / "fai.spice"
    header.write_text(kit.header("tt"))
    netlist.write_text(block.spice())
    for pair in (("P", "N"), ("XP", "XN")):
        f = fai_studies.cm_step(header, netlist, record["bias"]["ibias_ua"] * 1e-6, tmp_path / pair[0], pair)
        print(f"{pair[0]}/{pair[1]}: {f['change_mv']:.2f} mV, overshoot {f['overshoot']:.3f}, "
              f"undershoot {f['undershoot']:.3f}, settled in {f['settle_ns']:.2f} ns")
        assert not fai_studies.rings(f)
