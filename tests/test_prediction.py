"""check-prediction's verdicts: the bar just either side, a listed and an unlisted miss, a listed
miss now within the bar, a run with no value, a garbled or missing open list; the sampling band
and the decks it writes."""
import math

import pytest

from hoglet import spec
from hoglet.prediction import BAR_PCT, CASES, Figure, bench_deck, listed_misses, op_deck, sigma_band_pct, verdict


def fig(predicted: float, simulated: float | None) -> Figure:
    return Figure("sky130", "grid_10u_wide", "rout_up_mohm", predicted, simulated, 0.0)


def test_just_inside_the_bar_passes_and_just_past_fails():
    inside = fig(100 * (1 + BAR_PCT / 100) - 1e-6, 100.0)
    past = fig(100 * (1 + BAR_PCT / 100) + 1e-6, 100.0)
    assert verdict(inside, set()) == "pass"
    assert verdict(past, set()) == "FAIL"


@pytest.mark.parametrize("predicted, simulated", [(80.0, 100.0), (100.0, 80.0)])
def test_a_miss_either_way_round(predicted, simulated):
    f = fig(predicted, simulated)
    assert verdict(f, set()) == "FAIL"
    assert verdict(f, {f.key}) == "miss (listed)"


def test_a_listed_miss_now_within_the_bar_fails():
    f = fig(100 * (1 + BAR_PCT / 100) - 1e-6, 100.0)
    assert verdict(f, {f.key}).startswith("FAIL")
    assert verdict(fig(130.0, 100.0), {f.key}) == "miss (listed)"


def test_a_run_without_a_value_fails_even_when_listed():
    f = fig(10.0, None)
    assert verdict(f, {f.key}) == "FAIL (no value)"


def test_the_open_list_is_read_by_key(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\n\nhoglet:miss:prediction/sky130/grid_10u_wide/rout_up_mohm  47 % low\n"
                       "hoglet:miss:other  x y z\n")
    assert listed_misses(pending) == {"hoglet:miss:prediction/sky130/grid_10u_wide/rout_up_mohm"}


def test_a_missing_open_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "none")


def test_sigma_band():
    assert sigma_band_pct(60) == pytest.approx(196 / math.sqrt(118))
    assert sigma_band_pct(20) > sigma_band_pct(60) > BAR_PCT
    with pytest.raises(ValueError):
        sigma_band_pct(1)


def test_decks_take_the_points_own_window_and_current(tmp_path):
    sp = spec.load(CASES / "grid_50u_narrow.toml")
    ks = sp.kit("sg13g2")
    charge = bench_deck("charge", sp, ks, tmp_path / "chargepump.spice", tmp_path / "pump.param", 7)
    iref = next(line for line in charge.splitlines() if line.startswith(".param iref="))
    assert float(iref.split("=")[1]) == pytest.approx(50e-6, rel=1e-9)
    assert ".option seed=7" in charge and f".param vlo={ks.window_lo_v}" in charge
    assert f".include {tmp_path / 'pump.param'}" in charge and "qnet_hi_fc" in charge
    op = op_deck(sp, ks, tmp_path / "chargepump.spice", tmp_path / "pump.param")
    assert f"vout out 0 {ks.window_mid_v}" in op and "print a_on_v b_on_v vbpc_v vbnc_v" in op
    with pytest.raises(FileNotFoundError):
        bench_deck("nobench", sp, ks, tmp_path / "chargepump.spice", tmp_path / "pump.param", None)
