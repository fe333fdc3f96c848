"""ngspice sessions"""

import pytest

from rigyro import kit

RC = """rc: a low-pass step
V1 in 0 pulse(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.end
"""


def test_commands_run_in_one_circuit(tmp_path):
    print("an RC step, its maximum, then a larger R in the same session")
    with kit.Session(tmp_path, RC, "rc") as session:
        session.command("tran 10p 20n")
        first = kit.values(session.command("let vmax = vecmax(v(out))\nprint vmax"))["vmax"]
        session.command("alter r1 = 2k\ntran 10p 20n")
        second = kit.values(session.command("let vmax = vecmax(v(out))\nprint vmax"))["vmax"]
    print(f"vmax {first:.6f} V at 1 kOhm, {second:.6f} V at 2 kOhm")
    assert 0.99 < first < 1.0
    assert second < first
    assert "alter r1 = 2k" in (tmp_path / "rc.log").read_text()


def test_an_error_line_raises(tmp_path):
    with kit.Session(tmp_path, RC, "rc") as session:
        with pytest.raises(kit.SimulationError, match="no such command") as caught:
            session.command("bogus")
        print(caught.value)

        # the session still takes commands
        session.command("tran 10p 20n")


def test_a_circuit_that_does_not_read_raises(tmp_path):
    with pytest.raises(kit.SimulationError, match="ngspice (failed|stopped)") as caught:
        kit.Session(tmp_path, RC.replace("R1 in out 1k", ".include absent.spice"), "rc")
    print(caught.value)


def test_a_lost_ngspice_raises(tmp_path):
    with kit.Session(tmp_path, RC, "rc") as session:
        with pytest.raises(kit.SimulationError, match="stopped") as caught:
            session.command("quit")
        print(caught.value)


def test_a_command_past_the_time_out_raises(tmp_path):
    with kit.Session(tmp_path, RC, "rc", timeout=1) as session:
        with pytest.raises(kit.SimulationError, match="ran past 1 s") as caught:
            session.command("tran 1f 10u")
        print(caught.value)


def test_no_ngspice_on_the_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.SimulationError, match="not on PATH"):
        kit.Session(tmp_path / "run", RC, "rc")


def test_read_columns_drops_only_a_repeated_last_time(tmp_path):
    print("a repeated last time is dropped, a repeated time inside fails, as does a last repeat at the row floor")
    path = tmp_path / "run.data"
    path.write_text(" time vd\n 0 1\n 1e-12 2\n 2e-12 3\n 2e-12 3.5\n")
    assert kit.read_columns(path, ("vd",), 2).tolist() == [[0, 1], [1e-12, 2], [2e-12, 3]]
    path.write_text(" time vd\n 0 1\n 1e-12 2\n 1e-12 3\n 2e-12 3.5\n")
    with pytest.raises(kit.SimulationError, match="does not rise"):
        kit.read_columns(path, ("vd",), 2)
    path.write_text(" time vd\n 0 1\n 0 2\n")
    with pytest.raises(kit.SimulationError, match="does not rise"):
        kit.read_columns(path, ("vd",), 2)
