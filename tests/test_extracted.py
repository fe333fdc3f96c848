"""FAI bench on the extracted netlist"""

import pytest

from rigyro import fai_ac, kit
from tests.build import NETLIST, ROOT, bench, built, sizing

EXTRACTED = ROOT / "build" / "extracted" / "fai.spice"


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_extracted_fit_agrees_with_the_schematic(tmp_path, corner):
    cell = bench(sizing())
    header = tmp_path / "header.spice"
    header.write_text(kit.header(corner))
    schematic = fai_ac.run(header, built(NETLIST), cell.ibias, tmp_path / "schematic", cell.f0, code=cell.code,
                           sink_a=cell.sink)
    extracted = fai_ac.run(header, built(EXTRACTED), cell.ibias, tmp_path / "extracted", cell.f0, code=cell.code,
                           sink_a=cell.sink)
    print(f"{corner}: L {schematic['l_nh']:.2f} nH on the schematic, {extracted['l_nh']:.2f} nH extracted; "
          f"C1 {schematic['c1_ff']:.1f} / {extracted['c1_ff']:.1f} fF, C2 {schematic['c2_ff']:.1f} / {extracted['c2_ff']:.1f} fF")
    assert extracted["l_nh"] == pytest.approx(schematic["l_nh"], rel=0.05)
