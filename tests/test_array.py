"""Common-centroid arrays: the dummy frame, the centroids of A, B (and C), and the counts refused."""
from pathlib import Path

import pytest

from hoglet.kits import sky130
from hoglet.layout.array import (PatternError, centroid_nm, centroid_offset_nm, common_centroid,
                                 frame_faults, interdigitate, placement)
from hoglet.layout.draw import Drawing
from hoglet.layout.matched import draw_matched, row_heights
from hoglet.layout.mos import Unit, draw_unit, unit_size_nm
from hoglet.layout.pump import arrays
from hoglet.pump import devices, read_sizes

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/sky130/sizing.json"
SMALL = Unit("nmos", 4.0, 2.0, 2)


def place(pattern, unit=SMALL, row_y=None):
    """Draw the pattern's units on a fresh cell as draw_matched places them; the PlacedUnit list."""
    d = Drawing.new("t", sky130)
    uw, uh = unit_size_nm(sky130, unit)
    pl = placement(uw, uh)
    if row_y is None:
        row_y = [r * pl.row_pitch_nm for r in range(len(pattern))]
    return [draw_unit(d, sky130, unit, c * pl.col_pitch_nm, row_y[r], ch)
            for r, row in enumerate(pattern) for c, ch in enumerate(row)]


def test_interdigitate_4_2_has_a_whole_frame():
    pattern = interdigitate(4, 2)
    assert frame_faults(pattern) == []
    assert len(pattern) == 4
    assert set(pattern[0]) == {"D"} and set(pattern[-1]) == {"D"}
    for row in pattern[1:-1]:
        assert row[0] == "D" and row[-1] == "D"


def test_interdigitate_4_2_centroids_coincide():
    assert centroid_offset_nm(place(interdigitate(4, 2))) <= 5


@pytest.mark.parametrize("name", ["cp_psrc", "cp_nsrc"])
def test_drawn_arrays_centroids_coincide(name):
    m = arrays(sky130, devices(read_sizes(SIZING)))[name]
    _, report = draw_matched(sky130, m)
    unit = Unit(m.a.kind, m.a.w_um / m.a.nf, m.a.l_um, 2)
    pattern = common_centroid("ABC"[:len(m.devices)], m.units_per_device, m.rows)
    uw, uh = unit_size_nm(sky130, unit)
    row_y, _ = row_heights(sky130, len(pattern), uh, placement(uw, uh).row_pitch_nm)
    units = place(pattern, unit, row_y)
    assert report.pattern == pattern
    for other in "BC"[:len(m.devices) - 1]:
        (ax, ay), (ox, oy) = centroid_nm(units, "A"), centroid_nm(units, other)
        assert abs(ax - ox) <= 5 and abs(ay - oy) <= 5
    assert report.centroid_offset_nm <= 5


def test_three_devices_two_rows_mirror():
    assert common_centroid("ABC", 2, 2) == ("DDDDD", "DABCD", "DCBAD", "DDDDD")


def test_three_devices_even_count_rows_are_palindromes():
    pattern = common_centroid("ABC", 4, 2)
    for row in pattern[1:-1]:
        assert row == row[::-1]
    units = place(pattern)
    for other in "BC":
        (ax, ay), (ox, oy) = centroid_nm(units, "A"), centroid_nm(units, other)
        assert abs(ax - ox) <= 5 and abs(ay - oy) <= 5


def test_three_devices_off_centre_is_seen():
    units = place(("DDDDD", "DABCD", "DABCD", "DDDDD"))
    (ax, _), (cx, _) = centroid_nm(units, "A"), centroid_nm(units, "C")
    assert abs(ax - cx) > 5


@pytest.mark.parametrize("letters", ["A", "AA", "ABD"])
def test_letters_that_are_not_devices_are_refused(letters):
    with pytest.raises(PatternError):
        common_centroid(letters, 2, 2)


def test_unbalanced_arrangement_is_off_centre():
    pattern = ("DDDDDD", "DAABBD", "DAABBD", "DDDDDD")
    assert frame_faults(pattern) == []
    assert centroid_offset_nm(place(pattern)) > 5


def test_missing_end_dummy_is_a_frame_fault():
    faults = frame_faults(("DDDDDD", "DABBAD", "DBAABB", "DDDDDD"))
    assert any("lacks a dummy" in f for f in faults)


def test_missing_top_dummy_row_is_a_frame_fault():
    faults = frame_faults(("DDDDDD", "DABBAD", "DBAABD"))
    assert any("top row" in f for f in faults)


def test_missing_bottom_dummy_row_is_a_frame_fault():
    faults = frame_faults(("DABBAD", "DBAABD", "DDDDDD"))
    assert any("bottom row" in f for f in faults)


def test_rows_of_unequal_length_are_a_frame_fault():
    faults = frame_faults(("DDDDDD", "DABBAD", "DBAAD", "DDDDDD"))
    assert any("unequal length" in f for f in faults)


def test_centroid_offset_is_symmetric():
    a_left = centroid_offset_nm(place(("DDDDDD", "DAABBD", "DDDDDD")))
    b_left = centroid_offset_nm(place(("DDDDDD", "DBBAAD", "DDDDDD")))
    assert a_left > 5
    assert a_left == pytest.approx(b_left)


def test_centroid_offset_is_symmetric_off_both_axes():
    a_low = centroid_offset_nm(place(("DDDD", "DADD", "DDBD", "DDDD")))
    b_low = centroid_offset_nm(place(("DDDD", "DBDD", "DDAD", "DDDD")))
    assert a_low > 5
    assert a_low == pytest.approx(b_low)


@pytest.mark.parametrize("units, rows", [(1, 1), (3, 2)])
def test_counts_that_cannot_be_common_centroid_are_refused(units, rows):
    with pytest.raises(PatternError):
        interdigitate(units, rows)
