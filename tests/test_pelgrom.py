"""Pelgrom fit and its reader"""

import math

import numpy as np
import pytest

from rigyro import pelgrom
from rigyro.blocks import NMOS, PMOS
from tests.build import ROOT

CASES = ROOT / "tests" / "cases" / "pelgrom"


# fit

def test_fit_on_hand_samples():
    print("two groups of three samples, sigma 3 at areas 1 and 4 um2")
    value, each = pelgrom.fit([(1.0, [-3.0, 0.0, 3.0]), (4.0, [-3.0, 0.0, 3.0])])

    # sigma 3 at 1 um2 gives A = 3, at 4 um2 A = 6; equal weights give sqrt((9 + 36) / 2)
    assert each == pytest.approx([3.0, 6.0])
    assert value == pytest.approx(math.sqrt(22.5))


def test_fit_on_synthetic_gaussian_samples():
    print("2000 Gaussian samples at each of 1 and 8 um2 drawn with A = 5")
    rng = np.random.default_rng(3)
    groups = [(area, rng.normal(0.0, 5.0 / math.sqrt(area), 2000)) for area in (1.0, 8.0)]
    value, each = pelgrom.fit(groups)

    # four standard errors of a sigma from 4000 samples is 4.5 %
    assert value == pytest.approx(5.0, rel=4 * pelgrom.spread(4000))
    assert each == pytest.approx([5.0, 5.0], rel=4 * pelgrom.spread(2000))


def test_fit_refuses_a_group_it_cannot_use():
    print("a group of one sample and a group at zero area")
    with pytest.raises(pelgrom.PelgromError, match="cannot be fitted"):
        pelgrom.fit([(1.0, [1.0])])
    with pytest.raises(pelgrom.PelgromError, match="cannot be fitted"):
        pelgrom.fit([(0.0, [1.0, -1.0])])


def test_split_floor_of_two_hand_points():
    print("sigma^2 = 0.5^2 / area + 0.4^2 at areas 1 and 8")
    points = [(area, math.sqrt(0.25 / area + 0.16)) for area in (1.0, 8.0)]
    assert pelgrom.split_floor(*points) == pytest.approx((0.5, 0.4))


def ekv(vgs, vt, beta, slope=1.3, ut=0.02585):
    """Drain current and gm of a simple EKV device in saturation"""
    x = (vgs - vt) / (2 * slope * ut)
    soft = np.logaddexp(0.0, x)
    ids = beta * soft ** 2
    gm = beta * 2 * soft / (1 + np.exp(-x)) / (2 * slope * ut)
    return ids, gm


def test_extraction_recovers_drawn_offsets():
    print("200 EKV pairs with drawn dVT (sigma 4 mV) and dbeta/beta (sigma 1 %)")
    rng = np.random.default_rng(5)
    dvt = rng.normal(0.0, 4e-3, 200)
    dbeta = rng.normal(0.0, 0.01, 200)
    vgs = np.arange(0.25, 1.2 + 1e-9, 0.025)
    grid = vgs[:, None]
    ids_a, gm_a = ekv(grid, 0.45 + dvt / 2, 1e-4 * (1 + dbeta / 2))
    ids_b, gm_b = ekv(grid, 0.45 - dvt / 2, 1e-4 * (1 - dbeta / 2))
    ids = np.stack([ids_a, ids_b], axis=2)
    gm = np.stack([gm_a, gm_b], axis=2)
    size = pelgrom.Size("stand-in", 1.0, 1.0, 1)
    samples = pelgrom.extract(vgs, ids, gm, NMOS, size)

    # the method is first order, so allow a few percent of each sigma
    print(f"gm/ID {samples.gm_id[0]:.2f} and {samples.gm_id[1]:.2f}")
    assert np.max(np.abs(samples.dvt - dvt)) < 0.05 * 4e-3
    assert np.max(np.abs(samples.dbeta - dbeta)) < 0.05 * 0.01


def test_extraction_refuses_a_sweep_that_misses_strong_inversion():
    print("a sweep that stays below gm/ID 10")
    vgs = np.arange(0.25, 0.35, 0.025)
    ids, gm = ekv(vgs[:, None, None] * np.ones((1, 3, 2)), 0.8, 1e-4)
    with pytest.raises(pelgrom.PelgromError, match="gm/ID"):
        pelgrom.extract(vgs, ids, gm, NMOS, pelgrom.Size("stand-in", 1.0, 1.0, 1))


# reader

def test_reader_on_a_good_table():
    print("the stand-in table with round figures")
    table = pelgrom.load(CASES / "good.csv")
    assert set(table) == {NMOS, PMOS}
    assert table[NMOS].avt_mv_um == 5.0 and table[NMOS].abeta_pct_um == 1.0
    assert table[PMOS].sizes == "1x0.5/1 16x0.5/8" and table[PMOS].samples == 1000


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "no Pelgrom table"), ("garbled.csv", "unreadable figure"), ("no_pmos.csv", "no row for sg13_lv_pmos"),
    ("zero_abeta.csv", "not positive"), ("no_generator.csv", "not a Pelgrom table")])
def test_reader_refuses_a_bad_table(name, message):
    print(f"the stand-in {name}")
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.load(CASES / name)


def test_reader_refuses_a_short_row(tmp_path):
    print("a row that lost a cell")
    text = (CASES / "good.csv").read_text().replace(",1000\nsg13_lv_pmos", "\nsg13_lv_pmos")
    path = tmp_path / "short.csv"
    path.write_text(text)
    with pytest.raises(pelgrom.PelgromError, match="cells"):
        pelgrom.load(path)


def test_sigma_current_against_a_hand_figure():
    print("NMOS of 4 x 1 um at gm/ID 12 from the stand-in table")
    table = pelgrom.load(CASES / "good.csv")

    # sigma dVT 5 mV um / 2 um = 2.5 mV, sigma dbeta 1 % um / 2 um = 0.5 %, 12 x 2.5 mV = 3 %
    assert pelgrom.sigma_vt(NMOS, 4.0, 1.0, table) == pytest.approx(2.5e-3)
    assert pelgrom.sigma_beta(NMOS, 4.0, 1.0, table) == pytest.approx(0.005)
    assert pelgrom.sigma_current(NMOS, 4.0, 1.0, 12.0, table) == pytest.approx(math.sqrt(0.005 ** 2 + 0.03 ** 2))


def test_sigmas_refuse_an_unknown_device_or_size():
    print("a device that the table lacks, and sizes that are not positive")
    table = pelgrom.load(CASES / "good.csv")
    with pytest.raises(pelgrom.PelgromError, match="no sg13_hv_nmos"):
        pelgrom.sigma_vt("sg13_hv_nmos", 1.0, 1.0, table)
    with pytest.raises(pelgrom.PelgromError, match="positive"):
        pelgrom.sigma_beta(PMOS, 0.0, 1.0, table)
    with pytest.raises(pelgrom.PelgromError, match="positive"):
        pelgrom.sigma_current(PMOS, 1.0, 1.0, -3.0, table)


def synthetic_samples(rng, device, size, avt, abeta):
    count = 400
    scale = 1 / math.sqrt(size.area)
    return pelgrom.Samples(device, size, rng.normal(0, avt * 1e-3 * scale, count),
                           rng.normal(0, abeta * 1e-2 * scale, count), rng.normal(0, 0.02, count), (15.0, 6.0),
                           (0.4, 0.7))


def test_written_table_reads_back(tmp_path):
    print("a table written from synthetic samples at every size of the plan")
    rng = np.random.default_rng(11)
    samples = {}
    for device, (avt, abeta) in ((NMOS, (5.5, 0.7)), (PMOS, (3.1, 0.5))):
        plan = pelgrom.PLANS[device]
        for size in plan.fitted + (plan.check,):
            samples[(device, size.label)] = synthetic_samples(rng, device, size, avt, abeta)
    results = pelgrom.characterise(samples)
    path = pelgrom.write_table(tmp_path / "pelgrom.csv", results, pelgrom.COMMAND)
    table = pelgrom.load(path)
    for device, result in results.items():
        assert table[device].avt_mv_um == pytest.approx(result["figures"].avt_mv_um, rel=1e-3)
        assert table[device].abeta_pct_um == pytest.approx(result["figures"].abeta_pct_um, rel=1e-3)
        assert table[device].sizes == result["figures"].sizes
    assert table[NMOS].avt_mv_um == pytest.approx(5.5, rel=4 * pelgrom.spread(800))


# the committed table

def test_committed_table_holds_the_plan():
    print(f"{pelgrom.DEFAULT.relative_to(ROOT)} against the plan of sizes and samples")
    table = pelgrom.load()
    for device, plan in pelgrom.PLANS.items():
        assert table[device].sizes == " ".join(size.label for size in plan.fitted)
        assert table[device].samples == len(plan.fitted) * pelgrom.PAIRS * pelgrom.RUNS


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_committed_avt_against_the_kit_by_hand(device):
    table = pelgrom.load()
    hand = pelgrom.hand_avt_mv_um(device)
    ratio = table[device].avt_mv_um / hand
    print(f"{device}: AVT {table[device].avt_mv_um:.3f} mV um, sqrt(2) x delvto gives {hand:.3f}, ratio {ratio:.3f}")

    # a bar of 1.2 catches a factor of sqrt(2) and is about eleven standard errors of 2000 fitted samples
    assert pelgrom.ratio_ok(ratio, pelgrom.HAND_BAR)


# the third size from a real run

@pytest.fixture(scope="module")
def third(tmp_path_factory):
    work = tmp_path_factory.mktemp("pelgrom")
    return pelgrom.measure(which=("check",), work=work)


@pytest.mark.parametrize("device, figure", [
    pytest.param(NMOS, "vt", id="nmos-vt"), pytest.param(NMOS, "beta", id="nmos-beta"),
    pytest.param(PMOS, "vt", id="pmos-vt"), pytest.param(PMOS, "beta", id="pmos-beta")])
def test_third_size_against_the_fit(third, device, figure):
    size = pelgrom.PLANS[device].check
    samples = third[(device, size.label)]
    table = pelgrom.load()
    vt, beta, current = pelgrom.third_size(samples, table[device])
    ratio = vt if figure == "vt" else beta
    print(f"{device} {size.label} ({size.role}), {samples.count} pairs: sigma dVT {samples.sigma_vt * 1e3:.3f} mV "
          f"({vt:.3f} of the fit), dbeta/beta {samples.sigma_beta * 100:.3f} % ({beta:.3f}), current at gm/ID "
          f"{samples.gm_id[0]:.1f} {samples.sigma_current * 100:.3f} % ({current:.3f})")

    # the bar of 1.5 catches a factor of 2; the ratio's standard error from 1000 checked and 2000 fitted
    # samples is about 2.7 %, so the bar is fifteen of them
    assert pelgrom.ratio_ok(ratio, pelgrom.THIRD_BAR), \
        f"sampled sigma of {figure} is {ratio:.3f} times the fit at {size.label}, outside a factor of {pelgrom.THIRD_BAR}"
