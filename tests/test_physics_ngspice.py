"""The tool's figures from the built tables (build/tables, made by `make tables`) against second
simulations written here: channel-length modulation against the slope of a direct ID-VDS sweep,
and the turn-on charge of a drain node against a transient of that node slewed by a current source."""
from pathlib import Path

import pytest

from hoglet.lookup import at_gmid, load, table_path
from hoglet.ngspice import Models, figures, run
from hoglet.physics import drain_node_c, lambda_per_v, slew_charge_c

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"
DEVICE = {
    "sky130": lambda kind, w, l: f"sky130_fd_pr__{'n' if kind == 'nmos' else 'p'}fet_01v8 W={w} L={l} nf=1 "
                                 f"ad={w * 0.29:.4f} pd=0.58 as={w * 0.29:.4f} ps=0.58",
    "sg13g2": lambda kind, w, l: f"sg13_lv_{kind} w={w}u l={l}u ng=1 "
                                 f"ad={w * 0.34:.4f}p pd=0.68u as={w * 0.34:.4f}p ps=0.68u",
}
VDD = {"sky130": 1.8, "sg13g2": 1.2}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_lambda_against_an_id_vds_slope(kit, tmp_path):
    table = load(table_path(TABLES, kit, "nmos", 27))
    l_um, vds = 1.0, round(VDD[kit] / 2, 2)
    p = at_gmid(table, l_um, vds, 0.0, 12.0)
    lam = lambda_per_v(table, l_um, vds, 12.0)
    w = table.w_ref_um
    deck = (f"* CLM at one point: ID against VDS at fixed VGS\n{Models(kit, 'tt').header()}"
            f"vg g 0 {p.vgs_v:.5f}\nvd d 0 {vds}\nxm d g 0 0 {DEVICE[kit]('nmos', w, l_um)}\n"
            ".control\n"
            f"alter vd {vds - 0.02}\nop\nlet i_lo = -i(vd)\nprint i_lo\n"
            f"alter vd {vds + 0.02}\nop\nlet i_hi = -i(vd)\nprint i_hi\n"
            f"alter vd {vds}\nop\nlet i_mid = -i(vd)\nprint i_mid\n.endc\n.end\n")
    f = figures(run(Models(kit, "tt"), deck, tmp_path))
    direct = (f["i_hi"] - f["i_lo"]) / 0.04 / f["i_mid"]
    assert lam == pytest.approx(direct, rel=0.10)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_turn_on_charge_against_a_transient(kit, tmp_path):
    table = load(table_path(TABLES, kit, "nmos", 27))
    w, l_um = 10.0, 2.0
    v0, v1 = (0.35, 1.45) if kit == "sky130" else (0.3, 0.9)
    volts, caps = drain_node_c(table, l_um, w, 0.0)
    q_table = slew_charge_c(volts, caps, v0, v1)
    i_a = 1e-6
    deck = (f"* a drain node of an off nmos slewed by 1 uA\n{Models(kit, 'tt').header()}"
            f"vg g 0 0\ni1 0 d {i_a}\nxm d g 0 0 {DEVICE[kit]('nmos', w, l_um)}\n.ic v(d)=0\n"
            ".control\ntran 0.1n 1u uic\n"
            f"meas tran t0 when v(d)={v0} rise=1\nmeas tran t1 when v(d)={v1} rise=1\n"
            f"let q_fc = (t1 - t0) * {i_a} * 1e15\nprint q_fc\n.endc\n.end\n")
    q_tran = figures(run(Models(kit, "tt"), deck, tmp_path))["q_fc"] * 1e-15
    assert q_table == pytest.approx(q_tran, rel=0.10)
