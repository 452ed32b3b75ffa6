"""Lookups in a gm/ID table: the nearest valid L and VSB, interpolation in VDS and VGS, the
predictions' reads in log space and across VSB, refusal past every edge, and a missing or garbled
table failing with its name."""
import numpy as np
import pytest

import synthetic_table as syn
from hoglet.lookup import TableError, at_bias, at_density, at_gmid, at_vgs, carrying, load, nearest


@pytest.fixture
def table(tmp_path):
    return load(syn.write(tmp_path / "nmos_27.npz"))


def test_grid_point_is_the_table_value(table):
    p = at_vgs(table, 2.0, 0.9, 0.0, 0.8)
    i = (3, 0, list(table.vgs_v).index(0.8), list(table.vds_v).index(0.9))
    assert p.id_a_per_um == pytest.approx(table.data["id_a_per_um"][i], rel=1e-12)


def test_gmid_lookup_lands_on_its_gmid(table):
    for target in (8.0, 14.0, 20.0):
        assert at_gmid(table, 2.0, 0.9, 0.0, target).gm_id_per_v == pytest.approx(target, rel=0.02)


def test_higher_gmid_sits_lower_in_vgs_both_orders(table):
    a, b = at_gmid(table, 2.0, 0.9, 0.0, 10.0), at_gmid(table, 2.0, 0.9, 0.0, 20.0)
    assert b.vgs_v < a.vgs_v
    c, d = at_gmid(table, 2.0, 0.9, 0.0, 20.0), at_gmid(table, 2.0, 0.9, 0.0, 10.0)
    assert c.vgs_v < d.vgs_v


def test_density_is_the_inverse_of_vgs(table):
    p = at_vgs(table, 1.0, 0.5, 0.4, 0.9)
    q = at_density(table, 1.0, 0.5, 0.4, p.id_a_per_um)
    assert q.vgs_v == pytest.approx(0.9, abs=2e-3)


def test_nearest_picks_the_closer_value_either_side():
    axis = np.array([1.0, 2.0, 4.0])
    assert nearest(axis, 2.9, "x") == 1 and nearest(axis, 3.1, "x") == 2
    assert nearest(axis, 1.6, "x") == 1 and nearest(axis, 1.4, "x") == 0
    assert nearest(axis, 3.0, "x") == 1          # a tie takes the lower value


def test_lengths_pick_the_nearest_tabulated(table):
    assert at_gmid(table, 2.4, 0.9, 0.0, 12.0).l_um == 2.0
    assert at_gmid(table, 3.2, 0.9, 0.0, 12.0).l_um == 4.0


@pytest.mark.parametrize("args", [
    dict(l_um=0.149), dict(l_um=8.01), dict(vds_v=-0.001), dict(vds_v=1.801),
    dict(vsb_v=-0.01), dict(vsb_v=0.81)])
def test_just_past_each_edge_is_refused(table, args):
    where = dict(l_um=2.0, vds_v=0.9, vsb_v=0.0) | args
    with pytest.raises(TableError):
        at_vgs(table, where["l_um"], where["vds_v"], where["vsb_v"], 0.8)


def test_vgs_gmid_and_density_past_the_edge_are_refused(table):
    with pytest.raises(TableError):
        at_vgs(table, 2.0, 0.9, 0.0, 1.801)
    with pytest.raises(TableError):
        at_vgs(table, 2.0, 0.9, 0.0, -0.001)
    peak = max(at_vgs(table, 2.0, 0.9, 0.0, v).gm_id_per_v for v in (0.1, 0.2, 0.3))
    with pytest.raises(TableError):
        at_gmid(table, 2.0, 0.9, 0.0, peak * 1.05)
    top = at_vgs(table, 2.0, 0.9, 0.0, 1.8).id_a_per_um
    with pytest.raises(TableError):
        at_density(table, 2.0, 0.9, 0.0, top * 1.01)


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(TableError, match="pmos_85.npz"):
        load(tmp_path / "pmos_85.npz")


def test_garbled_table_names_the_file(tmp_path):
    path = tmp_path / "nmos_m40.npz"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(TableError, match="nmos_m40.npz"):
        load(path)


@pytest.mark.parametrize("quantity", ["gds_s_per_um", "gmb_s_per_um"])
def test_table_without_a_quantity_fails(tmp_path, quantity):
    with pytest.raises(TableError, match=quantity):
        load(syn.write(tmp_path / "t.npz", **{quantity: None}))


def test_table_with_a_nan_or_wrong_shape_fails(tmp_path):
    good = np.load(syn.write(tmp_path / "g.npz"))["gm_s_per_um"]
    bad = good.copy()
    bad[0, 0, 5, 5] = np.nan
    with pytest.raises(TableError, match="not finite"):
        load(syn.write(tmp_path / "n.npz", gm_s_per_um=bad))
    with pytest.raises(TableError, match="shape"):
        load(syn.write(tmp_path / "s.npz", gm_s_per_um=good[:, :, :, :-1]))


def test_bias_and_carrying_are_inverse_both_ways(table):
    p = at_bias(table, 1.0, 0.52, 0.2, 0.91)
    assert carrying(table, 1.0, 0.52, 0.2, p.id_a_per_um).vgs_v == pytest.approx(0.91, abs=1e-9)
    q = carrying(table, 1.0, 0.52, 0.2, 3e-7)
    assert at_bias(table, 1.0, 0.52, 0.2, q.vgs_v).id_a_per_um == pytest.approx(3e-7, rel=1e-9)


def test_gds_is_read_geometric_between_vds_steps(tmp_path):
    base = np.load(syn.write(tmp_path / "b.npz"))
    vds = base["vds_v"]
    falling = 1e-6 * np.exp(-vds / 0.05) * np.ones_like(base["gds_s_per_um"])  # e-fold a 50 mV step
    t = load(syn.write(tmp_path / "e.npz", gds_s_per_um=falling))
    middle = (vds[4] + vds[5]) / 2
    assert at_bias(t, 1.0, middle, 0.0, 0.9).gds_s_per_um == pytest.approx(1e-6 * np.exp(-middle / 0.05), rel=1e-9)
    assert at_vgs(t, 1.0, middle, 0.0, 0.9).gds_s_per_um > 1.1 * 1e-6 * np.exp(-middle / 0.05)


def test_first_vds_step_is_read_linearly(table):
    ends = [at_bias(table, 1.0, v, 0.0, 0.9).id_a_per_um for v in (0.0, 0.05)]
    assert at_bias(table, 1.0, 0.025, 0.0, 0.9).id_a_per_um == pytest.approx(sum(ends) / 2, rel=1e-12)


def test_vsb_between_rows_lies_between_them(table):
    rows = [at_bias(table, 1.0, 0.5, v, 0.9).id_a_per_um for v in (0.0, 0.4)]
    between = at_bias(table, 1.0, 0.5, 0.2, 0.9).id_a_per_um
    assert min(rows) < between < max(rows) and rows[0] > rows[1]
    assert at_bias(table, 1.0, 0.5, 0.4, 0.9).id_a_per_um == pytest.approx(rows[1], rel=1e-12)
    assert at_bias(table, 1.0, 0.5, 0.2, 0.9).gmb_s_per_um > 0


@pytest.mark.parametrize("args", [dict(vsb_v=0.81), dict(vsb_v=-0.01), dict(vds_v=1.801), dict(vgs_v=1.801)])
def test_bias_read_past_each_edge_is_refused(table, args):
    where = dict(vds_v=0.5, vsb_v=0.2, vgs_v=0.9) | args
    with pytest.raises(TableError):
        at_bias(table, 1.0, where["vds_v"], where["vsb_v"], where["vgs_v"])


def test_carrying_past_the_top_is_refused(table):
    top = at_bias(table, 1.0, 0.5, 0.2, 1.8).id_a_per_um
    with pytest.raises(TableError, match="outside"):
        carrying(table, 1.0, 0.5, 0.2, top * 1.01)
