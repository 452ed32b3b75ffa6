"""check-prediction's verdicts: the bar just either side, a listed and an unlisted miss, a listed
miss now within the bar, a run with no value, a garbled or missing open list."""
import math

import pytest

from hoglet.prediction import BAR_PCT, Figure, listed_misses, sigma_band_pct, verdict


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
    assert sigma_band_pct(60) == pytest.approx(100 / math.sqrt(118))
    assert sigma_band_pct(20) > sigma_band_pct(60)
