"""The 5 nm grid: on_grid_nm refuses off-grid values, snap_nm rounds, Drawing.rect refuses off-grid corners."""
import pytest

from hoglet.grid import GridError, on_grid_nm, snap_nm
from hoglet.kits import sky130
from hoglet.layout.draw import Drawing


def test_one_nm_off_grid_is_refused():
    with pytest.raises(GridError):
        on_grid_nm(0.126)


def test_negative_one_nm_off_grid_is_refused():
    with pytest.raises(GridError):
        on_grid_nm(-0.001)


def test_on_grid_value_passes():
    assert on_grid_nm(0.125) == 125
    assert on_grid_nm(-0.29) == -290


def test_snap_rounds_up_positive():
    assert snap_nm(0.0038) == 5


def test_snap_rounds_away_negative():
    assert snap_nm(-0.0038) == -5


def test_snap_rounds_down_small():
    assert snap_nm(0.0022) == 0


def test_rect_refuses_off_grid_corner():
    d = Drawing.new("t", sky130)
    with pytest.raises(GridError):
        d.rect("diff", 0, 0, 1001, 500)


def test_rect_accepts_on_grid_corners():
    d = Drawing.new("t", sky130)
    d.rect("diff", 0, 0, 1000, 500)
    assert d.merged("diff").area() == 1000 * 500
