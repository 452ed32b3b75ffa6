"""The model header written out from a kit library's section: its lines with absolute includes;
a missing section or file fails; the header follows a deck's title line."""
from pathlib import Path

import pytest

from hoglet.kits import KitError
from hoglet.ngspice import Models, lib_section

LIB = """* a library
.lib tt
.param a=1
.include models.spice
  .include "sub/more.spice"
.lib other.lib ss
.endl tt
.LIB ff
.param a=2
.ENDL ff
"""


def test_section_lines_with_absolute_paths(tmp_path):
    (tmp_path / "k.lib").write_text(LIB)
    text = lib_section(tmp_path / "k.lib", "tt")
    assert text.splitlines() == [".param a=1", f".include {tmp_path}/models.spice",
                                 f"  .include {tmp_path}/sub/more.spice", f".lib {tmp_path}/other.lib ss"]


def test_section_names_in_either_case(tmp_path):
    (tmp_path / "k.lib").write_text(LIB)
    assert lib_section(tmp_path / "k.lib", "FF") == ".param a=2\n"


def test_missing_section_or_file_fails(tmp_path):
    (tmp_path / "k.lib").write_text(LIB)
    with pytest.raises(KitError, match="no complete section sf"):
        lib_section(tmp_path / "k.lib", "sf")
    (tmp_path / "open.lib").write_text(".lib tt\n.param a=1\n")
    with pytest.raises(KitError, match="no complete section tt"):
        lib_section(tmp_path / "open.lib", "tt")
    with pytest.raises(KitError, match="no model library"):
        lib_section(tmp_path / "none.lib", "tt")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_kit_headers_name_only_existing_files(kit):
    for line in Models(kit, "ss", mismatch=True).header().splitlines():
        if line.strip().lower().startswith(".include"):
            assert Path(line.split()[1].strip("'\"")).is_file(), line


def test_prediction_deck_keeps_its_title_first(tmp_path, monkeypatch):
    from hoglet import prediction
    seen = {}

    def fake_run(models, text, folder):
        seen["text"] = text
        return "x = 1\n"
    monkeypatch.setattr(prediction, "run", fake_run)
    prediction._one(("sky130", "* iout of a point\n.param p = 1\n", tmp_path, False))
    first, second = seen["text"].splitlines()[:2]
    assert first == "* iout of a point" and second.startswith(".param MC_MM_SWITCH")
