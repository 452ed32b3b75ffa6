"""hoglet layout on the command line: an unknown kit and garbled sizing records stop with status 2,
a message naming the kit or the role, and no file written; a good run writes the block, its two
arrays and the layout report. The garbled records are the committed sizing record with one edit."""
import json
from pathlib import Path

import pytest

from hoglet.cli import main

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/sky130/sizing.json"


def run(kit, sizing, out):
    return main(["layout", "--kit", kit, "--sizing", str(sizing), "--out", str(out)])


def wrote_nothing(out: Path) -> bool:
    return not out.exists() or not any(out.iterdir())


def edited(tmp_path: Path, change) -> Path:
    body = json.loads(SIZING.read_text())
    change(body["sizes"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(body))
    return path


def test_unknown_kit_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert run("nokit", SIZING, out) == 2
    assert "nokit" in capsys.readouterr().err
    assert wrote_nothing(out)


def _set(role, key, value):
    def change(sizes):
        sizes[role][key] = value
    return change


@pytest.mark.parametrize("change, says", [
    (_set("source_p", "w_um", "62.76"), "sizes.source_p.w_um"),
    (_set("cascode_p", "l_um", -0.5), "sizes.cascode_p.l_um"),
    (_set("source_p", "nf", 12.0), "sizes.source_p.nf"),
    (_set("switch_n", "nf", True), "sizes.switch_n.nf"),
    (lambda s: s.pop("source_n"), "sizes.source_n"),
    (lambda s: s.update(source_x=dict(s["source_n"])), "sizes.source_x"),
    (lambda s: s["kick_p"].pop("nf"), "sizes.kick_p"),
    (_set("switch_n", "w_um", 0.3), "difftap.2"),
    (_set("logic_n", "l_um", 0.1), "poly.1a"),
    (_set("source_p", "nf", 11), "odd"),
])
def test_garbled_record_stops_naming_the_role(tmp_path, capsys, change, says):
    out = tmp_path / "out"
    assert run("sky130", edited(tmp_path, change), out) == 2
    assert says in capsys.readouterr().err
    assert wrote_nothing(out)


def test_record_that_is_not_json_stops_naming_it(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text()[:200])
    out = tmp_path / "out"
    assert run("sky130", path, out) == 2
    err = capsys.readouterr().err
    assert "sizing.json" in err and "garbled" in err
    assert wrote_nothing(out)


def test_record_without_sizes_stops(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"generator": "none"}))
    out = tmp_path / "out"
    assert run("sky130", path, out) == 2
    assert "no sizes table" in capsys.readouterr().err


def test_missing_record_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert run("sky130", tmp_path / "none.json", out) == 2
    assert "missing" in capsys.readouterr().err
    assert wrote_nothing(out)


def test_good_run_writes_the_block_and_its_arrays(tmp_path):
    out = tmp_path / "out"
    assert run("sky130", SIZING, out) == 0
    assert sorted(p.name for p in out.iterdir()) == [
        "chargepump.gds", "chargepump.lef", "cp_nsrc.gds", "cp_nsrc.spice", "cp_psrc.gds", "cp_psrc.spice",
        "layout.txt"]
