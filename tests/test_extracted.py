"""FAI bench on the extracted netlist"""

import pytest

from rigyro import fai_ac, kit
from tests.build import NETLIST, ROOT, built, sizing

EXTRACTED = ROOT / "build" / "extracted" / "fai.spice"


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_extracted_fit_agrees_with_the_schematic(tmp_path, corner):
    record = sizing()
    header = tmp_path / "header.spice"
    header.write_text(kit.header(corner))
    ibias, f0 = record["bias"]["ibias_ua"] * 1e-6, record["target"]["f_ghz"] * 1e9
    schematic = fai_ac.run(header, built(NETLIST), ibias, tmp_path / "schematic", f0)
    extracted = fai_ac.run(header, built(EXTRACTED), ibias, tmp_path / "extracted", f0)
    print(f"{corner}: L {schematic['l_nh']:.2f} nH on the schematic, {extracted['l_nh']:.2f} nH extracted; "
          f"C1 {schematic['c1_ff']:.1f} / {extracted['c1_ff']:.1f} fF, C2 {schematic['c2_ff']:.1f} / {extracted['c2_ff']:.1f} fF")
    assert extracted["l_nh"] == pytest.approx(schematic["l_nh"], rel=0.05)
