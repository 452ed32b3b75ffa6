"""Puts the repository root on the import path, so `hoglet` imports when pytest runs from elsewhere."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import pytest  # noqa: E402

PENDING = ROOT / "signoff" / "pending"


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(key): a case that misses, run and printed as xfail "
                                       "while signoff/pending lists its key; once it passes the run "
                                       "fails until the row is removed")


def pytest_collection_modifyitems(config, items):
    listed = {line.split()[0] for line in PENDING.read_text().splitlines()
              if line.startswith("hoglet:miss:")}
    for item in items:
        for mark in item.iter_markers("miss"):
            if mark.args[0] in listed:
                item.add_marker(pytest.mark.xfail(reason=f"listed miss {mark.args[0]}", strict=True))
