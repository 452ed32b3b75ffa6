"""Common-centroid arrays of two matched devices, A (the output source) and B (its bias twin).

The pattern is a list of rows of letters: A, B, or D for a dummy unit. Active rows run ABBA...,
alternate rows swapped (BAAB...), so both devices have their centroid at the array's centre in
both directions; every row carries a dummy at each end and a dummy row lies above and below.
`centroid_offset_nm` and `frame_faults` are the generator's checks of a pattern as drawn.
"""
from __future__ import annotations

from dataclasses import dataclass

from hoglet.layout.mos import PlacedUnit


class PatternError(ValueError):
    """An arrangement the generator refuses."""


def common_centroid(letters: str, units_per_device: int, rows: int) -> tuple[str, ...]:
    """Rows holding every device alike, framed by dummies. With an even count of a device per row
    each row is a palindrome (ABBA, ABCCBA) and alternate rows rotate the letters; with an odd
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
    frame = "D" * len(active[0])
    return (frame, *active, frame)


def interdigitate(units_per_device: int, rows: int) -> tuple[str, ...]:
    """A and B, ABBA rows, alternate rows swapped, framed by dummies."""
    return common_centroid("AB", units_per_device, rows)


def frame_faults(pattern: tuple[str, ...]) -> list[str]:
    """Where the dummy frame is incomplete: a dummy row above and below, a dummy at each row end."""
    faults = []
    if len(pattern) < 3:
        return ["fewer than three rows: no room for dummy rows above and below"]
    widths = {len(r) for r in pattern}
    if len(widths) != 1:
        faults.append(f"rows of unequal length {sorted(widths)}")
    for name, r in (("bottom", pattern[0]), ("top", pattern[-1])):
        if set(r) != {"D"}:
            faults.append(f"the {name} row is not all dummies: {r}")
    for i, r in enumerate(pattern[1:-1], start=1):
        if r[0] != "D" or r[-1] != "D":
            faults.append(f"row {i} ({r}) lacks a dummy at an end")
        if "A" not in r and "B" not in r:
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


@dataclass(frozen=True)
class Placement:
    col_pitch_nm: int
    row_pitch_nm: int


def placement(unit_w_nm: int, unit_h_nm: int, gap_x_nm: int = 400) -> Placement:
    """Unit pitches: diffusion spacing plus room above each row for the contacted poly bar (up to
    0.65 um over the diffusion) and below it for a dummy's li comb (0.6 um), li.3 apart."""
    return Placement(unit_w_nm + gap_x_nm, unit_h_nm + 1400)
