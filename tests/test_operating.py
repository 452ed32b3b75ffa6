"""The drawn devices' operating point (hoglet.operating) against an ngspice operating point of the
committed schematic on each kit, the current's variation picking the larger departure either way
round, an output near a rail, and an output past the rails or a diode off its table refused."""
from pathlib import Path
from types import SimpleNamespace

import pytest

from hoglet import operating, spec
from hoglet.lookup import TableError, load, table_path
from hoglet.ngspice import Models, figures, run
from hoglet.prediction import op_deck
from hoglet.pump import read_sizes
from hoglet.sizing import current_variation_pct

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
SPEC = spec.load(ROOT / "specs" / "cp_10u.toml")


def drawn(kit: str) -> operating.Drawn:
    sizes = read_sizes(ROOT / "designs" / kit / "sizing.json")
    nmos, pmos = (load(table_path(TABLES, kit, device, 27)) for device in ("nmos", "pmos"))
    return operating.drawn_devices(TABLES, kit, sizes, nmos, pmos)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_operating_point_against_the_schematic(kit, tmp_path):
    ks = SPEC.kit(kit)
    design = ROOT / "designs" / kit
    deck = op_deck(SPEC, ks, design / "chargepump.spice", design / "pump.param")
    title, body = deck.split("\n", 1)
    models = Models(kit, "tt")
    got = figures(run(models, f"{title}\n{models.header()}{body}", tmp_path))
    op = operating.operating_point(drawn(kit), ks.vdd_v, ks.window_mid_v, 10e-6)
    predicted = {"a_on_v": op.a_on_v, "b_on_v": op.b_on_v, "vbpc_v": op.bias.vbpc_v, "vbnc_v": op.bias.vbnc_v}
    for name, value in predicted.items():
        assert value == pytest.approx(got[name], abs=0.003), (name, value, got[name])


def point(up_a: float, down_a: float) -> SimpleNamespace:
    return SimpleNamespace(up=SimpleNamespace(current_a=up_a), down=SimpleNamespace(current_a=down_a))


def test_current_variation_takes_the_larger_departure_either_way():
    mid = point(10e-6, 10e-6)
    assert current_variation_pct({"lo": point(10.2e-6, 10e-6), "mid": mid, "hi": point(10e-6, 9.9e-6)}) \
        == pytest.approx(2.0)
    assert current_variation_pct({"lo": point(10e-6, 9.9e-6), "mid": mid, "hi": point(10.2e-6, 10e-6)}) \
        == pytest.approx(2.0)
    assert current_variation_pct({"lo": point(9.7e-6, 10e-6), "mid": mid, "hi": point(10e-6, 10.2e-6)}) \
        == pytest.approx(3.0)


@pytest.mark.parametrize("out_v", [-0.001, 1.801])
def test_an_output_past_the_rails_is_refused(out_v):
    with pytest.raises(operating.OperatingError, match="rails"):
        operating.operating_point(drawn("sky130"), 1.8, out_v, 10e-6)


def test_an_output_near_the_rail_compresses_that_side():
    op = operating.operating_point(drawn("sky130"), 1.8, 0.05, 10e-6)
    assert op.b_on_v < 0.05 and op.down.current_a < 0.9 * 10e-6 and op.up.current_a > 0.99 * 10e-6


def test_a_diode_past_its_table_is_refused():
    with pytest.raises(TableError, match="outside"):
        drawn("sky130").bias_diode_n.diode_v(1.0)


def test_each_role_is_swept_at_its_own_finger():
    sizes = read_sizes(ROOT / "designs" / "sky130" / "sizing.json")
    shapes = operating.drawn_shapes(sizes)
    assert (round(sizes.cascode_p.w_um / sizes.cascode_p.nf, 4), 0.5) in shapes["pmos"]
    assert (sizes.bias_diode_n.w_um, sizes.bias_diode_n.l_um) in shapes["nmos"]
    assert all(w <= 7.0 for w, _ in shapes["nmos"] + shapes["pmos"])
