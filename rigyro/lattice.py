"""Lattice all-pass prototypes"""

import csv
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "fixtures" / "lattice_table_5_1.csv"
STUDY = "doc/lattice_study.md"
SOURCE = "The Suitability of Active Inductors for a Wide Range of CMOS Implementations, Section 5.2"

# The delay of Equation (5.4), highest power first, and the denominator of Equation (5.5) are those of
# The Suitability of Active Inductors for a Wide Range of CMOS Implementations, Section 5.2.
DELAY_5_4 = (-0.001, 0.9)
DENOMINATOR_5_5 = (1.0, 6.223, 8.443)
TABLE_OHMS = 50.0
TABLE_GHZ = 3.6

NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
PROTOTYPE = re.compile(rf"\s*({NUMBER})\s*([HhFf])\s*")
QUANTITY = re.compile(rf"\s*({NUMBER})\s*([pnumf]?)([HF])\s*")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PHASE_POINTS = 4001


class LatticeError(ValueError):
    """A prototype, scale or delay the lattice tools refuse"""


def positive(name, value):
    """A finite positive float, or LatticeError"""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LatticeError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise LatticeError(f"{name} must be finite and above zero, not {value!r}")
    return number


def parse(prototype):
    """Kind ('L' or 'C') and value of a prototype token such as 0.4735H"""
    if not isinstance(prototype, str):
        raise LatticeError(f"a prototype is a token such as 0.4735H, not {prototype!r}")
    match = PROTOTYPE.fullmatch(prototype)
    if match is None:
        if re.fullmatch(rf"\s*{NUMBER}\s*", prototype):
            raise LatticeError(f"prototype {prototype!r} has no unit (end it in H or F)")
        raise LatticeError(f"prototype {prototype!r} is not a number followed by H or F")
    kind = "L" if match.group(2) in "Hh" else "C"
    return kind, positive(f"prototype {prototype!r}", match.group(1))


def scale(prototype, ohms, ghz):
    """Scaled value of a prototype token, in henries or farads"""
    kind, value = parse(prototype)
    ohms = positive("ohms", ohms)
    omega = 2.0 * math.pi * positive("ghz", ghz) * 1e9

    # scale impedance by R and frequency by 2 pi f
    if kind == "L":
        return value * ohms / omega
    return value / (ohms * omega)


def quantity(text):
    """Value in henries or farads and the kind of a text such as 104.66 fF"""
    match = QUANTITY.fullmatch(text)
    if match is None:
        raise LatticeError(f"{text!r} is not a number followed by an SI prefix and H or F")
    kind = "L" if match.group(3) == "H" else "C"
    return kind, float(match.group(1)) * PREFIXES[match.group(2)]


def relative_error(value, reference):
    return (value - reference) / reference


def prototypes(a, b):
    """Prototype values of the second-order lattice for H(s) = (s^2 - a s + b)/(s^2 + a s + b)"""
    a, b = positive("a", a), positive("b", b)
    return {"La": a / b, "Ca": 1.0 / a, "Lb": 1.0 / a, "Cb": a / b}


def phase(delay, omega):
    """Integral of the group delay from 0 to omega

    A sequence is taken as polynomial coefficients, highest power first, and integrated exactly.
    A callable is integrated by adaptive quadrature.
    """
    if callable(delay):
        value, error = integrate.quad(delay, 0.0, omega, epsabs=1e-13, epsrel=1e-12, limit=200)
        if not math.isfinite(value) or error > 1e-9:
            raise LatticeError(f"the delay does not integrate cleanly up to {omega} (error {error:.3g})")
        return value
    coefficients = np.asarray(delay, dtype=float)
    if coefficients.ndim != 1 or coefficients.size == 0 or not np.all(np.isfinite(coefficients)):
        raise LatticeError(f"a delay polynomial is a list of finite coefficients, not {delay!r}")
    return float(np.polyval(np.polyint(coefficients), omega))


def alphas(delay, order):
    """Frequencies, phases and alpha coefficients of the recursive denominator

    The continued fraction fixes tan(arg E) at each point, not arg E itself. A delay that the order
    cannot follow ends up at phi + pi somewhere, so check the result with polynomial_phase.
    """
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise LatticeError(f"the order must be a whole number of at least 1, not {order!r}")

    # sample the phase at k/N
    omegas = np.arange(order + 1) / order
    phis = np.array([phase(delay, w) for w in omegas])
    if np.any(np.isclose(np.sin(phis[1:]), 0.0, atol=1e-12)):
        raise LatticeError("the phase reaches a multiple of pi at a sample point, so tan(phi) is zero")

    # solve the first point
    values = [omegas[1] / math.tan(phis[1])]

    # unfold each continued fraction from its innermost term
    for i in range(1, order):
        target = omegas[i + 1]
        term = values[0] - target / math.tan(phis[i + 1])
        for j in range(1, i):
            if term == 0.0:
                raise LatticeError(f"the continued fraction for alpha_{i} divides by zero")
            term = values[j] - (target ** 2 - omegas[j] ** 2) / term
        if term == 0.0:
            raise LatticeError(f"the continued fraction for alpha_{i} divides by zero")
        values.append((target ** 2 - omegas[i] ** 2) / term)
    return omegas, phis, np.array(values)


def denominator(delay, order):
    """E_N(s) of the delay, highest power first, with a leading 1"""
    omegas, _, values = alphas(delay, order)

    # run the three-term recursion
    previous, current = np.array([1.0]), np.array([1.0, values[0]])
    for n in range(2, order + 1):
        step = np.polyadd(values[n - 1] * current, np.polymul([1.0, 0.0, omegas[n - 1] ** 2], previous))
        previous, current = current, step
    return current / current[0]


def polynomial_phase(coefficients, omega, points=PHASE_POINTS):
    """Continuous arg E(j w) from w = 0 up to omega"""
    grid = np.linspace(0.0, omega, points)
    return float(np.unwrap(np.angle(np.polyval(coefficients, 1j * grid)))[-1])


def polynomial_delay(coefficients, omega):
    """d arg E(j w) / dw, from the derivative of the polynomial"""
    s = 1j * omega
    return float(np.real(np.polyval(np.polyder(coefficients), s) / np.polyval(coefficients, s)))


def hurwitz(coefficients):
    return bool(np.all(np.roots(coefficients).real < 0.0))


def read_table(path=TABLE):
    """Rows of Table 5.1: component, prototype token, scaled value in henries or farads"""
    rows = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.lstrip().startswith("#")]
    for row in csv.DictReader(lines):
        kind, value = quantity(row["scaled"])
        if parse(row["prototype"])[0] != kind:
            raise LatticeError(f"{path}: {row['component']} mixes an inductor and a capacitor")
        rows.append((row["component"], row["prototype"].strip(), value))
    return rows


def display(kind, value, index):
    """Output name and number, inductors in nH and capacitors in fF"""
    if kind == "L":
        return f"l{index}_nh", value * 1e9
    return f"c{index}_ff", value * 1e15


def scale_command(args):
    try:
        lines = []
        for index, token in enumerate(args.prototypes, 1):
            kind, _ = parse(token)
            name, number = display(kind, scale(token, args.ohms, args.ghz), index)
            lines.append(f"{name} = {number:.5g}")
    except LatticeError as error:
        print(f"lattice-scale: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def study_command(args):
    try:
        out = write_study(args.out, args.table)
    except (LatticeError, OSError, KeyError) as error:
        print(f"lattice-study: error: {error}", file=sys.stderr)
        return 1
    print(f"lattice-study: wrote {out}")
    return 0


def add_parser(subparsers):
    """Add the lattice-scale and lattice-study sub-commands"""
    p = subparsers.add_parser("lattice-scale", help="scale lattice prototype values to R and f")
    p.add_argument("--ohms", type=float, required=True, help="impedance level in ohms")
    p.add_argument("--ghz", type=float, required=True, help="scaling frequency in GHz")
    p.add_argument("prototypes", nargs="+", metavar="VALUE", help="prototype value such as 0.4735H or 0.1184F")
    p.set_defaults(run=scale_command)
    p = subparsers.add_parser("lattice-study", help="write the lattice prototype study")
    p.add_argument("--out", default=STUDY, help="study to write")
    p.add_argument("--table", default=str(TABLE), help="Table 5.1 values as CSV")
    p.set_defaults(run=study_command)


def polynomial_text(coefficients):
    """s^2 + 3.1115 s + 3.4717 from its coefficients"""
    order = len(coefficients) - 1
    terms = []
    for power, value in zip(range(order, -1, -1), coefficients):
        variable = "" if power == 0 else "s" if power == 1 else f"s^{power}"
        number = "" if (value == 1.0 and power) else f"{abs(value):.5g}"
        term = f"{number} {variable}".strip()
        terms.append(("- " if value < 0 else "+ ") + term)
    return " ".join(terms).removeprefix("+ ")


def rounding_to(target, bases, reach=3):
    """How many power products of the bases round to the four decimals of target, or all of them for None"""
    count = 0
    for powers in itertools.product(range(-reach, reach + 1), repeat=len(bases)):
        if 0 < sum(map(abs, powers)) <= reach:
            value = math.prod(base ** power for base, power in zip(bases, powers))
            count += target is None or round(value, 4) == target
    return count


def words(count):
    return ("none", "one", "two", "three")[count] if count < 4 else str(count)


def study(table=TABLE):
    """Text of the lattice prototype study"""
    run = "`python3 -m rigyro lattice-study`"
    second, third = denominator(DELAY_5_4, 2), denominator(DELAY_5_4, 3)
    omegas, phis, values = alphas(DELAY_5_4, 2)
    printed = np.array(DENOMINATOR_5_5)
    out = [
        f"*Generated by {run}. Edit rigyro/lattice.py and run the command again rather than editing this file.*",
        "",
        "# Lattice all-pass prototype study",
        "",
        "## Design",
        "",
        f"The all-pass filter of {SOURCE}, is a second-order lattice with H(s) = E(-s)/E(s). "
        "You size it in three steps. The denominator E(s) comes from a group-delay function by the recursive "
        "procedure of Figure 5.1 with Equations (5.2) and (5.3). The prototype values follow from the two "
        "coefficients of E(s) = s^2 + a s + b as La = Cb = a/b and Ca = Lb = 1/a. The prototypes are then "
        "scaled to the impedance R and frequency f as L = Lp R / (2 pi f) and C = Cp / (R 2 pi f).",
        "",
        "The module rigyro/lattice.py holds every step. You scale prototypes with "
        "`python3 -m rigyro lattice-scale --ohms R --ghz F VALUE...`, where each VALUE is a number followed "
        "by H or F. You regenerate this report with " + run + ".",
        "",
        "## Denominator from the group delay",
        "",
        "The delay of Equation (5.4) is tau(Omega) = -0.001 Omega + 0.9. The procedure samples its integral "
        "phi(Omega) at Omega_k = k/N, sets alpha_0 = Omega_1 / tan(phi_1), and takes each further alpha from the "
        "continued fraction of Equation (5.3). The table gives the result for N = 2 and N = 3 next to "
        "Equation (5.5).",
        "",
        "| Source | E(s) | Roots | Hurwitz |",
        "| --- | --- | --- | --- |",
    ]
    for label, coefficients in ((f"procedure, N = 2 ({run})", second), (f"procedure, N = 3 ({run})", third),
                                ("Equation (5.5), as printed", printed)):
        roots = ", ".join(f"{r.real:.4g}{r.imag:+.4g}j" if abs(r.imag) > 1e-12 else f"{r.real:.4g}"
                          for r in np.roots(coefficients))
        out.append(f"| {label} | {polynomial_text(coefficients)} | {roots} | "
                   f"{'yes' if hurwitz(coefficients) else 'no'} |")
    out += [
        "",
        f"For N = 2 the procedure gives alpha_0 = {values[0]:.5g} and alpha_1 = {values[1]:.5g} ({run}).",
        "",
        "The recursion keeps the phase of E at the earlier sample points, and each new alpha fixes the phase at "
        "the next point. The table compares arg E(j Omega_k) with phi_k for N = 2. The delay columns give "
        f"d arg E / d Omega at the same points. The figures come from {run}.",
        "",
        "| Omega_k | phi_k (rad) | arg E, N = 2 (rad) | arg E, Equation (5.5) (rad) | tau(Omega_k) | "
        "delay of E, N = 2 | delay of E, Equation (5.5) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for w, p in zip(omegas, phis):
        out.append(f"| {w:.4g} | {p:.6f} | {polynomial_phase(second, w):.6f} | {polynomial_phase(printed, w):.6f} "
                   f"| {np.polyval(DELAY_5_4, w):.4g} | {polynomial_delay(second, w):.4f} "
                   f"| {polynomial_delay(printed, w):.4f} |")
    third_omegas, third_phis, _ = alphas(DELAY_5_4, 3)
    worst = max(abs(polynomial_phase(third, w) - p) for w, p in zip(third_omegas[1:], third_phis[1:]))
    out += [
        "",
        f"For N = 3 the largest difference between arg E(j Omega_k) and phi_k is "
        f"{'below 1e-12' if worst < 1e-12 else f'{worst:.1e}'} rad ({run}). "
        "Note that the phase of H(j Omega) is -2 arg E(j Omega), so the delay of the filter itself is twice the "
        "delay of E in the table.",
        "",
        "Equation (5.5) does not pass through the sampled phase. Its phase at Omega = 1 is "
        f"{polynomial_phase(printed, 1.0):.4f} rad where phi(1) is {phis[-1]:.4f} rad. Its middle coefficient "
        f"is {printed[1] / values[1]:.5f} times alpha_1 of the procedure, so 6.223 agrees with 2 alpha_1 = "
        f"{2 * values[1]:.5g} to the printed digits. The constant term is not twice the procedure's "
        f"{second[2]:.5g}, because that would be {2 * second[2]:.5g}. When simple combinations of alpha_0, alpha_1 and "
        "the Omega_k were tried, the form s^2 + 2 alpha_1 s + 2 (alpha_0 alpha_1 + Omega_2^2) gave "
        f"{2 * (values[0] * values[1] + omegas[2] ** 2):.5g}, which also agrees with 8.443 to the printed digits. "
        "That form was found by trying combinations and is not the recursion of Equation (5.2). It is given "
        "here as a match of numbers and not as an explanation. The tests hold the procedure to Equation (5.5) "
        "within 0.1%, and that test fails.",
        "",
        "## Prototype values",
        "",
        "The formulas of Section 5.2 give the prototypes from a and b. The table applies them to Equation (5.5) "
        "and to the procedure's N = 2 result, next to the prototypes of Table 5.1.",
        "",
        "| Component | From Equation (5.5) | From the procedure, N = 2 | Table 5.1 |",
        "| --- | --- | --- | --- |",
    ]
    rows = read_table(table)
    from_printed = prototypes(printed[1], printed[2])
    from_procedure = prototypes(second[1], second[2])
    for component, token, _ in rows:
        out.append(f"| {component} | {from_printed[component]:.4g} | {from_procedure[component]:.4g} | {token} |")
    bases = (2.0, printed[1], printed[2], second[1], second[2])
    total = rounding_to(None, bases)
    table_values = {component: parse(token)[1] for component, token, _ in rows}
    omega = 2 * math.pi * TABLE_GHZ * 1e9
    implied = {component: value * omega / TABLE_OHMS if parse(token)[0] == "L" else value * TABLE_OHMS * omega
               for component, token, value in rows}
    out += [
        "",
        f"The figures in the first two columns come from {run}.",
        "",
        "The Table 5.1 prototypes are not the values the formulas give for Equation (5.5). The search for a "
        "reading that explains them found the following.",
        "",
        f"- 1/8.443 is {1 / printed[2]:.5f}, which rounds to the 0.1184 of Ca and Lb.",
        f"- 4/8.443 is {4 / printed[2]:.5f}, which rounds to {4 / printed[2]:.4f} and not to the 0.4735 of La and Cb.",
        f"- The table's La/Ca is {table_values['La'] / table_values['Ca']:.5g}. The table's scaled values, "
        f"scaled back at 50 Ohm and 3.6 GHz, give La = {implied['La']:.5g}, Ca = {implied['Ca']:.5g}, "
        f"Lb = {implied['Lb']:.5g} and Cb = {implied['Cb']:.5g}, so La/Ca is {implied['La'] / implied['Ca']:.4f} "
        f"and Cb/Lb is {implied['Cb'] / implied['Lb']:.4f}.",
        f"- By the formulas of Section 5.2, La/Ca equals a^2/b. That is {printed[1] ** 2 / printed[2]:.5g} for "
        f"Equation (5.5) and {second[1] ** 2 / second[2]:.5g} for the procedure's N = 2 result. A ratio of 4 "
        "would mean a^2 = 4 b, a double real root of E(s).",
        f"- Products of integer powers of 2, a and b of Equation (5.5), and a and b of the procedure's N = 2 "
        f"result were tried, with the absolute exponents summing to at most 3 ({total} products). "
        f"Of these, {words(rounding_to(0.4735, bases))} round to 0.4735 and {words(rounding_to(0.1184, bases))} "
        "to 0.1184.",
        "",
        f"The figures in this list come from {run}. The value 0.4735 is not explained by any reading found here, "
        "and the 0.1184 matches 1/b of Equation (5.5) only as a number, since the formulas of Section 5.2 give "
        "Ca = 1/a.",
        "",
        "## Scaled values",
        "",
        "The table scales the Table 5.1 prototypes to 50 Ohm and 3.6 GHz and compares them with the scaled "
        "values of the same table. The figures come from "
        "`python3 -m rigyro lattice-scale --ohms 50 --ghz 3.6 0.4735H 0.1184F 0.1184H 0.4735F` and are "
        f"repeated by {run}.",
        "",
        "| Component | Prototype | Scaled here | Table 5.1 | Error |",
        "| --- | --- | --- | --- | --- |",
    ]
    worst = 0.0
    for component, token, reference in rows:
        kind, _ = parse(token)
        value = scale(token, TABLE_OHMS, TABLE_GHZ)
        unit, factor = ("nH", 1e9) if kind == "L" else ("fF", 1e15)
        error = relative_error(value, reference)
        worst = max(worst, abs(error))
        out.append(f"| {component} | {token} | {value * factor:.5g} {unit} | {reference * factor:.5g} {unit} | "
                   f"{100 * error:+.3f}% |")
    out += [
        "",
        f"Every scaled value is within {100 * worst:.3f}% of the table, which is inside the 0.1% that "
        "four-digit prototypes allow.",
        "",
    ]
    return "\n".join(out)


def write_study(out=STUDY, table=TABLE):
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(study(table))
    return path
