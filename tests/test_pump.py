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


def stages(devs, start: str, target: str) -> int:
    """Logic stages from an input to a net: gate to drain through the devices whose source is a rail."""
    by_gate: dict[str, set[str]] = {}
    for d in devs:
        if d.s in ("VDD", "VSS") and d.d not in ("VDD", "VSS"):
            by_gate.setdefault(d.g, set()).add(d.d)
    seen, front, depth = {start}, {start}, 0
    while front:
        if target in front:
            return depth
        front = {y for x in front for y in by_gate.get(x, ()) if y not in seen}
        seen |= front
        depth += 1
    raise AssertionError(f"{target} is not driven from {start}")


def test_each_precharge_leads_its_source_switch_by_two_stages():
    devs = devices(SIZES)
    by = {d.name: d for d in devs}
    up_pc, up_sw = stages(devs, "UP", by["SPCU"].g), stages(devs, "UP", by["SP"].g)
    dn_pc, dn_sw = stages(devs, "DN", by["SPCD"].g), stages(devs, "DN", by["SN"].g)
    assert (up_pc, up_sw) == (1, 3) and (dn_pc, dn_sw) == (2, 4)


def test_kick_drivers_fire_with_their_source_switch():
    devs = devices(SIZES)
    by = {d.name: d for d in devs}
    assert stages(devs, "UP", "UPK") == stages(devs, "UP", by["SP"].g)
    assert stages(devs, "DN", "DNK") == stages(devs, "DN", by["SN"].g)
    assert {by[c].g for c in ("CKP", "CKPC", "CKN", "CKNC")} == {"VBP", "VBPC", "IBIAS", "VBNC"}
    assert by["CKP"].d == by["CKP"].s == by["CKP"].b == "UPK"
    assert by["CKN"].d == by["CKN"].s == by["CKN"].b == "DNK"


def test_reservoirs_are_kept_outside_the_replica():
    by = {d.name: d for d in devices(SIZES)}
    assert by["SPCU"].s == "ARS" and by["SPCD"].s == "BRS"
    assert (by["MPKS"].d, by["MPCD"].s) == ("ARS", "ARS") and (by["MNKS"].d, by["MNCD"].s) == ("BRS", "BRS")
    replica = {"MPR", "MPCR", "MNCR", "MNR", "SPR", "SNR"}
    assert not any({by[n].d, by[n].s} & {"ARS", "BRS"} for n in replica)
