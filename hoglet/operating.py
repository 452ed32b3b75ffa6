"""The sized pump's DC operating point at one V(OUT), read from tables of its own devices at their
drawn finger width and length (hoglet.tables.drawn): the input stack and the cascode biases, the
replica, then each side's on-level and current, and its output resistance from the gm, gmb and gds
read there with the source switch's degeneration. The sizing picks its sizes from the 5 um tables
at its own targets; this is what the drawn devices then do, and what the tool predicts."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from hoglet import tables
from hoglet.lookup import Point, Table, at_bias, carrying, load
from hoglet.physics import cascode_rout_ohm, degenerated_rout_ohm, on_resistance_ohm_um
from hoglet.pump import PumpSizes, Size

TOL_V = 1e-7
TOL_A = 1e-13
PASSES = 60


class OperatingError(ValueError):
    """The operating point does not settle, or leaves the tables."""


@dataclass(frozen=True)
class Device:
    table: Table          # one finger of the drawn width and length
    size: Size            # the whole device

    def carrying(self, id_a: float, vds_v: float, vsb_v: float) -> Point:
        return carrying(self.table, self.size.l_um, vds_v, vsb_v, id_a / self.size.w_um)

    def current_a(self, vgs_v: float, vds_v: float, vsb_v: float) -> float:
        return at_bias(self.table, self.size.l_um, vds_v, vsb_v, vgs_v).id_a_per_um * self.size.w_um

    def switch_ohm(self, vgs_v: float) -> float:
        return on_resistance_ohm_um(self.table, self.size.l_um, vgs_v) / self.size.w_um

    def diode_v(self, id_a: float) -> float:
        """The gate-drain voltage at which a diode-connected device carries id_a."""
        v = 0.5 * float(self.table.vgs_v[-1])
        for _ in range(PASSES):
            v, last = self.carrying(id_a, v, 0.0).vgs_v, v
            if abs(v - last) < TOL_V:
                return v
        raise OperatingError(f"a diode of {self.size.w_um:g}/{self.size.l_um:g} um at {id_a * 1e6:.3g} uA "
                             "does not settle")


@dataclass(frozen=True)
class Drawn:
    """The devices of the bias chain and the stacks; each twin (MPR, MNR, MNI, MPCR, MNCR, MNCI,
    SPR, SNR, SNI) is its role's size. The switches read the kit's 5 um tables: a switch
    only adds its on-resistance, a few mV at the pump current."""
    source_p: Device      # MP
    cascode_p: Device     # MPC
    switch_p: Device      # SP
    source_n: Device      # MN
    cascode_n: Device     # MNC
    switch_n: Device      # SN
    bias_src_n: Device    # MBNS
    bias_src_p: Device    # MBPS
    bias_diode_p: Device  # MBPC
    bias_diode_n: Device  # MBNC


DRAWN_ROLES = {"source_p": "pmos", "cascode_p": "pmos", "source_n": "nmos", "cascode_n": "nmos",
               "bias_src_n": "nmos", "bias_src_p": "pmos", "bias_diode_p": "pmos", "bias_diode_n": "nmos"}


def finger(z: Size) -> tuple[float, float]:
    return round(z.w_um / z.nf, 4), z.l_um


def drawn_shapes(sizes: PumpSizes) -> dict[str, tuple[tuple[float, float], ...]]:
    """The (W, L) of one finger of each role, by device."""
    out: dict[str, list] = {"nmos": [], "pmos": []}
    for role, device in DRAWN_ROLES.items():
        out[device].append(finger(getattr(sizes, role)))
    return {device: tuple(dict.fromkeys(shapes)) for device, shapes in out.items()}


def level(cascode: Device, id_a: float, gate_v: float, drain_v: float, floor_v: float) -> float:
    """The source voltage, above floor_v, at which a cascode with its gate at gate_v and drain at
    drain_v carries id_a, all from its own rail, body on the rail. Bisection: its current falls as
    its source rises."""
    lo, hi = floor_v, min(gate_v, drain_v, float(cascode.table.vsb_v[-1]))

    def current(v: float) -> float:
        return cascode.current_a(gate_v - v, drain_v - v, v)

    if not (hi > lo and current(lo) >= id_a >= current(hi)):
        raise OperatingError(f"a cascode of {cascode.size.w_um:g}/{cascode.size.l_um:g} um with its gate at "
                             f"{gate_v:.3f} V and drain at {drain_v:.3f} V cannot carry {id_a * 1e6:.4g} uA")
    while hi - lo > TOL_V / 10:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if current(mid) > id_a else (lo, mid)
    return (lo + hi) / 2


@dataclass(frozen=True)
class Bias:
    """From VSS; the branch current of MBNS and MBPC, and MBPS's into MBNC."""
    vbn_v: float
    vbpc_v: float
    vbnc_v: float
    branch_a: float
    feed_a: float


def bias_chain(d: Drawn, vdd_v: float, iref_a: float) -> Bias:
    """IBIAS into MNCI over MNI over SNI sets VBN; MBNS draws the VBPC diode's current, MBPS copies
    it into the VBNC diode, whose voltage sets MNCI's gate. Passes until every voltage settles."""
    vns = iref_a * d.switch_n.switch_ohm(vdd_v)
    v_bi = vns + 0.2 * vdd_v / 1.8      # MNI's VDS to start from, about an on-level
    vbn = vns + d.source_n.carrying(iref_a, v_bi - vns, vns).vgs_v
    vbpc = vdd_v - d.bias_diode_p.diode_v(d.bias_src_n.current_a(vbn, vdd_v / 2, 0.0))
    vbnc = d.bias_diode_n.diode_v(d.bias_src_p.current_a(vdd_v - vbpc, vdd_v - vbpc, 0.0))
    for _ in range(PASSES):
        last = (vbn, vbpc, vbnc)
        branch = d.bias_src_n.current_a(vbn, vbpc, 0.0)
        vbpc = vdd_v - d.bias_diode_p.diode_v(branch)
        feed = d.bias_src_p.current_a(vdd_v - vbpc, vdd_v - vbnc, 0.0)
        vbnc = d.bias_diode_n.diode_v(feed)
        v_bi = level(d.cascode_n, iref_a, vbnc, vbn, vns)
        vbn = vns + d.source_n.carrying(iref_a, v_bi - vns, vns).vgs_v
        if max(abs(a - b) for a, b in zip(last, (vbn, vbpc, vbnc))) < TOL_V:
            return Bias(vbn, vbpc, vbnc, branch, feed)
    raise OperatingError("the bias chain does not settle")


@dataclass(frozen=True)
class Side:
    """One stack at one V(OUT), voltages from the side's own rail; the points are per um."""
    current_a: float
    on_level_v: float      # VDD - A, or B
    switch_drop_v: float
    switch_ohm: float
    source: Point
    cascode: Point
    rout_ohm: float


def stack(source: Device, cascode: Device, switch_ohm: float, gate_v: float, cascode_gate_v: float,
          out_v: float) -> Side:
    """A source (gate at gate_v) under its switch and its cascode (gate at cascode_gate_v) into
    out_v, all from the side's rail. The on-level is where the source's current, rising with it,
    meets the cascode's, falling with it (bisection); near the window's ends either may be in triode."""

    def source_a(v: float) -> tuple[float, float]:
        i, drop = 0.0, 0.0
        for _ in range(PASSES):
            i, last = source.current_a(gate_v - drop, max(v - drop, 0.0), drop), i
            drop = i * switch_ohm
            if abs(i - last) < TOL_A:
                return i, drop
        raise OperatingError("a source over its switch does not settle")

    def cascode_a(v: float) -> float:
        return cascode.current_a(cascode_gate_v - v, out_v - v, v)

    lo, hi = 0.0, min(cascode_gate_v, out_v, float(cascode.table.vsb_v[-1]))
    if not source_a(hi)[0] >= cascode_a(hi):
        raise OperatingError(f"the stack into {out_v:.3f} V has no on-level below {hi:.3f} V")
    while hi - lo > TOL_V / 10:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if source_a(mid)[0] < cascode_a(mid) else (lo, mid)
    on = (lo + hi) / 2
    i, drop = source_a(on)
    ps = at_bias(source.table, source.size.l_um, on - drop, drop, gate_v - drop)
    pc = at_bias(cascode.table, cascode.size.l_um, out_v - on, on, cascode_gate_v - on)
    w_s, w_c = source.size.w_um, cascode.size.w_um
    ro_s = degenerated_rout_ohm(1 / (ps.gds_s_per_um * w_s), (ps.gm_s_per_um + ps.gmb_s_per_um) * w_s, switch_ohm)
    rout = cascode_rout_ohm((pc.gm_s_per_um + pc.gmb_s_per_um) * w_c, 1 / (pc.gds_s_per_um * w_c), ro_s)
    return Side(i, on, drop, switch_ohm, ps, pc, rout)


@dataclass(frozen=True)
class Operating:
    """From VSS; vbp_v the replica's, a_on_v and b_on_v at the V(OUT) asked for."""
    bias: Bias
    vbp_v: float
    replica_a: float
    a_on_v: float
    b_on_v: float
    up: Side
    down: Side


def replica(d: Drawn, vdd_v: float, bias: Bias) -> tuple[float, float]:
    """VBP and the replica's current: MNR and MNCR draw it from VBP, where MPCR's drain and MPR's
    gate meet, so VBP sits where MPR carries what MNR draws."""
    rsw_p, rsw_n = d.switch_p.switch_ohm(vdd_v), d.switch_n.switch_ohm(vdd_v)
    gate_pc = vdd_v - bias.vbpc_v
    vbp_from_vdd = vdd_v / 2
    for _ in range(PASSES):
        last = vbp_from_vdd
        i = stack(d.source_n, d.cascode_n, rsw_n, bias.vbn_v, bias.vbnc_v, vdd_v - vbp_from_vdd).current_a
        drop = i * rsw_p
        ar = level(d.cascode_p, i, gate_pc, vbp_from_vdd, drop)
        vbp_from_vdd = drop + d.source_p.carrying(i, ar - drop, drop).vgs_v
        if abs(vbp_from_vdd - last) < TOL_V:
            return vdd_v - vbp_from_vdd, i
    raise OperatingError("the replica does not settle")


def operating_point(d: Drawn, vdd_v: float, out_v: float, iref_a: float) -> Operating:
    if not 0 < out_v < vdd_v:
        raise OperatingError(f"V(OUT) = {out_v:g} V is not between the rails (0 to {vdd_v:g} V)")
    bias = bias_chain(d, vdd_v, iref_a)
    vbp, i_replica = replica(d, vdd_v, bias)
    up = stack(d.source_p, d.cascode_p, d.switch_p.switch_ohm(vdd_v), vdd_v - vbp, vdd_v - bias.vbpc_v, vdd_v - out_v)
    down = stack(d.source_n, d.cascode_n, d.switch_n.switch_ohm(vdd_v), bias.vbn_v, bias.vbnc_v, out_v)
    return Operating(bias, vbp, i_replica, vdd_v - up.on_level_v, down.on_level_v, up, down)


def drawn_devices(tables_root: Path, kit: str, sizes: PumpSizes, nmos: Table, pmos: Table) -> Drawn:
    """Drawn from the tables in TABLES/KIT/drawn/, sweeping the fingers not yet there; the
    switches on the kit's own nmos and pmos tables."""
    folder = Path(tables_root) / kit / "drawn"
    for device, shapes in drawn_shapes(sizes).items():
        tables.drawn(kit, device, shapes, folder)
    return Drawn(switch_p=Device(pmos, sizes.switch_p), switch_n=Device(nmos, sizes.switch_n),
                 **{role: Device(load(tables.drawn_path(folder, device, *finger(getattr(sizes, role)))),
                                 getattr(sizes, role))
                    for role, device in DRAWN_ROLES.items()})
