"""VCO mismatch study"""

import math
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from rigyro import fai_ac, fit, kit, mismatch, trim
from tests.build import ROOT, built

CASES = ROOT / "tests" / "cases" / "mismatch"
STAND_IN_VCO = CASES / "stand_in_vco.spice"
STAND_IN_FAI = CASES / "stand_in_fai.spice"
STAND_IN_SIZING = CASES / "stand_in_sizing.json"
VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
FAI_NETLIST = ROOT / "build" / "spice" / "fai.spice"
SIZING = ROOT / "build" / "sizing" / "fai.json"

# the short form that CI runs
SHORT_SEEDS = tuple(range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + 6))
WORKERS = 2

# stand-in frequencies in GHz for seeds 101 to 104, and the L that goes with each at tt
STAND_IN_GHZ = {"tt": (2.40, 2.50, 2.60, 2.70), "slow_hot": (2.20, 2.21, 2.22, 2.23),
                "fast_cold": (2.90, 2.91, 2.935, 2.92)}
STAND_IN_NH = (31.0, 29.0, 28.0, 26.0)


def samples(values, seeds=None):
    seeds = seeds or range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + len(values))
    return [dict(seed=seed, f_hz=value * 1e9) for seed, value in zip(seeds, values)]


def stand_in_measure(corner, seed, netlist, folder):
    f_ghz = STAND_IN_GHZ[corner][seed - mismatch.FIRST_SEED]
    return dict(f_hz=f_ghz * 1e9, vpp_mv=400.0 + seed - mismatch.FIRST_SEED, idd_ma=1.9)


def stand_in_fit(seed, netlist, settings, folder):
    assert settings.code == fai_ac.Code(8, 4) and settings.sink == pytest.approx(65e-6)
    return dict(l_nh=STAND_IN_NH[seed - mismatch.FIRST_SEED], fit_rms_pct=0.5)


def stand_in_study(tmp_path, measure=stand_in_measure, fit_port=stand_in_fit, corners=tuple(kit.CORNERS), count=4):
    return mismatch.study(STAND_IN_VCO, STAND_IN_FAI, STAND_IN_SIZING, corners,
                          range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + count), 2, progress=print,
                          work=tmp_path / "work", measure=measure, fit_port=fit_port)


# statistics against hand figures

def test_spread_against_a_hand_figure():
    # 2.40, 2.50, 2.60 and 2.70 GHz: mean 2.55 GHz, squares 0.0225 + 0.0025 + 0.0025 + 0.0225 over 3
    figures = mismatch.spread(samples((2.40, 2.50, 2.60, 2.70)), "f_hz")
    print(f"mean {figures['mean'] / 1e9:.6f} GHz, sigma {figures['sigma'] / 1e9:.6f} GHz, "
          f"{figures['sigma_pct']:.4f}%")
    assert figures["mean"] == pytest.approx(2.55e9, rel=1e-12)
    assert figures["sigma"] == pytest.approx(0.1290994e9, rel=1e-6)
    assert figures["sigma_pct"] == pytest.approx(5.062722, rel=1e-6)
    assert (figures["low"], figures["low_seed"], figures["high"], figures["high_seed"]) == (2.4e9, 101, 2.7e9, 104)


@pytest.mark.parametrize("values, worst_seed, worst_pct", [
    # mean 2.515 GHz, 2.40 lies 0.115 GHz under it
    ((2.40, 2.50, 2.55, 2.61), 101, -4.572565),
    # mean 2.54 GHz, 2.69 lies 0.15 GHz over it
    ((2.45, 2.50, 2.52, 2.69), 104, 5.905512),
    # 2.0 and 3.0 GHz lie exactly as far from 2.5 GHz, and the lower seed is taken
    ((2.0, 2.5, 3.0), 101, -20.0),
])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_sample_in_both_orders(values, worst_seed, worst_pct, order):
    entries = samples(values)
    entries = entries if order == "given" else entries[::-1]
    figures = mismatch.spread(entries, "f_hz")
    print(f"{order}: worst seed {figures['worst_seed']} at {figures['worst_pct']:+.4f}%")
    assert figures["worst_seed"] == worst_seed
    assert figures["worst_pct"] == pytest.approx(worst_pct, rel=1e-6)


def test_rule_just_past_the_limit():
    assert mismatch.met(1.5)
    assert mismatch.met(1.4999)
    assert not mismatch.met(1.5 + 1e-9)


def test_link_against_a_hand_figure():
    # L of 1, 2 and 3 against f of 2, 4 and 7: r = 5 / sqrt(2 * 114 / 9)
    rising = mismatch.link((2, 4, 7), (1, 2, 3))
    falling = mismatch.link((7, 4, 2), (1, 2, 3))
    print(f"r {rising['r']:+.5f} rising, {falling['r']:+.5f} falling")
    assert rising["r"] == pytest.approx(0.993399, rel=1e-5)
    assert falling["r"] == pytest.approx(-0.993399, rel=1e-5)
    assert rising["share"] == pytest.approx(0.986842, rel=1e-5)

    # f following 1 / sqrt(L) alone, and L of 27, 30 and 33 nH with a sigma of 10%
    l = (27.0, 30.0, 33.0)
    figures = mismatch.link([1 / math.sqrt(x) for x in l], l)
    print(f"slope {figures['slope']:+.6f}, predicted sigma {figures['predicted_sigma_pct']:.4f}%")
    assert figures["slope"] == pytest.approx(-0.5, rel=1e-9)
    assert figures["r"] < -0.99
    assert figures["predicted_sigma_pct"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("values, words", [
    ((2.5,), "at least 2"),
    ((2.5, math.nan, 2.6), "not a finite positive"),
    ((2.5, -2.6), "not a finite positive"),
])
def test_spread_refuses_too_few_or_bad_values(values, words):
    with pytest.raises(mismatch.StudyError, match=words):
        mismatch.spread(samples(values), "f_hz")


def test_link_refuses_a_flat_or_short_set():
    with pytest.raises(mismatch.StudyError, match="does not vary"):
        mismatch.link((2.5, 2.5, 2.5), (28, 29, 30))
    with pytest.raises(mismatch.StudyError, match="3 pairs"):
        mismatch.link((2.5, 2.6), (28, 29))


# the study on stand-ins

def test_study_of_stand_ins(tmp_path):
    result = stand_in_study(tmp_path)
    lines = mismatch.rule_lines(result)
    print("\n".join(lines))

    # tt as in the hand figure, slow_hot at sigma 0.0129 GHz on 2.215 GHz
    assert lines[0] == "rule mismatch_sigma tt: sigma = 5.063% (limit 1.5%) missed"
    assert lines[1] == "rule mismatch_sigma slow_hot: sigma = 0.583% (limit 1.5%) met"
    assert lines[-1] == "rule mismatch_sigma: missed at tt"
    assert result["corners"]["fast_cold"]["frequency"]["worst_seed"] == 103
    assert not result["met"]

    # L falls as f rises
    inductance = result["inductance"]
    assert inductance["spread"]["mean"] == pytest.approx(28.5)
    assert inductance["r"] < -0.95
    report = mismatch.format_report(result)
    assert report.startswith("*Generated by `python3 -m rigyro.mismatch`")
    assert "The rule is missed at tt (5.06%)" in report
    assert "| 104 | 2.7000 | 403 | 1.900 | 2.2300 |" in report


def test_study_without_tt_fits_no_fai(tmp_path):
    result = stand_in_study(tmp_path, fit_port=None, corners=("slow_hot",), count=3)
    assert result["inductance"] is None and result["met"]
    assert "No FAI was fitted, because tt was not among the corners." in mismatch.format_report(result)


def silent(corner, seed, netlist, folder):
    if (corner, seed) == ("slow_hot", 103):
        raise trim.TrimError("the swing after 3 ns is 0.2 mVpp, under 50 mV: no oscillation")
    return stand_in_measure(corner, seed, netlist, folder)


def small(corner, seed, netlist, folder):
    return dict(stand_in_measure(corner, seed, netlist, folder), vpp_mv=20.0 if seed == 102 else 400.0)


def unmeasured(corner, seed, netlist, folder):
    return dict(stand_in_measure(corner, seed, netlist, folder), f_hz=math.nan if corner == "fast_cold" else 2.5e9)


def unfitted(seed, netlist, settings, folder):
    if seed == 102:
        raise fit.FitError("no self-resonance in the sweep")
    return stand_in_fit(seed, netlist, settings, folder)


@pytest.mark.parametrize("measure, fit_port, words", [
    (silent, stand_in_fit, r"slow_hot seed 103 \(C=1000 F=0000\): .*no oscillation"),
    (small, stand_in_fit, r"seed 102: a swing of 20.0 mVpp, under 50 mV: no oscillation"),
    (unmeasured, stand_in_fit, r"fast_cold seed 10\d: no finite positive f_hz"),
    (stand_in_measure, unfitted, r"tt seed 102 FAI \(C=1000\): no self-resonance"),
])
def test_a_failing_sample_stops_the_study_and_is_named(tmp_path, measure, fit_port, words):
    with pytest.raises(mismatch.StudyError, match=words) as caught:
        stand_in_study(tmp_path, measure=measure, fit_port=fit_port)
    print(caught.value)


# the command

def run_main(capsys, *options):
    status = mismatch.main(list(options))
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def test_command_prints_a_missed_rule_and_exits_0(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(mismatch, "vco_sample", stand_in_measure)
    monkeypatch.setattr(mismatch, "fai_sample", stand_in_fit)
    status, out, err = run_main(capsys, "--samples", "4", "--netlist", str(STAND_IN_VCO), "--fai-netlist",
                                str(STAND_IN_FAI), "--sizing", str(STAND_IN_SIZING), "--work", str(tmp_path))
    assert status == 0
    assert "rule mismatch_sigma tt: sigma = 5.063% (limit 1.5%) missed" in out.split("\n")
    assert "rule mismatch_sigma: missed at tt" in out
    assert err.count("mismatch: [") == 4 * 3 + 4

    # the report of a shortened study stays in the work folder
    report = (tmp_path / "mismatch_study.md").read_text()
    assert report.split("\n")[0].startswith("*Generated by `python3 -m rigyro.mismatch --samples 4 ")


def test_only_the_full_study_writes_the_committed_report(tmp_path):
    defaults = (mismatch.VCO_NETLIST, mismatch.FAI_NETLIST, mismatch.SIZING, tmp_path)
    assert mismatch.report_path(20, list(kit.CORNERS), *defaults) == mismatch.REPORT
    assert mismatch.report_path(6, list(kit.CORNERS), *defaults) == tmp_path / "mismatch_study.md"
    assert mismatch.report_path(20, ["tt"], *defaults) == tmp_path / "mismatch_study.md"


@pytest.mark.parametrize("change, words", [
    (("--netlist", "absent.spice"), "no netlist"),
    (("--netlist", str(STAND_IN_FAI)), "holds no .subckt vco"),
    (("--fai-netlist", "absent.spice"), "no FAI netlist"),
    (("--sizing", "absent.json"), "no sizing record"),
    (("--sizing", str(CASES / "garbled_sizing.json")), "not a readable sizing record"),
    (("--sizing", str(CASES / "sizing_without_bias.json")), "not a readable sizing record"),
    (("--sizing", str(CASES / "sizing_without_code.json")), "no coarse code"),
    (("--sizing", str(CASES / "sizing_of_three_bits.json")), "no coarse code of 4 bits"),
    (("--samples", "1"), "2 or more"),
    (("--corners", "tt,typical"), "unknown corner 'typical'"),
    (("--corners", "tt", "tt"), "each once"),
    (("--jobs", "0"), "at least 1"),
])
def test_bad_input_fails_before_any_run(monkeypatch, capsys, tmp_path, change, words):
    def forbidden(*args):
        raise AssertionError("a sample ran")

    monkeypatch.setattr(mismatch, "vco_sample", forbidden)
    monkeypatch.setattr(mismatch, "fai_sample", forbidden)
    options = dict(zip(("--netlist", "--fai-netlist", "--sizing"), map(str, (STAND_IN_VCO, STAND_IN_FAI,
                                                                               STAND_IN_SIZING))))
    options.update({change[0]: change[1:]})
    argv = ["--work", str(tmp_path)]
    for name, value in options.items():
        argv += [name, *([value] if isinstance(value, str) else value)]
    status, out, err = run_main(capsys, *argv)
    assert status == 1
    assert err.startswith("mismatch: error: ") and words in err
    assert "Traceback" not in err and not out


def test_garbled_netlist_fails_naming_its_sample(capsys, tmp_path):
    status, out, err = run_main(capsys, "--netlist", str(CASES / "garbled_vco.spice"), "--corners", "tt",
                                "--samples", "2", "--jobs", "1", "--work", str(tmp_path))
    assert status == 1
    assert "mismatch: error: tt seed 101 (C=1000 F=0000): ngspice failed" in err
    assert not (tmp_path / "mismatch_study.md").exists()


# the FAI that is fitted for a seed is the VCO's own

def test_port_bench_gets_the_draws_of_the_vcos_fai(tmp_path):
    built(VCO_NETLIST)
    built(FAI_NETLIST)
    _, settings = fai_ac.load_sizing(built(SIZING))
    seed = mismatch.FIRST_SEED
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt", seed))

    # read the tail bias of the FAI inside the VCO
    vco = (f"vco operating point\n.include {header}\n.include {VCO_NETLIST}\n"
           "X1 OUTP OUTN VDD 0 IREF EN 0 0 0 VDD 0 0 0 0 vco\nVdd VDD 0 {vdd}\nIref VDD IREF 50u\nVen EN 0 {vdd}\n"
           ".control\nop\nlet vbt = v(x1.xfai.vbt)\nprint vbt\n.endc\n.end\n")
    _, inside = kit.ngspice(vco, tmp_path / "vco", "vco_op")

    # read it in the port bench's cell, first in the deck, and in the stage bench's cell after it
    text = fai_ac.deck(header, FAI_NETLIST, settings.ibias, "fai_ac.data", 25e6, 20e9, code=settings.code,
                       sink_a=settings.sink)
    cells = [line.split()[0] for line in text.split("\n") if line.startswith("X")]
    assert cells[0] == "X3", cells
    control = ".control\nop\nlet vbt_port = v(x3.vbt)\nlet vbt_stage = v(x1.vbt)\nprint vbt_port vbt_stage\n.endc\n.end\n"
    _, found = kit.ngspice(text.split(".control")[0] + control, tmp_path / "fai", "fai_op")
    print(f"seed {seed}: vbt {inside['vbt']:.9f} V in the VCO, {found['vbt_port']:.9f} V in the port bench, "
          f"{found['vbt_stage']:.9f} V in the stage bench")
    assert found["vbt_port"] == pytest.approx(inside["vbt"], abs=1e-6)
    assert abs(found["vbt_stage"] - inside["vbt"]) > 1e-5


# the short form on the schematic

@pytest.fixture(scope="module")
def short_form(tmp_path_factory):
    for path in (VCO_NETLIST, FAI_NETLIST, SIZING):
        built(path)
    work = tmp_path_factory.mktemp("mismatch")
    print(f"short form: seeds {SHORT_SEEDS[0]} to {SHORT_SEEDS[-1]} at every corner on {WORKERS} workers",
          flush=True)
    begun = time.monotonic()
    result = mismatch.study(VCO_NETLIST, FAI_NETLIST, SIZING, tuple(kit.CORNERS), SHORT_SEEDS, WORKERS,
                            progress=lambda line: print(line, flush=True), work=work)
    print(f"short form done in {time.monotonic() - begun:.1f} s", flush=True)
    return result


def test_short_form_meets_the_sigma_rule(short_form):
    lines = mismatch.rule_lines(short_form)
    print("\n".join(lines))
    for corner, entry in short_form["corners"].items():
        assert entry["frequency"]["sigma_pct"] <= mismatch.SIGMA_LIMIT_PCT, lines


def test_short_form_inductance_near_the_sizing_fit(short_form):
    # the mean of the mismatch samples lies near the fit without mismatch, and L carries the frequency
    inductance = short_form["inductance"]
    nominal = fai_ac.load_sizing(SIZING)[0]["fitted"]["l_nh"]
    mean = inductance["spread"]["mean"]
    print(f"mean L {mean:.3f} nH against {nominal:.3f} nH without mismatch ({100 * (mean / nominal - 1):+.2f}%, "
          f"limit 10%), correlation with the frequency {inductance['r']:+.3f} (limit -0.5)")
    assert mean == pytest.approx(nominal, rel=0.10)
    assert inductance["r"] < -0.5


# the sizer's prediction against the samples

PREDICTION_SEEDS = tuple(range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + mismatch.SAMPLES))
PREDICTION_BAR = 1.6


def prediction_ratio(sampled_pct, predicted_pct, bar=PREDICTION_BAR):
    """Sampled over predicted sigma, and whether it lies within a factor of bar either way"""
    if not (sampled_pct > 0 and predicted_pct > 0):
        raise ValueError(f"sigmas of {sampled_pct!r}% and {predicted_pct!r}% cannot be compared")
    ratio = sampled_pct / predicted_pct
    return ratio, 1 / bar <= ratio <= bar


@pytest.mark.parametrize("sampled, predicted, inside", [(3.0, 3.0, True), (4.7, 3.0, True), (4.9, 3.0, False),
                                                        (1.9, 3.0, True), (1.8, 3.0, False)])
def test_prediction_bar_just_past_each_side(sampled, predicted, inside):
    assert prediction_ratio(sampled, predicted)[1] is inside


@pytest.mark.parametrize("sampled, predicted", [(0.0, 3.0), (3.0, 0.0), (float("nan"), 3.0)])
def test_prediction_ratio_refuses_an_empty_sigma(sampled, predicted):
    with pytest.raises(ValueError):
        prediction_ratio(sampled, predicted)


def test_predicted_inductance_sigma_against_the_samples(tmp_path):
    # the sizer predicts sigma L from the bias chain alone, the samples draw every device
    record = fai_ac.load_sizing(built(SIZING))[0]
    predicted = record["predicted"]["sigma_l_pct"]
    settings = mismatch.check_inputs(built(VCO_NETLIST), built(FAI_NETLIST), SIZING, ["tt"], list(PREDICTION_SEEDS),
                                     WORKERS)
    print(f"fitting the FAI at tt over seeds {PREDICTION_SEEDS[0]} to {PREDICTION_SEEDS[-1]} on {WORKERS} workers",
          flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda seed: mismatch.fai_sample(seed, FAI_NETLIST, settings, tmp_path / f"s{seed}"),
                              PREDICTION_SEEDS))
    sampled = mismatch.spread([dict(seed=seed, l_nh=f["l_nh"]) for seed, f in zip(PREDICTION_SEEDS, found)], "l_nh")
    ratio, inside = prediction_ratio(sampled["sigma_pct"], predicted)
    print(f"sigma L {sampled['sigma_pct']:.2f}% over {len(found)} seeds against {predicted:.2f}% predicted by the "
          f"sizer, ratio {ratio:.3f} (bar a factor of {PREDICTION_BAR})")
    assert inside


# mismatch of chosen groups only

DRAW_TEXT = """.subckt fai P N
XM1A XN P T1 VSS sg13_lv_nmos w=1u l=0.18u ng=1
XR1 P G VSS rppd w=0.5u l=2u
.ends fai
.subckt vco OUTP OUTN
XFAI OUTP OUTN fai
XM5A OUTP OUTN T5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends vco
"""
DRAW_GROUPS = {("fai", "XM1A"): "fai.gm1", ("fai", "XR1"): "fai.cm", ("vco", "XFAI"): "vco.fai",
               ("vco", "XM5A"): "vco.pair"}


def test_draw_only_switches_off_every_other_group():
    print("fai.gm1 kept, the rppd and the VCO pair switched off, the FAI instance left alone")
    lines = mismatch.draw_only(DRAW_TEXT, DRAW_GROUPS, {"fai.gm1"}).split("\n")
    assert lines[1].endswith("ng=1") and "mm_ok" not in lines[1]
    assert lines[2].endswith(" mm_ok=0") and lines[6].endswith(" mm_ok=0")
    assert "mm_ok" not in lines[5]


@pytest.mark.parametrize("keep, groups, words", [
    ({"fai.nothing"}, DRAW_GROUPS, "no group fai.nothing"),
    (set(), DRAW_GROUPS, "no group"),
    ({"fai.gm1"}, {k: v for k, v in DRAW_GROUPS.items() if k != ("vco", "XM5A")}, "XM5A of the vco cell is in no group")])
def test_draw_only_refuses_an_unknown_group_or_instance(keep, groups, words):
    with pytest.raises(mismatch.StudyError, match=words):
        mismatch.draw_only(DRAW_TEXT, groups, keep)


def test_every_kit_device_of_the_built_vco_has_a_group():
    groups = mismatch.device_groups(built(SIZING), built(ROOT / "build" / "sizing" / "vco.json"))
    text = mismatch.draw_only(built(VCO_NETLIST).read_text(), groups, {"fai.bias"})
    kept = [line.split()[0] for line in text.split("\n") if line.startswith("X") and mismatch.KIT_DEVICE.search(line)
            and "mm_ok=0" not in line]
    print(f"drawn with fai.bias only: {', '.join(kept)}")
    assert "XMR" in kept and "XMNT" in kept and "XM1A" not in kept
