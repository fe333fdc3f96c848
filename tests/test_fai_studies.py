"""FAI operating point and common-mode studies"""

import numpy as np
import pytest

from rigyro import blocks, fai_ac, fai_studies, kit
from tests.build import bench, corner_headers, NETLIST, built, sizing

T_STEP = 2e-9


def response(shape):
    t = np.linspace(0, 12e-9, 2000)
    after = np.clip((t - T_STEP) / 0.3e-9, 0, None)
    return t, 0.65 + 0.01 * shape(after) * (t >= T_STEP)


def test_monotone_step_is_clean():
    print("a first-order step")
    t, v = response(lambda x: 1 - np.exp(-x))
    f = fai_studies.step_figures(t, v, T_STEP)
    assert f["overshoot"] < 1e-9 and not fai_studies.rings(f)
    assert f["change_mv"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("peak, rings", [(0.049, False), (0.051, True)])
def test_overshoot_either_side_of_the_limit(peak, rings):
    print(f"a step that overshoots by {peak:.1%}")
    t, v = response(lambda x: np.minimum(x, 1) + peak * np.exp(-((x - 3) / 0.7) ** 2))
    f = fai_studies.step_figures(t, v, T_STEP)
    assert fai_studies.rings(f) is rings


def test_falling_step_is_judged_the_same_way():
    print("a negative step with ringing")
    t, v = response(lambda x: -(1 - np.exp(-x) * np.cos(2 * x)))
    assert fai_studies.rings(fai_studies.step_figures(t, v, T_STEP))


def test_response_still_moving_rings():
    print("a response that is not settled by the end")
    t, v = response(lambda x: 1 + 0.2 * np.sin(0.5 * x))
    assert fai_studies.rings(fai_studies.step_figures(t, v, T_STEP))


def test_step_too_small_to_judge_fails():
    print("a response that does not move")
    t = np.linspace(0, 12e-9, 200)
    with pytest.raises(fai_studies.StudyError, match="too little"):
        fai_studies.step_figures(t, np.full_like(t, 0.65), T_STEP)


def test_unreadable_step_data_fails(tmp_path):
    print("step data that is absent or garbled")
    with pytest.raises(fai_studies.StudyError, match="no data file"):
        fai_studies.read_step(tmp_path / "none.data")
    bad = tmp_path / "bad.data"
    bad.write_text(" time vcm vdm\n" + "\n".join("1 2 x" for _ in range(30)))
    with pytest.raises(fai_studies.StudyError, match="unreadable"):
        fai_studies.read_step(bad)


def test_saturation_faults_in_both_orders():
    print("margins just either side of 50 mV")
    margins = {"MA": 0.049, "MB": 0.051, "MC": -0.02}
    assert fai_studies.saturation_faults(margins) == [(-0.02, "MC"), (0.049, "MA")]
    assert fai_studies.saturation_faults(dict(reversed(list(margins.items())))) == [(-0.02, "MC"), (0.049, "MA")]


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("studies")
    return folder, sizing(), corner_headers(folder)


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold", "tt"])
def test_every_device_is_saturated_with_margin(setup, corner):
    folder, record, headers = setup
    block, cell = blocks.block(record), bench(record)
    margins = fai_studies.op_margins(block, headers[corner], built(NETLIST), cell.ibias, folder / f"op_{corner}",
                                     cell.code, cell.sink)
    worst = min(margins, key=margins.get)
    print(f"{corner}, C = {cell.code}: {len(margins)} devices, least Vds - Vdsat {margins[worst] * 1e3:.0f} mV "
          f"on {worst}")
    assert len(margins) == len(fai_studies.mos_devices(block, switches=False))
    assert fai_studies.saturation_faults(margins) == []


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
@pytest.mark.parametrize("pair", [("P", "N"), ("XP", "XN")])
def test_common_mode_step_settles_without_ringing(setup, corner, pair):
    folder, record, headers = setup
    cell = bench(record)
    f = fai_studies.cm_step(headers[corner], built(NETLIST), cell.ibias, folder / f"step_{corner}_{pair[0]}", pair,
                            code=cell.code, sink_a=cell.sink)
    print(f"{corner} {pair[0]}/{pair[1]}: {f['change_mv']:.2f} mV, overshoot {f['overshoot']:.3f}, "
          f"settled in {f['settle_ns']:.2f} ns, differential {f['dm_peak_mv']:.3f} mV")
    assert not fai_studies.rings(f)
    assert f["dm_peak_mv"] < 0.01 * abs(f["change_mv"])


@pytest.fixture(scope="module")
def small_signal(setup):
    folder, record, headers = setup
    runs = {}

    def run(corner):
        if corner not in runs:
            cell = bench(record)
            runs[corner] = fai_ac.run(headers[corner], built(NETLIST), cell.ibias, folder / f"ac_{corner}", cell.f0,
                                      code=cell.code, sink_a=cell.sink)
        return runs[corner]
    return run


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_common_mode_loop_gain_stays_under_one(small_signal, corner):
    r = small_signal(corner)
    print(f"{corner}: common-mode loop gain {r['cm_loop_gain']:.3f} at the lowest frequency")
    assert 0 < r["cm_loop_gain"] < 1


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_dc_conductance_loss_and_q(small_signal, corner):
    # the DC conductance is for the VCO to hold against its pair; the loss term pulls the tank's resonance
    r = small_signal(corner)
    print(f"{corner}: 2 gm1 gm2 / go1 = {r['dc_conductance_ms']:.2f} mS, go1/C1 = {r['go1_c1_per_ns']:.3f} /ns, "
          f"Q at 2.5 GHz = {r['q']:.2f}, self-resonance {r['fsr_ghz']:.3f} GHz")
    assert r["dc_conductance_ms"] == pytest.approx(2 * r["gm1_ms"] * r["gm2_ms"] / r["go1_ms"], rel=1e-9)
    assert r["dc_conductance_ms"] > 0 and r["go1_c1_per_ns"] > 0
    assert r["go1_c1_per_ns"] == pytest.approx(r["go1_ms"] / r["c1_ff"] * 1e3, rel=1e-9)


DC_DECK = """fai dc conductance
.include "{header}"
.include "{netlist}"
X1 P N XP XN VDD 0 IBIAS{pins} fai
Vdd VDD 0 {{vdd}}
Ib VDD IBIAS {ibias}
{code}
{sinks}
Iin N P dc {current}
.control
op
let vdiff = v(P) - v(N)
print vdiff
.endc
.end
"""


def test_dc_conductance_against_a_dc_run(setup, small_signal, tmp_path):
    # a differential DC current into the ports, against 2 gm1 gm2 / go1 from the 2.5 GHz stage figures
    folder, record, headers = setup
    r = small_signal("tt")
    current = 10e-6
    cell = bench(record)
    text = DC_DECK.format(header=headers["tt"], netlist=built(NETLIST), ibias=cell.ibias, current=current,
                          pins=fai_ac.code_pins(cell.code), code=fai_ac.code_sources(cell.code),
                          sinks=fai_ac.port_sinks(("P", "N"), cell.sink))
    _, values = kit.ngspice(text, tmp_path / "dc", "dc")
    measured = current / values["vdiff"] * 1e3
    print(f"tt: DC run {measured:.2f} mS against {r['dc_conductance_ms']:.2f} mS from the stage figures")
    assert measured == pytest.approx(r["dc_conductance_ms"], rel=0.25)


def test_undegenerated_pseudo_differential_stage_latches(setup, tmp_path):
    # the review's case: without degeneration the common mode of the two stages is a loop of gain above 1
    from tests.cases import undegenerated
    _, _, headers = setup
    netlist = tmp_path / "undegenerated.spice"
    netlist.write_text(undegenerated.block().spice())
    r = fai_ac.run(headers["tt"], netlist, undegenerated.RECORD["bias"]["ibias_ua"] * 1e-6, tmp_path / "ac", 2.5e9)
    print(f"tt: common-mode loop gain {r['cm_loop_gain']:.2f} without degeneration, ports at {r['vcm_port_v']:.3f} V, "
          f"{r['idd_ma']:.2f} mA")
    assert r["cm_loop_gain"] > 1

    # hand figure from the operating point: each stage's gm over its node's common-mode conductance
    op = fai_studies.op_figures(undegenerated.block(), headers["tt"], netlist,
                                undegenerated.RECORD["bias"]["ibias_ua"] * 1e-6, tmp_path / "op",
                                names=("gm", "gds"))
    hand = 1.0
    for pair, node in (("M1A", "XN"), ("M2A", "P")):
        load = op[f"MD{node}"]["gm"] + op[f"MX{node}"]["gm"]
        load += sum(op[name]["gds"] for name in (pair, f"MD{node}", f"MX{node}", f"ML{node}"))
        hand *= op[pair]["gm"] / load
    print(f"tt: product of gm over the node's common-mode conductance {hand:.2f}")
    assert r["cm_loop_gain"] == pytest.approx(hand, rel=0.2)
