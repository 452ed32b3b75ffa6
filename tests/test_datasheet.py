"""The datasheet's readings: the margin to the nearer bound, the worst reading whatever the order,
and a missing or garbled input refused."""
import pytest

from hoglet.datasheet import DatasheetError, Reading, Row, histogram, log_figures, margin, readings, svg_plot, worst

BOTH = Row("pump_current_up", "", "uA", 9.0, 11.0, False)
MAX = Row("net_charge", "", "fC", None, 3.0, False)
MIN = Row("startup", "", "uA", 9.0, None, False)


@pytest.mark.parametrize("row, value, expect", [
    (MAX, 2.99, 0.01), (MAX, 3.01, -0.01), (MIN, 9.01, 0.01), (MIN, 8.99, -0.01),
    (BOTH, 10.9, 0.1), (BOTH, 9.2, 0.2), (BOTH, 11.01, -0.01)])
def test_margin_to_the_nearer_bound(row, value, expect):
    assert margin(row, value) == pytest.approx(expect)


def test_a_row_without_bounds_is_refused():
    with pytest.raises(DatasheetError):
        margin(Row("x", "", "", None, None, False), 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_reading_nearest_a_bound_in_either_order(order):
    found = [Reading("tt", 10.0), Reading("ss_cold", 9.3), Reading("ff_cold", 10.8)][::order]
    assert worst(BOTH, found).where == "ff_cold"
    found = [Reading("tt", 1.0), Reading("fs_hot", 2.5)][::order]
    assert worst(MAX, found).where == "fs_hot"


def test_a_row_without_readings_is_refused():
    with pytest.raises(DatasheetError, match="no figure"):
        worst(MAX, [])


def test_values_are_read_and_a_garbled_line_fails(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nnet_charge,tt,1.5,fC,layout\nnet_charge,fs_hot,2.1,fC,layout\n")
    assert [r.value for r in readings(good)["net_charge"]] == [1.5, 2.1]
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nnet_charge,tt,lots,fC,layout\n")
    with pytest.raises(DatasheetError, match="unreadable"):
        readings(bad)
    with pytest.raises(DatasheetError, match="missing"):
        readings(tmp_path / "none.csv")


def test_a_figure_the_log_lacks_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("clo8                =  -1.73930e+00\n")
    assert log_figures(log, ("clo8",)) == {"clo8": -1.7393}
    with pytest.raises(DatasheetError, match="no clo9"):
        log_figures(log, ("clo8", "clo9"))


def test_plots_are_svg_and_an_empty_plot_fails():
    text = svg_plot("t", "x", "y", [("a", "#000000", [(0.0, 1.0), (1.0, 2.0)], False)])
    assert text.startswith("<svg") and "polyline" in text
    with pytest.raises(DatasheetError, match="nothing to plot"):
        svg_plot("t", "x", "y", [("a", "#000000", [], False)])
    assert histogram("h", "x", {"tt": [0.1, -0.2, 0.3]}).count("<polyline") == 1
