"""The whole charge pump as a typed, kit-free description, rendered to `.subckt chargepump VDD VSS
IBIAS UP DN OUT` with each kit's device names; its turn-on follows doc/turn-on-plan.md."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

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
    pass_n: Size         # the n side of SW1, SW2 and of GNC's pass gate's partner
    pass_p: Size         # the p side of SW1, SW2 and of the cascode-gate pass gates
    pass_gpc_n: Size     # MGPN: passes VBPC to GPC
    pass_gnc_n: Size     # MGNN: passes VBNC to GNC
    pass_pc_p: Size      # SPCU: A to ARS
    pass_pc_n: Size      # SPCD: B to BRS
    rail_p: Size         # MGPU: GPC to VDD
    rail_n: Size         # MGND: GNC to VSS
    logic_n: Size        # inverters, NAND, NOR
    logic_p: Size
    drive_n: Size        # the stages that drive SP, SN, the kick capacitors and the switches
    drive_p: Size
    delay_n: Size        # the pre-charge window's delay inverters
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
    keep_src_p: Size     # MPKS: the keeper of ARS, a scaled copy of MP
    keep_cas_p: Size     # MPCD: sets ARS at the on-level, a scaled copy of MPC
    keep_src_n: Size     # MNKS, MNCD: the keeper of BRS
    keep_cas_n: Size
    kick_p: Size         # CKP: anti-phase capacitor on VBP
    kick_pc: Size        # CKPC: on VBPC
    kick_n: Size         # CKN: on VBN (IBIAS)
    kick_nc: Size        # CKNC: on VBNC
    decap_bias_n: Size   # MOS decoupling of VBNC, VBP, VBPC: gate on the node, channel on VSS
    decap_bias_p: Size   # of VBN: gate on the node, channel and n-well on VDD
    decap_rep_n: Size    # of the replica node AR, on VSS
    decap_rep_p: Size    # of BR, on VDD
    reservoir_n: Size    # of ARS, on VSS
    reservoir_p: Size    # of BRS, on VDD


def _m(name, kind, d, g, s, b, size: Size) -> Mos:
    return Mos(name, kind, d, g, s, b, size.w_um, size.l_um, size.nf)


def devices(z: PumpSizes) -> tuple[Mos, ...]:
    """Every device of the pump, with its nets."""
    n, p = "nmos", "pmos"
    out: list[Mos] = []
    add = out.append

    def inverter(name: str, a: str, y: str, zn: Size, zp: Size) -> None:
        add(_m(f"M{name}N", n, y, a, "VSS", "VSS", zn))
        add(_m(f"M{name}P", p, y, a, "VDD", "VDD", zp))

    # logic. The up side closes SP three stages after UP (UPB, UPS1, SPG) and the down side SN four
    # after DN (DNB, DNS1, DNS2, SNG), so each side's pre-charge switch (one and two stages) leads
    # its source switch by two stages; the kick drivers fire with the source switches.
    inverter("IU", "UP", "UPB", z.drive_n, z.drive_p)
    inverter("ID", "DN", "DNB", z.drive_n, z.drive_p)
    inverter("IU1", "UPB", "UPX1", z.delay_n, z.delay_p)
    inverter("IU2", "UPX1", "UPX", z.delay_n, z.delay_p)
    inverter("ID1", "DN", "DNX1", z.delay_n, z.delay_p)
    inverter("ID2", "DNX1", "DND", z.delay_n, z.delay_p)
    inverter("IUS1", "UPB", "UPS1", z.logic_n, z.logic_p)
    inverter("IUS2", "UPS1", "SPG", z.drive_n, z.drive_p)
    inverter("IUK", "UPS1", "UPK", z.drive_n, z.drive_p)
    inverter("IDS1", "DNB", "DNS1", z.logic_n, z.logic_p)
    inverter("IDS2", "DNS1", "DNS2", z.logic_n, z.logic_p)
    inverter("IDS3", "DNS2", "SNG", z.drive_n, z.drive_p)
    inverter("IDK", "DNS2", "DNK", z.drive_n, z.drive_p)
    # PCUB = NAND(UP, UPX): UPX is UPB delayed, so both are high for the delay after UP rises
    add(_m("MNAUP1", p, "PCUB", "UP", "VDD", "VDD", z.drive_p))
    add(_m("MNAUP2", p, "PCUB", "UPX", "VDD", "VDD", z.drive_p))
    add(_m("MNAUN1", n, "PCUB", "UP", "NAUX", "VSS", z.drive_n))
    add(_m("MNAUN2", n, "NAUX", "UPX", "VSS", "VSS", z.drive_n))
    # PCD = NOR(DNB, DND): both low for the delay after DN rises
    add(_m("MNODP1", p, "NODX", "DNB", "VDD", "VDD", z.drive_p))
    add(_m("MNODP2", p, "PCD", "DND", "NODX", "VDD", z.drive_p))
    add(_m("MNODN1", n, "PCD", "DNB", "VSS", "VSS", z.drive_n))
    add(_m("MNODN2", n, "PCD", "DND", "VSS", "VSS", z.drive_n))

    # output stacks
    add(_m("SP", p, "PS", "SPG", "VDD", "VDD", z.switch_p))
    add(_m("MP", p, "A", "VBP", "PS", "VDD", z.source_p))
    add(_m("MPC", p, "OUT", "GPC", "A", "VDD", z.cascode_p))
    add(_m("MNC", n, "OUT", "GNC", "B", "VSS", z.cascode_n))
    add(_m("MN", n, "B", VBN, "NS", "VSS", z.source_n))
    add(_m("SN", n, "NS", "SNG", "VSS", "VSS", z.switch_n))
    # cascode gates: to the rail when off, to the bias when on
    add(_m("MGPU", p, "GPC", "UP", "VDD", "VDD", z.rail_p))
    add(_m("MGPP", p, "GPC", "UPB", "VBPC", "VDD", z.pass_p))
    add(_m("MGPN", n, "GPC", "UP", "VBPC", "VSS", z.pass_gpc_n))
    add(_m("MGND", n, "GNC", "DNB", "VSS", "VSS", z.rail_n))
    add(_m("MGNN", n, "GNC", "DN", "VBNC", "VSS", z.pass_gnc_n))
    add(_m("MGNP", p, "GNC", "DNB", "VBNC", "VDD", z.pass_p))
    # SW1, SW2: A and B to VBUF while their side is off
    add(_m("SW1N", n, "A", "UPB", "VBUF", "VSS", z.pass_n))
    add(_m("SW1P", p, "A", "UP", "VBUF", "VDD", z.pass_p))
    add(_m("SW2N", n, "B", "DNB", "VBUF", "VSS", z.pass_n))
    add(_m("SW2P", p, "B", "DN", "VBUF", "VDD", z.pass_p))
    # pre-charge at turn-on from the reservoirs
    add(_m("SPCU", p, "A", "PCUB", "ARS", "VDD", z.pass_pc_p))
    add(_m("SPCD", n, "B", "PCD", "BRS", "VSS", z.pass_pc_n))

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
    # keepers: ARS sits a copy of MPC's gate-source drop above VBPC, BRS a copy of MNC's below
    # VBNC, each fed by a scaled copy of its source, so the reservoirs refill outside the replica
    add(_m("MPKS", p, "ARS", "VBP", "VDD", "VDD", z.keep_src_p))
    add(_m("MPCD", p, "VSS", "VBPC", "ARS", "VDD", z.keep_cas_p))
    add(_m("MNKS", n, "BRS", VBN, "VSS", "VSS", z.keep_src_n))
    add(_m("MNCD", n, "VDD", "VBNC", "BRS", "VSS", z.keep_cas_n))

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

    # kick cancellation: PMOS capacitors, gate on the bias node, channel and n-well on the driver,
    # which falls as the up side's SP closes (UPK) and rises as the down side's SN closes (DNK)
    for name, node, drive, size in (("CKP", "VBP", "UPK", z.kick_p), ("CKPC", "VBPC", "UPK", z.kick_pc),
                                    ("CKN", VBN, "DNK", z.kick_n), ("CKNC", "VBNC", "DNK", z.kick_nc)):
        add(_m(name, p, drive, node, drive, drive, size))

    # decoupling: nodes low in the supply on PMOS caps to VDD, high ones on NMOS caps to VSS
    for node, tag, kind, size in ((VBN, "VBN", p, z.decap_bias_p), ("VBNC", "VBNC", n, z.decap_bias_n),
                                  ("VBP", "VBP", n, z.decap_bias_n), ("VBPC", "VBPC", n, z.decap_bias_n),
                                  ("BR", "BR", p, z.decap_rep_p), ("AR", "AR", n, z.decap_rep_n),
                                  ("BRS", "BRS", p, z.reservoir_p), ("ARS", "ARS", n, z.reservoir_n)):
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


def read_sizes(path: Path) -> PumpSizes:
    """The sizes table of a sizing record (sizing.json); a missing, unknown or garbled role stops
    with its name."""
    try:
        body = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"sizing record {path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise DesignError(f"sizing record {path} is garbled: {e}") from None
    table = body.get("sizes") if isinstance(body, dict) else None
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no sizes table")
    roles = role_names()
    for role in table:
        if role not in roles:
            raise DesignError(f"{path}: unknown role sizes.{role}")
    out = {}
    for role in roles:
        entry = table.get(role)
        if not isinstance(entry, dict) or set(entry) != {"w_um", "l_um", "nf"}:
            raise DesignError(f"{path}: sizes.{role} is not a table of w_um, l_um and nf")
        for key in ("w_um", "l_um"):
            v = entry[key]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise DesignError(f"{path}: sizes.{role}.{key} = {v!r} is not a positive size")
        nf = entry["nf"]
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise DesignError(f"{path}: sizes.{role}.nf = {nf!r} is not a whole number of fingers")
        out[role] = Size(float(entry["w_um"]), float(entry["l_um"]), nf)
    return PumpSizes(**out)
