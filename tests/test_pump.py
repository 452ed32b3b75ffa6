"""The whole-pump description: every device a kit device, every net joined, the fixed interface,
and the same topology on both kits."""
import re

from hoglet.design import DEVICE_NAMES
from hoglet.pump import PORTS, ChargePump, PumpSizes, Size, check_nets, devices, role_names

SIZES = PumpSizes(**{r: Size(1.0, 0.5, 2 if r.startswith("source") else 1) for r in role_names()})


def test_interface_is_fixed():
    text = ChargePump(SIZES, 1.5e-9).spice("sky130", "test")
    assert ".subckt chargepump VDD VSS IBIAS UP DN OUT" in text
    assert PORTS == ("VDD", "VSS", "IBIAS", "UP", "DN", "OUT")


def test_no_ideal_element_and_kit_names_only():
    for kit in ("sky130", "sg13g2"):
        lines = [l for l in ChargePump(SIZES, 1.5e-9).spice(kit, "test").splitlines()
                 if l and not l.startswith(("*", ".subckt", ".ends"))]
        assert lines
        for line in lines:
            assert line[0] == "X", line
            assert line.split()[5] in DEVICE_NAMES[kit].values(), line


def test_every_net_is_joined():
    assert check_nets(devices(SIZES)) == []


def test_a_dangling_net_is_found():
    devs = devices(SIZES)
    broken = devs[:-1]        # drop the last decoupling device: its node keeps other devices
    assert check_nets(broken) == []
    lone = tuple(d for d in devs if d.name != "MNCI")
    assert "BI" in check_nets(lone)


def test_the_roles_of_the_figure_are_there():
    names = {d.name for d in devices(SIZES)}
    for role in ("SP", "MP", "MPC", "SN", "MN", "MNC", "SW1N", "SW1P", "SW2N", "SW2P", "MGPU", "MGND",
                 "SPR", "MPR", "MPCR", "SNR", "MNR", "MNCR", "SPCU", "SPCD"):
        assert role in names, role


def test_off_side_cascode_gates_go_to_their_rails():
    by = {d.name: d for d in devices(SIZES)}
    assert (by["MGPU"].d, by["MGPU"].s, by["MGPU"].g) == ("GPC", "VDD", "UP")      # on while UP is low
    assert (by["MGND"].d, by["MGND"].s, by["MGND"].g) == ("GNC", "VSS", "DNB")     # on while DN is low
    assert by["MPC"].g == "GPC" and by["MNC"].g == "GNC"


def test_sizes_render_per_role():
    text = ChargePump(SIZES, 1.5e-9).spice("sky130", "test")
    assert re.search(r"^XMP A VBP PS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=2$", text, re.M)


def test_cascode_biases_are_fed_forward_from_ibias():
    # MBPS on VBP closed a loop (MBPS, VBNC, MNCR, VBP) that held a zero-current state
    by = {d.name: d for d in devices(SIZES)}
    assert by["MBNS"].g == "IBIAS" and by["MBNS"].d == "VBPC"
    assert by["MBPC"].g == by["MBPC"].d == "VBPC"
    assert by["MBPS"].g == "VBPC" and by["MBPS"].d == "VBNC"
    assert by["MBNC"].g == by["MBNC"].d == "VBNC"
