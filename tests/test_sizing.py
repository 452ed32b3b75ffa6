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
    # the highest gm/ID on the grid needs SWITCH_DROP_V + 2/24 + 2/18 + 2 MARGIN_V of headroom
    need = sizing.SWITCH_DROP_V + 2 / 24 + 2 / 18 + 2 * sizing.MARGIN_V
    assert sizing.source_gmid(need + 1e-9, 18.0) == 24.0
    with pytest.raises(sizing.SizingError, match="headroom"):
        sizing.source_gmid(need - 1e-6, 18.0)


def test_a_window_past_the_headroom_is_refused_naming_the_devices(tmp_path, capsys):
    # gm/ID 24 and 15 need 0.010 + 0.0833 + 0.1333 + 0.05 = 0.277 V between window_hi_v and VDD
    text = (ROOT / "specs" / "cp_10u.toml").read_text().replace("window_hi_v = 1.45", "window_hi_v = 1.53").replace(
        "../signoff", str(ROOT / "signoff"))
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    out = tmp_path / "out"
    assert main(["size", str(spec), "--kit", "sky130", "--tables", str(TABLES), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert "SP, MP and MPC" in err and "0.270 V" in err
    assert not out.exists()


def test_source_gmid_takes_the_least_that_fits():
    # gm/ID 12 needs 0.010 + 0.1667 + 0.1111 + 0.05 = 0.3378 V beside a cascode at 18
    assert sizing.source_gmid(0.338, 18.0) == 12.0
    assert sizing.source_gmid(0.337, 18.0) == 13.0


def test_the_vbnc_feed_is_the_vbpc_diodes_twin(tmp_path):
    size_into(tmp_path)
    sizes = json.loads((tmp_path / "sizing.json").read_text())["sizes"]
    assert sizes["bias_src_p"] == sizes["bias_diode_p"]


def test_each_keeper_is_one_finger_of_its_side(tmp_path):
    size_into(tmp_path)
    z = json.loads((tmp_path / "sizing.json").read_text())["sizes"]
    for side in ("p", "n"):
        src, cas = z[f"source_{side}"], z[f"cascode_{side}"]
        assert src["nf"] == cas["nf"] >= sizing.KEEPER_FINGERS
        assert z[f"keep_src_{side}"]["w_um"] == pytest.approx(src["w_um"] / src["nf"], abs=0.01)
        assert z[f"keep_cas_{side}"]["w_um"] == pytest.approx(cas["w_um"] / cas["nf"], abs=0.01)
        assert z[f"keep_src_{side}"]["l_um"] == src["l_um"] and z[f"keep_cas_{side}"]["l_um"] == cas["l_um"]


def test_source_switch_meets_its_time_constant(tmp_path):
    size_into(tmp_path)
    turn_on = json.loads((tmp_path / "sizing.json").read_text())["predictions"]["turn_on"]
    assert turn_on["tau_ps_ns"] <= sizing.TAU_SWITCH_S * 1e9 * 1.001
    assert turn_on["tau_ns_ns"] <= sizing.TAU_SWITCH_S * 1e9 * 1.001


def test_pick_sources_takes_the_least_gate_that_meets_the_aim():
    from hoglet.sizing import SourceChoice, pick_sources
    up = [SourceChoice(2, 30, 1.2, 1.4, 1.0), SourceChoice(3, 47, 0.8, 0.95, 2.0), SourceChoice(4, 63, 0.6, 0.7, 3.0)]
    dn = [SourceChoice(4, 14, 0.75, 0.9, 1.0), SourceChoice(6, 21, 0.5, 0.6, 1.5)]
    u, d = pick_sources(up, dn, 1.2)
    assert (u.l_um, d.l_um) == (3, 6)           # 0.95 and 0.6: 1.13 %, gate 3.5
    assert pick_sources(list(reversed(up)), list(reversed(dn)), 1.2) == (u, d)
    with pytest.raises(sizing.SizingError, match="-40 C"):
        pick_sources(up[:1], dn[:1], 1.2)


def test_out_naming_a_file_is_refused(tmp_path, capsys):
    target = tmp_path / "a_file"
    target.write_text("x\n")
    assert main(["size", str(SPEC), "--kit", "sky130", "--tables", str(TABLES), "--out", str(target)]) == 2
    assert "is a file" in capsys.readouterr().err
    assert target.read_text() == "x\n"


def test_a_foreign_file_of_the_same_name_is_not_overwritten(tmp_path, capsys):
    (tmp_path / "sizing.json").write_text("{}\n")
    assert main(["size", str(SPEC), "--kit", "sky130", "--tables", str(TABLES), "--out", str(tmp_path)]) == 2
    assert "did not write" in capsys.readouterr().err
    assert (tmp_path / "sizing.json").read_text() == "{}\n"
    assert size_into(tmp_path / "own") == 0


def test_help_describes_the_specification(capsys):
    with pytest.raises(SystemExit):
        main(["size", "--help"])
    text = capsys.readouterr().out
    for key in ("pump_current_ua", "window_lo_v", "window_hi_v", "vdd_v", "limits", "uA"):
        assert key in text, key


GRID = sorted(p.stem for p in (ROOT / "tests" / "cases").glob("grid_*.toml"))
SIZED: dict = {}


def sized(point: str, kit: str):
    """Each grid point sized once for the tests below."""
    from hoglet.spec import load
    if (point, kit) not in SIZED:
        SIZED[(point, kit)] = sizing.size(load(ROOT / "tests" / "cases" / f"{point}.toml"), kit, TABLES)
    return SIZED[(point, kit)]


@pytest.mark.parametrize("point", GRID)
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_grid_point_sizes_in_fingers_the_kit_draws(point, kit):
    from hoglet.pump import devices
    z = sized(point, kit)
    w_min = sizing.MIN_SIZE_UM[kit]["nmos"][0]
    for d in devices(z.sizes):
        widest = sizing.RESERVOIR_FINGER_MAX_UM[kit] if d.name in ("CDARS", "CDBRS") else sizing.FINGER_MAX_UM
        assert w_min - 1e-9 <= d.w_um / d.nf <= widest + 1e-9, (d.name, d.w_um, d.nf)


@pytest.mark.parametrize("point", GRID)
def test_the_area_estimate_is_the_drawn_block(point):
    """The sizing's area comes from the generator's own floorplan; the block drawn from the record
    lands within 10 % of it (in fact on it, unless a row had to be raised for its tracks)."""
    from hoglet.kits import layout_rules
    from hoglet.layout.floorplan import read_plan
    from hoglet.layout.pump import draw_block
    from hoglet.pump import devices
    z = sized(point, "sky130")
    _, report = draw_block(layout_rules("sky130"), devices(z.sizes), read_plan(z.area_um2["floorplan"]))
    assert abs(report.area_um2 - z.area_um2["total"]) <= 0.1 * report.area_um2, (report.area_um2, z.area_um2["total"])
    assert sum(z.area_um2["cells"].values()) + z.area_um2["between_cells"] == pytest.approx(z.area_um2["total"], abs=0.5)


@pytest.mark.parametrize("w_um, l_um", [(0.42, 2.0), (0.41, 1.96)])
def test_kick_capacitor_shortens_just_under_the_least_width(w_um, l_um):
    pmos = sizing.load_devices(TABLES, "sky130").pmos
    q = sizing.kick_charge_per_um2(pmos, sizing.KICK_L_UM, 0.6, 1.8)
    z = sizing.kick_size(pmos, w_um * sizing.KICK_L_UM * q * (1 - 1e-6), 0.6, 1.8, 0.42, 0.15)
    assert (z.w_um, z.l_um) == pytest.approx((0.42, l_um))


def test_kick_capacitor_keeps_the_least_length():
    pmos = sizing.load_devices(TABLES, "sky130").pmos
    assert sizing.kick_size(pmos, 1e-19, 0.6, 1.8, 0.42, 0.15).l_um == 0.15
