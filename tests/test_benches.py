"""The benches' own measurements, run by ngspice on an ideal pump (tests/cases/ideal_pump.spice)
whose currents are set here, so every figure has a value known by hand: unequal currents in both
orders (design review O4), a current that moves with V(OUT), a resistor across OUT behind a
capacitance that moves with V(OUT), a leak of either sign, a pump with a dead zone shorter than
tphase (second review, case 1) and a net charge still drifting (case 3)."""
import math
from pathlib import Path

import pytest

from hoglet.ngspice import SimError, figures, run

ROOT = Path(__file__).resolve().parent.parent
IDEAL = Path(__file__).resolve().parent / "cases" / "ideal_pump.spice"
SLOW_ON = Path(__file__).resolve().parent / "cases" / "ideal_pump_slow_on.spice"
CORNER = dict(vdd=1.8, vlo=0.35, vhi=1.45, iref=10e-6, fref=4.6035e6, tphase=1e-9, tedge=100e-12)
PUMP = dict(iup=10e-6, idn=10e-6, kup=1e-4, kdn=1e-4, vmid0=0.9, drift=0.0, tau=1.0, ileak0=0.0,
            idd0=5e-6, ton=1e-12, tpulse=1.5e-9)


def run_bench(name: str, tmp_path: Path, pump: Path = IDEAL, **over) -> dict[str, float]:
    """The bench deck with its title, the corner's and the pump's parameters, and an ideal pump."""
    return run_bench_raw(tmp_path, (ROOT / "benches" / f"{name}.sp").read_text(), CORNER | PUMP | over, pump)


@pytest.mark.parametrize("iup, idn", [(10e-6, 9.8e-6), (9.8e-6, 10e-6)])
def test_iout_unequal_currents_both_orders(tmp_path, iup, idn):
    f = run_bench("iout", tmp_path, iup=iup, idn=idn)
    assert f["iup_mid_ua"] == pytest.approx(iup * 1e6, rel=1e-4)
    assert f["idn_mid_ua"] == pytest.approx(idn * 1e6, rel=1e-4)
    mm = 200 * (iup - idn) / (iup + idn)
    assert f["mismatch_mid_pct"] == pytest.approx(mm, rel=1e-3)
    assert f["mismatch_max_pct"] == pytest.approx(abs(mm), rel=1e-3)


def test_iout_reads_one_pump():
    # a Monte Carlo sample must read the up and down currents of the same pump
    deck = (ROOT / "benches" / "iout.sp").read_text()
    instances = [line for line in deck.splitlines() if line.split()[-1:] == ["chargepump"]]
    assert len(instances) == 1


@pytest.mark.parametrize("kup, kdn", [(0.05, 1e-4), (1e-4, -0.08)])
def test_iout_current_over_the_window(tmp_path, kup, kdn):
    # I = I0 (1 + k (V - 0.9)): the largest deviation from mid-window is k x 0.55 V, and
    # rout = 1 / (k I0). Every pump here has k of 1e-4 /V at least (an infinite output
    # resistance would divide by zero in the bench, as no pump does)
    f = run_bench("iout", tmp_path, kup=kup, kdn=kdn)
    k = max(abs(kup), abs(kdn))
    assert f["ipump_dev_max_pct"] == pytest.approx(100 * k * 0.55, rel=2e-3)
    side = "up" if abs(kup) > abs(kdn) else "dn"
    assert f[f"rout_{side}_mohm"] == pytest.approx(1 / (k * 10e-6) / 1e6, rel=2e-3)
    # the difference peaks at a window end: k x 0.55 of 10 uA over the smallest mean
    assert f["mismatch_max_pct"] >= 100 * k * 0.55 * 0.99


def test_iout_reads_a_resistor_behind_a_capacitance_that_moves(tmp_path):
    # 1 uA on the narrow window, 4 Gohm across OUT and 150 fF at mid-window falling e-fold in
    # 0.2 V, as on the 1 uA grid pump: between the reading points the capacitance's current at the
    # ramp's rate changes about as much as the resistor's, and the ramp alone read 32.6 Gohm
    pump = tmp_path / "pump.spice"
    pump.write_text(IDEAL.read_text().replace(".ends chargepump", (
        "rout OUT VSS 4G\n"
        "bcout OUT VSS i = ddt(150f * 0.2 * (1 - exp(-(v(OUT, VSS) - 0.9) / 0.2)))\n"
        ".ends chargepump")))
    f = run_bench_raw(tmp_path, (ROOT / "benches" / "iout.sp").read_text(),
                      CORNER | PUMP | dict(vlo=0.7, vhi=1.1, iref=1e-6, iup=1e-6, idn=1e-6, kup=0.0, kdn=0.0),
                      pump)
    assert f["rout_up_mohm"] == pytest.approx(4000, rel=1e-3)
    assert f["rout_dn_mohm"] == pytest.approx(4000, rel=1e-3)
    assert f["iup_mid_ua"] == pytest.approx(1 - 0.9 / 4e9 * 1e6, rel=1e-6)
    assert f["idn_mid_ua"] == pytest.approx(1 + 0.9 / 4e9 * 1e6, rel=1e-6)


@pytest.mark.parametrize("ileak", [0.5e-9, -0.5e-9])
def test_leak_either_sign(tmp_path, ileak):
    f = run_bench("leak", tmp_path, ileak0=ileak)
    assert f["ileak_max_na"] == pytest.approx(0.5, rel=1e-3)
    assert f["ileak_mid_na"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("iup, idn", [(10.2e-6, 10e-6), (10e-6, 10.2e-6)])
def test_charge_net_charge_both_orders(tmp_path, iup, idn):
    # each side conducts for the pulse's width at half height, tpulse + tedge
    f = run_bench("charge", tmp_path, iup=iup, idn=idn)
    width = PUMP["tpulse"] + CORNER["tedge"]
    q = (iup - idn) * width * 1e15
    for key in ("qnet_lo_fc", "qnet_mid_fc", "qnet_hi_fc"):
        assert f[key] == pytest.approx(q, abs=0.01)
    assert f["qnet_max_fc"] == pytest.approx(abs(q), abs=0.01)
    # the phase step is the leading side's current for tphase, against iref x tphase
    assert f["qgain_err_max_pct"] == pytest.approx(100 * (max(iup, idn) - 10e-6) / 10e-6, abs=0.2)
    assert f["idd_avg_ua"] == pytest.approx(5.0, rel=1e-3)
    assert f["qdrift_max_fc"] < 0.005


def test_dead_zone_passes_the_1ns_step_and_fails_the_small_ones(tmp_path):
    # second review, case 1: each side needs 0.65 ns to turn on, tpulse 0.5 ns (0.6 ns wide at half
    # height with 0.1 ns edges). The locked pump gives no charge; a 1 ns step gives (1.6 - 0.65) ns
    # of 10 uA, 5 % short, and passes phase_gain; 0.1 ns gives 0.05 ns of current (50 % short) and
    # 0.2 ns gives 0.15 ns (25 % short), so charge_small fails it. The slow pump's delayed corners
    # move each charge by up to about 0.06 fC, so the percentages carry up to 7 points.
    over = dict(ton=0.65e-9, tpulse=0.5e-9)
    (tmp_path / "big").mkdir()
    big = run_bench("charge", tmp_path / "big", SLOW_ON, **over)
    assert big["qnet_max_fc"] < 0.01
    assert big["qgain_err_max_pct"] == pytest.approx(5.0, abs=3.0) and big["qgain_err_max_pct"] < 20
    (tmp_path / "small").mkdir()
    small = run_bench("charge_small", tmp_path / "small", SLOW_ON, **over)
    assert small["gs_u1_pct"] == pytest.approx(50.0, abs=7.0)
    assert small["gs_u2_pct"] == pytest.approx(25.0, abs=7.0)
    assert small["qgain_small_err_max_pct"] > 20


@pytest.mark.miss("hoglet:miss:benches/ideal_small_steps")
def test_no_dead_zone_passes_the_small_steps(tmp_path):
    f = run_bench("charge_small", tmp_path)
    assert f["qgain_small_err_max_pct"] < 0.01


@pytest.mark.parametrize("tau, drift", [(3.2e-6, 0.05), (0.5e-6, 0.3)])
def test_settling_reads_the_drift_still_to_come(tmp_path, tau, drift):
    # second review, case 3: a node of 3.2 us (about 15 cycles) moves the up current. Cycle k
    # gives iup x drift x integral of exp(-t / tau) over its pulse; successive changes fall by
    # r = exp(-T / tau), and the drift to come after the last is d2 r / (1 - r). A node of 0.5 us
    # (r = 0.65) as well. The bench reads the locked cycles 6 to 8.
    f = run_bench("charge", tmp_path, drift=drift, tau=tau)
    per = 1 / CORNER["fref"]
    width = PUMP["tpulse"] + CORNER["tedge"]
    q = [10e-6 * drift * width * math.exp(-(k * per + 20e-9) / tau) * 1e15 for k in (5, 6, 7)]
    d2 = q[2] - q[1]
    r = math.exp(-per / tau)
    assert f["qdrift_lo_fc"] == pytest.approx(abs(d2 * r / (1 - r)), rel=0.05)
    assert f["qdrift_max_fc"] > 0.1


@pytest.mark.parametrize("drift", [0.001, 0.01])
def test_a_growing_drift_reads_as_unsettled(tmp_path, drift):
    f = run_bench("charge", tmp_path, drift=drift, tau=-1e-6)
    assert f["qdrift_max_fc"] == 999


def test_powerup_reads_a_pump_that_starts(tmp_path):
    f = run_bench("powerup", tmp_path, iup=10e-6, idn=9.8e-6)
    assert f["iup_fast_ua"] == pytest.approx(10.0, rel=1e-4)
    assert f["iup_slow_ua"] == pytest.approx(10.0, rel=1e-4)
    assert f["idn_fast_ua"] == pytest.approx(9.8, rel=1e-4)
    assert f["idn_slow_ua"] == pytest.approx(9.8, rel=1e-4)
    assert f["istart_min_ua"] == pytest.approx(9.8, rel=1e-4)


@pytest.mark.parametrize("iup, idn", [(10e-6, 9.3e-6), (9.3e-6, 10e-6)])
def test_powerup_takes_the_least_current_in_either_order(tmp_path, iup, idn):
    f = run_bench("powerup", tmp_path, iup=iup, idn=idn)
    assert f["istart_min_ua"] == pytest.approx(9.3, rel=1e-4)


def test_powerup_fails_a_pump_whose_bias_is_held_off(tmp_path):
    # the startup rows hold istart_min_ua at 9 uA or more
    f = run_bench("powerup", tmp_path, iup=0.0, idn=0.0)
    assert f["istart_min_ua"] < 9


def test_powerup_reference_cannot_pull_ibias_above_vdd(tmp_path):
    # the ideal pump loads IBIAS with 650 kohm: 10 uA would need 6.5 V, so the source gives what VDD allows
    pump = tmp_path / "pump.spice"
    pump.write_text(IDEAL.read_text().replace("rb IBIAS VSS 65k", "rb IBIAS VSS 650k"))
    deck = (ROOT / "benches" / "powerup.sp").read_text().replace(
        "print iup_fast_ua", "let vib = v(ib)[length(v(ib)) - 1]\nprint vib iup_fast_ua")
    f = run_bench_raw(tmp_path, deck, CORNER | PUMP, pump)
    assert 1.5 < f["vib"] < 1.8


@pytest.mark.parametrize("bench", ["iout", "powerup"])
def test_a_bench_without_its_parameters_fails(tmp_path, bench):
    values = CORNER | PUMP
    del values["iref"]
    body = (ROOT / "benches" / f"{bench}.sp").read_text()
    with pytest.raises(SimError):
        run_bench_raw(tmp_path, body, values)


def run_bench_raw(tmp_path: Path, body: str, values: dict, pump: Path = IDEAL) -> dict:
    title, rest = body.split("\n", 1)
    deck = (title + "\n" + "".join(f".param {k} = {v!r}\n" for k, v in values.items())
            + f".include {pump}\n" + rest)
    return figures(run(None, deck, tmp_path))
