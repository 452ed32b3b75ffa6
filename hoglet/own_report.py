"""CI's walk of the own pump at tt, read where signoff cannot end OPEN: a configuration outside the
locked names can hold no pending row, so a pump whose rows miss reads FAIL whatever else holds.
This stands in with the least that CI needs: the sign-off of the drawing (lock, drc, lvs, pex, lef)
passes, and signoff's iout run at tt finds both current rows met for the pump's own current."""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

MUST_PASS = ("lock", "drc", "lvs", "pex", "lef")
CURRENT_ROWS = ("pump_current_up", "pump_current_down")


class ReportError(ValueError):
    pass


def read(path: Path) -> dict:
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing: the sign-off did not run") from None
    except (ValueError, UnicodeDecodeError):
        raise ReportError(f"{path} is garbled") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path} has no checks")
    return report


def current_rows(sim_log: str) -> dict[str, str]:
    """The verdicts `signoff sim` prints, one line a row: "row NAME, met: ..." or "missed"."""
    return {m.group(1): m.group(2) for m in re.finditer(r"^row (\w+), (met|missed)\b", sim_log, re.M)}


def problems(report: dict, rows: dict[str, str]) -> list[str]:
    """What keeps the walk from standing in for an OPEN verdict; none when it does."""
    checks = report["checks"]
    out = []
    for name in MUST_PASS:
        status = checks.get(name, {}).get("status")
        if status != "pass":
            out.append(f"{name}: {status or 'not in the report'}")
    for row in CURRENT_ROWS:
        if row not in rows:
            out.append(f"spec {row}: not in the iout run's output")
        elif rows[row] != "met":
            out.append(f"spec {row}: {rows[row]}")
    return out


def missed(report: dict) -> list[str]:
    return [f"{check} {item.get('name')}: {item.get('text', '')}"
            for check, body in report["checks"].items() if isinstance(body, dict)
            for item in body.get("items", []) if isinstance(item, dict) and item.get("status") == "fail"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hoglet.own_report")
    parser.add_argument("report", type=Path, help="build/signoff/NAME/report.json")
    parser.add_argument("sim_log", type=Path, help="the printout of signoff sim CONFIG iout --corner tt")
    args = parser.parse_args(argv)
    try:
        report = read(args.report)
        rows = current_rows(args.sim_log.read_text())
    except ReportError as e:
        print(f"own-report: FAIL {e}")
        return 1
    except (FileNotFoundError, UnicodeDecodeError):
        print(f"own-report: FAIL {args.sim_log} is missing or garbled")
        return 1
    print(f"own-report: {report.get('name')} reads {report.get('verdict')}")
    for line in missed(report):
        print(f"own-report: missed {line}")
    found = problems(report, rows)
    for line in found:
        print(f"own-report: FAIL {line}")
    print("own-report: " + ("FAIL" if found else "pass (lock, drc, lvs, pex, lef, and both current rows at tt)"))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
