"""Common-centroid arrays of two matched devices, A (the output source) and B (its bias twin).

The pattern is a list of rows of letters: A, B, or D for a dummy. Rows run ABBA..., alternate rows
swapped (BAAB...), so both devices have their centroid at the array's centre in both directions.
Each row carries a dummy finger at each end, so every active finger sees poly on both sides; the
rows above and below are active units, so no dummy row is drawn. `centroid_offset_nm` and
`frame_faults` are the generator's checks of a pattern as drawn.
"""
from __future__ import annotations

from hoglet.layout.mos import PlacedUnit


class PatternError(ValueError):
    """An arrangement the generator refuses."""


def common_centroid(letters: str, units_per_device: int, rows: int) -> tuple[str, ...]:
    """Rows holding every device alike, a dummy at each row end. With an even count of a device per
    row each row is a palindrome (ABBA, ABCCBA) and alternate rows rotate the letters; with an odd
    count the rows come in pairs, the second the first reversed."""
    if rows < 1 or units_per_device < 1 or units_per_device % rows:
        raise PatternError(f"{units_per_device} units a device do not split into {rows} rows")
    if len(letters) < 2 or len(set(letters)) != len(letters) or "D" in letters:
        raise PatternError(f"devices {letters!r} are not two or more distinct letters")
    per = units_per_device // rows
    if per % 2 and rows % 2:
        raise PatternError(f"{per} units a device a row cannot be common-centroid in {rows} rows")
    active = []
    for r in range(rows):
        if per % 2 == 0:
            turn = r % len(letters)
            seq = letters[turn:] + letters[:turn]
            base = (seq + seq[::-1]) * (per // 2)
        else:
            base = letters * per if r % 2 == 0 else (letters * per)[::-1]
        active.append("D" + base + "D")
    return tuple(active)


def interdigitate(units_per_device: int, rows: int) -> tuple[str, ...]:
    """A and B, ABBA rows, alternate rows swapped, a dummy at each row end."""
    return common_centroid("AB", units_per_device, rows)


def frame_faults(pattern: tuple[str, ...]) -> list[str]:
    """Where the dummies are incomplete: each row needs a dummy at both ends and a device inside."""
    faults = []
    if not pattern:
        return ["no rows"]
    widths = {len(r) for r in pattern}
    if len(widths) != 1:
        faults.append(f"rows of unequal length {sorted(widths)}")
    for i, r in enumerate(pattern):
        if r[0] != "D" or r[-1] != "D":
            faults.append(f"row {i} ({r}) lacks a dummy at an end")
        if not set(r) - {"D"}:
            faults.append(f"row {i} ({r}) holds no device")
    return faults


def centroid_nm(units: list[PlacedUnit], device: str) -> tuple[float, float]:
    """Gate-area-weighted centroid of one device's fingers."""
    area = sx = sy = 0.0
    for u in units:
        if u.device != device:
            continue
        for x0, y0, x1, y1 in u.gates:
            a = float(x1 - x0) * float(y1 - y0)
            area += a
            sx += a * (x0 + x1) / 2
            sy += a * (y0 + y1) / 2
    if area == 0:
        raise PatternError(f"device {device} has no gate in the array")
    return sx / area, sy / area


def centroid_offset_nm(units: list[PlacedUnit]) -> float:
    """Distance between the centroids of A and B."""
    (ax, ay), (bx, by) = centroid_nm(units, "A"), centroid_nm(units, "B")
    return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
