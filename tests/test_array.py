"""Common-centroid arrays: a dummy at each row end, the centroids of A, B (and C), the counts refused,
and every bus mcon on li."""
from pathlib import Path

import pytest

from hoglet.design import Matched, Mos
from hoglet.kits import sky130
from hoglet.layout.array import (PatternError, centroid_nm, centroid_offset_nm, common_centroid,
                                 frame_faults, interdigitate)
from hoglet.layout.cells import arrays
from hoglet.layout.draw import Drawing
from hoglet.layout.matched import draw_matched, place_units, row_heights, row_pitch_nm
from hoglet.layout.mos import Unit, nm, unit_size_nm
from hoglet.pump import devices, read_sizes

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/sky130/sizing.json"
SMALL = Unit("nmos", 4.0, 2.0, 2)


def place(pattern, unit=SMALL, row_y=None):
    """Draw the pattern's units on a fresh cell as draw_matched places them; the PlacedUnit list."""
    d = Drawing.new("t", sky130)
    _, uh = unit_size_nm(sky130, unit)
    if row_y is None:
        row_y = [r * row_pitch_nm(uh) for r in range(len(pattern))]
    return place_units(d, sky130, pattern, unit, row_y)


def test_interdigitate_4_2_has_a_dummy_at_each_row_end_and_no_dummy_row():
    pattern = interdigitate(4, 2)
    assert frame_faults(pattern) == []
    assert pattern == ("DABBAD", "DBAABD")
    for row in pattern:
        assert row[0] == "D" and row[-1] == "D" and set(row[1:-1]) == {"A", "B"}


def test_interdigitate_4_2_centroids_coincide():
    assert centroid_offset_nm(place(interdigitate(4, 2))) <= 5


def test_end_dummies_are_one_finger():
    units = place(("DABD",))
    widths = [u.diff[2] - u.diff[0] for u in units]
    assert widths[0] == widths[-1] < widths[1] == widths[2]
    assert len(units[0].gates) == 1 and len(units[1].gates) == 2


@pytest.mark.parametrize("name", ["cp_psrc", "cp_nsrc"])
@pytest.mark.parametrize("rows", [1, 2])
def test_drawn_arrays_centroids_coincide(name, rows):
    m = arrays(sky130, devices(read_sizes(SIZING)), {name: rows})[name]
    _, report = draw_matched(sky130, m)
    unit = Unit(m.a.kind, m.a.w_um / m.a.nf, m.a.l_um, 2)
    pattern = common_centroid("ABC"[:len(m.devices)], m.units_per_device, m.rows)
    _, uh = unit_size_nm(sky130, unit)
    row_y, _ = row_heights(sky130, len(pattern), uh, row_pitch_nm(uh))
    units = place(pattern, unit, row_y)
    assert report.pattern == pattern
    for other in "BC"[:len(m.devices) - 1]:
        (ax, ay), (ox, oy) = centroid_nm(units, "A"), centroid_nm(units, other)
        assert abs(ax - ox) <= 5 and abs(ay - oy) <= 5
    assert report.centroid_offset_nm <= 5


def test_three_devices_two_rows_mirror():
    assert common_centroid("ABC", 2, 2) == ("DABCD", "DCBAD")


def test_three_devices_even_count_rows_are_palindromes():
    pattern = common_centroid("ABC", 4, 2)
    for row in pattern:
        assert row == row[::-1]
    units = place(pattern)
    for other in "BC":
        (ax, ay), (ox, oy) = centroid_nm(units, "A"), centroid_nm(units, other)
        assert abs(ax - ox) <= 5 and abs(ay - oy) <= 5


def test_three_devices_off_centre_is_seen():
    units = place(("DABCD", "DABCD"))
    (ax, _), (cx, _) = centroid_nm(units, "A"), centroid_nm(units, "C")
    assert abs(ax - cx) > 5


@pytest.mark.parametrize("letters", ["A", "AA", "ABD"])
def test_letters_that_are_not_devices_are_refused(letters):
    with pytest.raises(PatternError):
        common_centroid(letters, 2, 2)


def test_unbalanced_arrangement_is_off_centre():
    pattern = ("DAABBD", "DAABBD")
    assert frame_faults(pattern) == []
    assert centroid_offset_nm(place(pattern)) > 5


def test_missing_end_dummy_is_a_frame_fault():
    faults = frame_faults(("DABBAD", "DBAABB"))
    assert any("lacks a dummy" in f for f in faults)


def test_missing_start_dummy_is_a_frame_fault():
    faults = frame_faults(("BABBAD", "DBAABD"))
    assert any("lacks a dummy" in f for f in faults)


def test_a_row_of_dummies_alone_is_a_frame_fault():
    faults = frame_faults(("DABBAD", "DDDDDD"))
    assert any("holds no device" in f for f in faults)


def test_no_rows_is_a_frame_fault():
    assert frame_faults(()) != []


def test_rows_of_unequal_length_are_a_frame_fault():
    faults = frame_faults(("DABBAD", "DBAAD"))
    assert any("unequal length" in f for f in faults)


def test_centroid_offset_is_symmetric():
    a_left = centroid_offset_nm(place(("DAABBD",)))
    b_left = centroid_offset_nm(place(("DBBAAD",)))
    assert a_left > 5
    assert a_left == pytest.approx(b_left)


def test_centroid_offset_is_symmetric_off_both_axes():
    a_low = centroid_offset_nm(place(("DADD", "DDBD")))
    b_low = centroid_offset_nm(place(("DBDD", "DDAD")))
    assert a_low > 5
    assert a_low == pytest.approx(b_low)


def test_cross_coupled_rows_are_centred_and_stacked_pairs_are_not():
    assert centroid_offset_nm(place(("DABD", "DBAD"))) <= 5
    assert centroid_offset_nm(place(("DAAD", "DBBD"))) > 5


@pytest.mark.parametrize("units, rows", [(1, 1), (3, 2)])
def test_counts_that_cannot_be_common_centroid_are_refused(units, rows):
    with pytest.raises(PatternError):
        interdigitate(units, rows)


def own_array(kind: str, names: tuple[str, ...], w_finger_um: float, l_um: float) -> Matched:
    """Devices alike but for their sources and drains, in four fingers, as the pump's source arrays are."""
    devs = tuple(Mos(n, kind, f"D{n}", "G", f"S{n}", "B", round(w_finger_um * 4, 6), l_um, 4) for n in names)
    return Matched("t", devs, ("B", "G", *(net for m in devs for net in (m.s, m.d))), 1, "")


def bare_mcons(m: Matched) -> int:
    """mcons not wholly on li (ct.4) in the drawn array."""
    d, _ = draw_matched(sky130, m)
    mcons = d.merged("mcon")
    assert mcons.count() > 0
    return (mcons - d.merged("li")).count()


def test_5ua_nsrc_has_every_mcon_on_li():
    # the 5 uA pump's cp_nsrc: 10.6 um in fingers of 2.65 um, 6 um long
    assert bare_mcons(own_array("nmos", ("MN", "MNR", "MNI"), 2.65, 6.0)) == 0


@pytest.mark.parametrize("kind, names", [("pmos", ("MP", "MPR")), ("nmos", ("MN", "MNR", "MNI"))])
def test_every_mcon_is_on_li_at_every_finger_width(kind, names):
    # Past 2.8 um (two devices 1.9 um) the contacts' own li covers the outer lanes at any width, and
    # the gate length moves neither, so short gates keep the sweep quick.
    top = 1900 if len(names) == 2 else 2800
    bare = [w / 1000 for w in range(nm(sky130, "difftap.2"), top, 5)
            if bare_mcons(own_array(kind, names, w / 1000, 0.5))]
    assert bare == []
