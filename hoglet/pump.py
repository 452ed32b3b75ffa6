"""The whole charge pump as a typed, kit-free description (architecture section 1), rendered to
`.subckt chargepump VDD VSS IBIAS UP DN OUT` with each kit's device names. Sizes come per role
from the sizing tool (hoglet.sizing); nothing here is ideal: switches, logic, buffer and
decoupling are all kit MOS devices.

Net names follow the plan's figure: VDD, SP, PS, MP, A, MPC, OUT on the up side; VSS, SN, NS, MN,
B, MNC on the down side; UPB, DNB; VBP, VBPC, VBN, VBNC; GPC, GNC; VBUF. Replica nodes carry an R:
PSR, AR, BR, NSR. The series replica stack (always-on switch copies SPR and SNR, twins MPR and
MNR, cascodes MPCR and MNCR) carries the NMOS mirror's current through both twins, so no third
matched device enters the up/down mismatch; its middle node is VBP (the PMOS low-voltage cascode
diode). AR and BR sit at the on-levels A_on and B_on: at each turn-on a short pulse (PCUB, PCD)
joins A to AR and B to BR (the turn-on study's first candidate), then SW1 and SW2 hold A and B at
VBUF for the off time, with the off side's cascode gate at its rail.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from hoglet.design import DesignError, Mos

PORTS = ("VDD", "VSS", "IBIAS", "UP", "DN", "OUT")
# VBN of the figure is the IBIAS pin's own net: the reference current enters a low-voltage cascode
# diode (MNCI over MNI, MNI's gate on the top of the stack), so the pin sits at VBN.
VBN = "IBIAS"


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float
    nf: int = 1


@dataclass(frozen=True)
class PumpSizes:
    """One size per role; every device of a role takes it."""
    source_p: Size       # MP, MPR
    source_n: Size       # MN, MNR, MNI
    cascode_p: Size      # MPC, MPCR
    cascode_n: Size      # MNC, MNCR, MNCI
    switch_p: Size       # SP, SPR
    switch_n: Size       # SN, SNR, SNI
    pass_n: Size         # the n side of SW1, SW2 and the cascode-gate transmission gates
    pass_p: Size         # their p side
    pass_pc_p: Size      # SPCU, the pre-charge switch of node A
    pass_pc_n: Size      # SPCD, the pre-charge switch of node B
    rail_p: Size         # MGPU: GPC to VDD
    rail_n: Size         # MGND: GNC to VSS
    logic_n: Size        # inverters, NAND, NOR
    logic_p: Size
    delay_n: Size        # the pre-charge pulse's delay inverters
    delay_p: Size
    buf_pair_n: Size     # buffer: NMOS input pair and its PMOS mirror load
    buf_load_p: Size
    buf_tail_n: Size
    buf_pair_p: Size     # PMOS input pair and its NMOS mirror load
    buf_load_n: Size
    buf_tail_p: Size
    bias_src_p: Size     # MBPS: feeds the VBNC diode, a twin of the VBPC diode
    bias_diode_n: Size   # MBNC
    bias_src_n: Size     # MBNS: feeds the VBPC diode from VBN
    bias_diode_p: Size   # MBPC
    decap_bias_n: Size   # MOS decoupling of VBNC, VBP, VBPC: gate on the node, channel on VSS
    decap_bias_p: Size   # of VBN: gate on the node, channel and n-well on VDD
    decap_rep_n: Size    # of the pre-charge source AR, on VSS
    decap_rep_p: Size    # of BR, on VDD


def _m(name, kind, d, g, s, b, size: Size) -> Mos:
    return Mos(name, kind, d, g, s, b, size.w_um, size.l_um, size.nf)


def devices(z: PumpSizes) -> tuple[Mos, ...]:
    """Every device of the pump, with its nets."""
    n, p = "nmos", "pmos"
    out: list[Mos] = []
    add = out.append
    # logic: UPB, DNB; pre-charge pulses PCUB (low just after UP rises) and PCD (high just after DN rises)
    for name, a, y in (("IU", "UP", "UPB"), ("ID", "DN", "DNB"), ("IU1", "UPB", "UPX1"), ("IU2", "UPX1", "UPX"),
                       ("ID1", "DN", "DNX1"), ("ID2", "DNX1", "DND")):
        delay = name[-1] in "12"
        add(_m(f"M{name}N", n, y, a, "VSS", "VSS", z.delay_n if delay else z.logic_n))
        add(_m(f"M{name}P", p, y, a, "VDD", "VDD", z.delay_p if delay else z.logic_p))
    # PCUB = NAND(UP, UPX): UPX is UPB delayed, so both are high for the delay after UP rises
    add(_m("MNAUP1", p, "PCUB", "UP", "VDD", "VDD", z.logic_p))
    add(_m("MNAUP2", p, "PCUB", "UPX", "VDD", "VDD", z.logic_p))
    add(_m("MNAUN1", n, "PCUB", "UP", "NAUX", "VSS", z.logic_n))
    add(_m("MNAUN2", n, "NAUX", "UPX", "VSS", "VSS", z.logic_n))
    # PCD = NOR(DNB, DND): both low for the delay after DN rises
    add(_m("MNODP1", p, "NODX", "DNB", "VDD", "VDD", z.logic_p))
    add(_m("MNODP2", p, "PCD", "DND", "NODX", "VDD", z.logic_p))
    add(_m("MNODN1", n, "PCD", "DNB", "VSS", "VSS", z.logic_n))
    add(_m("MNODN2", n, "PCD", "DND", "VSS", "VSS", z.logic_n))

    # output stacks
    add(_m("SP", p, "PS", "UPB", "VDD", "VDD", z.switch_p))
    add(_m("MP", p, "A", "VBP", "PS", "VDD", z.source_p))
    add(_m("MPC", p, "OUT", "GPC", "A", "VDD", z.cascode_p))
    add(_m("MNC", n, "OUT", "GNC", "B", "VSS", z.cascode_n))
    add(_m("MN", n, "B", VBN, "NS", "VSS", z.source_n))
    add(_m("SN", n, "NS", "DN", "VSS", "VSS", z.switch_n))
    # cascode gates: to the rail when off, to the bias when on
    add(_m("MGPU", p, "GPC", "UP", "VDD", "VDD", z.rail_p))
    add(_m("MGPP", p, "GPC", "UPB", "VBPC", "VDD", z.pass_p))
    add(_m("MGPN", n, "GPC", "UP", "VBPC", "VSS", z.pass_n))
    add(_m("MGND", n, "GNC", "DNB", "VSS", "VSS", z.rail_n))
    add(_m("MGNN", n, "GNC", "DN", "VBNC", "VSS", z.pass_n))
    add(_m("MGNP", p, "GNC", "DNB", "VBNC", "VDD", z.pass_p))
    # SW1, SW2: A and B to VBUF while their side is off
    add(_m("SW1N", n, "A", "UPB", "VBUF", "VSS", z.pass_n))
    add(_m("SW1P", p, "A", "UP", "VBUF", "VDD", z.pass_p))
    add(_m("SW2N", n, "B", "DNB", "VBUF", "VSS", z.pass_n))
    add(_m("SW2P", p, "B", "DN", "VBUF", "VDD", z.pass_p))
    # pre-charge at turn-on from the replica on-levels
    add(_m("SPCU", p, "A", "PCUB", "AR", "VDD", z.pass_pc_p))
    add(_m("SPCD", n, "B", "PCD", "BR", "VSS", z.pass_pc_n))

    # series replica stack: VDD - SPR - MPR - AR - MPCR - VBP - MNCR - BR - MNR - SNR - VSS
    add(_m("SPR", p, "PSR", "VSS", "VDD", "VDD", z.switch_p))
    add(_m("MPR", p, "AR", "VBP", "PSR", "VDD", z.source_p))
    add(_m("MPCR", p, "VBP", "VBPC", "AR", "VDD", z.cascode_p))
    add(_m("MNCR", n, "VBP", "VBNC", "BR", "VSS", z.cascode_n))
    add(_m("MNR", n, "BR", VBN, "NSR", "VSS", z.source_n))
    add(_m("SNR", n, "NSR", "VDD", "VSS", "VSS", z.switch_n))
    # input: IBIAS into a low-voltage cascode diode that sets VBN
    add(_m("MNCI", n, "IBIAS", "VBNC", "BI", "VSS", z.cascode_n))
    add(_m("MNI", n, "BI", VBN, "NSI", "VSS", z.source_n))
    add(_m("SNI", n, "NSI", "VDD", "VSS", "VSS", z.switch_n))
    # cascode biases, fed forward from IBIAS: MBNS sets the VBPC diode's current and MBPS copies it
    # into the VBNC diode. MBPS once hung on VBP, which closed a loop through the replica's
    # cascode (MBPS, VBNC, MNCR, VBP) with a stable zero-current state.
    add(_m("MBPS", p, "VBNC", "VBPC", "VDD", "VDD", z.bias_src_p))
    add(_m("MBNC", n, "VBNC", "VBNC", "VSS", "VSS", z.bias_diode_n))
    add(_m("MBNS", n, "VBPC", VBN, "VSS", "VSS", z.bias_src_n))
    add(_m("MBPC", p, "VBPC", "VBPC", "VDD", "VDD", z.bias_diode_p))

    # buffer: two 5-transistor followers in parallel, NMOS and PMOS input, outputs joined at VBUF
    add(_m("MBT1", n, "BTN", VBN, "VSS", "VSS", z.buf_tail_n))
    add(_m("MBN1", n, "BXN", "OUT", "BTN", "VSS", z.buf_pair_n))
    add(_m("MBN2", n, "VBUF", "VBUF", "BTN", "VSS", z.buf_pair_n))
    add(_m("MBL1", p, "BXN", "BXN", "VDD", "VDD", z.buf_load_p))
    add(_m("MBL2", p, "VBUF", "BXN", "VDD", "VDD", z.buf_load_p))
    add(_m("MBT2", p, "BTP", "VBP", "VDD", "VDD", z.buf_tail_p))
    add(_m("MBP1", p, "BXP", "OUT", "BTP", "VDD", z.buf_pair_p))
    add(_m("MBP2", p, "VBUF", "VBUF", "BTP", "VDD", z.buf_pair_p))
    add(_m("MBL3", n, "BXP", "BXP", "VSS", "VSS", z.buf_load_n))
    add(_m("MBL4", n, "VBUF", "BXP", "VSS", "VSS", z.buf_load_n))

    # decoupling: nodes low in the supply on PMOS caps to VDD, high ones on NMOS caps to VSS
    for node, tag, kind, size in ((VBN, "VBN", p, z.decap_bias_p), ("VBNC", "VBNC", n, z.decap_bias_n),
                                  ("VBP", "VBP", n, z.decap_bias_n), ("VBPC", "VBPC", n, z.decap_bias_n),
                                  ("BR", "BR", p, z.decap_rep_p), ("AR", "AR", n, z.decap_rep_n)):
        if kind == n:
            add(_m(f"CD{tag}", n, "VSS", node, "VSS", "VSS", size))
        else:
            add(_m(f"CD{tag}", p, "VDD", node, "VDD", "VDD", size))
    return tuple(out)


@dataclass(frozen=True)
class ChargePump:
    sizes: PumpSizes
    tpulse_s: float
    note: str = ""

    @property
    def devices(self) -> tuple[Mos, ...]:
        return devices(self.sizes)

    def spice(self, kit: str, generator: str) -> str:
        lines = [f"* chargepump: written by {generator}; do not edit"]
        lines += [f"* {l}" for l in self.note.strip().splitlines()]
        lines.append(f".subckt chargepump {' '.join(PORTS)}")
        lines += [m.spice(kit) for m in self.devices]
        lines += [".ends chargepump", ""]
        return "\n".join(lines)


def check_nets(devs: tuple[Mos, ...]) -> list[str]:
    """Nets that only one device terminal touches (a dangling wire), ports aside."""
    count: dict[str, int] = {}
    for m in devs:
        for net in (m.d, m.g, m.s, m.b):
            count[net] = count.get(net, 0) + 1
    return sorted(net for net, c in count.items() if c < 2 and net not in PORTS)


def role_names() -> tuple[str, ...]:
    return tuple(f.name for f in fields(PumpSizes))
