"""FAI equivalent-circuit equations"""

import math

# Equation (2.8) of the thesis, Section 2.3.4, with gm1 and gm2 the whole-stage transconductances
# (output current at one side per volt of differential input), C1 and go1 at one internal node,
# C2 and go2 at one port.


def inductance(c1, gm1, gm2):
    return c1 / (2 * gm1 * gm2)


def series_resistance(go1, gm1, gm2):
    return (go1 / 2) / (gm1 * gm2)


def parallel_capacitance(c2):
    return c2 / 2


def parallel_resistance(go2):
    return 2 / go2


def stage_gm_for(l_target, c1):
    """Equal gm1 = gm2 that gives the target inductance from C1, through the same inductance equation"""
    return math.sqrt(inductance(c1, 1.0, 1.0) / l_target)


def lossy_resonance(l, c_diff, go1, c1):
    """Angular resonance of the lossy FAI with a differential tank capacitance: w^2 = 1/(L C) - (go1/C1)^2"""
    w2 = 1 / (l * c_diff) - (go1 / c1) ** 2
    if w2 <= 0:
        raise ValueError("the FAI's loss leaves no resonance with this tank")
    return math.sqrt(w2)


def inductance_for_resonance(omega, c_diff, go1, c1):
    """The L that puts the lossy resonance at omega"""
    return 1 / (c_diff * (omega ** 2 + (go1 / c1) ** 2))
