"""CI's walk of the own pump: it passes only when lock, drc, lvs, pex and lef pass and the iout run
at tt finds both current rows met, and fails on a missing, garbled or partial report or printout."""
import json

import pytest

from hoglet import own_report

SIM = """iout tt: iup_mid_ua=14.98, idn_mid_ua=15.01
row pump_current_up, met: 14.98 uA (at least 13.5, at most 16.5) at tt
row pump_current_down, met: 15.01 uA (at least 13.5, at most 16.5) at tt
row mismatch_window, met: 0.3 % (at most 2) at tt
"""


def report(**changes) -> dict:
    checks = {name: {"status": "pass", "items": []} for name in ("lock", "drc", "lvs", "pex", "lef")}
    for key, value in changes.items():
        checks[key] = value
    return {"name": "own_15u_sky130", "verdict": "PARTIAL", "checks": checks}


def run(tmp_path, capsys, body=None, sim=SIM) -> tuple[int, str]:
    path = tmp_path / "report.json"
    path.write_text(body if isinstance(body, str) else json.dumps(body or report()))
    log = tmp_path / "sim.log"
    if sim is not None:
        log.write_text(sim)
    code = own_report.main([str(path), str(log)])
    return code, capsys.readouterr().out


def test_a_clean_drawing_at_its_current_passes(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 0 and "reads PARTIAL" in out


@pytest.mark.parametrize("check", ["lock", "drc", "lvs", "pex", "lef"])
def test_each_drawing_check_must_pass(tmp_path, capsys, check):
    code, out = run(tmp_path, capsys, report(**{check: {"status": "fail", "items": []}}))
    assert code == 1 and f"FAIL {check}: fail" in out


def test_a_check_left_out_fails(tmp_path, capsys):
    body = report()
    del body["checks"]["lvs"]
    code, out = run(tmp_path, capsys, body)
    assert code == 1 and "lvs: not in the report" in out


@pytest.mark.parametrize("row", ["pump_current_up", "pump_current_down"])
def test_a_current_row_missed_or_absent_fails(tmp_path, capsys, row):
    code, out = run(tmp_path, capsys, sim=SIM.replace(f"row {row}, met", f"row {row}, missed"))
    assert code == 1 and f"{row}: missed" in out
    code, out = run(tmp_path, capsys, sim="\n".join(l for l in SIM.splitlines() if row not in l))
    assert code == 1 and f"{row}: not in the iout run's output" in out


@pytest.mark.parametrize("body", ["{not json", json.dumps([1, 2]), json.dumps({"name": "x"})])
def test_a_garbled_report_fails(tmp_path, capsys, body):
    code, out = run(tmp_path, capsys, body)
    assert code == 1 and "FAIL" in out


def test_a_missing_report_or_printout_fails(tmp_path, capsys):
    assert own_report.main([str(tmp_path / "none.json"), str(tmp_path / "none.log")]) == 1
    assert "missing" in capsys.readouterr().out
    code, out = run(tmp_path, capsys, sim=None)
    assert code == 1 and "sim.log is missing" in out
