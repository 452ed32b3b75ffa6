"""The own pump's sign-off report, read where signoff cannot end OPEN: a configuration outside the
locked names can hold no pending row, so a pump whose rows miss reads FAIL whatever else holds.
This stands in with the least that CI needs of it: the drawing is clean and matched, the lock
holds, and the pump carries the current its own rows ask for."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

MUST_PASS = ("lock", "drc", "lvs", "pex")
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


def problems(report: dict) -> list[str]:
    """What keeps the report from standing in for an OPEN verdict; none when it does."""
    checks = report["checks"]
    out = []
    for name in MUST_PASS:
        status = checks.get(name, {}).get("status")
        if status != "pass":
            out.append(f"{name}: {status or 'not in the report'}")
    items = {i.get("name"): i for i in checks.get("spec", {}).get("items", []) if isinstance(i, dict)}
    for row in CURRENT_ROWS:
        item = items.get(row)
        if item is None:
            out.append(f"spec {row}: not in the report")
        elif item.get("status") != "pass":
            out.append(f"spec {row}: {item.get('status')}, {item.get('text', '')}")
    return out


def missed(report: dict) -> list[str]:
    return [f"{check} {item.get('name')}: {item.get('text', '')}"
            for check, body in report["checks"].items() if isinstance(body, dict)
            for item in body.get("items", []) if isinstance(item, dict) and item.get("status") == "fail"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hoglet.own_report")
    parser.add_argument("report", type=Path, help="build/signoff/NAME/report.json")
    args = parser.parse_args(argv)
    try:
        report = read(args.report)
    except ReportError as e:
        print(f"own-report: FAIL {e}")
        return 1
    print(f"own-report: {report.get('name')} reads {report.get('verdict')}")
    for line in missed(report):
        print(f"own-report: missed {line}")
    found = problems(report)
    for line in found:
        print(f"own-report: FAIL {line}")
    print("own-report: " + ("FAIL" if found else "pass (lock, drc, lvs, pex and the pump's current rows)"))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
