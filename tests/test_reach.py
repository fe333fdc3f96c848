"""Reach, centring and coarse steps after extraction"""

import pytest

from rigyro import kit, reach, trim
from tests.build import ROOT, built

CASES = ROOT / "tests" / "cases" / "reach"
FIRST_STEP = (0, 1)


def test_needed_margin_by_hand():
    # 3.5 x 3.46% + 2% = 14.11%, so the top code must run at 2.85275 GHz or above
    print(f"needed at a sigma of 3.46%: {reach.needed(3.46):.2f}%")
    assert reach.needed(3.46) == pytest.approx(14.11)
    r = reach.reach("tt", 2.85275e9, 2.0e9, 3.46)
    assert r["top_margin_pct"] == pytest.approx(0.0, abs=1e-9) and r["met"]


@pytest.mark.parametrize("top, bottom, met", [
    (2.5e9 * 1.0901, 2.5e9 * 0.9099, True),
    (2.5e9 * 1.0899, 2.5e9 * 0.9099, False),
    (2.5e9 * 1.0901, 2.5e9 * 0.9101, False),
])
def test_reach_just_past_each_end(top, bottom, met):
    # a sigma of 2% needs 9% at each end
    r = reach.reach("tt", top, bottom, 2.0)
    print(f"top {top / 1e9:.5f}, bottom {bottom / 1e9:.5f} GHz: margins {r['top_margin_pct']:+.3f}% and "
          f"{r['bottom_margin_pct']:+.3f}%, {reach.verdict(r['met'])}")
    assert r["met"] is met


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), True, "2.9e9"])
def test_reach_refuses_what_is_not_a_frequency(bad):
    print(f"a top frequency of {bad!r}")
    with pytest.raises(reach.ReachError, match="is not a frequency"):
        reach.reach("tt", bad, 2.0e9, 3.0)


@pytest.mark.parametrize("f_ghz, met", [(2.5499, True), (2.5501, False), (2.4501, True), (2.4499, False)])
def test_aim_just_past_two_percent(f_ghz, met):
    a = reach.aimed(f_ghz * 1e9)
    print(f"middle code {f_ghz} GHz: {a['error_pct']:+.3f}%, {reach.verdict(a['met'])}")
    assert a["met"] is met


def test_sigmas_from_the_study_table():
    found = reach.sigmas(CASES / "study.md")
    print(found)
    assert found == {"tt": 3.0, "slow_hot": 2.0, "fast_cold": 4.0}


@pytest.mark.parametrize("name, message", [("garbled.md", "not a number"), ("missing_corner.md", "no frequency sigma"),
                                           ("absent.md", "no mismatch study")])
def test_sigmas_refuse_a_bad_study(name, message):
    print(f"{name}: {message}")
    with pytest.raises(reach.ReachError, match=message):
        reach.sigmas(CASES / name)


def stepped(f_zero, fine):
    """A table of one corner from F = 0000 frequencies and one fine range"""
    return {"tt": {**{(k, 0): f for k, f in enumerate(f_zero)},
                   **{(k, trim.FINE_TOP): f * (1 - fine) for k, f in enumerate(f_zero)}}}


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_step_is_the_largest_in_either_order(order, monkeypatch):
    # steps of 5% and 9% against a fine range of 12%: the 9% step leaves 1%, the 5% step 5%
    monkeypatch.setattr(reach.tank, "COARSE_CODES", (0, 1, 2))
    first, second = (1.05, 1.09) if order == "rising" else (1.09, 1.05)
    f = [2.0e9, 2.0e9 * first, 2.0e9 * first * second]
    s = reach.steps(stepped(f, 0.12), "tt")
    w = s["worst"]
    print(f"{order}: worst step {100 * w['step']:.2f}%, margin {100 * w['margin']:+.2f}%")
    assert w["step"] == pytest.approx(1 - 1 / 1.09) and s["met"]
    assert (w["lower"], w["upper"]) == ((1, 2) if order == "rising" else (0, 1))


def test_steps_over_a_run_of_codes():
    f = [2.0e9, 2.1e9, 2.3e9, 2.35e9]
    table = stepped(f, 0.12)
    s = reach.steps(table, "tt", (1, 2))
    print(f"C=0001 to 0010 alone: step {100 * s['worst']['step']:.2f}%")
    assert [(x["lower"], x["upper"]) for x in s["steps"]] == [(1, 2)]
    with pytest.raises(reach.ReachError, match="no coarse step"):
        reach.steps(table, "tt", (1,))
    with pytest.raises(reach.ReachError, match="not a run of neighbours"):
        reach.run(ROOT / "tests" / "cases" / "reach" / "study.md", stepped=(0, 2))


def test_a_step_just_past_the_fine_range_fails(monkeypatch):
    monkeypatch.setattr(reach.tank, "COARSE_CODES", (0, 1))
    fine = 0.12
    for step, met in ((fine - 0.02 - 0.0005, True), (fine - 0.02 + 0.0005, False)):
        f = [2.0e9 * (1 - step), 2.0e9]
        s = reach.steps(stepped(f, fine), "tt")
        print(f"step {100 * step:.2f}% against {100 * fine:g}%: {reach.verdict(s['met'])}")
        assert s["met"] is met


# the extracted netlist at every corner

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    netlist = built(ROOT / "build" / "extracted" / "vco.spice")
    # The DAC steps the current linearly, so the first coarse step is the largest in ratio; the full run of
    # doc/extracted_rules.md finds it the least margin at every corner, and CI measures it alone.
    result = reach.run(netlist, stepped=FIRST_STEP, jobs=2, work=tmp_path_factory.mktemp("reach"))
    for line in reach.lines(result):
        print(line)
    return result


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_reach_at_every_corner_after_extraction(extracted, corner):
    r = next(r for r in extracted["reach"] if r["corner"] == corner)
    print(reach.lines(dict(reach=[r]))[0])
    assert r["met"]


def test_middle_code_near_the_aim_after_extraction(extracted):
    a = extracted["aim"]
    print(f"tt middle code {a['middle_ghz']:.4f} GHz, {a['error_pct']:+.2f}% from the aim")
    assert a["met"]


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_first_coarse_step_within_the_fine_range_after_extraction(extracted, corner):
    s = next(s for s in extracted["steps"] if s["corner"] == corner)
    for step in s["steps"]:
        print(f"{corner} C={step['lower']:0{trim.COARSE_BITS}b} to C={step['upper']:0{trim.COARSE_BITS}b}: step "
              f"{100 * step['step']:.2f}%, fine range {100 * step['fine']:.2f}%, margin {100 * step['margin']:+.2f}%")
    assert s["met"]
