"""Guard ring check tests"""

import subprocess
import sys
import time
from pathlib import Path

import pytest

# Put the repository first on the path, so the tests also run under a bare
# pytest call that does not add the working directory.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rigyro.checks import guard_ring  # noqa: E402
from tests.cases import guard_ring_cases  # noqa: E402

# Expected verdict and a word of the reason for each case
EXPECTED = {
    "ring_closed": (True, None),
    "ring_gap_one_pitch": (False, "ring open"),
    "contacts_stop_three_pitches": (False, "contacts missing"),
    "one_contact_missing": (True, None),
    "corner_contact_missing": (True, None),
    "corner_contacts_stop": (False, "contacts missing"),
    "nmos_just_outside": (False, "outside the ring"),
    "four_rectangles": (True, None),
    "four_rectangles_short": (False, "ring open"),
    "kissing_corner": (False, "corner point"),
    "inside_then_outside": (False, "outside the ring"),
    "outside_then_inside": (False, "outside the ring"),
    "no_ring": (False, "no ring"),
    "no_substrate_tie": (False, "no ring"),
    "device_on_ring": (False, "on the ring"),
    "poly_across_ring": (False, "ring open"),
    "metal1_gap": (False, "ring open"),
    "neck": (False, "too narrow"),
    "cross_bar": (False, "cross bar"),
    "double_ring": (True, None),
    "metal1_narrower": (True, None),
    "hierarchy": (True, None),
    "fai_like": (True, None),
    "empty_ring": (False, "no device shapes"),
    "missing_activ": (False, "no Activ"),
    "missing_psd": (False, "no pSD"),
    "missing_cont": (False, "no Cont"),
    "missing_metal1": (False, "no Metal1"),
    "unreadable": (False, "GDS unreadable"),
    "truncated": (False, "GDS unreadable"),
    "missing_file": (False, "GDS not found"),
    "missing_cell": (False, "not in GDS"),
}


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    print(f"\ngenerating guard ring cases in {folder}")
    return guard_ring_cases.generate(folder)


def test_every_case_has_an_expectation(cases):
    print(f"cases generated = {len(cases)}")
    assert set(cases) == set(EXPECTED)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_case(cases, name):
    path, cell = cases[name]
    passes, reason = EXPECTED[name]

    # run the check in process
    start = time.perf_counter()
    result = guard_ring.check_guard_ring(path, cell)
    elapsed = time.perf_counter() - start
    print(f"{name}: {result.verdict()} ({elapsed:.3f} s)")
    for line in result.findings:
        print(f"  {line}")

    # compare with the expectation
    assert result.passed == passes
    if passes:
        assert not result.findings
    else:
        assert reason in result.verdict()
        assert result.findings
    assert elapsed < 0.5


def test_order_of_drawing_does_not_matter(cases):
    verdicts = []
    for name in ("inside_then_outside", "outside_then_inside"):
        path, cell = cases[name]
        result = guard_ring.check_guard_ring(path, cell)
        print(f"{name}: {len(result.findings)} findings, {result.verdict()}")
        verdicts.append((result.verdict(), sorted(result.findings)))
    assert verdicts[0] == verdicts[1]


def run_command(*arguments):
    completed = subprocess.run(
        [sys.executable, "-m", "rigyro.checks.guard_ring", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=30)
    lines = completed.stdout.strip().splitlines()
    print(f"exit {completed.returncode}: {lines[-1] if lines else '(no output)'}")
    return completed.returncode, lines


def test_command_passes_closed_ring(cases):
    code, lines = run_command(*cases["ring_closed"])
    assert code == 0
    assert lines == ["guard_ring = pass"]


@pytest.mark.parametrize("name", ["ring_gap_one_pitch", "missing_file", "missing_cell"])
def test_command_fails_with_reason(cases, name):
    code, lines = run_command(*cases[name])
    assert code != 0
    assert lines[-1].startswith("guard_ring = FAIL: ")
    assert EXPECTED[name][1] in lines[-1]
    assert len(lines) >= 2


def test_command_fails_on_internal_error(cases, monkeypatch, capsys):
    def broken(gds_path, cell_name):
        raise RuntimeError("geometry engine stopped")

    # force an error inside the check
    monkeypatch.setattr(guard_ring, "check_guard_ring", broken)
    code = guard_ring.main([str(cases["ring_closed"][0]), "RING_CLOSED"])
    lines = capsys.readouterr().out.strip().splitlines()
    with capsys.disabled():
        print(f"\ninternal error: exit {code}, {lines[-1]}")
    assert code == 1
    assert lines[-1] == "guard_ring = FAIL: check error"


def test_result_without_decision_fails():
    result = guard_ring.Result()
    print(f"empty result: {result.verdict()}")
    assert not result.passed
    assert result.verdict().startswith("guard_ring = FAIL")
