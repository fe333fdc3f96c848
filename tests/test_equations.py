"""FAI equation module"""

import math

import pytest

from rigyro import equations


def test_inductance_against_hand_calculation():
    # 180 fF with 1.414 mS stages: 180e-15 / (2 * 2.0e-6) = 45 nH
    print("L of 180 fF and two 1.4142 mS stages")
    assert equations.inductance(180e-15, 1.4142e-3, 1.4142e-3) == pytest.approx(45.0e-9, rel=1e-3)


def test_unequal_stages_in_both_orders():
    print("L with gm1 and gm2 swapped")
    a = equations.inductance(100e-15, 1e-3, 2e-3)
    b = equations.inductance(100e-15, 2e-3, 1e-3)
    assert a == b == pytest.approx(25e-9)


def test_loss_and_port_elements():
    print("Rs, Cp and Rp of one operating point")
    assert equations.series_resistance(0.2e-3, 1.4142e-3, 1.4142e-3) == pytest.approx(50.0, rel=1e-3)
    assert equations.parallel_capacitance(160e-15) == pytest.approx(80e-15)
    assert equations.parallel_resistance(0.2e-3) == pytest.approx(10e3)


def test_stage_gm_inverts_inductance():
    print("gm for 45 nH from 180 fF, and back")
    gm = equations.stage_gm_for(45e-9, 180e-15)
    assert gm == pytest.approx(1.4142e-3, rel=1e-4)
    assert equations.inductance(180e-15, gm, gm) == pytest.approx(45e-9)


def test_lossy_resonance_sits_below_the_lossless_one():
    print("lossy resonance of 45 nH on 90 fF with go1/C1 = 1.1 per ns")
    w0 = 1 / math.sqrt(45e-9 * 90e-15)
    w = equations.lossy_resonance(45e-9, 90e-15, 0.2e-3, 180e-15)
    assert w < w0
    assert w ** 2 == pytest.approx(w0 ** 2 - (0.2e-3 / 180e-15) ** 2)
    l = equations.inductance_for_resonance(w, 90e-15, 0.2e-3, 180e-15)
    assert l == pytest.approx(45e-9)


def test_loss_past_the_resonance_is_refused():
    print("a loss term larger than 1/(LC)")
    with pytest.raises(ValueError, match="no resonance"):
        equations.lossy_resonance(45e-9, 90e-15, 1e-1, 180e-15)
