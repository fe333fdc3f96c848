"""Lattice prototypes and all-pass denominator"""

import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rigyro import lattice
from rigyro.lattice import LatticeError

ROOT = Path(__file__).resolve().parent.parent
# Table 5.1 and Equations (5.4) and (5.5) are those of The Suitability of Active Inductors for a Wide Range
# of CMOS Implementations, Section 5.2
FIXTURE = Path(__file__).resolve().parent / "fixtures" / "lattice_table_5_1.csv"
PREFIXES = {"nH": 1e-9, "pH": 1e-12, "fF": 1e-15}
TOLERANCE = 0.001
TOKENS = ["0.4735H", "0.1184F", "0.1184H", "0.4735F"]


def close(value, reference, tolerance=TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


def table():
    """Component, prototype token and scaled value in SI units of each Table 5.1 row"""
    with open(FIXTURE, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        number, unit = row["scaled"].split()
        rows.append((row["component"], row["prototype"].replace(" ", ""), float(number) * PREFIXES[unit]))
    return rows


def exact_phase(coefficients, omega):
    """Continuous arg E(j omega) as a sum over the roots, valid for a Hurwitz E"""
    return float(sum(np.angle(1j * omega - root) for root in np.roots(coefficients)))


def test_table_5_1_reproduced():
    rows = table()
    assert [row[0] for row in rows] == ["La", "Ca", "Lb", "Cb"]
    for component, token, reference in rows:
        value = lattice.scale(token, 50, 3.6)
        print(f"Table 5.1 {component}: {token} scales to {value:.5g}, table {reference:.5g}")
        assert close(value, reference)


def test_inductor_scales_with_r():
    print("L at 100 Ohm is twice L at 50 Ohm, and 1 H at 50 Ohm and 1 GHz is 50/(2 pi) nH")
    assert lattice.scale("1H", 100, 1) == pytest.approx(2 * lattice.scale("1H", 50, 1), rel=1e-12)
    assert lattice.scale("1H", 50, 1) == pytest.approx(50 / (2 * math.pi * 1e9), rel=1e-12)


def test_capacitor_scales_with_one_over_r():
    print("C at 100 Ohm is half C at 50 Ohm, and 1 F at 50 Ohm and 1 GHz is 1/(50 2 pi) nF")
    assert lattice.scale("1F", 100, 1) == pytest.approx(0.5 * lattice.scale("1F", 50, 1), rel=1e-12)
    assert lattice.scale("1F", 50, 1) == pytest.approx(1 / (50 * 2 * math.pi * 1e9), rel=1e-12)


def test_lower_case_units():
    print("0.4735h and 0.4735f read as an inductor and a capacitor")
    assert lattice.parse("0.4735h") == ("L", 0.4735)
    assert lattice.parse("0.4735f") == ("C", 0.4735)


def test_comparison_bar():
    print("0.09% off passes the 0.1% bar and 0.11% off fails it")
    assert close(1.0009, 1.0)
    assert not close(1.0011, 1.0)
    assert not close(0.9989, 1.0)


@pytest.mark.parametrize("token", ["0.47x5H", "H", "0.4735", "0.4735 Ohm", "0H", "-0.4735H", "nanH", "infF", "1e999H"])
def test_bad_token_refused(token):
    print(f"prototype token {token!r} is refused")
    with pytest.raises(LatticeError):
        lattice.scale(token, 50, 3.6)


@pytest.mark.parametrize("ohms, ghz", [(0, 3.6), (-50, 3.6), (50, 0), (50, -3.6), (float("nan"), 3.6),
                                       (50, float("inf")), ("fifty", 3.6)])
def test_bad_scale_refused(ohms, ghz):
    print(f"ohms {ohms!r} and ghz {ghz!r} are refused")
    with pytest.raises(LatticeError):
        lattice.scale("0.4735H", ohms, ghz)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rigyro", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_table():
    print("lattice-scale prints the four Table 5.1 values in order")
    result = run("lattice-scale", "--ohms", "50", "--ghz", "3.6", *TOKENS)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["l1_nh", "c2_ff", "l3_nh", "c4_ff"]
    for line, (_, _, reference) in zip(lines, table()):
        factor = 1e9 if line.startswith("l") else 1e15
        assert close(float(line.split(" = ")[1]), reference * factor)


def test_command_refuses_garbled_token():
    print("lattice-scale refuses 0.47x5H with an error and no output")
    result = run("lattice-scale", "--ohms", "50", "--ghz", "3.6", "0.4735H", "0.47x5H")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_scale_function_lines(capsys):
    with capsys.disabled():
        print("scale_command prints name = number lines and returns 0")
    args = type("Args", (), {"ohms": 50.0, "ghz": 3.6, "prototypes": TOKENS})()
    assert lattice.scale_command(args) == 0
    assert capsys.readouterr().out.splitlines() == ["l1_nh = 1.0467", "c2_ff = 104.69", "l3_nh = 0.26172",
                                                    "c4_ff = 418.67"]
    args.prototypes = ["0.4735H", "0.4735"]
    assert lattice.scale_command(args) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("lattice-scale: error:")


@pytest.mark.parametrize("order", [2, 3])
def test_denominator_interpolates_phase(order):
    print(f"arg E_{order}(j Omega_k) equals phi_k for the delay of Equation (5.4)")
    coefficients = lattice.denominator(lattice.DELAY_5_4, order)
    assert len(coefficients) == order + 1 and coefficients[0] == 1.0
    for k in range(1, order + 1):
        omega = k / order
        phi = 0.9 * omega - 0.0005 * omega ** 2
        print(f"  Omega = {omega:.4f}: arg E = {exact_phase(coefficients, omega):.9f}, phi = {phi:.9f}")
        assert exact_phase(coefficients, omega) == pytest.approx(phi, abs=1e-9)
        assert lattice.polynomial_phase(coefficients, omega) == pytest.approx(phi, abs=1e-9)


def test_denominator_numerical_phase():
    print("a callable delay integrated by quadrature gives the same E_3 as the polynomial")
    by_quadrature = lattice.denominator(lambda omega: -0.001 * omega + 0.9, 3)
    assert by_quadrature == pytest.approx(lattice.denominator(lattice.DELAY_5_4, 3), rel=1e-9)


@pytest.mark.parametrize("order", [2, 3])
def test_denominator_hurwitz(order):
    coefficients = lattice.denominator(lattice.DELAY_5_4, order)
    print(f"E_{order} of Equation (5.4) has roots {np.roots(coefficients)}")
    assert np.all(np.roots(coefficients).real < 0)
    assert lattice.hurwitz(coefficients)


def test_denominator_matches_equation_5_5():
    coefficients = lattice.denominator(lattice.DELAY_5_4, 2)
    print(f"E_2 of Equation (5.4) is {coefficients}, Equation (5.5) prints {lattice.DENOMINATOR_5_5}")
    matches = [close(value, reference) for value, reference in zip(coefficients, lattice.DENOMINATOR_5_5)]
    assert all(matches), f"E_2 = {coefficients} misses Equation (5.5) by more than 0.1%"


def test_bad_order_refused():
    print("orders 0 and 2.5 are refused")
    for order in (0, 2.5):
        with pytest.raises(LatticeError):
            lattice.denominator(lattice.DELAY_5_4, order)


def test_prototypes_by_hand():
    print("a = 2, b = 4 gives La = Cb = 0.5 and Ca = Lb = 0.5")
    assert lattice.prototypes(2, 4) == pytest.approx({"La": 0.5, "Ca": 0.5, "Lb": 0.5, "Cb": 0.5})


def test_prototypes_of_equation_5_5():
    values = lattice.prototypes(6.223, 8.443)
    print(f"Equation (5.5) gives {values}")
    assert round(values["La"], 3) == round(values["Cb"], 3) == 0.737
    assert round(values["Ca"], 3) == round(values["Lb"], 3) == 0.161
