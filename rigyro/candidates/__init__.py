"""FAI candidates for the VCO tank"""

import importlib

# the candidates of the topology study, in the order the study lists them
NAMES = ("tailed_pair", "cm_resistor", "nauta")


def module(name):
    """The module of one candidate"""
    if name not in NAMES:
        raise ValueError(f"unknown candidate '{name}': choose one of {', '.join(NAMES)}")
    return importlib.import_module(f"{__name__}.{name}")
