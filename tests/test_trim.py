"""Trim search on stand-in VCOs"""

import math

import numpy as np

import pytest

from rigyro import trim

CODES = [(coarse, fine) for coarse in range(trim.COARSE_TOP + 1) for fine in range(trim.FINE_TOP + 1)]
TOP = (trim.COARSE_TOP, 0)
BOTTOM = (0, trim.FINE_TOP)

# four coarse trials, F=0000 at C=0000, four fine trials
EVALUATIONS_MAX = 9

# 6% coarse steps against an 18% fine range
F0 = 2.2e9


def monotone(coarse, fine):
    return F0 * (1 + 0.06 * coarse) * (1 - 0.012 * fine)


# whole hertz, so that sums and ties are exact
def linear(coarse, fine):
    return 1.91e9 + 120e6 * coarse - 24e6 * fine


# the step from C=0011 to C=0100 is 30%, wider than the fine range
GAPPED_STEPS = (1.00, 1.06, 1.12, 1.18, 1.534, 1.594, 1.654, 1.714, 1.774, 1.834, 1.894, 1.954, 2.014,
                2.074, 2.134, 2.194)


def gapped(coarse, fine):
    return 2.0e9 * GAPPED_STEPS[coarse] * (1 - 0.012 * fine)


def fine_raises(coarse, fine):
    return F0 * (1 + 0.06 * coarse) * (1 + 0.012 * fine)


def coarse_lowers(coarse, fine):
    return 3.0e9 * (1 - 0.06 * coarse) * (1 - 0.012 * fine)


def stand_in(law):
    calls = []

    def measure(coarse, fine):
        calls.append((coarse, fine))
        return {"f_hz": law(coarse, fine), "vpp_mv": 400.0 + 10 * coarse + fine, "idd_ma": 3.0 + 0.25 * coarse}

    measure.calls = calls
    return measure


def brute(law, target):
    coarse = min(c for c in range(trim.COARSE_TOP + 1) if law(c, 0) >= target)
    fine = max(f for f in range(trim.FINE_TOP + 1) if law(coarse, f) >= target)
    beneath = (coarse, min(fine + 1, trim.FINE_TOP))
    final = (coarse, fine)
    return final if abs(law(*final) - target) <= abs(law(*beneath) - target) else beneath


def nearest(law, target):
    return min(CODES, key=lambda code: abs(law(*code) - target))


def run(law, target, label=""):
    print(f"search {label} target {target / 1e9:.6f} GHz")
    measure = stand_in(law)
    result = trim.search(measure, target=target)
    print(f"kept {trim.label(result['coarse'], result['fine'])} {result['ferr_pct']:+.4f}% "
          f"after {result['evaluations']} evaluations")
    return result, measure.calls


def check_bookkeeping(result, calls):
    assert len(calls) == len(set(calls)), f"a code was measured twice: {calls}"
    assert result["evaluations"] == len(calls) <= EVALUATIONS_MAX
    assert [(entry["coarse"], entry["fine"]) for entry in result["trace"]] == calls


def targets_over(law):
    levels = sorted({law(*code) for code in CODES if law(*BOTTOM) <= law(*code) <= law(*TOP)})
    middles = [(low + high) / 2 for low, high in zip(levels, levels[1:])]
    low, high = law(*BOTTOM), law(*TOP)
    even = [low + (high - low) * k / 199 for k in range(200)]
    return levels + middles + even


def test_monotone_map_matches_brute_force():
    targets = targets_over(monotone)
    print(f"{len(targets)} targets from {monotone(*BOTTOM) / 1e9:.4f} to {monotone(*TOP) / 1e9:.4f} GHz")
    for target in targets:
        result, calls = run(monotone, target)
        assert (result["coarse"], result["fine"]) == brute(monotone, target), f"target {target!r}"
        check_bookkeeping(result, calls)

        # check the reported figures of the kept code
        code = (result["coarse"], result["fine"])
        assert result["f_hz"] == monotone(*code)
        assert result["ferr_pct"] == pytest.approx(100 * (monotone(*code) / target - 1), abs=1e-12)
        assert result["vpp_mv"] == 400.0 + 10 * code[0] + code[1]
        assert result["idd_ma"] == 3.0 + 0.25 * code[0]


def test_default_target_and_progress():
    print("default target on the monotone map, one progress line a measurement")
    measure = stand_in(monotone)
    lines = []
    result = trim.search(measure, progress=lambda line: (print(line), lines.append(line)))
    assert (result["coarse"], result["fine"]) == brute(monotone, trim.TARGET_HZ)
    assert abs(result["ferr_pct"]) <= 0.6
    assert len(lines) == result["evaluations"] == len(measure.calls)
    for line, (coarse, fine) in zip(lines, measure.calls):
        assert trim.label(coarse, fine) in line

    # check the sign of the error
    assert math.copysign(1, result["ferr_pct"]) == math.copysign(1, result["f_hz"] - trim.TARGET_HZ)
    check_bookkeeping(result, measure.calls)


def test_window_holds_the_trimmed_code():
    result, calls = run(monotone, trim.TARGET_HZ, "for the sweep")
    sweep = {fine: monotone(result["coarse"], fine) for fine in range(trim.FINE_TOP + 1)}
    count = trim.window_codes(sweep)
    print(f"{count} fine codes in the window at {trim.label(result['coarse'], 0)[:5]}")
    assert count >= 1


def test_gap_returns_best_reachable_code():
    low, high = gapped(3, 0), gapped(4, trim.FINE_TOP)
    print(f"gap from {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    assert high > low * 1.05

    # try both halves of the gap and its middle
    for share in (0.2, 0.4, 0.5, 0.6, 0.8):
        target = low + share * (high - low)
        result, calls = run(gapped, target, f"{share:.0%} into the gap")
        best = abs(gapped(*nearest(gapped, target)) - target)
        assert abs(result["f_hz"] - target) == best
        check_bookkeeping(result, calls)

    # show no code in the window for the middle of the gap
    middle = (low + high) / 2
    for coarse in range(trim.COARSE_TOP + 1):
        sweep = {fine: gapped(coarse, fine) for fine in range(trim.FINE_TOP + 1)}
        count = trim.window_codes(sweep, target=middle)
        print(f"C={coarse:04b}: {count} codes in the window")
        assert count == 0


def test_gap_sides_pick_their_own_code():
    low, high = gapped(3, 0), gapped(4, trim.FINE_TOP)
    result, _ = run(gapped, low + 0.3 * (high - low), "near the lower side")
    assert (result["coarse"], result["fine"]) == (3, 0)
    assert result["ferr_pct"] < -1
    result, _ = run(gapped, low + 0.7 * (high - low), "near the upper side")
    assert (result["coarse"], result["fine"]) == (4, trim.FINE_TOP)
    assert result["ferr_pct"] > 1


@pytest.mark.parametrize("code", [(3, 2), (5, 0), (6, 3), TOP, BOTTOM])
def test_target_on_a_code(code):
    target = monotone(*code)
    assert brute(monotone, target) == code
    result, calls = run(monotone, target, f"on {trim.label(*code)}")
    assert (result["coarse"], result["fine"]) == code
    assert result["ferr_pct"] == 0.0
    check_bookkeeping(result, calls)


def test_every_reachable_code_is_hit_exactly():
    chosen = [code for code in CODES if brute(monotone, monotone(*code)) == code]
    print(f"{len(chosen)} of {len(CODES)} codes are the rule's own choice for their frequency")
    assert len(chosen) > 40
    for code in chosen:
        result, _ = run(monotone, monotone(*code), f"on {trim.label(*code)}")
        assert (result["coarse"], result["fine"]) == code
        assert result["ferr_pct"] == 0.0


def test_target_past_the_top_end():
    target = monotone(*TOP) * (1 + 1e-6)
    with pytest.raises(trim.OutOfReach) as caught:
        run(monotone, target, "past the top")
    message = str(caught.value)
    print(message)
    assert "top end" in message and "C=1111 F=0000" in message
    assert trim.ghz(monotone(*TOP)) in message

    # report the code where trim logic stops
    report = caught.value.report
    assert (report["coarse"], report["fine"]) == TOP == (caught.value.coarse, 0)
    assert report["f_hz"] == monotone(*TOP)
    assert report["ferr_pct"] == pytest.approx(100 * (monotone(*TOP) / target - 1), abs=1e-12)
    assert report["ferr_pct"] < 0
    assert report["vpp_mv"] == 400.0 + 10 * trim.COARSE_TOP


def test_target_past_the_bottom_end():
    target = monotone(*BOTTOM) * (1 - 1e-6)
    with pytest.raises(trim.OutOfReach) as caught:
        run(monotone, target, "past the bottom")
    message = str(caught.value)
    print(message)
    assert "bottom end" in message and "C=0000 F=1111" in message
    assert trim.ghz(monotone(*BOTTOM)) in message
    report = caught.value.report
    assert (report["coarse"], report["fine"]) == BOTTOM
    assert report["ferr_pct"] == pytest.approx(100 * (monotone(*BOTTOM) / target - 1), abs=1e-12)
    assert report["ferr_pct"] > 0


def test_targets_just_inside_the_ends():
    result, calls = run(monotone, monotone(*TOP) * (1 - 1e-6), "inside the top")
    assert (result["coarse"], result["fine"]) == TOP
    check_bookkeeping(result, calls)
    result, calls = run(monotone, monotone(*BOTTOM) * (1 + 1e-6), "inside the bottom")
    assert (result["coarse"], result["fine"]) == BOTTOM
    check_bookkeeping(result, calls)


@pytest.mark.parametrize("failing_call", [1, 5])
def test_failed_measurement(failing_call):
    calls = []

    def measure(coarse, fine):
        calls.append((coarse, fine))
        if len(calls) == failing_call:
            raise RuntimeError("no oscillation")
        return {"f_hz": monotone(coarse, fine)}

    with pytest.raises(trim.TrimError, match="no oscillation") as caught:
        trim.search(measure)
    print(caught.value)
    assert trim.label(*calls[-1]) in str(caught.value)
    assert isinstance(caught.value.__cause__, RuntimeError)
    assert len(calls) == failing_call


GARBLED = {
    "nan": {"f_hz": math.nan},
    "infinite": {"f_hz": math.inf},
    "negative": {"f_hz": -2.5e9},
    "zero": {"f_hz": 0.0},
    "missing": {"vpp_mv": 500.0},
    "string": {"f_hz": "2.5e9"},
    "none": {"f_hz": None},
    "bool": {"f_hz": True},
    "bare number": 2.5e9,
    "nothing": None,
}


@pytest.mark.parametrize("failing_call", [1, 5])
@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_measurement(garble, failing_call):
    calls = []

    def measure(coarse, fine):
        calls.append((coarse, fine))
        if len(calls) == failing_call:
            return GARBLED[garble]
        return {"f_hz": monotone(coarse, fine)}

    with pytest.raises(trim.TrimError) as caught:
        trim.search(measure)
    print(f"{garble}: {caught.value}")
    assert trim.label(*calls[-1]) in str(caught.value)
    assert len(calls) == failing_call


def test_reported_name_clash():
    print("an evaluation that returns a figure the search reports itself")
    with pytest.raises(trim.TrimError, match="coarse"):
        trim.search(lambda coarse, fine: {"f_hz": monotone(coarse, fine), "coarse": coarse})


@pytest.mark.parametrize("law", [fine_raises, coarse_lowers])
def test_wrong_code_direction_is_refused(law):
    low = min(law(*code) for code in CODES)
    high = max(law(*code) for code in CODES)
    targets = [low + (high - low) * k / 49 for k in range(50)]
    print(f"{law.__name__}: {len(targets)} targets from {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    monotone_errors = 0
    for target in targets:
        with pytest.raises(trim.TrimError) as caught:
            run(law, target, law.__name__)
        print(caught.value)
        monotone_errors += "not monotone" in str(caught.value)

    # expect the order check, not a reach verdict, for a target inside the range
    with pytest.raises(trim.TrimError, match="not monotone"):
        run(law, trim.TARGET_HZ, law.__name__)
    assert monotone_errors > len(targets) // 2


def test_visible_coarse_dip_is_refused():
    steps = (1.00, 1.06, 1.12, 1.18, 1.24, 1.10, 1.30, 1.36, 1.42, 1.48, 1.54, 1.60, 1.66, 1.72, 1.78, 1.84)

    def dipped(coarse, fine):
        return F0 * steps[coarse] * (1 - 0.012 * fine)

    # the search tries C=1000, C=0100, C=0110 and then C=0101, the dip
    with pytest.raises(trim.TrimError, match="not monotone") as caught:
        run(dipped, F0 * 1.27, "over a dip at C=0101")
    print(caught.value)


# the bank's F0 and F3 swapped: F0 switches eight units and F3 one
SWAPPED_UNITS = (8, 2, 4, 1)


def swapped_bank(coarse, fine):
    units = sum(weight for bit, weight in enumerate(SWAPPED_UNITS) if fine >> bit & 1)
    return F0 * (1 + 0.06 * coarse) * (1 - 0.012 * units)


def blind(law, target):
    """The successive approximation as trim logic runs it, without looking at the order"""
    coarse = trim.approximate(trim.COARSE_BITS, lambda c: law(c, 0) < target)
    coarse = coarse + 1 if coarse or law(0, 0) < target else 0
    fine = trim.approximate(trim.FINE_BITS, lambda f: law(coarse, f) >= target)
    beneath = (coarse, fine + 1) if fine < trim.FINE_TOP else (coarse - 1, 0)
    return min(((coarse, fine), beneath), key=lambda code: abs(law(*code) - target))


@pytest.mark.parametrize("target", [F0 * 1.17, F0 * 1.2, F0 * 1.31])
def test_lenient_search_lands_where_trim_logic_would(target):
    lines = []
    measure = stand_in(swapped_bank)
    result = trim.search(measure, target=target, progress=lines.append, strict=False)
    warnings = [line for line in lines if line.startswith("warning:")]
    print("\n".join(lines))
    print(f"kept {trim.label(result['coarse'], result['fine'])} {result['ferr_pct']:+.3f}%")
    assert (result["coarse"], result["fine"]) == blind(swapped_bank, target)
    assert result["disorder"] and len(warnings) == len(result["disorder"])
    assert all("not monotone" in line for line in warnings)

    # the strict search refuses the same bank
    with pytest.raises(trim.TrimError, match="not monotone"):
        trim.search(stand_in(swapped_bank), target=target, progress=lambda line: None)


def test_lenient_search_of_an_ordered_bank_notes_nothing():
    result = trim.search(stand_in(monotone), target=F0 * 1.2, progress=lambda line: None, strict=False)
    strict = trim.search(stand_in(monotone), target=F0 * 1.2, progress=lambda line: None)
    assert result["disorder"] == [] and (result["coarse"], result["fine"]) == (strict["coarse"], strict["fine"])


def test_trim_table_notes_disorder(tmp_path):
    problem = ("the frequency is not monotone in the codes (C=0011 F=0100 measures 2.421340 GHz, C=0011 F=1000 "
               "measures 2.493305 GHz), so a successive approximation cannot be trusted")
    found = dict(coarse=3, fine=0, f_hz=2.5188e9, ferr_pct=0.75, vpp_mv=380.0, idd_ma=1.6, disorder=[problem])
    path = tmp_path / "trim_table.md"
    trim.write_table([dict(corner="tt", report=found, trace=[])], path, "build/spice/vco.spice")
    text = path.read_text()
    print(text)
    assert "At tt the frequency is not monotone in the codes" in text and "A successive approximation" in text


def test_hidden_coarse_fault_is_not_seen():
    # Document the limit of the order check: C=0001 sits above C=0011, but the successive approximation for
    # this target measures only C=1000, C=0100, C=0010 and C=0011, so it settles on C=0100. The kept code still
    # brackets the target within its own coarse code.
    steps = (1.00, 1.20, 1.06, 1.12, 1.18, 1.24, 1.30, 1.36, 1.42, 1.48, 1.54, 1.60, 1.66, 1.72, 1.78, 1.84)

    def misplaced(coarse, fine):
        return F0 * steps[coarse] * (1 - 0.012 * fine)

    target = F0 * 1.15
    result, calls = run(misplaced, target, "with C=0001 out of place")
    assert result["coarse"] == 4
    assert 1 not in {coarse for coarse, _ in calls}
    assert abs(result["ferr_pct"]) <= 0.6
    check_bookkeeping(result, calls)


def test_no_code_measured_twice():
    for law in (monotone, linear, gapped):
        for target in targets_over(law)[::7]:
            result, calls = run(law, target, law.__name__)
            check_bookkeeping(result, calls)


def test_nearer_of_final_and_next_code():
    # C=0101 spans 2.51 GHz down in 24 MHz steps, and C=0100 tops out at 2.39 GHz
    assert linear(4, 0) < 2.414e9 and linear(5, 3) == 2.438e9 and linear(5, 4) == 2.414e9

    # take the final code when the target is nearer to it
    result, _ = run(linear, 2.432e9, "nearer the final code")
    assert (result["coarse"], result["fine"]) == (5, 3)
    assert result["f_hz"] == 2.438e9

    # take the next larger code when that is nearer
    result, _ = run(linear, 2.420e9, "nearer the next code")
    assert (result["coarse"], result["fine"]) == (5, 4)
    assert result["f_hz"] == 2.414e9 and result["ferr_pct"] < 0

    # keep the final code on an exact tie
    result, _ = run(linear, 2.426e9, "halfway")
    assert (result["coarse"], result["fine"]) == (5, 3)


def test_nearer_across_a_carry():
    # F=0111 and F=1000 differ in every bit, and the search measured both
    final, beneath = linear(0, 7), linear(0, 8)
    result, calls = run(linear, final - 0.25 * (final - beneath), "above F=1000")
    assert (result["coarse"], result["fine"]) == (0, 7)
    result, calls = run(linear, final - 0.75 * (final - beneath), "below F=0111")
    assert (result["coarse"], result["fine"]) == (0, 8)
    check_bookkeeping(result, calls)


def sweep_with(values, rest=0.5):
    sweep = {fine: rest * trim.TARGET_HZ for fine in range(trim.FINE_TOP + 1)}
    sweep.update(values)
    return sweep


@pytest.mark.parametrize("ratio, inside", [
    (1 + trim.WINDOW - 1e-6, True),
    (1 + trim.WINDOW + 1e-6, False),
    (1 - trim.WINDOW + 1e-6, True),
    (1 - trim.WINDOW - 1e-6, False),
    (1.0, True),
])
def test_window_edges(ratio, inside):
    count = trim.window_codes(sweep_with({6: ratio * trim.TARGET_HZ}))
    print(f"{ratio:.7f} of the target: {count} codes in the window")
    assert count == (1 if inside else 0)


def test_window_counts_every_code_inside():
    sweep = sweep_with({0: 1.009 * trim.TARGET_HZ, 1: 0.995 * trim.TARGET_HZ, 2: 0.98 * trim.TARGET_HZ,
                        15: 1.02 * trim.TARGET_HZ})
    print(sweep)
    assert trim.window_codes(sweep) == 2
    assert trim.window_codes(sweep, window=0.025) == 4
    assert trim.window_codes(sweep, target=0.98 * trim.TARGET_HZ) == 1


def test_window_missing_code():
    sweep = sweep_with({})
    del sweep[7]
    with pytest.raises(trim.TrimError, match="0111") as caught:
        trim.window_codes(sweep)
    print(caught.value)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, -2.5e9, 0.0, "2.5e9", None])
def test_window_refuses_a_bad_frequency(value):
    with pytest.raises(trim.TrimError) as caught:
        trim.window_codes(sweep_with({9: value}))
    print(caught.value)
    assert "F=1001" in str(caught.value)


def test_window_refuses_a_stray_code():
    sweep = sweep_with({16: trim.TARGET_HZ})
    with pytest.raises(trim.TrimError, match="outside") as caught:
        trim.window_codes(sweep)
    print(caught.value)


def test_trim_table_lists_codes_and_failures(tmp_path):
    found = dict(coarse=5, fine=9, f_hz=2.5049e9, ferr_pct=0.196, vpp_mv=512.0, idd_ma=2.1)
    results = [dict(corner="tt", report=found, trace=[dict(coarse=5, fine=9, f_hz=2.5049e9, vpp_mv=512.0)]),
               dict(corner="slow_hot", error="the target 2.500000 GHz is out of reach at the top end",
                    trace=[dict(coarse=15, fine=0, f_hz=2.1e9, vpp_mv=600.0)])]
    path = tmp_path / "trim_table.md"
    trim.write_table(results, path, "build/spice/vco.spice")
    text = path.read_text()
    print(text)
    assert text.startswith("*Generated by `python3 -m rigyro.trim table`")
    assert "| tt | 0101 | 1001 | 2.5049 | +0.196 | 512 | 2.100 |" in text
    assert "| slow_hot | - | - | - | - | - | - |" in text
    assert "At slow_hot the search stopped: the target 2.500000 GHz is out of reach at the top end." in text
    assert "C=1111 F=0000 at 2.1000 GHz and 600 mVpp" in text


def test_trim_table_without_a_netlist_fails(tmp_path):
    print("a trim table of a netlist that is not there")
    with pytest.raises(trim.TrimError, match="no netlist"):
        trim.table(tmp_path / "vco.spice", tmp_path / "trim_table.md", tmp_path / "work")
    assert not (tmp_path / "trim_table.md").exists()


def test_start_time_of_a_clean_start():
    # a sine that grows from 1 ns and holds 300 mV from 6 ns
    t = np.arange(0, 30e-9, 2e-12)
    amplitude = 0.3 * np.clip((t - 1e-9) / 5e-9, 0, 1)
    vd = amplitude * np.sin(2 * np.pi * 1.3e9 * t)
    figures = trim.start_time(t, vd, t_start=0.0)
    print(f"clean start: t90 {figures['t90_ns']:.2f} ns, held {figures['held_ns']:.2f} ns")
    assert figures["t90_ns"] == pytest.approx(5.5, abs=0.4)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_start_time_counts_a_latch_as_not_started(phase):
    # hold the outputs at -500 mV from 1 to 6 ns, then oscillate at 300 mV from 6 ns on, entering the
    # oscillation at its crest (phase 0) or through zero (phase pi)
    t = np.arange(0, 30e-9, 2e-12)
    vd = np.where(t < 1e-9, 0.0, -0.5)
    running = t >= 6e-9
    vd[running] = 0.3 * np.cos(2 * np.pi * 1.3e9 * (t[running] - 6e-9) + phase)
    figures = trim.start_time(t, vd, t_start=0.0)
    print(f"latched start: t90 {figures['t90_ns']:.2f} ns, held {figures['held_ns']:.2f} ns from "
          f"{figures['held_from_ns']:.2f} ns")
    assert figures["t90_ns"] >= 6.0


def test_start_time_of_a_run_that_stays_latched_fails():
    # oscillate briefly, then latch at -500 mV to the end
    t = np.arange(0, 30e-9, 2e-12)
    vd = np.where(t < 20e-9, 0.3 * np.sin(2 * np.pi * 1.3e9 * t), -0.5)
    print("a run that ends latched")
    with pytest.raises(trim.TrimError):
        trim.start_time(t, vd, t_start=0.0)


# a search that starts at a given coarse code, as a mismatch sample does

def run_from(law, target, start):
    measure = stand_in(law)
    lines = []
    result = trim.search(measure, target=target, start=start, progress=lines.append)
    print("\n".join(lines))
    print(f"start C={start:04b}: kept {trim.label(result['coarse'], result['fine'])} after "
          f"{result['evaluations']} evaluations, bracketed {result['bracketed']}")
    return result, measure.calls, lines


def test_start_where_the_target_is_bracketed():
    # the whole search lands on C=0100 here, so the fine search alone must find the same code
    target = (monotone(4, 3) + monotone(4, 4)) / 2
    whole, _ = run(monotone, target)
    assert whole["coarse"] == 4
    result, calls, _ = run_from(monotone, target, 4)
    assert result["bracketed"] and result["start"] == 4
    assert (result["coarse"], result["fine"]) == (whole["coarse"], whole["fine"])
    assert all(coarse == 4 for coarse, _ in calls)
    assert result["evaluations"] == len(calls) == len(set(calls)) <= 5
    assert result["f_hz"] == monotone(result["coarse"], result["fine"])


@pytest.mark.parametrize("start, side", [(0, "above"), (15, "below")])
def test_start_where_the_target_is_not_bracketed(start, side):
    # the target lies above the fine range of C=0000 and below that of C=1111
    target = (monotone(1, 3) + monotone(1, 4)) / 2
    assert monotone(0, 0) < target < monotone(15, trim.FINE_TOP)
    result, calls, lines = run_from(monotone, target, start)
    assert not result["bracketed"] and result["start"] == start
    assert any(f"not bracketed at C={start:04b}" in line and side in line for line in lines)

    # land where the whole search lands, measuring no code twice
    assert (result["coarse"], result["fine"]) == brute(monotone, target)
    assert len(calls) == len(set(calls)) == result["evaluations"]


def test_start_at_the_lowest_fine_code():
    # every fine bit is dropped, so F=0000 must be measured to show the bracket
    target = monotone(4, 0) * (1 - 1e-6)
    result, calls, _ = run_from(monotone, target, 4)
    assert result["bracketed"] and (result["coarse"], result["fine"]) == (4, 0)
    assert (4, 0) in calls


def test_start_on_the_top_fine_code_exactly():
    # a target equal to F=1111 is inside the range
    target = monotone(4, trim.FINE_TOP)
    result, _, _ = run_from(monotone, target, 4)
    assert result["bracketed"] and (result["coarse"], result["fine"]) == (4, trim.FINE_TOP)


def test_start_beyond_the_top_end_reports_the_top_code():
    with pytest.raises(trim.OutOfReach) as caught:
        run_from(monotone, monotone(*TOP) * 1.01, 4)
    assert (caught.value.report["coarse"], caught.value.report["fine"]) == TOP


@pytest.mark.parametrize("start", [-1, trim.COARSE_TOP + 1, 2.0, True, "4", None])
def test_start_must_be_a_coarse_code(start):
    if start is None:
        assert "start" not in trim.search(stand_in(monotone), target=2.5e9, progress=lambda line: None)
        return
    with pytest.raises(trim.TrimError, match="no coarse code"):
        trim.search(stand_in(monotone), target=2.5e9, start=start, progress=lambda line: None)


# one evaluation run again where the short run cannot be measured

def waveform(f_hz, stop, drift=0.0, step=2e-12):
    """OUTP - OUTN of 0.4 Vpp whose frequency falls by drift per ns, with a supply current of 2 mA"""
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * f_hz * (t - drift * t ** 2 / 2e-9)
    return np.column_stack([t, 0.2 * np.sin(phase), np.full_like(t, 0.6), np.full_like(t, 2e-3)])


def replaying(monkeypatch, tables):
    """run_bench replaced by one that hands out the given tables in turn, recording each run's stop"""
    stops = []

    def run_bench(header, netlist, folder, code, enable, kick, step, t_stop, deck=None):
        stops.append(t_stop)
        return tables[len(stops) - 1](t_stop), "stand-in.log"

    monkeypatch.setattr(trim, "run_bench", run_bench)
    return stops


@pytest.mark.parametrize("first, words", [
    (lambda stop: waveform(2.5e9, stop, drift=3e-3), "not settled"),
    (lambda stop: waveform(1.2e9, stop), "zero crossings"),
])
def test_measure_runs_a_slow_or_unsettled_code_again(monkeypatch, capsys, first, words):
    stops = replaying(monkeypatch, [first, lambda stop: waveform(1.2e9, stop)])
    figures = trim.measure(0, 15, "h", "n", "folder")
    err = capsys.readouterr().err
    print(err)
    assert words in err and "running again" in err
    assert stops == [trim.T_STOP_S, trim.LONG_T_STOP_S]
    assert figures["f_hz"] == pytest.approx(1.2e9, rel=1e-4)
    assert figures["vpp_mv"] == pytest.approx(400, rel=1e-3)


def test_measure_of_a_settled_code_runs_once(monkeypatch):
    stops = replaying(monkeypatch, [lambda stop: waveform(2.5e9, stop)])
    assert trim.measure(4, 0, "h", "n", "folder")["f_hz"] == pytest.approx(2.5e9, rel=1e-4)
    assert stops == [trim.T_STOP_S]


def test_measure_fails_where_the_long_run_has_not_settled_either(monkeypatch):
    stops = replaying(monkeypatch, [lambda stop: waveform(2.5e9, stop, drift=3e-3)] * 2)
    with pytest.raises(trim.TrimError, match="not settled") as caught:
        trim.measure(4, 0, "h", "n", "folder")
    print(caught.value)
    assert len(stops) == 2


def test_measure_does_not_run_a_silent_code_again(monkeypatch):
    def silent(stop):
        table = waveform(2.5e9, stop)
        table[:, 1] *= 1e-3
        return table

    stops = replaying(monkeypatch, [silent])
    with pytest.raises(trim.TrimError, match="no oscillation"):
        trim.measure(4, 0, "h", "n", "folder")
    assert len(stops) == 1


def test_start_just_under_the_bracket_runs_the_neighbour():
    # the target lies above the fine range of C=0100 and inside that of C=0101, where the whole search lands
    target = (monotone(5, 3) + monotone(5, 4)) / 2
    assert monotone(4, 0) < target
    whole, _ = run(monotone, target)
    result, calls, lines = run_from(monotone, target, 4)
    assert not result["bracketed"] and result["start"] == 4
    assert any("not bracketed at C=0100" in line and "above" in line and "C=0101" in line for line in lines)
    assert not any("whole search" in line for line in lines)
    assert (result["coarse"], result["fine"]) == brute(monotone, target) == (whole["coarse"], whole["fine"])
    assert {coarse for coarse, _ in calls} == {4, 5}
    assert len(calls) == len(set(calls)) == result["evaluations"]


def test_start_just_over_the_bracket_runs_the_neighbour():
    # the target lies below the fine range of C=1001 and inside that of C=1000, where the nearest code is kept
    target = (monotone(5, 3) + monotone(5, 4)) / 2
    assert monotone(9, trim.FINE_TOP) > target > monotone(8, trim.FINE_TOP)
    result, calls, lines = run_from(monotone, target, 9)
    assert not result["bracketed"] and result["start"] == 9
    assert any("not bracketed at C=1001" in line and "below" in line and "C=1000" in line for line in lines)
    assert not any("whole search" in line for line in lines)
    nearest = min(range(trim.FINE_TOP + 1), key=lambda fine: abs(monotone(8, fine) - target))
    assert (result["coarse"], result["fine"]) == (8, nearest)
    assert {coarse for coarse, _ in calls} <= {9, 8, 7}
    assert len(calls) == len(set(calls)) == result["evaluations"]


def test_start_at_the_top_end_runs_the_whole_search():
    # past the top code there is no neighbour, so the whole search runs and finds the target out of reach
    lines = []
    with pytest.raises(trim.OutOfReach):
        trim.search(stand_in(monotone), target=monotone(15, 0) * 1.001, start=15, progress=lines.append)
    print("\n".join(lines))
    assert any("not bracketed at C=1111" in line and "the whole search runs" in line for line in lines)


class QuietBench:
    """A bench held open whose outputs barely move"""

    def run(self, coarse, fine, step, stop):
        t = np.arange(0, stop, step)
        vd = 0.01 * np.sin(2 * np.pi * 2.5e9 * t)
        return np.column_stack([t, vd, vd, np.full_like(t, 1e-3)]), "quiet.log"


def test_measure_keeps_the_kind_of_a_missing_oscillation(tmp_path):
    # a 20 mVpp swing is no oscillation, and the caller must still see which failure it was
    with pytest.raises(trim.NoSwing, match="under 50 mV: no oscillation; see quiet.log") as caught:
        trim.measure(8, 0, tmp_path / "h", tmp_path / "n", tmp_path, bench=QuietBench())
    print(caught.value)
