"""The Pelgrom fit (hoglet/mismatch.py) against a direct Monte Carlo of a mirror, sigma_ratio by
hand, and the refusals: too few samples, a missing or garbled pelgrom.json, a kit not on the machine.

The direct Monte Carlo is one fixed-seed ngspice run per kit with 30 independent mirrors of
10 x 2 um devices for each of nmos and pmos (one run with 30 pairs, not 30 runs: every instance
draws its own mismatch, which the test shows by the 30 distinct values and the spread of the
reference devices). Each mirror: the reference diode-connected at 10 uA, the output at the same
gate and drain voltage; gm/ID from the reference at 10 and 10.1 uA. The sample sigma of 30 current
ratios has a relative standard error of about 1 / sqrt(2 x 29) = 13 %; the band is 2.5 of those,
+-33 %, around the sigma that sigma_ratio predicts from the fitted coefficients."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoglet import mismatch
from hoglet.kits import KitError
from hoglet.mismatch import (Coefficients, Law, MismatchError, Size, Spread, fit, fit_law,
                             fit_spreads, load, pair_values, sigma_ratio)
from hoglet.ngspice import Models, figures, run

N_DIRECT = 30
BAND = 2.5 / math.sqrt(2 * (N_DIRECT - 1))      # 2.5 relative standard errors of a sample sigma
DIRECT = Size(10, 2)
IREF_A = 10e-6
DIRECT_SEED = 301
ROOT = Path(__file__).resolve().parent.parent


def direct_deck(kit: str, seed: int) -> str:
    """30 mirrors of each device at W x L = 10 x 2 um, Iref = 10 uA x V(ctl), swept 1 to 1.01."""
    lines = [f"* direct Monte Carlo of {N_DIRECT} mirrors a device, {kit}, 10 x 2 um, 10 uA, seed {seed}",
             Models(kit, "tt", mismatch=True).header().rstrip(), f".option seed={seed}", ".temp 27",
             "vctl ctl 0 1"]
    control = [".control", "dc vctl 1 1.01 0.01"]
    for dev in mismatch.DEVICES:
        b = mismatch.bench(kit, dev)
        t = dev[0]
        for k in range(1, N_DIRECT + 1):
            r, o = f"r{t}{k}", f"o{t}{k}"
            inject = f"g{t}{k} 0 {r}" if dev == "nmos" else f"g{t}{k} {r} 0"
            lines += [f"{inject} ctl 0 {IREF_A:g}",
                      f"xr{t}{k} {r} {r} 0 0 {b.cell} {b.geometry(DIRECT)}",
                      f"e{t}{k} {o} 0 {r} 0 1",
                      f"vo{t}{k} {o} {o}d 0",
                      f"xo{t}{k} {o}d {r} 0 0 {b.cell} {b.geometry(DIRECT)}"]
            control += [f"let gmid_pv_{t}{k} = ln(1.01) / abs(v({r})[1] - v({r})[0])",
                        f"let ratio_pct_{t}{k} = (abs(i(vo{t}{k})[0]) / {IREF_A:g} - 1) * 100",
                        f"let vgs_mv_{t}{k} = abs(v({r})[0]) * 1000",
                        f"print gmid_pv_{t}{k} ratio_pct_{t}{k} vgs_mv_{t}{k}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def direct(kit: str, folder: Path, seed: int = DIRECT_SEED) -> dict[str, float]:
    figs = figures(run(Models(kit, "tt", mismatch=True), direct_deck(kit, seed), folder, "direct"))
    want = {f"{q}_{d[0]}{k}" for q in ("gmid_pv", "ratio_pct", "vgs_mv") for d in mismatch.DEVICES
            for k in range(1, N_DIRECT + 1)}
    assert want <= set(figs), f"the direct run printed no {sorted(want - set(figs))[:3]}"
    return figs


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """Each kit's fit as the command line makes it (the same decks and seeds), read back by load()."""
    out = {}
    for kit in ("sky130", "sg13g2"):
        folder = tmp_path_factory.mktemp(kit)
        assert mismatch.main(["--kit", kit, "--out", str(folder)]) == 0
        out[kit] = (load(folder / "pelgrom.json"), json.loads((folder / "pelgrom.json").read_text()))
    return out


def check_against_direct(kit: str, fitted, folder: Path) -> None:
    coeffs, body = fitted[kit]
    assert set(coeffs) == {"nmos", "pmos"}
    for rec in body["fits"]:
        assert rec["kit"] == kit and rec["samples"] == 3 * mismatch.PAIRS and rec["seed"] > 0
        assert rec["sizes"] == [[z.w_um, z.l_um] for z in mismatch.SIZES]
    figs = direct(kit, folder)
    for dev in mismatch.DEVICES:
        t = dev[0]
        ratio = np.array([figs[f"ratio_pct_{t}{k}"] for k in range(1, N_DIRECT + 1)]) / 100
        vgs = np.array([figs[f"vgs_mv_{t}{k}"] for k in range(1, N_DIRECT + 1)]) / 1000
        gmid = float(np.mean([figs[f"gmid_pv_{t}{k}"] for k in range(1, N_DIRECT + 1)]))
        # every instance drew its own: 30 distinct ratios and 30 distinct reference gate voltages
        assert len(set(ratio.round(9))) == N_DIRECT and len(set(vgs.round(9))) == N_DIRECT
        c = coeffs[dev]
        predicted = sigma_ratio(gmid, DIRECT.w_um, DIRECT.l_um, c)
        got = float(np.std(ratio, ddof=1))
        assert abs(got / predicted - 1) <= BAND, (
            f"{kit} {dev}: sigma(dI/I) {100 * got:.3f} % over {N_DIRECT} mirrors, predicted "
            f"{100 * predicted:.3f} % at gm/ID {gmid:.2f} /V (AVT {c.avt_mv_um:.2f} mV um, "
            f"Abeta {c.abeta_pct_um:.3f} % um); band +-{100 * BAND:.0f} %")
        # one device's gate voltage at 10 uA spreads by the pair's sigma over sqrt(2)
        root = math.sqrt(DIRECT.area_um2)
        single = math.hypot(c.avt_mv_um * 1e-3 / root, c.abeta_pct_um * 1e-2 / root / gmid) / math.sqrt(2)
        spread = float(np.std(vgs, ddof=1))
        assert abs(spread / single - 1) <= BAND, (
            f"{kit} {dev}: reference VGS spreads {1e3 * spread:.3f} mV, predicted {1e3 * single:.3f} mV")


def test_sky130_fit_against_direct_monte_carlo(fitted, tmp_path):
    check_against_direct("sky130", fitted, tmp_path)


def test_sg13g2_fit_against_direct_monte_carlo(fitted, tmp_path):
    check_against_direct("sg13g2", fitted, tmp_path)


def separated(dev: str, keep: str, folder: Path) -> mismatch.Fit:
    """SG13G2 with one of the kit's mismatch terms left on (the others set to 0 after the .lib), 50
    pairs a size."""
    off = [t for t in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm") if t != keep]
    deck = mismatch.deck(mismatch.bench("sg13g2", dev), mismatch.SIZES, mismatch.MIN_PAIRS, 7)
    deck = deck.replace(".option seed", ".param " + " ".join(f"sg13g2_lv_{dev}_{t}=0" for t in off)
                        + "\n.option seed")
    text = run(Models("sg13g2", "tt", mismatch=True), deck, folder, "pelgrom")
    return fit_spreads("sg13g2", dev, mismatch.spreads(figures(text), mismatch.SIZES, mismatch.MIN_PAIRS), 7)


def test_extraction_separates_threshold_and_beta(tmp_path):
    """SG13G2 states its terms (sg13g2_moslv_mismatch.lib): delvto 3.9 mV um for an nmos and factuo
    0.33 % um for a pmos, one device; a pair's is sqrt(2) times that. With only delvto on, the fit
    finds that AVT and next to no Abeta; with only factuo on, that Abeta and next to no AVT. The band
    is 2.5 relative standard errors of the mean of three sizes' sigmas, 50 pairs each."""
    band = 2.5 / math.sqrt(2 * (mismatch.MIN_PAIRS - 1)) / math.sqrt(len(mismatch.SIZES))
    vt = separated("nmos", "delvto_mm", tmp_path / "vt").coefficients
    assert abs(vt.avt_mv_um / (3.9 * math.sqrt(2)) - 1) <= band, vt
    assert vt.abeta_pct_um < 0.02, vt
    beta = separated("pmos", "factuo_mm", tmp_path / "beta").coefficients
    assert abs(beta.abeta_pct_um / (0.33 * math.sqrt(2)) - 1) <= band, beta
    assert beta.avt_mv_um < 0.05, beta


def test_fixed_seed_repeats(tmp_path):
    """SG13G2: the same seed prints the same figures; another seed other figures."""
    first = direct("sg13g2", tmp_path / "a")
    again = direct("sg13g2", tmp_path / "b")
    other = direct("sg13g2", tmp_path / "c", seed=DIRECT_SEED + 1)
    assert first == again
    assert all(first[f"ratio_pct_n{k}"] != other[f"ratio_pct_n{k}"] for k in range(1, N_DIRECT + 1))


def test_sigma_ratio_by_hand():
    # AVT 5 mV um, Abeta 1 % um, W x L = 10 x 2.5 um: sqrt(WL) = 5 um, so sigma(dVT) = 1 mV and
    # sigma(dbeta/beta) = 0.2 %. At gm/ID = 10 /V: 10 x 1 mV = 1 %; sqrt(1^2 + 0.2^2) % = 1.0198 %.
    c = Coefficients("sky130", "nmos", 5.0, 1.0)
    assert sigma_ratio(10.0, 10.0, 2.5, c) == pytest.approx(0.010198039, rel=1e-8)
    # W and L enter only as WL: unequal inputs in both orders agree
    assert sigma_ratio(10.0, 2.5, 10.0, c) == sigma_ratio(10.0, 10.0, 2.5, c)
    # only AVT, only Abeta
    assert sigma_ratio(10.0, 10.0, 2.5, Coefficients("sky130", "nmos", 5.0, 0.0)) == pytest.approx(0.01)
    assert sigma_ratio(10.0, 10.0, 2.5, Coefficients("sky130", "nmos", 0.0, 1.0)) == pytest.approx(0.002)
    for bad in ((0.0, 10.0, 2.5), (10.0, -1.0, 2.5), (10.0, 10.0, 0.0)):
        with pytest.raises(MismatchError):
            sigma_ratio(*bad, c)


def test_law_fit_by_hand_and_in_both_orders():
    # sigmas 2, 1, 0.5 mV at areas 1, 4, 16 um2 are 2 / sqrt(WL) exactly: A = 2 mV um, no deviation
    sizes = (Size(1, 1), Size(4, 1), Size(8, 2))
    law = fit_law(sizes, (2.0, 1.0, 0.5))
    assert law.a_um == pytest.approx(2.0) and all(abs(d) < 1e-9 for d in law.deviation_pct)
    # sigma x sqrt(WL) = 2.4, 2.0, 1.6: A is their mean, 2.0; deviations +20, 0, -20 %
    law = fit_law(sizes, (2.4, 1.0, 0.4))
    assert law.a_um == pytest.approx(2.0)
    assert law.deviation_pct == pytest.approx((20.0, 0.0, -20.0))
    back = fit_law(tuple(reversed(sizes)), (0.4, 1.0, 2.4))
    assert back.a_um == pytest.approx(law.a_um)
    assert back.deviation_pct == pytest.approx(tuple(reversed(law.deviation_pct)))
    # the worst deviation is the largest in size, whichever sign and order
    assert Law(1.0, (12.0, -15.0, 3.0)).worst_pct == -15.0
    assert Law(1.0, (3.0, -15.0, 12.0)).worst_pct == -15.0
    assert Law(1.0, (-12.0, 15.0)).worst_pct == 15.0 and Law(1.0, (15.0, -12.0)).worst_pct == 15.0


def spread(size: Size, pairs: int, vt_mv: float) -> Spread:
    return Spread(size, pairs, vt_mv, 0.1 * vt_mv, 20.0, 6.0)


def test_fit_refuses_too_few_samples(tmp_path):
    sizes = mismatch.SIZES
    ok = tuple(spread(z, mismatch.MIN_PAIRS, 5 / math.sqrt(z.area_um2)) for z in sizes)
    assert fit_spreads("sky130", "nmos", ok, 1).coefficients.avt_mv_um == pytest.approx(5.0)
    few = ok[:2] + (spread(sizes[2], mismatch.MIN_PAIRS - 1, 0.5),)
    with pytest.raises(MismatchError, match=f"{mismatch.MIN_PAIRS - 1} pairs at 25 x 4 um"):
        fit_spreads("sky130", "nmos", few, 1)
    with pytest.raises(MismatchError, match="distinct areas"):
        fit_spreads("sky130", "nmos", ok[:2], 1)
    with pytest.raises(MismatchError, match="10 pairs a size"):
        fit("sg13g2", "nmos", tmp_path / "work", pairs=10)
    assert not (tmp_path / "work").exists()


def test_unparsed_figure_raises():
    figs = {}
    for side in "ab":
        figs |= {f"vw_v_1{side}": 0.5, f"is_a_1{side}": 1e-5, f"gw_pv_1{side}": 20.0, f"gs_pv_1{side}": 6.0}
    dvt, dbeta, gw, gs = pair_values(figs, 1, 1)
    assert dvt[0] == 0 and dbeta[0] == 0 and (gw, gs) == (20.0, 6.0)
    del figs["is_a_1b"]
    with pytest.raises(MismatchError, match="is_a_1b"):
        pair_values(figs, 1, 1)


def good_body() -> dict:
    return {"kit": "sky130", "fits": [
        {"kit": "sky130", "device": "nmos", "avt_mv_um": 4.7, "abeta_pct_um": 0.08, "samples": 300,
         "sizes": [[4, 1], [10, 2], [25, 4]], "seed": 101},
        {"kit": "sky130", "device": "pmos", "avt_mv_um": 8.2, "abeta_pct_um": 0.19, "samples": 300,
         "sizes": [[4, 1], [10, 2], [25, 4]], "seed": 102}]}


def test_load_reads_and_refuses_naming_the_file(tmp_path):
    path = tmp_path / "pelgrom.json"
    path.write_text(json.dumps(good_body()))
    got = load(path)
    assert got["nmos"] == Coefficients("sky130", "nmos", 4.7, 0.08) and got["pmos"].avt_mv_um == 8.2
    with pytest.raises(MismatchError, match=str(tmp_path / "absent.json")):
        load(tmp_path / "absent.json")
    garbles = {
        "truncated": json.dumps(good_body())[:-20],
        "not_json": "avt_mv_um = 4.7\n",
        "no_fits": json.dumps({"kit": "sky130"}),
        "no_avt": json.dumps({"kit": "sky130", "fits": [{"kit": "sky130", "device": "nmos",
                                                          "abeta_pct_um": 0.1}]}),
        "text_avt": json.dumps({"kit": "sky130", "fits": [{"kit": "sky130", "device": "nmos",
                                                            "avt_mv_um": "4.7", "abeta_pct_um": 0.1}]}),
        "negative": json.dumps({"kit": "sky130", "fits": [{"kit": "sky130", "device": "nmos",
                                                           "avt_mv_um": -4.7, "abeta_pct_um": 0.1}]}),
        "other_kit": json.dumps({"kit": "sky130", "fits": [{"kit": "sg13g2", "device": "nmos",
                                                            "avt_mv_um": 4.7, "abeta_pct_um": 0.1}]}),
        "empty": json.dumps({"kit": "sky130", "fits": []}),
    }
    for name, text in garbles.items():
        bad = tmp_path / f"{name}.json"
        bad.write_text(text)
        with pytest.raises(MismatchError, match=str(bad)):
            load(bad)


def test_kit_not_on_the_machine(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        fit("nokit", "nmos", tmp_path / "work")
    with pytest.raises(KitError, match="nokit"):
        mismatch.main(["--kit", "nokit", "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()
    done = subprocess.run([sys.executable, "-m", "hoglet.mismatch", "--kit", "nokit", "--out",
                           str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "nokit" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "out").exists()
