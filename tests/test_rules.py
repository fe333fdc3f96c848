"""VCO shift and swing rules"""

import math
import re
import time
import tomllib

import pytest

from rigyro import kit, rules, trim
from tests.build import ROOT, built

VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
CASES = ROOT / "tests" / "cases" / "rules"
STARTS = CASES / "crossing_starts.toml"
WORKERS = 2
HAND_BAR = 1e-3


def point(corner, shift, coarse=15, fine=0):
    return dict(corner=corner, coarse=coarse, fine=fine, shift=shift)


def crossing(name, vpp_mv):
    return dict(crossing=name, vpp_mv=vpp_mv)


# the rules on fixed numbers

@pytest.mark.parametrize("shift, met", [(0.05, True), (0.0501, False), (-0.05, True), (-0.0501, False)])
def test_shift_at_its_limit(shift, met):
    assert rules.shift_met(shift) is met
    line = rules.shift_line(point("tt", shift))
    print(line)
    assert line.endswith(" met" if met else " missed")
    assert line.startswith("rule shift tt C=1111 F=0000: shift = ")


def test_shift_is_one_less_the_frequency_ratio():
    assert rules.shift_of(2.0e9, 2.5e9) == pytest.approx(0.2)
    assert rules.shift_of(2.6e9, 2.5e9) == pytest.approx(-0.04)
    assert not rules.shift_met(rules.shift_of(0.9499e9, 1e9))
    assert rules.shift_met(rules.shift_of(0.9501e9, 1e9))


@pytest.mark.parametrize("f_osc, f_ac", [(0, 1e9), (1e9, -1e9), (float("nan"), 1e9), (True, 1e9), (1e9, None)])
def test_shift_refuses_a_frequency_out_of_sense(f_osc, f_ac):
    with pytest.raises(rules.RulesError, match="not a positive frequency"):
        rules.shift_of(f_osc, f_ac)


@pytest.mark.parametrize("swing, met", [(400.0, True), (399.9, False), (400.1, True)])
def test_swing_at_its_limit(swing, met):
    assert rules.swing_met(swing) is met
    line = rules.swing_line(crossing("ff_bcs_85", swing))
    print(line)
    assert line == f"rule crossing_swing ff_bcs_85: swing = {swing:.1f} mVpp (limit 400) {'met' if met else 'missed'}"


@pytest.mark.parametrize("swing", [-1.0, float("inf"), None, False])
def test_swing_out_of_sense_is_refused(swing):
    with pytest.raises(rules.RulesError):
        rules.swing_met(swing)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_shift_takes_the_larger_size_either_way(order):
    points = [point("tt", 0.08), point("fast_cold", -0.12), point("slow_hot", 0.11)][::order]
    assert rules.worst_shift(points)["corner"] == "fast_cold"
    points = [point("tt", -0.08), point("fast_cold", 0.12)][::order]
    assert rules.worst_shift(points)["corner"] == "fast_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_least_swing_takes_the_smaller_either_way(order):
    results = [crossing("ff_bcs_85", 318.0), crossing("ff_wcs_85", 232.0), crossing("ss_wcs_0", 511.0)][::order]
    assert rules.least_swing(results)["crossing"] == "ff_wcs_85"


def test_worst_and_least_refuse_missing_figures():
    for pick, key in ((rules.worst_shift, "shift"), (rules.least_swing, "vpp_mv")):
        with pytest.raises(rules.RulesError):
            pick([])
        with pytest.raises(rules.RulesError):
            pick([{key: 0.1}, {key: None}])


@pytest.mark.parametrize("voff, good", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False),
                                        (None, False), (float("nan"), False)])
def test_balance_at_its_limit(voff, good):
    if good:
        assert rules.balanced(voff, "stand-in") == voff
    else:
        with pytest.raises(rules.RulesError, match="stand-in"):
            rules.balanced(voff, "stand-in")


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no netlist"):
        rules.check_netlist(tmp_path / "vco.spice")


@pytest.mark.parametrize("text, message", [
    ("this is not a netlist\n", "0 .subckt vco lines"),
    (".subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2\n.ends vco\n", "pins are"),
    (".subckt vco OUTN OUTP VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3\n.ends vco\n", "pins are"),
    (".subckt vco OUTP OUTN VDD VSS IREF EN C0 C1 C2 C3 F0 F1 F2 F3\nR1 OUTP OUTN 1k\n", "no .ends vco"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "vco.spice"
    path.write_text(text)
    with pytest.raises(rules.RulesError, match=re.escape(message)):
        rules.check_netlist(path)


def test_command_names_a_missing_netlist(tmp_path, capsys):
    code = rules.main(["shift", "--netlist", str(tmp_path / "none.spice"), "--report", str(tmp_path / "r.md"),
                       "--work", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert error.startswith("rules: error: no netlist")
    assert not (tmp_path / "r.md").exists()


def test_command_refuses_no_workers(tmp_path, capsys):
    code = rules.main(["crossings", "--jobs", "0", "--report", str(tmp_path / "r.md"), "--work", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert error.startswith("rules: error: --jobs 0 is not a count of workers")


def test_netlist_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="unknown subckt"):
        rules.ac_resonance("tt", 15, 0, CASES / "garbled_vco.spice", tmp_path)


def test_unbalanced_operating_point_fails(tmp_path):
    # the stand-in cell's outputs sit 7.7 mV apart
    with pytest.raises(rules.RulesError, match=r"not balanced, OUTP - OUTN = \+7\.69 mV"):
        rules.ac_resonance("tt", 15, 0, CASES / "unbalanced_vco.spice", tmp_path)


def test_ac_bench_on_an_ideal_tank(tmp_path):
    # 10 nH across 190 fF and the bench's two 20 fF loads in series
    found = rules.ac_resonance("tt", 15, 0, CASES / "ideal_tank_vco.spice", tmp_path)
    hand = 1 / (2 * math.pi * math.sqrt(10e-9 * (190e-15 + 10e-15)))
    error = found["f_ac_hz"] / hand - 1
    print(f"ideal tank: .ac {found['f_ac_hz'] / 1e9:.5f} GHz against {hand / 1e9:.5f} GHz by hand "
          f"({100 * error:+.4f}%)")
    assert abs(error) < HAND_BAR
    assert found["voff_mv"] == pytest.approx(0, abs=1e-6)


def test_ac_deck_biases_as_the_trim_bench():
    # compare every element but the kick and the test current, with the trim bench's enable
    def elements(text):
        circuit = re.split(r"(?im)^\.control\s*$", text)[0]
        return {line.strip() for line in circuit.split("\n")[1:]
                if line[:1].isalpha() and not line.startswith(("Ikick", "Iin"))}

    tran = elements(trim.DECK.read_text().replace("@ENABLE@", trim.TRIM_ENABLE))
    ac = elements(rules.AC_DECK.read_text())
    print("shared elements: " + "; ".join(sorted(ac)))
    assert ac == tran


# the crossings without ngspice

def nearer_end(vpp_mv):
    return dict(coarse=15, fine=0, f_hz=2.3e9, ferr_pct=-8.0, vpp_mv=vpp_mv, idd_ma=2.0, evaluations=3, disorder=[],
                trace=[])


@pytest.mark.parametrize("vpp_mv, met", [(400.0, True), (399.9, False)])
def test_crossing_out_of_reach_is_judged_at_its_nearer_end(tmp_path, monkeypatch, vpp_mv, met):
    def search(*args, **options):
        raise trim.OutOfReach("the target 2.500000 GHz is out of reach at the top end: C=1111 F=0000 measures "
                              "2.300000 GHz", nearer_end(vpp_mv))

    monkeypatch.setattr(rules.trim, "search", search)
    result = rules.crossing_trim("ss_wcs_0", VCO_NETLIST, tmp_path)
    line = rules.swing_line(result)
    print(line)
    assert (result["coarse"], result["fine"], result["vpp_mv"]) == (15, 0, vpp_mv)
    assert "out of reach at the top end" in result["out_of_reach"]
    assert line.endswith(" met" if met else " missed")
    section = "\n".join(rules.swing_section(dict(results=[result], seconds=1.0, netlist=VCO_NETLIST, jobs=1)))
    assert "| out of reach |" in section and "At ss_wcs_0 the target 2.500000 GHz is out of reach" in section


@pytest.mark.parametrize("kind", [trim.Unsettled, trim.NoSwing, trim.TooSlow])
def test_crossing_that_never_settles_is_a_miss(tmp_path, monkeypatch, kind):
    def search(*args, **options):
        try:
            raise kind("the swing moves by -4.88% between the halves")
        except kind as error:
            raise trim.TrimError("C=0011 F=1000 could not be measured: the swing moves") from error

    monkeypatch.setattr(rules.trim, "search", search)
    result = rules.crossing_trim("ff_wcs_85", VCO_NETLIST, tmp_path)
    print(rules.swing_line(result))
    assert result["vpp_mv"] is None and result["unsettled"].startswith("C=0011 F=1000 could not be measured")
    assert rules.swing_line(result).startswith("rule crossing_swing ff_wcs_85: no settled oscillation")


@pytest.mark.parametrize("order", [1, -1])
def test_least_swing_takes_a_crossing_that_never_settled(order):
    results = [crossing("ff_bcs_85", 318.0), dict(crossing="ff_wcs_85", vpp_mv=None, unsettled="moves")][::order]
    print([r["crossing"] for r in results])
    assert rules.least_swing(results)["crossing"] == "ff_wcs_85"


def test_crossing_whose_search_fails_is_an_error(tmp_path, monkeypatch):
    def search(*args, **options):
        raise trim.TrimError("C=1000 F=0000 could not be measured: no oscillation")

    monkeypatch.setattr(rules.trim, "search", search)
    with pytest.raises(rules.RulesError, match="ff_bcs_85: C=1000 F=0000 could not be measured"):
        rules.crossing_trim("ff_bcs_85", VCO_NETLIST, tmp_path)
    with pytest.raises(rules.RulesError, match="unknown crossing"):
        rules.crossing_trim("tt", VCO_NETLIST, tmp_path)


# the report

def shift_run(tmp_path, shift):
    points = [dict(point(corner, shift), f_ac_hz=3e9, voff_mv=0.0, f_hz=3e9 * (1 - shift), vpp_mv=450.0,
                   folder=tmp_path / corner) for corner in kit.CORNERS]
    return dict(points=points, check=None, seconds=1.0, netlist=VCO_NETLIST, jobs=2)


def crossings_run(tmp_path, vpp_mv):
    results = [dict(crossing=name, corner=corner, coarse=3, fine=5, f_hz=2.5e9, ferr_pct=0.0, vpp_mv=vpp_mv,
                    idd_ma=2.0, out_of_reach=None, folder=tmp_path / name) for name, corner in rules.CROSSINGS.items()]
    return dict(results=results, seconds=1.0, netlist=VCO_NETLIST, jobs=2)


def test_report_names_a_crossing_that_never_settled(tmp_path):
    run = crossings_run(tmp_path, 450.0)
    run["results"][1] = dict(run["results"][1], vpp_mv=None,
                             unsettled=f"C=1000 F=0000 could not be measured; see {ROOT}/build/runs/x/bench/vco.log")
    lines = rules.swing_section(run)
    print("\n".join(lines))
    row = next(line for line in lines if line.startswith("| ff_wcs_85 "))
    assert "not settled" in row and "| missed |" in row
    assert any("missed at 1 of 4 crossings" in line and "no settled oscillation" in line for line in lines)
    assert not any(str(ROOT) in line for line in lines)


def test_report_keeps_the_other_section(tmp_path):
    path = tmp_path / "vco_rules.md"
    rules.write_report(path, "shift", rules.shift_section(shift_run(tmp_path, 0.031)))
    text = path.read_text()
    assert text.split("\n")[0] == rules.GENERATED
    assert "+3.10 | met" in text and f"Not run yet: run `{rules.COMMAND} crossings`" in text
    rules.write_report(path, "crossings", rules.swing_section(crossings_run(tmp_path, 388.0)))
    rules.write_report(path, "shift", rules.shift_section(shift_run(tmp_path, 0.062)))
    text = path.read_text()
    print(text)
    assert "+6.20 | missed" in text and "+3.10" not in text
    assert "| 388.0 | 2.000 | in reach | missed |" in text
    assert text.count(rules.HEADINGS["shift"]) == 1 and text.count(rules.HEADINGS["crossings"]) == 1


def test_report_refuses_a_file_it_did_not_write(tmp_path):
    path = tmp_path / "vco_rules.md"
    path.write_text("# VCO rules\n")
    with pytest.raises(rules.RulesError, match="not written by"):
        rules.write_report(path, "shift", [rules.HEADINGS["shift"], ""])
    path.write_text(rules.GENERATED + "\n\n## Something else\n")
    with pytest.raises(rules.RulesError, match="unknown section"):
        rules.sections(path)


# the rules on the schematic

def starts():
    """The start code of each crossing, read strictly"""
    codes = tomllib.loads(STARTS.read_text())
    assert set(codes) == set(rules.CROSSINGS), f"{STARTS} must give a code for exactly {', '.join(rules.CROSSINGS)}"
    for name, code in codes.items():
        assert isinstance(code, int) and 0 <= code <= trim.COARSE_TOP, f"{STARTS}: {name} = {code!r}"
    return codes


@pytest.fixture(scope="module")
def shift_figures(tmp_path_factory):
    built(VCO_NETLIST)
    begun = time.monotonic()
    run = rules.run_shift(VCO_NETLIST, tmp_path_factory.mktemp("rules_shift"), WORKERS)
    print(f"shift: 6 points and the tank check in {time.monotonic() - begun:.0f} s", flush=True)
    return run


@pytest.fixture(scope="module")
def crossing_figures(tmp_path_factory):
    built(VCO_NETLIST)
    begun = time.monotonic()
    run = rules.run_crossings(VCO_NETLIST, tmp_path_factory.mktemp("rules_crossings"), WORKERS, starts=starts())
    print(f"crossings: 4 trims in {time.monotonic() - begun:.0f} s", flush=True)
    return run


def test_ac_resonance_against_the_tank_study(shift_figures):
    check = shift_figures["check"]
    print(f"{check['corner']} {trim.label(check['coarse'], check['fine'])}: VCO .ac {check['f_vco_hz'] / 1e9:.4f} GHz, "
          f"tank study {check['f_tank_hz'] / 1e9:.4f} GHz ({100 * check['difference']:+.3f}%, bar "
          f"{100 * rules.TANK_BAR:g}%)")
    assert abs(check["difference"]) <= rules.TANK_BAR


def test_operating_points_are_balanced(shift_figures):
    for p in shift_figures["points"]:
        assert abs(p["voff_mv"]) <= rules.BALANCE_MV


def test_shift_at_the_extreme_codes(shift_figures):
    points = shift_figures["points"]
    for p in points:
        print(rules.shift_line(p) + f" (.ac {p['f_ac_hz'] / 1e9:.4f} GHz, oscillation {p['f_hz'] / 1e9:.4f} GHz, "
              f"{p['vpp_mv']:.0f} mVpp)")
    assert {(p["corner"], p["coarse"], p["fine"]) for p in points} == {
        (corner,) + code for corner in kit.CORNERS for code in rules.CODES}
    worst = rules.worst_shift(points)
    assert rules.shift_met(worst["shift"]), rules.shift_line(worst)


def test_swing_at_the_crossings(crossing_figures):
    results = crossing_figures["results"]
    for r in results:
        if r.get("unsettled"):
            print(rules.swing_line(r))
            continue
        reach = "out of reach, " if r["out_of_reach"] else ""
        print(rules.swing_line(r) + f" ({reach}{trim.label(r['coarse'], r['fine'])} at {r['f_hz'] / 1e9:.4f} GHz, "
              f"{r['ferr_pct']:+.3f}%, {r['idd_ma']:.3f} mA, {r['evaluations']} evaluations from C={r['start']:04b})")
    assert [r["crossing"] for r in results] == list(rules.CROSSINGS)
    least = rules.least_swing(results)
    assert not least.get("unsettled"), rules.swing_line(least)
    assert rules.swing_met(least["vpp_mv"]), rules.swing_line(least)

