"""hoglet cells on the command line: an unknown kit and garbled sizes files stop with status 2, a
message naming the kit or the key, and no file written; a good run writes the four cell files."""
from pathlib import Path

import pytest

from hoglet.cli import main

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "designs/sky130/sources.toml"
CASES = Path(__file__).resolve().parent / "cases"


def run(kit, sizes, out):
    return main(["cells", "--kit", kit, "--sizes", str(sizes), "--out", str(out)])


def wrote_nothing(out: Path) -> bool:
    return not out.exists() or not any(out.iterdir())


def test_unknown_kit_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert run("nokit", SIZES, out) == 2
    assert "nokit" in capsys.readouterr().err
    assert wrote_nothing(out)


@pytest.mark.parametrize("case, key", [
    ("sizes_garbled_value.toml", "cp_psrc.w_um"),
    ("sizes_missing_key.toml", "cp_psrc.l_um"),
    ("sizes_unknown_key.toml", "cp_psrc.wl_um"),
    ("sizes_negative.toml", "cp_psrc.l_um"),
    ("sizes_unknown_cell.toml", "cp_foo"),
    ("sizes_float_nf.toml", "cp_psrc.nf"),
    ("sizes_bool.toml", "cp_nsrc.rows"),
])
def test_garbled_sizes_stop_naming_the_key(tmp_path, capsys, case, key):
    out = tmp_path / "out"
    assert run("sky130", CASES / case, out) == 2
    assert key in capsys.readouterr().err
    assert wrote_nothing(out)


def test_invalid_toml_stops_naming_file_and_line(tmp_path, capsys):
    # Not valid TOML, so there is no key to name: the parser's message gives the line (5, `nf 8`).
    out = tmp_path / "out"
    assert run("sky130", CASES / "sizes_bad_toml.toml", out) == 2
    err = capsys.readouterr().err
    assert "sizes_bad_toml.toml" in err and "line 5" in err
    assert wrote_nothing(out)


def test_case_files_start_with_a_comment():
    for path in sorted(CASES.glob("sizes_*.toml")):
        assert path.read_text().startswith("# "), path.name


def test_good_run_writes_four_files(tmp_path):
    out = tmp_path / "out"
    assert run("sky130", SIZES, out) == 0
    assert sorted(p.name for p in out.iterdir()) == [
        "cp_nsrc.gds", "cp_nsrc.spice", "cp_psrc.gds", "cp_psrc.spice"]


def test_cell_that_is_not_a_table_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert run("sky130", CASES / "sizes_cell_not_table.toml", out) == 2
    assert "cp_psrc" in capsys.readouterr().err
    assert wrote_nothing(out)


def test_finger_narrower_than_difftap_2_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert run("sky130", CASES / "sizes_narrow_finger.toml", out) == 2
    assert "difftap.2" in capsys.readouterr().err
    assert wrote_nothing(out)


def test_gate_shorter_than_poly_1a_stops(tmp_path, capsys):
    out = tmp_path / "out"
    assert run("sky130", CASES / "sizes_short_gate.toml", out) == 2
    assert "poly.1a" in capsys.readouterr().err
    assert wrote_nothing(out)
