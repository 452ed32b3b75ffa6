"""The sizing tool: deterministic on the built tables, within the kit's minimum sizes, the tpulse
rule of the second review's case 2 just either side of its bound, and refusals naming their cause."""
import json
from pathlib import Path

import pytest

from hoglet import sizing
from hoglet.cli import main
from hoglet.sizing import QNET_LIMIT_C, TPULSE_GRID_S, TPULSE_MIN_S, choose_tpulse

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cp_10u.toml"
TABLES = ROOT / "build" / "tables"


def size_into(out: Path) -> int:
    return main(["size", str(SPEC), "--kit", "sky130", "--tables", str(TABLES), "--out", str(out)])


def test_two_runs_write_the_same_files(tmp_path):
    assert size_into(tmp_path / "a") == 0 and size_into(tmp_path / "b") == 0
    for name in ("chargepump.spice", "sizing.json", "pump.param"):
        assert (tmp_path / "a" / name).read_bytes() == (tmp_path / "b" / name).read_bytes(), name


def test_each_file_names_its_generator(tmp_path):
    size_into(tmp_path)
    for name in ("chargepump.spice", "sizing.json", "pump.param"):
        assert "hoglet size" in (tmp_path / name).read_text().splitlines()[0], name


def test_sizes_keep_the_kit_minimum(tmp_path):
    size_into(tmp_path)
    body = json.loads((tmp_path / "sizing.json").read_text())
    for role, z in body["sizes"].items():
        assert z["w_um"] >= 0.42 and z["l_um"] >= 0.15, role


def test_tpulse_rule_just_either_side_of_3fc():
    i, sig = 10e-6, 1.0
    t = TPULSE_MIN_S
    mism = 3 * sig / 100 * i * t
    assert choose_tpulse(QNET_LIMIT_C - mism - 1e-19, sig, i) == (t, True)
    got, met = choose_tpulse(QNET_LIMIT_C - mism + 1e-19, sig, i)
    assert not met and got == t


def test_tpulse_rule_reads_the_magnitude_of_either_sign():
    assert choose_tpulse(2e-15, 1.0, 10e-6) == choose_tpulse(-2e-15, 1.0, 10e-6)


def test_tpulse_takes_the_shortest_allowed():
    t, met = choose_tpulse(0.0, 0.0, 10e-6)
    assert met and t == min(x for x in TPULSE_GRID_S if x >= TPULSE_MIN_S)


def test_missing_tables_stop_naming_the_file(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["size", str(SPEC), "--kit", "sky130", "--tables", str(tmp_path / "none"), "--out", str(out)]) == 2
    assert "nmos_27.npz" in capsys.readouterr().err
    assert not out.exists()


def test_a_kit_not_on_the_machine_stops(tmp_path, capsys):
    assert main(["size", str(SPEC), "--kit", "nokit", "--out", str(tmp_path / "o")]) == 2
    assert "nokit" in capsys.readouterr().err


def test_too_little_headroom_stops():
    from hoglet.lookup import load, table_path
    from hoglet.mismatch import load as load_pelgrom
    t = load(table_path(TABLES, "sky130", "nmos", 27))
    pel = load_pelgrom(TABLES / "sky130" / "pelgrom.json")["nmos"]
    with pytest.raises(sizing.SizingError, match="headroom"):
        sizing.side(t, 10e-6, 0.20, pel, 0.85)


def test_the_vbnc_feed_is_the_vbpc_diodes_twin(tmp_path):
    size_into(tmp_path)
    sizes = json.loads((tmp_path / "sizing.json").read_text())["sizes"]
    assert sizes["bias_src_p"] == sizes["bias_diode_p"]
