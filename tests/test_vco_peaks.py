"""VCO headroom at the swing peaks"""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rigyro import blocks, fai_studies, kit, trim, vco
from tests.build import ROOT, SIZING, built

DECK = ROOT / "benches" / "vco_peaks.sp"
NETLIST = ROOT / "build" / "spice" / "vco.spice"
RECORD = ROOT / "build" / "sizing" / "vco.json"
CASES = [(corner, coarse) for corner in kit.CORNERS for coarse in (0, trim.COARSE_TOP)]
MARGIN_MIN_MV = 50.0


class PeakError(RuntimeError):
    pass


def devices():
    """Every analog MOS device of the VCO with its probe path: the FAI's, then the pair and its tail"""
    fai = blocks.block(json.loads(built(SIZING).read_text()))
    own = vco.block(json.loads(built(RECORD).read_text()))
    found = [(f"FAI.{name}", path.replace("@n.x1.", "@n.x1.xfai.")) for name, path in
             fai_studies.mos_devices(fai, switches=False)]
    found += [(d.name, f"@n.x1.x{d.name.lower()}.n{d.model}") for d in own.devices
              if getattr(d, "model", None) in (blocks.NMOS, blocks.PMOS) and d.group in ("pair", "tail")]
    return found


def probe_lines(found, t_from, t_stop):
    saves = "save v(OUTP) v(OUTN) " + " ".join(f"{path}[vds] {path}[vdss]" for _, path in found)
    lines = []
    for k, (_, path) in enumerate(found):
        lines += [f"let margin_{k} = abs({path}[vds]) - abs({path}[vdss])",
                  f"meas tran peak_margin_{k} min margin_{k} from={t_from:.6g} to={t_stop:.6g}",
                  f"print peak_margin_{k}"]
    return saves, "\n".join(lines)


def run(corner, coarse, folder):
    """Least Vds - Vdsat of every device over the settled window of one corner and coarse code, F = 0000"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    found = devices()
    saves, margins = probe_lines(found, trim.SETTLE_S, trim.T_STOP_S)
    text = kit.fill(DECK, HEADER=header.resolve(), NETLIST=Path(built(NETLIST)).resolve(),
                    CODE=trim.code_sources(coarse, 0), KICK=trim.kick_source(trim.KICK_C, trim.KICK_AT_S),
                    SAVES=saves, MARGINS=margins, STEP=f"{trim.STEP_S:.6g}", T_STOP=f"{trim.T_STOP_S:.6g}",
                    T_FROM=f"{trim.SETTLE_S:.6g}")
    _, values = kit.ngspice(text, folder, "vco_peaks")
    if values.get("vco_peaks_done") != 1 or "vpp_mv" not in values:
        raise PeakError(f"vco_peaks stopped early at {corner}; see {folder / 'vco_peaks.log'}")
    out = {}
    for k, (name, _) in enumerate(found):
        key = f"peak_margin_{k}"
        if key not in values:
            raise PeakError(f"no margin for {name} at {corner}; see {folder / 'vco_peaks.log'}")
        out[name] = values[key] * 1e3
    return values["vpp_mv"], out


def worst(margins):
    """The device with the least margin and that margin"""
    if not margins:
        raise PeakError("no device margins to judge")
    name = min(margins, key=margins.get)
    return name, margins[name]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("vco_peaks")
    print(f"vco_peaks: {len(CASES)} runs on 2 workers", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run, *case, work / f"{case[0]}_c{case[1]}") for case in CASES}
        return {case: future.result() for case, future in futures.items()}


@pytest.mark.parametrize("corner, coarse", CASES)
def test_every_device_keeps_its_margin_at_the_swing_peaks(runs, corner, coarse):
    vpp, margins = runs[(corner, coarse)]
    short = sorted((m, name) for name, m in margins.items() if m < MARGIN_MIN_MV)
    name, least = worst(margins)
    print(f"{corner}, C={coarse:0{trim.COARSE_BITS}b} F=0000: {vpp:.0f} mVpp, {len(margins)} devices, least margin {least:.0f} mV "
          f"on {name}; under {MARGIN_MIN_MV:g} mV: " + (", ".join(f"{n} {m:.0f} mV" for m, n in short) or "none"))
    assert not short, f"{len(short)} devices under {MARGIN_MIN_MV:g} mV, the least {name} at {least:.0f} mV"


def test_worst_in_both_orders():
    print("the least margin picked from two orders of the same devices")
    assert worst({"MLXP": -93.0, "MT1": 52.0}) == ("MLXP", -93.0)
    assert worst({"MT1": 52.0, "MLXP": -93.0}) == ("MLXP", -93.0)
    with pytest.raises(PeakError):
        worst({})
