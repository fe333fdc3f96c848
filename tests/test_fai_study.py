"""FAI topology study: judging"""


import pytest

from rigyro import fai_study


def point(corner, code, **changes):
    values = dict(corner=corner, code=code, l_nh=45.0, gm1_ms=1.4, gm2_ms=1.4, c1_ff=100.0, c2_ff=60.0, go1_ms=0.1,
                  q=5.0, fsr_ghz=5.0, fsr_hand_ghz=5.1, cm_loop_gain=0.3, idd_ma=3.0, rs_ohm=20.0, cp_ff=30.0,
                  vcm_port_v=0.7, vcm_internal_v=0.7, op_margin_mv=120.0, op_margin_device="M1A", stage_gm1_ma=1.0,
                  stage_gm2_ma=1.0, step_P_overshoot=0.0, step_XP_overshoot=0.0, step_rings="", l_fund_err_pct=4.0,
                  l_fund_nh=43.0, vpp_mv=500.0, cm_port_shift_mv=10.0, cm_internal_shift_mv=-12.0,
                  peak_margin_mv=80.0, peak_margin_device="MLP")
    values.update(changes)
    return values


def ladder(ratio, monotone=True):
    levels = [1 + (ratio - 1) * k / 15 for k in range(16)]
    if not monotone:
        levels[3], levels[4] = levels[4], levels[3]
    return [dict(code=f"{k:04b}", gm1_ma=v, gm2_ma=v) for k, v in enumerate(levels)]


def result(changes=None, ladder_ratio=1.75, monotone=True):
    points = [point(corner, code) for corner in ("tt", "slow_hot", "fast_cold") for code in ("0000", "1111")]
    for (corner, code), values in (changes or {}).items():
        next(p for p in points if p["corner"] == corner and p["code"] == code).update(values)
    return dict(name="candidate", title="a candidate", points=points,
                record=dict(code=dict(span=1.75)),
                ladder={corner: ladder(ladder_ratio, monotone) for corner in ("tt", "slow_hot", "fast_cold")})


def verdict(res, rule):
    return next(r for r in fai_study.judge(res) if r["rule"] == rule)


def test_a_clean_candidate_meets_every_rule():
    print("a candidate whose figures all lie inside the limits")
    assert all(r["met"] for r in fai_study.judge(result()))


@pytest.mark.parametrize("rule, corner, code, changes, met", [
    ("cm_loop_gain", "fast_cold", "1111", dict(cm_loop_gain=0.501), False),
    ("cm_loop_gain", "fast_cold", "1111", dict(cm_loop_gain=0.499), True),
    ("headroom_op", "slow_hot", "0000", dict(op_margin_mv=49.9), False),
    ("headroom_op", "slow_hot", "0000", dict(op_margin_mv=50.1), True),
    ("headroom_peak", "tt", "1111", dict(peak_margin_mv=49.9), False),
    ("headroom_peak", "tt", "1111", dict(peak_margin_mv=50.1), True),
    ("linear_range_l", "slow_hot", "1111", dict(l_fund_err_pct=10.1), False),
    ("linear_range_l", "slow_hot", "1111", dict(l_fund_err_pct=9.9), True),
    ("linear_range_cm", "tt", "0000", dict(cm_internal_shift_mv=-50.1), False),
    ("linear_range_cm", "tt", "0000", dict(cm_port_shift_mv=49.9), True),
    ("c2_ff", "tt", "1111", dict(c2_ff=72.1), False),
    ("c2_ff", "slow_hot", "1111", dict(c2_ff=90.0), True),
    ("fsr_ghz", "slow_hot", "0000", dict(fsr_ghz=3.99), False),
    ("fsr_ghz", "slow_hot", "1111", dict(fsr_ghz=3.5), True),
    ("supply", "fast_cold", "1111", dict(idd_ma=5.01), False),
    ("supply", "fast_cold", "0000", dict(idd_ma=5.5), True),
    ("cm_step", "tt", "1111", dict(step_rings="P"), False),
])
def test_each_limit_either_side(rule, corner, code, changes, met):
    print(f"{rule} with {changes} at {corner}, C={code}")
    assert verdict(result({(corner, code): changes}), rule)["met"] is met


@pytest.mark.parametrize("ratio, monotone, met", [(1.75, True, True), (1.94, True, False), (1.92, True, True),
                                                   (1.57, True, False), (1.75, False, False)])
def test_coarse_path_ratio_and_order(ratio, monotone, met):
    print(f"a ladder of ratio {ratio}, monotone {monotone}, against the planned 1.75")
    assert verdict(result(ladder_ratio=ratio, monotone=monotone), "coarse_path")["met"] is met


def test_coarse_path_names_the_ladders_code_count():
    print("a ladder of 16 codes at each corner")
    assert verdict(result(), "coarse_path")["at"] == "three corners, 16 codes"


def test_worst_in_both_orders():
    print("the worst of two unequal values, listed both ways")
    low, high = point("tt", "0000", cm_loop_gain=0.2), point("tt", "1111", cm_loop_gain=0.45)
    assert fai_study.worst([low, high], "cm_loop_gain")[0] == 0.45
    assert fai_study.worst([high, low], "cm_loop_gain")[0] == 0.45
    assert fai_study.worst([low, high], "cm_loop_gain", min)[0] == 0.2
    assert fai_study.worst([high, low], "cm_loop_gain", min)[0] == 0.2


@pytest.mark.parametrize("damage", [lambda p: p.pop("c2_ff"), lambda p: p.update(c2_ff=float("nan")),
                                    lambda p: p.update(c2_ff="72")])
def test_missing_or_garbled_figure_fails(damage):
    print("a point whose C2 is missing, not finite or text")
    res = result()
    damage(res["points"][0])
    with pytest.raises(fai_study.StudyError, match="c2_ff"):
        fai_study.judge(res)


def test_no_point_to_judge_fails():
    print("a study without a slow_hot point")
    res = result()
    res["points"] = [p for p in res["points"] if p["corner"] != "slow_hot"]
    with pytest.raises(fai_study.StudyError, match="no point"):
        fai_study.judge(res)


def test_choice_in_both_orders():
    print("two candidates with unequal misses, listed both ways")
    good, bad = result(), result({("tt", "1111"): dict(c2_ff=80.0)})
    judged = {"bad": fai_study.judge(bad), "good": fai_study.judge(good)}
    assert fai_study.choose(judged) == "good"
    assert fai_study.choose(dict(reversed(list(judged.items())))) == "good"
    tie = {"high": fai_study.judge(result({("fast_cold", "1111"): dict(idd_ma=4.5)})), "low": fai_study.judge(result())}
    assert fai_study.choose(tie) == "low"
    assert fai_study.choose(dict(reversed(list(tie.items())))) == "low"


def test_tie_goes_to_the_nearer_misses_in_both_orders():
    print("two candidates with one miss each, one far past its limit")
    near = fai_study.judge(result({("slow_hot", "0000"): dict(fsr_ghz=3.5)}))
    far = fai_study.judge(result({("slow_hot", "0000"): dict(fsr_ghz=1.0)}))
    assert fai_study.choose({"far": far, "near": near}) == "near"
    assert fai_study.choose({"near": near, "far": far}) == "near"


@pytest.mark.parametrize("margin, met", [(49.9, False), (50.1, True)])
def test_headroom_at_a_middle_code_counts(margin, met):
    print(f"a least margin of {margin} mV at slow_hot, C = 0011, from the code ladder")
    res = result()
    step = res["ladder"]["slow_hot"][3]
    step.update(op_margin_mv=margin, op_margin_device="MT1")
    row = verdict(res, "headroom_op")
    print(f"  {row['figure']} at {row['at']}")
    assert row["met"] is met
    assert "MT1" in row["figure"] and "C=0011" in row["at"]


def test_rule_benches_carry_the_records_own_sink_and_swing():
    record = {"bias": {"ibias_ua": 50.0}, "target": {"f_ghz": 2.5, "l_nh": 40.0, "port_sink_ma": 0.045,
                                                     "swing_mvpp": 400.0}}
    print("a record sized for 0.045 mA a port and 400 mVpp")
    assert fai_study.drive(record) == (pytest.approx(0.045e-3), 400.0)
    for broken in ({"port_sink_ma": 0.0, "swing_mvpp": 400.0}, {"port_sink_ma": 0.045}):
        changed = dict(record, target=dict(record["target"], **broken))
        if "swing_mvpp" not in broken:
            del changed["target"]["swing_mvpp"]
        with pytest.raises(fai_study.StudyError):
            fai_study.drive(changed)


def test_a_bad_design_file_fails_where_the_study_reads_it(tmp_path, monkeypatch):
    # the module reads the design file only when a study or a bench asks for it, so the other commands
    # that import it still run with a broken design file
    from rigyro import sizing
    print("the study's design file missing, then garbled")
    monkeypatch.setattr(fai_study, "DESIGN", tmp_path / "vco.toml")
    with pytest.raises(sizing.SizingError, match="no design file"):
        fai_study.sink_a()
    (tmp_path / "vco.toml").write_text("[target\n")
    with pytest.raises(sizing.SizingError, match="not a readable design file"):
        fai_study.target()
