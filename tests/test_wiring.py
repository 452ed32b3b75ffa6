"""The wiring estimate from the generator's routes, its check against an extracted netlist, and the
pre-layout netlist that carries it."""
import pytest

from hoglet.layout import route, wiring
from hoglet.layout.matched import Pin
from hoglet.prelayout import PrelayoutError, wired


def routed_two_rows():
    rows = [route.Row("a", (Pin("X", 0, 400, 0, 5000), Pin("X", 10000, 10400, 0, 5000))),
            route.Row("b", (Pin("X", 0, 400, -9000, -4000), Pin("VSS", 0, 400, -9000, -4000),
                            Pin("VSS", 5000, 5400, -9000, -4000)))]
    return rows, route.plan(rows, ("VSS",))


def test_lengths_by_layer_from_the_routes():
    rows, routing = routed_two_rows()
    um = wiring.lengths_um(rows, routing)["X"]
    assert um["met2"] == pytest.approx(15.0)
    assert um["met3"] > 10.0 and um["met4"] > 4.0


def test_the_estimate_weights_each_layer_and_leaves_the_rails_out():
    rows, routing = routed_two_rows()
    um = wiring.lengths_um(rows, routing)["X"]
    ff = wiring.wiring_ff(rows, routing)
    assert "VSS" not in ff
    hand = wiring.FF_A_NET + sum(wiring.FF_PER_UM[k] * v for k, v in um.items())
    assert ff["X"] == pytest.approx(hand, abs=0.06)


def test_the_check_catches_a_factor_of_2_either_way():
    nets = ("A",)
    assert wiring.compare({"A": 20.0}, {"A": 10.0}, nets, wiring.EACH, 10.0) != []
    assert wiring.compare({"A": 5.0}, {"A": 10.0}, nets, wiring.EACH, 10.0) != []


def test_a_net_just_within_and_just_past_its_bound():
    nets = ("A",)
    assert wiring.compare({"A": 14.9}, {"A": 10.0}, nets, 0.5, 10.0) == []
    assert wiring.compare({"A": 15.1}, {"A": 10.0}, nets, 0.5, 10.0) != []
    assert wiring.compare({"A": 5.1}, {"A": 10.0}, nets, 0.5, 10.0) == []
    assert wiring.compare({"A": 4.9}, {"A": 10.0}, nets, 0.5, 10.0) != []


def test_the_sum_is_held_in_both_senses():
    nets = ("A", "B")
    assert wiring.compare({"A": 12.0, "B": 12.0}, {"A": 10.0, "B": 10.0}, nets, 0.5, 0.25) == []
    assert wiring.compare({"A": 13.0, "B": 13.0}, {"A": 10.0, "B": 10.0}, nets, 0.5, 0.25) != []
    assert wiring.compare({"A": 7.0, "B": 7.0}, {"A": 10.0, "B": 10.0}, nets, 0.5, 0.25) != []


def test_a_net_missing_on_either_side_fails():
    assert wiring.compare({}, {"A": 1.0}, ("A",), 0.5, 0.25) != []
    assert wiring.compare({"A": 1.0}, {}, ("A",), 0.5, 0.25) != []


def test_an_extracted_netlist_is_read_in_ff_and_a_coupling_counts_twice(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text("* t\nC0 a b 1.5f\nC1 a 0 500a\nC2 b 0 0.001p\nX0 a b c d nfet w=1 l=1\n")
    ff = wiring.extracted_ff(path)
    assert ff["A"] == pytest.approx(2.0) and ff["B"] == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["C0 a b 1.5q\n", "C0 a b\n", "* nothing\n"])
def test_a_garbled_or_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(wiring.WiringError):
        wiring.extracted_ff(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.extracted_ff(tmp_path / "none.spice")


def test_the_check_fails_without_its_inputs(tmp_path, capsys):
    assert wiring.main(["--sizing", str(tmp_path / "none.json"), str(tmp_path / "none.spice")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_the_prelayout_netlist_adds_a_capacitor_a_net_inside_the_subcircuit():
    text = wired(".subckt chargepump A B\nX1 A B c\n.ends chargepump\n", {"A": 12.5, "B": 3.0})
    lines = text.splitlines()
    assert lines.index("CW0 A VSS 12.500f") < lines.index(".ends chargepump")
    assert "CW1 B VSS 3.000f" in lines


def test_the_prelayout_netlist_refuses_a_schematic_without_ends_or_a_garbled_wiring():
    with pytest.raises(PrelayoutError):
        wired(".subckt chargepump A\n", {"A": 1.0})
    with pytest.raises(PrelayoutError):
        wired(".subckt chargepump A\n.ends\n", {"A": -1.0})


def test_the_prelayout_check_fails_without_a_record_or_with_no_wiring(tmp_path):
    import json
    from hoglet import prelayout
    assert prelayout.main(["--kit", "sky130", "--design", str(tmp_path), "--out", str(tmp_path / "o")]) == 1
    (tmp_path / "sizing.json").write_text(json.dumps({"predictions": {"wiring_ff": {}}}))
    (tmp_path / "chargepump.spice").write_text(".subckt chargepump A\n.ends\n")
    assert prelayout.main(["--kit", "nokit", "--design", str(tmp_path), "--out", str(tmp_path / "o")]) == 1
