"""The 5 nm manufacturing grid shared by both kits.

Coordinates inside the generator are integers in nm (database unit 1 nm). A computed coordinate
must land on the grid; `on_grid_nm` refuses one that does not, and `snap_nm` rounds to the nearest
grid point (round, never truncation, so -0.0038 um goes to -5 nm, not 0).
"""
from __future__ import annotations

GRID_NM = 5


class GridError(ValueError):
    """A coordinate that is not on the manufacturing grid."""


def snap_nm(x_um: float) -> int:
    """Nearest grid point to x_um, in nm."""
    return round(x_um * 1000.0 / GRID_NM) * GRID_NM


def on_grid_nm(x_um: float) -> int:
    """x_um in nm; refuses a value that is not a whole number of nm on the grid."""
    exact = x_um * 1000.0
    nm = round(exact)
    if abs(exact - nm) > 1e-6 or nm % GRID_NM:
        raise GridError(f"{x_um!r} um is off the {GRID_NM} nm grid (nearest {snap_nm(x_um)} nm)")
    return nm
