"""The behavioural model's card fit and its check against the transistors: each tolerance just met
and just missed, the worst picked in either order, and missing or garbled runs that fail."""
import math

import pytest

from hoglet import model_card as card
from hoglet import model_check as check

CORNER = card.Corner(vdd=1.8, vlo=0.35, vhi=1.45, iref=10e-6, fref=4.6035e6, tphase=1e-9, tedge=100e-12,
                     tpulse=2e-9)


def figures_of(tolerances=check.TOLERANCES, **changes) -> dict[str, dict[str, float]]:
    found: dict[str, dict[str, float]] = {}
    for t in tolerances:
        found.setdefault(t.bench, {})[t.name] = 10.0
    for figure, value in changes.items():
        bench, name = figure.split("__")
        found[bench][name] = value
    return found


# checker
@pytest.mark.parametrize("figure, within, past", [
    ("iout__iup_mid_ua", 10.0999, 10.1001),
    ("iout__idn_mid_ua", 9.9001, 9.8999),
    ("iout__mismatch_max_pct", 10.0999, 10.1001),
    ("iout__mismatch_mid_pct", 9.9001, 9.8999),
    ("charge__qnet_lo_fc", 10.2999, 10.3001),
    ("charge__qnet_max_fc", 9.7001, 9.6999),
    ("charge__gdn_hi_pct", 11.9999, 12.0001),
    ("charge__qgain_err_max_pct", 8.0001, 7.9999),
    ("charge__idd_avg_ua", 10.0999, 10.1001),
])
def test_each_tolerance_just_met_and_just_missed(figure, within, past):
    transistors = figures_of()
    assert all(row.ok for row in check.compare("tt", transistors, figures_of(**{figure: within})))
    rows = check.compare("tt", transistors, figures_of(**{figure: past}))
    assert [row.tolerance.figure for row in rows if not row.ok] == [figure.replace("__", ".")]


def test_a_relative_tolerance_reads_the_transistors_figure():
    t = check.Tolerance("iout.iup_mid_ua", 1.0, "%")
    assert check.Row("tt", t, 5.0, 5.049).ok and not check.Row("tt", t, 5.0, 5.051).ok
    assert not check.Row("tt", t, 0.0, 0.0001).ok


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_row_is_picked_in_either_order(order):
    rows = check.compare("tt", figures_of(), figures_of(charge__qnet_lo_fc=10.2, charge__qnet_hi_fc=10.05,
                                                         charge__gup_mid_pct=11.5, charge__gdn_lo_pct=9.0))
    found = check.worst(rows[::order])
    assert found["0.3 fC"].tolerance.figure == "charge.qnet_lo_fc"
    assert found["2 points"].tolerance.figure == "charge.gup_mid_pct"


@pytest.mark.parametrize("side", ["transistors", "model"])
def test_a_figure_missing_on_either_side_fails(side):
    full, short = figures_of(), figures_of()
    del short["charge"]["qnet_mid_fc"]
    transistors, model = (short, full) if side == "transistors" else (full, short)
    with pytest.raises(check.CheckError, match=f"{side}' charge run printed no qnet_mid_fc"):
        check.compare("ss_cold", transistors, model)


def test_a_log_is_read_with_its_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("qnet_lo_fc          =  -1.73930e+00\nil_hi_a = 6.1e-11 at=  1.1e-03\n"
                   "Total analysis time (seconds) = 233.292\n")
    found, seconds = check.read_log(log)
    assert found == {"qnet_lo_fc": -1.7393, "il_hi_a": 6.1e-11} and seconds == 233.292


@pytest.mark.parametrize("body", [b"\xff\xfe garbled", b"no figures here\n", b"qnet_lo_fc = failed\n",
                                  b"Total analysis time (seconds) = soon\nqnet_lo_fc = 1\n"])
def test_a_garbled_log_fails(tmp_path, body):
    log = tmp_path / "run.log"
    log.write_bytes(body)
    with pytest.raises(check.CheckError):
        check.read_log(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(check.CheckError, match="missing"):
        check.read_log(tmp_path / "iout" / "tt" / "run.log")


def test_the_check_fails_without_a_sign_off_run(tmp_path, capsys):
    assert check.main(["--spec", str(tmp_path / "spec"), "--out", str(tmp_path / "model")]) == 1
    assert "FAIL" in capsys.readouterr().out


# card
def test_the_ramp_area_by_hand():
    assert card.ramp_area(0, 1e-9, 2e-9, 4e-9) == 0
    assert card.ramp_area(2e-9, 4e-9, 2e-9, 4e-9) == pytest.approx(0.5e-9)
    assert card.ramp_area(0, 10e-9, 2e-9, 4e-9) == pytest.approx(2e-9 + 4e-9)
    assert card.ramp_area(0, 1e-9, -4e-9, 8e-9) == pytest.approx((0.5 + 0.625) / 2 * 1e-9)


@pytest.mark.parametrize("share", [0.05, 0.3, 0.9])
def test_a_delay_gives_back_its_phase_step(share):
    delay = card.fit_delay(CORNER, share, 3e-9)
    assert card.ramp_area(CORNER.width, CORNER.width + CORNER.tphase, delay, 3e-9) / CORNER.tphase == \
        pytest.approx(share, abs=1e-9)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1])
def test_a_step_no_ramp_can_give_fails(share):
    with pytest.raises(card.CardError):
        card.fit_delay(CORNER, share, 3e-9)


def test_the_rise_comes_from_the_small_step():
    rise, delay = 5e-9, 1.2e-9
    steps = {level: card.ramp_area(CORNER.width, CORNER.width + CORNER.tphase, delay, rise) / CORNER.tphase
             for level in ("lo", "mid", "hi")}
    small = card.ramp_area(CORNER.width, CORNER.width + card.SMALL_LEAD_S, delay, rise) / card.SMALL_LEAD_S
    delays, fitted = card.fit_side(CORNER, steps, small)
    assert fitted == pytest.approx(rise, rel=1e-4) and delays[1] == pytest.approx(delay, abs=1e-13)


@pytest.mark.parametrize("knees", [(0.06, 0.09), (0.09, 0.06)])
def test_the_knees_give_back_the_window_figures_whichever_side_sets_them(knees):
    up, dn = (10.0e-6, 110e6, knees[0]), (10.004e-6, 60e6, knees[1])
    mismatch, deviation = card.window_figures(CORNER, up, dn)
    kup, kdn = card.fit_knees(CORNER, up[0], dn[0], up[1], dn[1], mismatch, deviation)
    again = card.window_figures(CORNER, (up[0], up[1], kup), (dn[0], dn[1], kdn))
    assert again == pytest.approx((mismatch, deviation), abs=card.KNEE_FIT_PCT)


def test_window_figures_no_knee_can_give_fail():
    with pytest.raises(card.CardError, match="no knee"):
        card.fit_knees(CORNER, 10e-6, 10e-6, 110e6, 60e6, 3.0, 0.1)


def test_the_card_names_a_figure_for_every_parameter():
    side = card.Side(10e-6, 1e8, 0.08, (1e-9, 0.0, -1e-9), 5e-9)
    text = card.text(card.Card(CORNER, side, side, (1e-15, 0, -1e-15), 23e-6, (0, 1e-11, 2e-11)), "tt", "run X")
    lines = text.splitlines()
    assert lines[0].startswith("* chargepump_tt.lib: written by python -m hoglet.model_card from run X")
    params = [line for line in lines if line.startswith("+ ")]
    assert len(params) == 24 and all("  $ " in line for line in params)


def test_figures_read_the_last_number_of_each_name():
    found = card.figures("a_fc = 1\nA_fc = 2.5e-3\nb = nan\nc = oops\nvdd 1.8\n")
    assert found == {"a_fc": 2.5e-3} and not any(math.isnan(v) for v in found.values())


def test_the_corner_comes_from_the_deck(tmp_path):
    folder = tmp_path / "charge" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param vdd=1.8\n.param vlo=0.35\n.param vhi=1.45\n.param iref=1e-05\n"
                                   ".param fref=4603500.0\n.param tphase=1e-09\n.param tedge=1e-10\n"
                                   ".param vmid = {(vlo + vhi) / 2}\n.param vdd=9\n")
    assert card.corner_of(tmp_path, "tt", 2e-9) == CORNER
    with pytest.raises(card.CardError, match="missing"):
        card.corner_of(tmp_path, "ss_cold", 2e-9)


def test_the_generator_fails_on_a_missing_run(tmp_path, capsys):
    assert card.main(["--spec", str(tmp_path), "--source", "none", "--out", str(tmp_path / "out")]) == 1
    assert "FAIL" in capsys.readouterr().out and not (tmp_path / "out").exists()
