"""The wiring table: its parser on hand netlists, its reader, and its freshness against the builds"""

import pytest

from rigyro import annotate
from tests.build import ROOT

CASES = ROOT / "tests" / "cases" / "annotation"
VCO = CASES / "vco.spice"
FAI = CASES / "fai.spice"
GOOD = CASES / "good.csv"

# the hand sums of tests/cases/annotation/vco.spice and fai.spice, in fF: (partner, other)
HAND = {
    "XP": (2.0, 0.5 + 10.0 + 1.0),         # xn; OUTP, VSS, IREF
    "XN": (2.0, 0.5 + 9.0),                # xp; OUTN, VSS
    "P": (1.0, 4.0 + 0.5),                 # N; VSS, XP
    "N": (1.0, 4.5 + 0.5),                 # P; VSS, XN (written 0.5f)
    "OUTP": (3.0, 20.0 + 0.5 + 2.0 + 1.0),  # OUTN; VSS, xp, F0, VDD (spelled Outp)
    "OUTN": (3.0, 21.0 + 0.5),             # OUTP; VSS, xn
}


def check(vco, table, *extra):
    return annotate.main(["--check", "--vco", str(vco), "--fai", str(FAI), "--table", str(table), *extra])


def hand_table(folder):
    """The table of the hand netlists, written by the generator"""
    table = folder / "wiring.csv"
    assert annotate.main(["--write", "--vco", str(VCO), "--fai", str(FAI), "--table", str(table)]) == 0
    return table


# the parser

def test_partner_and_differential_sums_match_the_hand_sums():
    print("the hand netlists: each net's partner and other parts, and other + 2 partner")
    rows = annotate.fresh(VCO, FAI)
    assert [row.net for row in rows] == ["XP", "XN", "P", "N", "OUTP", "OUTN"]
    for row in rows:
        partner, other = HAND[row.net]
        print(f"{row.net}: partner {row.partner_ff:.3f} fF, other {row.other_ff:.3f} fF, "
              f"differential {row.differential_ff:.3f} fF")
        assert row.partner_ff == pytest.approx(partner)
        assert row.other_ff == pytest.approx(other)
        assert row.differential_ff == pytest.approx(other + 2 * partner)

    figures = annotate.summary(rows)
    assert figures["c1_ff"] == pytest.approx((15.5 + 13.5) / 2)
    assert figures["port_ff"] == pytest.approx((6.5 + 7.0) / 2)
    assert figures["tank_ff"] == pytest.approx((29.5 + 27.5) / 2)
    assert figures["tank_imbalance_ff"] == pytest.approx(29.5 - 27.5)


def test_the_fai_alone_reads_its_internal_nodes_in_upper_case():
    print("XP and XN of the FAI alone, spelled upper case there")
    rows = annotate.net_rows(FAI, [("XP", "c1", "XN"), ("XN", "c1", "XP")])
    assert [(row.partner_ff, row.other_ff) for row in rows] == [pytest.approx((2.0, 11.5)),
                                                                pytest.approx((2.0, 11.5))]


def test_a_missing_net_is_an_error():
    with pytest.raises(annotate.AnnotationError, match="no net XN"):
        annotate.fresh(CASES / "vco_no_xn.spice", FAI)


def test_a_net_without_wiring_is_an_error():
    with pytest.raises(annotate.AnnotationError, match="XN carries no wiring capacitor"):
        annotate.fresh(CASES / "vco_xn_unwired.spice", FAI)


def test_a_garbled_cw_line_is_an_error():
    with pytest.raises(annotate.AnnotationError, match=r"vco_garbled.spice:14: a Cw line that is not"):
        annotate.fresh(CASES / "vco_garbled.spice", FAI)
    with pytest.raises(annotate.AnnotationError, match=r"fai_garbled_value.spice:12: the value '10e-15x'"):
        annotate.fresh(VCO, CASES / "fai_garbled_value.spice")


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(annotate.AnnotationError, match="no netlist .*absent.spice: run make all extracted"):
        annotate.fresh(tmp_path / "absent.spice", FAI)
    with pytest.raises(annotate.AnnotationError, match="no netlist"):
        annotate.fresh(VCO, tmp_path / "absent.spice")


def test_the_command_stops_on_an_error_without_writing(tmp_path, capsys):
    table = tmp_path / "wiring.csv"
    code = annotate.main(["--write", "--vco", str(CASES / "vco_no_xn.spice"), "--fai", str(FAI), "--table",
                          str(table)])
    assert code == 2 and not table.exists()
    assert "no net XN" in capsys.readouterr().err


# the check and the move

@pytest.mark.parametrize("case, move", [("vco_up.spice", 0.1006), ("vco_down.spice", -0.1006)])
def test_a_move_just_past_ten_percent_fails_the_check(tmp_path, capsys, case, move):
    table = hand_table(tmp_path)
    capsys.readouterr()
    assert check(CASES / case, table) == 1
    out = capsys.readouterr().out
    assert annotate.main(["--moved", "--vco", str(CASES / case), "--fai", str(FAI), "--table", str(table)]) == 0
    largest = capsys.readouterr().out.strip()
    print(out)
    assert f"{100 * move:+.2f}%  FAIL" in out and "annotate check: FAIL: XP moved" in out
    assert largest == "10.06"


@pytest.mark.parametrize("case", ["vco_within_up.spice", "vco_within_down.spice"])
def test_a_move_just_within_ten_percent_passes_the_check(tmp_path, capsys, case):
    table = hand_table(tmp_path)
    assert check(CASES / case, table) == 0
    assert "annotate check: pass, the largest move is 9.94 %" in capsys.readouterr().out


def test_the_check_needs_a_committed_table(tmp_path, capsys):
    assert check(VCO, tmp_path / "absent.csv") == 2
    assert "no wiring table" in capsys.readouterr().err


def test_write_logs_a_pass_in_the_generated_section(tmp_path):
    doc = tmp_path / "back_annotation.md"
    doc.write_text(f"# guide\n\nkept\n\n{annotate.GENERATED}\n\nNo pass logged yet.\n")
    table = tmp_path / "wiring.csv"
    for number in (1, 2, 1):
        assert annotate.main(["--write", "--pass", str(number), "--vco", str(VCO), "--fai", str(FAI), "--table",
                              str(table), "--doc", str(doc)]) == 0
    text = doc.read_text()

    # pass 1 starts the section anew, so the last run's pass 1 is all it holds
    assert text.startswith("# guide\n\nkept\n\n")
    assert text.count("### Pass") == 1 and "No pass logged yet" not in text
    assert "moved by 0.00 %" in text and "| OUTP | tank | 3.000 | 23.500 | 29.500 |" in text


# the reader

def test_read_gives_the_rows_and_the_summary():
    rows, figures = annotate.read(GOOD)
    assert [(row.net, row.role) for row in rows] == [("XP", "c1"), ("XN", "c1"), ("P", "port"), ("N", "port"),
                                                     ("OUTP", "tank"), ("OUTN", "tank")]
    assert figures == pytest.approx({"c1_ff": 14.5, "port_ff": 6.75, "tank_ff": 28.5, "tank_imbalance_ff": 2.0})


@pytest.mark.parametrize("case, says", [
    ("garbled.csv", "an unreadable figure"),
    ("incomplete.csv", "no row for OUTN"),
    ("no_generator.csv", "not a wiring table"),
    ("bad_differential.csv", "not other \\+ 2 partner"),
    ("wrong_role.csv", "has the role 'tank', not 'port'"),
    ("repeated.csv", "XP appears twice"),
])
def test_read_refuses_a_garbled_or_incomplete_table(case, says):
    with pytest.raises(annotate.AnnotationError, match=says):
        annotate.read(CASES / case)


def test_the_write_reads_back(tmp_path):
    rows, _ = annotate.read(hand_table(tmp_path))
    assert [(row.partner_ff, row.other_ff) for row in rows] == [pytest.approx(HAND[row.net]) for row in rows]


# the committed table against the builds

def extracted(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make all extracted first (the freshness test "
                    "compares design/wiring.csv with it)", pytrace=False)
    return path


def test_the_committed_table_is_fresh():
    vco = extracted(annotate.VCO)
    fai = extracted(annotate.FAI)
    committed, _ = annotate.read(annotate.DEFAULT)
    moved = annotate.moves(committed, annotate.fresh(vco, fai))
    for row, now, move in moved:
        print(f"{row.net}: {row.differential_ff:.3f} fF in the table, {now.differential_ff:.3f} fF fresh, "
              f"{100 * move:+.2f} %")
    stale = [f"{row.net} {100 * move:+.1f} %" for row, _, move in moved if abs(move) > annotate.CHECK_BAR]
    assert not stale, (f"design/wiring.csv is stale against build/extracted ({', '.join(stale)}, bar "
                       f"{100 * annotate.CHECK_BAR:g} %): run python3 -m rigyro.annotate --write (or make annotate) "
                       "and commit the table")
