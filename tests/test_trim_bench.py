"""VCO trim on the transient bench"""

import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from rigyro import kit, trim
from tests.build import ROOT, built

VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
WORKERS = 2
MIDDLE = (4, 8)
SEEDS = (1, 2)

# second calculations
FFT_BAR = 0.005
STEP_BAR = 1e-3
SAME_SEED_BAR = 1e-9
OTHER_SEED_MIN = 1e-4

# Ten to ninety per cent of an exponential growth takes ln 9 / ln 5 of ten to fifty per cent. A cubic
# limit (van der Pol) slows the top, and the logistic growth of the squared amplitude then gives 1.729.
EXPONENTIAL_RATIO = math.log(9) / math.log(5)
CUBIC_RATIO = (math.log(0.81 / 0.19) - math.log(0.01 / 0.99)) / (math.log(0.25 / 0.75) - math.log(0.01 / 0.99))

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED")


def timed(name, work, *args, **options):
    begun = time.monotonic()
    result = work(*args, **options)
    print(f"  {name} done in {time.monotonic() - begun:.1f} s", flush=True)
    return result


def command(mode, header, netlist, folder):
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "-m", "rigyro.trim", mode], cwd=ROOT, env=env, capture_output=True,
                          text=True)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    built(VCO_NETLIST)
    work = tmp_path_factory.mktemp("trim_bench")
    headers = {None: work / "header_tt.spice"}
    headers[None].write_text(kit.header("tt"))
    for seed in SEEDS:
        headers[seed] = work / f"header_tt_seed{seed}.spice"
        headers[seed].write_text(kit.header("tt", seed))

    # start every ngspice run at once, longest first
    jobs = {
        "trim": (command, "trim", headers[None], VCO_NETLIST, work / "trim"),
        "startup": (command, "startup", headers[None], VCO_NETLIST, work / "startup"),
        "half": (trim.measure, *MIDDLE, headers[None], VCO_NETLIST, work / "half"),
        "middle": (trim.measure, *MIDDLE, headers[None], VCO_NETLIST, work / "middle"),
        "seed_a": (trim.measure, *MIDDLE, headers[SEEDS[0]], VCO_NETLIST, work / "seed_a"),
        "seed_b": (trim.measure, *MIDDLE, headers[SEEDS[0]], VCO_NETLIST, work / "seed_b"),
        "seed_other": (trim.measure, *MIDDLE, headers[SEEDS[1]], VCO_NETLIST, work / "seed_other"),
    }
    print(f"trim bench: {len(jobs)} runs on {WORKERS} workers", flush=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {}
    for name, (work_function, *args) in jobs.items():
        options = dict(step=trim.STEP_S / 2) if name == "half" else {}
        futures[name] = pool.submit(timed, name, work_function, *args, **options)
    yield work, futures
    pool.shutdown(wait=True)


def data_of(folder):
    table = kit.read_columns(folder / "vco_tran.data", trim.COLUMNS, 100)
    return table[:, 0], table[:, 1]


def fft_peak(t, vd, t_from):
    """Frequency of the largest line of vd after t_from, from a Hann window and a fine zero-padded grid"""
    step = 1e-12
    grid = np.arange(t[t >= t_from][0], t[-1], step)
    x = np.interp(grid, t, vd)
    x = (x - x.mean()) * np.hanning(len(x))
    n = 1 << 21
    spectrum = np.abs(np.fft.rfft(x, n))
    k = int(np.argmax(spectrum[1:])) + 1

    # place the peak between bins
    a, b, c = np.log(spectrum[k - 1:k + 2])
    return (k + 0.5 * (a - c) / (a - 2 * b + c)) / (n * step)


# one code at tt

def test_middle_code_against_its_spectrum(runs):
    work, futures = runs
    figures = futures["middle"].result()
    print(f"{trim.label(*MIDDLE)} at tt: {figures['f_hz'] / 1e9:.6f} GHz, {figures['vpp_mv']:.1f} mVpp, "
          f"{figures['idd_ma']:.3f} mA")
    assert figures["vpp_mv"] >= trim.SWING_MIN_MV
    assert 0 < figures["idd_ma"] < 20

    # compare with the spectrum of the same data
    t, vd = data_of(work / "middle")
    peak = fft_peak(t, vd, trim.SETTLE_S)
    error = figures["f_hz"] / peak - 1
    print(f"spectrum peak {peak / 1e9:.6f} GHz, crossings {100 * error:+.4f}% from it (limit {100 * FFT_BAR:g}%)")
    assert abs(error) < FFT_BAR


def test_middle_code_lands_near_the_sizers_aim(runs):
    # the sizer aims the FAI's L at the planned tank's lossy resonance at the middle trim code
    _, futures = runs
    figures = futures["middle"].result()
    error = figures["f_hz"] / trim.TARGET_HZ - 1
    print(f"{trim.label(*MIDDLE)} at tt: {figures['f_hz'] / 1e9:.4f} GHz against the aim of "
          f"{trim.TARGET_HZ / 1e9:g} GHz ({100 * error:+.1f}%, limit 3%)")
    assert abs(error) < 0.03


def test_half_step_moves_the_frequency_little(runs):
    _, futures = runs
    f_bench = futures["middle"].result()["f_hz"]
    f_half = futures["half"].result()["f_hz"]
    change = f_half / f_bench - 1
    print(f"{trim.STEP_S * 1e12:g} ps: {f_bench / 1e9:.6f} GHz, {trim.STEP_S * 0.5e12:g} ps: {f_half / 1e9:.6f} GHz, "
          f"change {100 * change:+.4f}% (limit {100 * STEP_BAR:g}%)")
    assert abs(change) < STEP_BAR


def test_one_seed_is_one_sample(runs):
    _, futures = runs
    first, second = futures["seed_a"].result()["f_hz"], futures["seed_b"].result()["f_hz"]
    other = futures["seed_other"].result()["f_hz"]
    print(f"seed {SEEDS[0]} twice: {first / 1e9:.9f} and {second / 1e9:.9f} GHz; seed {SEEDS[1]}: {other / 1e9:.6f} GHz")
    assert abs(second / first - 1) < SAME_SEED_BAR
    assert abs(other / first - 1) > OTHER_SEED_MIN


# faults

def test_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    with pytest.raises(trim.TrimError, match="no netlist") as caught:
        trim.measure(*MIDDLE, header, tmp_path / "absent.spice", tmp_path / "run")
    print(caught.value)


def test_failing_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* a netlist without the vco cell\n")
    with pytest.raises(trim.TrimError) as caught:
        trim.measure(*MIDDLE, header, netlist, tmp_path / "run")
    print(caught.value)
    log = tmp_path / "run" / "vco_tran.log"
    assert str(log) in str(caught.value) and log.exists()


FAKE_DECKS = {
    "wrong columns": """\
wrong columns: a deck whose data file lacks two columns
V1 a 0 dc 1
R1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @T_STOP@ 0 @STEP@
let vd = v(a)
wrdata @DATA@ vd
echo "vco_tran_done = 1"
.endc
.end
""",
    "cut row": """\
cut row: a deck whose data file ends within a row
V1 a 0 dc 1
R1 a 0 1k
.control
op
echo " time vd vc idd" > @DATA@
echo " 0.0e+00 1.0e-01 9.0e-01 1.9e-03" >> @DATA@
echo " 2.0e-12 1.1e-01 9.0e-01" >> @DATA@
echo "vco_tran_done = 1"
.endc
.end
""",
    "flat": """\
flat: a deck whose outputs never move apart
V1 a 0 dc 1
R1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @T_STOP@ 0 @STEP@
let vd = v(a) - v(a)
let vc = v(a)
let idd = -i(V1)
wrdata @DATA@ vd vc idd
echo "vco_tran_done = 1"
.endc
.end
""",
    "no marker": """\
no marker: a deck that stops before its done marker
V1 a 0 dc 1
R1 a 0 1k
.control
op
.endc
.end
""",
}


@pytest.mark.parametrize("fake", sorted(FAKE_DECKS))
def test_bad_data(tmp_path, fake):
    deck = tmp_path / "fake.sp"
    deck.write_text(FAKE_DECKS[fake])
    header = tmp_path / "header.spice"
    header.write_text("* unused\n")
    with pytest.raises(trim.TrimError) as caught:
        trim.measure(*MIDDLE, header, header, tmp_path / "run", deck=deck)
    print(f"{fake}: {caught.value}")
    assert str(tmp_path / "run" / "vco_tran.log") in str(caught.value)
    if fake == "flat":
        assert "no oscillation" in str(caught.value)


def test_command_without_signoff_header(tmp_path):
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    env.update(SIGNOFF_NETLIST=str(VCO_NETLIST), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "rigyro.trim"], cwd=ROOT, env=env, capture_output=True, text=True)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not kit.values(done.stdout)


# the commands end to end

def test_trim_command_reaches_the_target(runs):
    _, futures = runs
    done = futures["trim"].result()
    print(done.stderr.strip())
    print(done.stdout.strip())

    # expect a trimmed code at tt and every figure that signoff judges
    assert done.returncode == 0
    values = kit.values(done.stdout)
    for name in ("idd_ma", "ferr_pct", "vpp_mv", "coarse", "fine"):
        assert name in values, f"no {name} on stdout"
    limit = tomllib.loads(LIMITS.read_text())
    error_max = next(row["max"] for row in limit["spec"] if row["name"] == "trimmed_error")
    print(f"C={int(values['coarse']):03b} F={int(values['fine']):04b}: {values['ferr_pct']:.3f}% from the target "
          f"(limit {error_max:g}%)")
    assert values["ferr_pct"] <= error_max
    assert 0 <= values["coarse"] < 8 and 0 <= values["fine"] < 16

    # the search walks the coarse codes first, then the fine bits
    progress = [line for line in done.stderr.split("\n") if line.startswith("trim C=")]
    assert progress and "F=0000" in progress[0]


def sliding_envelope(t, vd, period):
    """Largest |vd| over the trailing period, on a uniform grid"""
    step = 2e-12
    grid = np.arange(t[0], t[-1], step)
    size = np.abs(np.interp(grid, t, vd))
    width = max(1, int(round(period / step)))
    padded = np.concatenate([np.zeros(width - 1), size])
    return grid, np.lib.stride_tricks.sliding_window_view(padded, width).max(axis=1)


def test_startup_against_its_growth(runs):
    work, futures = runs
    done = futures["startup"].result()
    print(done.stderr.strip())
    print(done.stdout.strip())
    assert done.returncode == 0
    t90 = kit.values(done.stdout).get("t90_ns")
    assert t90 is not None and math.isfinite(t90) and t90 > 0

    # take the period and final amplitude from the last 5 ns
    t, vd = data_of(work / "startup" / "startup")
    last = t >= t[-1] - trim.FINAL_WINDOW_S
    times, _ = trim.zero_crossings(t[last], vd[last])
    period = 2 * (times[-1] - times[0]) / (len(times) - 1)
    grid, size = sliding_envelope(t, vd, period)
    final = float(np.mean(size[grid >= t[-1] - trim.FINAL_WINDOW_S]))

    # find the first times at 10% and 50%
    t10, t50 = (float(grid[np.argmax(size >= share * final)]) - trim.EN_AT_S for share in (0.1, 0.5))
    span = t50 - t10
    low = t10 + EXPONENTIAL_RATIO * span - period
    high = t10 + CUBIC_RATIO * span + period

    print(f"final amplitude {final * 1e3:.1f} mV, period {period * 1e9:.4f} ns; t10 {t10 * 1e9:.3f} ns, "
          f"t50 {t50 * 1e9:.3f} ns, growth rate {math.log(5) / span * 1e-9:.3f} /ns; t90 {t90:.3f} ns against "
          f"{low * 1e9:.3f} to {high * 1e9:.3f} ns")
    assert low <= t90 * 1e-9 <= high, (f"t90 {t90:.3f} ns lies outside {low * 1e9:.3f} to {high * 1e9:.3f} ns, "
                                       "where the growth from 10% to 50% leads")


# the command's own figures, on a stand-in for the transient

def stand_in(coarse, fine, header, netlist, folder, **options):
    f_hz = 2.2e9 * (1 + 0.06 * coarse) * (1 - 0.012 * fine)
    return dict(f_hz=f_hz, vpp_mv=520.0 + coarse, idd_ma=3.0 + 0.1 * coarse)


def run_main(monkeypatch, capsys, tmp_path, mode, scale=1.0):
    calls = []

    def measure(coarse, fine, *args, **options):
        calls.append((coarse, fine))
        figures = stand_in(coarse, fine, *args, **options)
        return dict(figures, f_hz=scale * figures["f_hz"])

    monkeypatch.setattr(trim, "measure", measure)
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    status = trim.main([mode, "--header", str(tmp_path / "h"), "--netlist", str(tmp_path / "n"), "--dir",
                        str(tmp_path)])
    out, err = capsys.readouterr()
    print(err)
    print(out)
    return status, kit.values(out), calls, err


def test_trim_command_figures(monkeypatch, capsys, tmp_path):
    status, figures, calls, err = run_main(monkeypatch, capsys, tmp_path, "trim")
    assert status == 0
    report = trim.search(lambda coarse, fine: stand_in(coarse, fine, None, None, None), progress=lambda line: None)
    assert set(figures) == {"idd_ma", "ferr_pct", "vpp_mv", "coarse", "fine", "f_ghz", "evaluations"}
    assert (figures["coarse"], figures["fine"]) == (report["coarse"], report["fine"])
    assert figures["ferr_pct"] == pytest.approx(abs(report["ferr_pct"]), abs=1e-4)
    assert figures["f_ghz"] == pytest.approx(report["f_hz"] / 1e9, abs=1e-6)
    assert figures["evaluations"] == len(calls) == len(err.strip().split("\n"))


def test_sweep_command_figures(monkeypatch, capsys, tmp_path):
    status, figures, calls, _ = run_main(monkeypatch, capsys, tmp_path, "sweep")
    assert status == 0
    coarse = int(figures["coarse"])
    sweep = {fine: stand_in(coarse, fine, None, None, None)["f_hz"] for fine in range(trim.FINE_TOP + 1)}
    assert figures["window_codes"] == trim.window_codes(sweep) >= 1
    for fine, f_hz in sweep.items():
        assert figures[f"fine_{fine:04b}_ghz"] == pytest.approx(f_hz / 1e9, abs=1e-6)

    # measure each code once
    assert len(calls) == len(set(calls))
    assert {fine for c, fine in calls if c == coarse} == set(range(trim.FINE_TOP + 1))


# the stand-in's top code, C=111 F=0000, at 3.124 GHz, and its bottom code, C=000 F=1111, at 1.804 GHz
@pytest.mark.parametrize("scale, end, inside", [(2.5 / 3.124 * 0.985, 7, 0), (2.5 / 3.124 * 0.995, 7, 1),
                                                (2.5 / 1.804 * 1.015, 0, 0), (2.5 / 1.804 * 1.005, 0, 1)])
def test_sweep_out_of_reach_counts_the_nearer_end(monkeypatch, capsys, tmp_path, scale, end, inside):
    status, figures, calls, err = run_main(monkeypatch, capsys, tmp_path, "sweep", scale)
    assert status == 0
    assert "out of reach" in err and f"C={end:03b}" in err
    assert figures["coarse"] == end
    sweep = {fine: scale * stand_in(end, fine, None, None, None)["f_hz"] for fine in range(trim.FINE_TOP + 1)}
    expected = sum(abs(f_hz / trim.TARGET_HZ - 1) <= trim.WINDOW for f_hz in sweep.values())
    print(f"window_codes {figures['window_codes']}, counted here {expected}")
    assert figures["window_codes"] == expected == inside


def test_trim_out_of_reach_exits_with_the_reason(monkeypatch, capsys, tmp_path):
    status, figures, _, err = run_main(monkeypatch, capsys, tmp_path, "trim", 0.5)
    assert status == 1
    assert "out of reach at the top end" in err and not figures
