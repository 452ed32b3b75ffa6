"""The specification reader: each garbled input stops with a SpecError naming its key, a value
just past each bound stops, and a good file gives the derived comparison frequency and the locked
corners."""
from pathlib import Path

import pytest

from hoglet.spec import SpecError, load, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD = (CASES / "spec_ok.toml").read_text()


def edited(old: str, new: str) -> str:
    assert old in GOOD, old
    return GOOD.replace(old, new)


def test_good_spec():
    s = parse(GOOD, CASES)
    assert s.fref_hz == pytest.approx(4.6035e6)
    assert [c.name for c in s.kit("sky130").corners] == ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_hot"]
    assert s.kit("sg13g2").window_mid_v == pytest.approx(0.6)


def test_the_project_spec_reads():
    assert load(ROOT / "specs" / "cp_10u.toml").pump_current_ua == 10.0


@pytest.mark.parametrize("old, new, key", [
    ("pump_current_ua = 10.0\n", "", "pump_current_ua"),
    ("lo_divider = 342\n", "lo_divider = 342\nlo_dividr = 342\n", "lo_dividr"),
    ("crystal_mhz = 18.414", 'crystal_mhz = "18.414"', "crystal_mhz"),
    ("reference_divider = 4", "reference_divider = 4.0", "reference_divider"),
    ("vdd_v = 1.8\n", "", "kit.sky130.vdd_v"),
    ("window_hi_v = 0.9", "window_hi_v = true", "kit.sg13g2.window_hi_v"),
    ("[kit.sky130]", "[kit.nokit]", "kit.nokit"),
    ('limits = "../../signoff/chargepump_sky130.limits.toml"', 'limits = "../../signoff/none.limits.toml"',
     "kit.sky130.limits"),
    ("vdd_v = 1.8", "vdd_v = 1.5", "kit.sky130.vdd_v"),
    ("vdd_v = 1.8", "vdd_v = 3.3", "kit.sky130.vdd_v"),
    ("vdd_v = 1.2", "vdd_v = 1.8", "kit.sg13g2.vdd_v"),
])
def test_garbled_key_is_named(old, new, key):
    with pytest.raises(SpecError, match=key.replace(".", r"\.")):
        parse(edited(old, new), CASES)


@pytest.mark.parametrize("value, ok", [("1.0", True), ("0.999", False), ("50.0", True), ("50.001", False)])
def test_pump_current_bounds(value, ok):
    text = edited("pump_current_ua = 10.0", f"pump_current_ua = {value}")
    if ok:
        assert parse(text, CASES).pump_current_ua == float(value)
    else:
        with pytest.raises(SpecError, match="pump_current_ua"):
            parse(text, CASES)


@pytest.mark.parametrize("old, new", [
    ("window_hi_v = 1.45", "window_hi_v = 1.8"),      # at the rail
    ("window_lo_v = 0.35", "window_lo_v = 0.0"),      # at the rail
    ("window_lo_v = 0.35", "window_lo_v = 1.5"),      # above the top of the window
])
def test_window_outside_the_rails(old, new):
    with pytest.raises(SpecError, match="window"):
        parse(edited(old, new), CASES)


def test_not_toml():
    with pytest.raises(SpecError, match="garbled"):
        parse("name = \n", CASES)


def test_missing_file():
    with pytest.raises(SpecError, match="missing"):
        load(ROOT / "specs" / "none.toml")


def test_limits_are_found_from_the_specification_from_any_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    s = load(ROOT / "specs" / "cp_10u.toml")
    assert s.kit("sky130").limits.resolve() == ROOT / "signoff" / "chargepump_sky130.limits.toml"
    assert s.kit("sky130").bounds["area"] == (None, 6000)


def test_the_rows_bounds_are_read():
    b = parse(GOOD, CASES).kit("sky130").bounds
    assert b["pump_current_up"] == (9, 11) and b["net_charge"] == (None, 3)


def test_a_folder_is_not_a_specification(tmp_path):
    with pytest.raises(SpecError, match="is a folder"):
        load(tmp_path)


def test_a_binary_file_is_not_a_specification(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_bytes(bytes(range(256)))
    with pytest.raises(SpecError, match="not a text file"):
        load(spec)
