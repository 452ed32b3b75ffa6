"""A pump of one's own: the sign-off configuration written from its specification, and the
refusals of `hoglet size` and `hoglet configure` for bad inputs, each with exit 2 and nothing
written."""
import dataclasses
import json
import tomllib
from pathlib import Path

import pytest

from hoglet import configure
from hoglet.cli import main, predicted_misses
from hoglet.design import DesignError
from hoglet.spec import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OWN = CASES / "own_15u.toml"
CP10 = ROOT / "specs" / "cp_10u.toml"
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "chargepump_sky130.limits.toml"


def sky130_template() -> configure.Template:
    return configure.template(LIMITS, configure.project_config("sky130"))


def rows(limits: dict) -> dict:
    return {r["name"]: r for r in limits["spec"]}


def test_the_own_limits_take_the_pumps_current_window_and_frequency():
    own = configure.own_limits(sky130_template(), load(OWN), "sky130", None)
    r = rows(own)
    assert (r["pump_current_up"]["min"], r["pump_current_up"]["max"]) == (13.5, 16.5)
    assert r["net_charge"]["max"] == 4.5
    assert r["mismatch_sigma"]["max"] == 1.5 and r["phase_gain"]["max"] == 20     # % rows keep theirs
    assert r["area"]["max"] == 6000
    assert "15 uA" in r["pump_current_up"]["about"] and "10 uA" not in r["pump_current_up"]["about"]
    assert "0.4-1.4 V" in r["mismatch_window"]["about"]
    for c in own["corner"]:
        assert (c["params"]["vlo"], c["params"]["vhi"], c["params"]["iref"]) == (0.4, 1.4, 15e-6)
        assert c["params"]["fref"] == pytest.approx(4.6035e6)
    assert [c["name"] for c in own["corner"]] == ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_hot"]


def test_the_project_pump_gets_its_own_limits_back():
    own = configure.own_limits(sky130_template(), load(CP10), "sky130", None)
    locked = tomllib.loads(LIMITS.read_text())
    assert own["spec"] == locked["spec"] and own["corner"] == locked["corner"]


def test_a_subset_of_corners_narrows_the_sample_rows():
    own = configure.own_limits(sky130_template(), load(OWN), "sky130", ("tt", "ss_cold", "ff_cold"))
    assert [c["name"] for c in own["corner"]] == ["tt", "ss_cold", "ff_cold"]
    own = configure.own_limits(sky130_template(), load(OWN), "sky130", ("tt", "ss_hot", "ff_cold"))
    assert rows(own)["mismatch_sigma"]["corners"] == ["tt", "ff_cold"]


def test_an_unknown_corner_is_refused():
    with pytest.raises(DesignError, match="nocorner"):
        configure.own_limits(sky130_template(), load(OWN), "sky130", ("tt", "nocorner"))


@pytest.mark.parametrize("current_ua, tpulse_s, factor", [(10.0, 2e-9, "0.6"), (15.0, 2e-9, "0.9"),
                                                          (15.0, 1e-9, "0.45")])
def test_the_goal_takes_the_pumps_tpulse_and_current(tmp_path, current_ua, tpulse_s, factor):
    spec = dataclasses.replace(load(OWN), pump_current_ua=current_ua)
    config = configure.own_config(sky130_template(), spec, "sky130", tmp_path, tpulse_s, None)
    goal = config["goal"][0]
    assert goal["value"] == f"spec.net_charge + {factor} * spec.mismatch_sigma"
    assert goal["max"] == pytest.approx(3 * current_ua / 10)


def test_a_goal_without_its_mismatch_term_is_refused(tmp_path):
    t = sky130_template()
    project = {**t.project, "goal": [{"figure": "g", "value": "spec.net_charge", "max": 3}]}
    with pytest.raises(DesignError, match="mismatch term"):
        configure.own_config(configure.Template(t.limits, project, t.iref_a, t.window), load(OWN), "sky130",
                             tmp_path, 2e-9, None)


def test_the_cells_point_at_the_design_folder(tmp_path):
    config = configure.own_config(sky130_template(), load(OWN), "sky130", ROOT / "build" / "mine", 2e-9, None)
    cells = {c["name"]: c for c in config["cell"]}
    assert cells["chargepump"]["layout"] == "build/mine/chargepump.gds"
    assert cells["chargepump"]["schematic"] == "build/mine/chargepump.spice"
    assert cells["chargepump"]["lef"] == "build/mine/chargepump.lef"
    assert config["spice"]["include"] == ["build/mine/pump.param"]
    assert config["include"] == "build/mine/limits.toml" and config["name"] == "own_15u_sky130"
    assert "fault" not in config and "rebuilt" not in config


def test_toml_text_reads_back():
    data = {"kind": "analog", "n": 3, "x": 2.5e-05, "flag": True, "names": ["a", "b"], "empty": [],
            "spice": {"include": ["p.param"]},
            "corner": [{"name": "tt", "params": {"vlo": 0.4, "iref": 2.5e-05}}, {"name": "ss"}]}
    back = tomllib.loads(configure.toml_text(data, "# header"))
    assert back == {k: v for k, v in data.items() if k != "empty"}


def test_toml_text_refuses_what_it_cannot_write():
    with pytest.raises(DesignError):
        configure.toml_text({"x": float("nan")}, "# h")
    with pytest.raises(DesignError):
        configure.toml_text({"x": object()}, "# h")


@pytest.mark.parametrize("text, says", [("kind = \n", "garbled"), ("kind = \"analog\"\n", "iref")])
def test_a_garbled_template_is_refused(tmp_path, text, says):
    bad = tmp_path / "bad.limits.toml"
    bad.write_text(text)
    with pytest.raises(DesignError, match=says):
        configure.template(bad, configure.project_config("sky130"))


def test_a_template_of_two_currents_is_refused(tmp_path):
    text = LIMITS.read_text().replace("iref = 10e-6", "iref = 20e-6", 1)
    bad = tmp_path / "two.limits.toml"
    bad.write_text(text)
    with pytest.raises(DesignError, match="more than one current"):
        configure.template(bad, configure.project_config("sky130"))


def test_a_missing_template_is_refused(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        configure.template(tmp_path / "none.toml", configure.project_config("sky130"))


# predicted misses: each row just either side of its bound, and either bound

PREDICTIONS = {"tpulse_rule": {"value_fc": 2.9}, "mismatch_sigma_pct": 1.0, "mismatch_sigma_cold_pct": 1.2,
               "ipump_dev_max_pct": 0.5, "ileak_bound_na": 0.1}


@pytest.mark.parametrize("row, bound, missed", [
    ("area", (None, 5999.9), True), ("area", (None, 6000.1), False),
    ("net_charge", (None, 2.89), True), ("net_charge", (None, 2.91), False),
    ("mismatch_sigma", (None, 1.19), True), ("mismatch_sigma", (None, 1.21), False),
    ("current_window", (None, 0.49), True), ("leakage", (None, 0.11), False),
    ("area", (6000.1, None), True), ("area", (5999.9, None), False),
])
def test_a_predicted_miss_just_past_its_bound(row, bound, missed):
    out = predicted_misses(PREDICTIONS, 6000.0, {row: bound})
    assert bool(out) == missed
    if missed:
        assert out[0].startswith(row + ":")


def test_the_sigma_prediction_reads_the_worse_temperature_either_way():
    warm = predicted_misses({**PREDICTIONS, "mismatch_sigma_pct": 1.3}, 0, {"mismatch_sigma": (None, 1.25)})
    cold = predicted_misses({**PREDICTIONS, "mismatch_sigma_cold_pct": 1.3, "mismatch_sigma_pct": 1.0}, 0,
                            {"mismatch_sigma": (None, 1.25)})
    assert warm and cold and "1.3 %" in warm[0] and "1.3 %" in cold[0]


# the command line

def size(spec, out, *extra) -> int:
    return main(["size", str(spec), "--kit", "sky130", "--tables", str(TABLES), "--out", str(out), *extra])


def test_a_folder_as_specification_is_refused(tmp_path, capsys):
    assert size(tmp_path, tmp_path / "out") == 2
    assert "is a folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_binary_specification_is_refused(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    spec.write_bytes(b"\x00\xff\xfe" * 50)
    assert size(spec, tmp_path / "out") == 2
    assert "not a text file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_out_under_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "a_file").write_text("x\n")
    assert size(CP10, tmp_path / "a_file" / "out") == 2
    assert "is a file" in capsys.readouterr().err
    assert (tmp_path / "a_file").read_text() == "x\n"


@pytest.mark.parametrize("vdd", ["3.3", "1.5"])
def test_a_supply_other_than_the_corners_is_refused_naming_vdd(tmp_path, capsys, vdd):
    spec = tmp_path / "spec.toml"
    spec.write_text(OWN.read_text().replace("vdd_v = 1.8", f"vdd_v = {vdd}").replace("../../signoff", str(ROOT / "signoff")))
    assert size(spec, tmp_path / "out") == 2
    err = capsys.readouterr().err
    assert "kit.sky130.vdd_v" in err and "1.8 V" in err
    assert not (tmp_path / "out").exists()


def test_out_is_required(capsys):
    with pytest.raises(SystemExit):
        main(["size", str(CP10), "--kit", "sky130"])
    assert "--out" in capsys.readouterr().err


def test_a_design_is_replaced_only_when_asked_and_the_tool_runs_from_any_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert size(OWN, "mine") == 0
    out = capsys.readouterr().out
    assert "predicted to miss net_charge" in out and "at most 4.5 fC" in out
    before = (tmp_path / "mine" / "sizing.json").read_bytes()
    (tmp_path / "mine" / "pump.param").write_text("* hoglet size, edited by hand\n")
    assert size(CP10, "mine") == 2
    assert "holds a design already" in capsys.readouterr().err
    assert (tmp_path / "mine" / "pump.param").read_text() == "* hoglet size, edited by hand\n"
    assert (tmp_path / "mine" / "sizing.json").read_bytes() == before
    assert size(OWN, "mine", "--replace") == 0
    assert (tmp_path / "mine" / "sizing.json").read_bytes() == before


def test_configure_refuses_a_folder_without_this_sizing(tmp_path, capsys):
    args = ["configure", str(OWN), "--kit", "sky130", "--design", str(tmp_path)]
    assert main(args) == 2
    assert "no sizing.json" in capsys.readouterr().err
    (tmp_path / "sizing.json").write_text(json.dumps({"spec": "cp_10u", "kit": "sky130", "tpulse_s": 2e-9}))
    assert main(args) == 2
    assert "cp_10u sized for sky130" in capsys.readouterr().err
    (tmp_path / "sizing.json").write_text("{not json")
    assert main(args) == 2
    assert "garbled" in capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["sizing.json"]


def test_configure_writes_what_signoff_reads_and_keeps_a_foreign_file(tmp_path, capsys):
    (tmp_path / "sizing.json").write_text(json.dumps({"spec": "own_15u", "kit": "sky130", "tpulse_s": 2e-9}))
    args = ["configure", str(OWN), "--kit", "sky130", "--design", str(tmp_path), "--corners", "tt,ss_cold,ff_cold"]
    assert main(args) == 0
    config = tomllib.loads((tmp_path / "signoff.toml").read_text())
    limits = tomllib.loads((tmp_path / "limits.toml").read_text())
    assert [c["name"] for c in limits["corner"]] == ["tt", "ss_cold", "ff_cold"]
    assert config["name"] == "own_15u_sky130"
    assert main(args) == 0                                  # its own files it writes again
    (tmp_path / "signoff.toml").write_text("# mine\n")
    assert main(args) == 2
    assert "not written by hoglet configure" in capsys.readouterr().err
    assert (tmp_path / "signoff.toml").read_text() == "# mine\n"


def test_a_kit_without_a_drawing_keeps_its_cells_undrawn(tmp_path):
    t = configure.template(ROOT / "signoff" / "chargepump_sg13g2.limits.toml", configure.project_config("sg13g2"))
    config = configure.own_config(t, load(CP10), "sg13g2", ROOT / "build" / "mine", 2e-9, None)
    cell = {c["name"]: c for c in config["cell"]}["chargepump"]
    assert cell["layout"] == "" and cell["schematic"] == "build/mine/chargepump.spice"
    assert config["name"] == "cp_10u_sg13g2"
