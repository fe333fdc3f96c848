"""Centring table"""

import pytest

from rigyro import centre
from tests.build import ROOT

CASES = ROOT / "tests" / "cases" / "centre"


def test_reads_every_pass_and_the_last_centring():
    passes = centre.read(CASES / "passes.csv")
    print(f"{len(passes)} passes, centring {passes[-1]['centring']}")
    assert [p["pass"] for p in passes] == [1, 2]
    assert centre.centring(CASES / "passes.csv") == pytest.approx(0.993423)


def test_next_pass_multiplies_the_ratio_into_the_centring():
    # by hand: 0.986047 * 2.5187 / 2.5 = 0.993423
    step = centre.next_pass(centre.read(CASES / "passes.csv")[:1], 2.5187e9, 2.5e9)
    print(step)
    assert step["ratio"] == pytest.approx(1.00748)
    assert step["centring"] == pytest.approx(0.993423, abs=2e-6)
    assert centre.next_pass([], 2.4e9, 2.5e9)["centring"] == pytest.approx(0.96)


def test_round_trip(tmp_path):
    passes = centre.read(CASES / "passes.csv")
    centre.write(passes, tmp_path / "table.csv", ROOT / "build" / "extracted" / "vco.spice")
    print((tmp_path / "table.csv").read_text())
    assert centre.read(tmp_path / "table.csv") == passes


@pytest.mark.parametrize("name, message", [
    ("bad_ratio.csv", "is not f over aim"),
    ("garbled.csv", "not a pass"),
    ("no_generator.csv", "must name the generator"),
    ("absent.csv", "no centring table"),
])
def test_refuses_a_bad_table(name, message):
    print(f"{name}: {message}")
    with pytest.raises(centre.CentringError, match=message):
        centre.read(CASES / name)


def test_the_committed_table_is_readable():
    passes = centre.read()
    print(f"design/centring.csv: {len(passes)} passes, centring {passes[-1]['centring']:.6f}")
    assert passes[-1]["coarse"] == centre.CODE[0] and passes[-1]["fine"] == centre.CODE[1]
