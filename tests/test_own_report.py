"""The own pump's report check: it passes only when lock, drc, lvs and pex pass and both current
rows are met, and fails on a missing, garbled or partial report."""
import json

import pytest

from hoglet import own_report


def report(**changes) -> dict:
    checks = {name: {"status": "pass", "items": []} for name in ("lock", "drc", "lvs", "pex", "goals")}
    checks["spec"] = {"status": "fail", "items": [
        {"name": "pump_current_up", "status": "pass", "text": "15.0 uA"},
        {"name": "pump_current_down", "status": "pass", "text": "15.0 uA"},
        {"name": "phase_gain", "status": "fail", "text": "93 % (at most 20)"}]}
    for key, value in changes.items():
        checks[key] = value
    return {"name": "own_15u_sky130", "verdict": "FAIL", "checks": checks}


def run(tmp_path, body, capsys) -> tuple[int, str]:
    path = tmp_path / "report.json"
    path.write_text(body if isinstance(body, str) else json.dumps(body))
    code = own_report.main([str(path)])
    return code, capsys.readouterr().out


def test_a_clean_drawing_at_its_current_passes_and_prints_its_misses(tmp_path, capsys):
    code, out = run(tmp_path, report(), capsys)
    assert code == 0
    assert "missed spec phase_gain: 93 %" in out and "reads FAIL" in out


@pytest.mark.parametrize("check", ["lock", "drc", "lvs", "pex"])
def test_each_drawing_check_must_pass(tmp_path, capsys, check):
    code, out = run(tmp_path, report(**{check: {"status": "fail", "items": []}}), capsys)
    assert code == 1 and f"FAIL {check}: fail" in out


def test_a_check_left_out_fails(tmp_path, capsys):
    body = report()
    del body["checks"]["lvs"]
    code, out = run(tmp_path, body, capsys)
    assert code == 1 and "lvs: not in the report" in out


@pytest.mark.parametrize("row", ["pump_current_up", "pump_current_down"])
def test_a_current_row_missed_or_absent_fails(tmp_path, capsys, row):
    body = report()
    items = body["checks"]["spec"]["items"]
    next(i for i in items if i["name"] == row)["status"] = "fail"
    assert run(tmp_path, body, capsys)[0] == 1
    body["checks"]["spec"]["items"] = [i for i in items if i["name"] != row]
    code, out = run(tmp_path, body, capsys)
    assert code == 1 and f"{row}: not in the report" in out


@pytest.mark.parametrize("body", ["{not json", json.dumps([1, 2]), json.dumps({"name": "x"})])
def test_a_garbled_report_fails(tmp_path, capsys, body):
    code, out = run(tmp_path, body, capsys)
    assert code == 1 and "FAIL" in out


def test_a_missing_report_fails(tmp_path, capsys):
    assert own_report.main([str(tmp_path / "none.json")]) == 1
    assert "missing" in capsys.readouterr().out
