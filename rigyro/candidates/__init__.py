"""FAI candidates for the VCO tank"""

import importlib
from dataclasses import dataclass

# the candidates of the topology study, in the order the study lists them
NAMES = ("tailed_pair", "cm_resistor", "nauta")


def module(name):
    """The module of one candidate"""
    if name not in NAMES:
        raise ValueError(f"unknown candidate '{name}': choose one of {', '.join(NAMES)}")
    return importlib.import_module(f"{__name__}.{name}")


@dataclass(frozen=True)
class Ladder:
    """A binary coarse path: a base of units that is always on, and one slice of units a code bit"""
    base: int
    bits: tuple

    def units(self, code):
        """Units that are on at a code, C0 the least significant bit"""
        return self.base + sum(w for k, w in enumerate(self.bits) if (code >> k) & 1)

    def codes(self):
        """Every value of the code"""
        return range(2 ** len(self.bits))

    def slices(self):
        """Slice tags with their units: the base, then one slice a code bit"""
        return [("B", self.base)] + [(str(k), w) for k, w in enumerate(self.bits)]
