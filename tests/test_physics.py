"""The tool's equations against hand calculations written here, and the channel-length fit
against the analytic table it was drawn from."""
import math

import numpy as np
import pytest

import synthetic_table as syn
from hoglet.lookup import load
from hoglet.physics import (cascode_rout_ohm, channel_charge_c, degenerated_rout_ohm, feedthrough_c, fit_lambda,
                            injected_charge_c, Coefficients, sigma_ratio, slew_charge_c, turn_on_charge_c)


def test_channel_charge_by_hand():
    # W = 1 um, L = 0.15 um, Cox = 8.4 fF/um2, VGS - VT = 1.8 - 0.5 = 1.3 V:
    # 1 x 0.15 x 8.4e-15 x 1.3 = 1.638e-15 C; half of it to each side, 0.819 fC.
    assert channel_charge_c(1.0, 0.15, 8.4e-15, 1.8, 0.5) == pytest.approx(1.638e-15, rel=1e-9)
    assert injected_charge_c(1.0, 0.15, 8.4e-15, 1.8, 0.5) == pytest.approx(0.819e-15, rel=1e-9)


def test_an_off_switch_holds_no_channel_charge():
    assert channel_charge_c(1.0, 0.15, 8.4e-15, 0.3, 0.5) == 0.0


def test_feedthrough_by_hand():
    # 0.3 fF of overlap under a 1.8 V gate swing: 0.54 fC
    assert feedthrough_c(0.3e-15, 1.8) == pytest.approx(0.54e-15, rel=1e-9)


def test_mirror_sigma_by_hand():
    # gm/ID 15 /V, W x L = 64 x 2 um, AVT 7.8 mV um, Abeta 1 % um:
    # sqrt((15 x 0.0078)^2 + 0.01^2) / sqrt(128) = 0.117426 / 11.3137 = 1.0379 %
    c = Coefficients("sky130", "pmos", 7.8, 1.0)
    assert sigma_ratio(15, 64, 2, c) == pytest.approx(0.010379, rel=1e-3)


def test_turn_on_charge_keeps_its_sign_in_both_orders():
    # 10 fF slewed from V(OUT) = 0.35 V to A_on = 1.6 V takes 12.5 fC; back down, -12.5 fC
    assert turn_on_charge_c(10e-15, 1.6, 0.35) == pytest.approx(12.5e-15)
    assert turn_on_charge_c(10e-15, 0.35, 1.6) == pytest.approx(-12.5e-15)


def test_slew_charge_of_a_linear_capacitance():
    v = np.linspace(0, 1.8, 37)
    c = 10e-15 + 5e-15 * v                 # integral from 0.35 to 1.45: 10 x 1.1 + 2.5 x (1.45^2 - 0.35^2)
    expect = (10 * 1.1 + 2.5 * (1.45 ** 2 - 0.35 ** 2)) * 1e-15
    assert slew_charge_c(v, c, 0.35, 1.45) == pytest.approx(expect, rel=1e-9)
    assert slew_charge_c(v, c, 1.45, 0.35) == pytest.approx(-expect, rel=1e-9)


def test_slew_charge_off_the_grid_is_refused():
    v = np.linspace(0, 1.8, 37)
    with pytest.raises(ValueError):
        slew_charge_c(v, np.ones_like(v), 0.35, 1.85)


def test_lambda_fit_follows_the_table(tmp_path):
    # the analytic table has gds / ID = lambda / (1 + lambda VDS), lambda = 0.08 L^-1: close to a
    # power law in L at long L, bent at short L, so the fit's exponent lies a little under 1
    fit = fit_lambda(load(syn.write(tmp_path / "t.npz")), 0.9, 12.0)
    assert 0.85 < fit.b <= 1.0
    for l in (0.5, 1.0, 2.0, 4.0, 8.0):
        lam = syn.A_PER_V * l ** -syn.B
        assert fit.lambda_per_v(l) == pytest.approx(lam / (1 + lam * 0.9), rel=0.10)
    assert math.isfinite(fit.worst_error_pct) and fit.worst_error_pct < 15


def test_cascoded_source_over_its_switch_by_hand():
    # ro 680 kOhm, gm + gmb 165 uS over a 170 Ohm switch: 680e3 + 170 (1 + 112.2) = 699.2 kOhm;
    # under a cascode of gm + gmb 187 uS, ro 845 kOhm: 699.2e3 + 845e3 + 187e-6 x 845e3 x 699.2e3 = 111.99 MOhm
    source = degenerated_rout_ohm(680e3, 165e-6, 170.0)
    assert source == pytest.approx(680e3 + 170 * (1 + 165e-6 * 680e3), rel=1e-12)
    assert cascode_rout_ohm(187e-6, 845e3, source) == pytest.approx(111.99e6, rel=1e-3)
    assert degenerated_rout_ohm(680e3, 165e-6, 0.0) == 680e3
