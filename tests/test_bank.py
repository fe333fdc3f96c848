"""Fine cap-bank unit"""

import math

import pytest

from rigyro import bank, blocks, kit, tables
from tests.build import ROOT, built

TABLES = ROOT / "build" / "tables"
KIT_MODELS = {blocks.NMOS, blocks.RPPD, blocks.CMIM}

# Accept an LSB from half the 1.2% design step, so that a unit with a lost MIM or a doubled node
# capacitance falls outside, up to 2%, where half a step would leave the 1% window.
STEP_MIN_PCT = 0.6
STEP_MAX_PCT = 2.0

# half the design's Q of 50 on and 10 off
Q_ON_MIN = 25
Q_OFF_MIN = 5
HAND_BAR = 0.15


@pytest.fixture(scope="module")
def tab():
    built(tables.table_path(TABLES, blocks.NMOS, "tt"))
    return tables.load(TABLES, "tt")


@pytest.fixture(scope="module")
def sizes(tab):
    return bank.size_unit(tab)


@pytest.fixture(scope="module")
def runs(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    netlist = bank.unit(sizes).spice()
    out = {}
    for corner in kit.CORNERS:
        print(f"bank_ac at {corner}")
        out[corner] = bank.measure(netlist, corner, folder / corner)
    return out


def test_unit_is_wired_from_kit_devices(sizes):
    print("unit pins, devices and wiring")
    unit = bank.unit(sizes)
    assert unit.name == "bank_unit"
    assert unit.pins == ("P", "N", "EN", "VSS")
    assert {d.model for d in unit.devices} <= KIT_MODELS

    # refuse ideal elements and multipliers
    body = unit.spice().split("\n")[2:-2]
    assert body and all(line.startswith("X") for line in body)
    assert not any(" m=" in line for line in body)

    # check each port's devices
    for port, node in (("P", "SP"), ("N", "SN")):
        mim, pulldown, hold = unit.device(f"C{port}"), unit.device(f"MD{port}"), unit.device(f"RH{port}")
        assert mim.model == blocks.CMIM and mim.nets == dict(plus=port, minus=node)
        assert pulldown.model == blocks.NMOS and pulldown.nets == dict(d=node, g="EN", s="VSS", b="VSS")
        assert hold.model == blocks.RPPD and hold.nets == {"1": node, "2": "VSS", "bn": "VSS"}

    # check the switch between the switch nodes
    switch = unit.device("MS")
    assert switch.model == blocks.NMOS and switch.nets["g"] == "EN" and switch.nets["b"] == "VSS"
    assert {switch.nets["d"], switch.nets["s"]} == {"SP", "SN"}
    assert switch.ng == 1
    print(unit.spice())


def test_sizes_keep_their_reasons(sizes, tab):
    print("switch loss, junction and hold-off of the sized unit at tt")
    omega = 2 * math.pi * bank.F0
    c_mim = tab.cmim_ff(sizes["mim_side"])
    ron = bank.on_resistance_ohm_um(tab) / sizes["switch_w"]
    loss = omega * ron / 2 * c_mim * 1e-15
    hold = tab.rppd_ohm(sizes["hold_w"], sizes["hold_l"])
    junction = bank.junction_ff(tab, sizes["switch_w"], sizes["switch_l"])
    print(f"  MIM {sizes['mim_side']} um, {c_mim:.2f} fF; switch {sizes['switch_w']} um, Ron {ron:.0f} Ohm, "
          f"omega Ron/2 C {loss:.4f}; junction {junction:.2f} fF; hold-off {hold / 1e3:.1f} kOhm")
    assert sizes["mim_side"] >= bank.MIM_SIDE_MIN
    assert loss <= 0.025
    assert junction < 0.3 * c_mim
    assert hold >= 30e3


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_step_at_corner(runs, corner):
    r = runs[corner]
    print(f"{corner}: on {r['c_on_port_ff']:.3f} fF, off {r['c_off_port_ff']:.3f} fF, "
          f"step {r['c_step_port_ff']:.3f} fF per port ({r['step_pct']:.3f}% of f), "
          f"Q on {r['q_on']:.1f}, Q off {r['q_off']:.1f}")
    assert r["c_step_port_ff"] > 0
    assert STEP_MIN_PCT <= r["step_pct"] <= STEP_MAX_PCT
    assert r["q_on"] >= Q_ON_MIN and r["q_off"] >= Q_OFF_MIN
    assert abs(r["v_switch_off"]) < 0.01 and abs(r["v_switch_on"]) < 0.01
    assert r["c_on_diff_ff"] == pytest.approx(r["c_on_port_ff"] / 2)


def test_hand_step_matches_ac_at_tt(runs, sizes, tab):
    print("hand step from MIM and switch-node capacitance against .ac at tt")
    h = bank.hand(sizes, tab)
    ac = runs["tt"]["c_step_port_ff"]
    error = abs(h["c_step_port_ff"] - ac) / ac
    print(f"  MIM {h['c_mim_ff']:.3f} fF, node {h['c_node_ff']:.3f} fF (switch {h['c_switch_ff']:.3f}, "
          f"pull-down {h['c_pulldown_ff']:.3f}, rppd {h['c_hold_ff']:.3f}); step hand {h['c_step_port_ff']:.3f} fF, "
          f".ac {ac:.3f} fF, {100 * error:.1f}%")
    assert error < HAND_BAR


def complete_log():
    lines = [f"{name} = 1.0" for name in bank.FIGURES] + ["bank_ac_done = 1"]
    return "\n".join(lines) + "\n"


def test_missing_figure_fails():
    print("a log without q_on")
    log = complete_log().replace("q_on = 1.0\n", "")
    with pytest.raises(bank.BenchError, match="q_on is missing"):
        bank.figures(kit.values(log), log)


def test_garbled_figure_fails():
    print("a log with q_off printed as nan")
    log = complete_log().replace("q_off = 1.0", "q_off = nan")
    with pytest.raises(bank.BenchError, match="q_off is printed as 'q_off = nan'"):
        bank.figures(kit.values(log), log)


def test_unfinished_run_fails():
    print("a log without its closing line")
    log = complete_log().replace("bank_ac_done = 1", "")
    with pytest.raises(bank.BenchError, match="stopped early"):
        bank.figures(kit.values(log), log)


def test_garbled_netlist_fails(sizes, tmp_path):
    print("a unit whose switch names no kit model")
    netlist = bank.unit(sizes).spice().replace("sg13_lv_nmos", "sg13_lv_nmoz")
    with pytest.raises((kit.SimulationError, bank.BenchError)):
        bank.measure(netlist, "tt", tmp_path)
