"""Sizing of the whole pump from the specification, the gm/ID tables and the Pelgrom fit, on a
fixed grid so the result is deterministic. The order follows the stack's headroom, then the
mismatch aim at the coldest corner, then the turn-on of doc/turn-on-plan.md: switch and pass-gate
widths from their time constants, keepers and reservoirs for the pre-charge, and kick capacitors
sized to the charge each switched node pushes into its bias node.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from hoglet.lookup import Table, TableError, at_density, at_gmid, at_vgs, load, table_path
from hoglet.mismatch import Coefficients, sigma_ratio
from hoglet.mismatch import load as load_pelgrom
from hoglet.physics import (cascode_rout_ohm, cox_f_per_um2, gate_charge_over_swing_c, kick_charge_per_um2,
                            on_resistance_ohm_um, rout_ohm)
from hoglet.pump import PumpSizes, Size
from hoglet.spec import Spec

GMID_GRID = tuple(float(g) for g in range(12, 25))
GMID_CASCODE = {"pmos": 15.0, "nmos": 18.0}   # MNC higher: a lower VBNC gives GNC's pass gate drive
SOURCE_L_MIN_UM = 1.0        # sources from 1 um up, at the tables' own lengths only
CASCODE_L_UM = 0.5           # 0.25 um moves the on-levels three times as far over the window
SIGMA_AIM_PCT = 1.2          # up/down mismatch sigma aimed at, at the coldest corner (limit 1.5 %, 30 samples)
MARGIN_V = 0.025             # VDS above 2/(gm/ID) for every stacked device
SWITCH_DROP_V = 0.010        # source switch drop at the pump current, at most
TAU_SWITCH_S = 0.15e-9       # Ron(SP) x Cgs(MP): PS (NS) settles within about 1 ns
TAU_PASS_S = 0.1e-9          # Ron(MGPN) x the cascode's gate, at -40 C
TAU_PRECHARGE_S = 0.1e-9     # Ron(SPCU) x C_A
FINGER_MAX_UM = 7.0          # widest finger: the tables sweep 5 um, inside SKY130's 5 to 7 um model bin
TPULSE_GRID_S = (1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9)
TPULSE_MIN_S = 2.0e-9        # each side reaches its current within about 1 ns of its edge
QNET_LIMIT_C = 3e-15
DECAP_REPLICA_F = 1e-12      # AR and BR, inside the replica loop
DECAP_BIAS_F = 0.2e-12       # VBN, VBNC, VBP, VBPC: 1 pF slowed their settling past the drift row
RESERVOIR_F = 3.2e-12        # ARS and BRS
KEEPER_FINGERS = 4           # sources and cascodes in at least 4 fingers; a keeper is one of each
BIAS_RATIO = 8               # the cascode-bias branches run at I / 8
BIAS_MIN_A = 0.5e-6          # and no less: at 0.125 uA the VBNC diode was narrower than the kit allows at L 16 um
BUF_TAIL_A = 1e-6
DRIVE_FACTOR = 4             # the drive stages, times the logic's minimum width
PRECHARGE_DELAY_L_UM = {"sky130": 1.0, "sg13g2": 1.2}   # the window's delay inverters: about 0.7 ns at tt
KICK_L_UM = 2.0              # kick capacitors
BUF_PAIR_GMID = {"nmos": 18.0, "pmos": 14.0}   # short-L pairs near weak inversion: the input range
BUF_LOAD_GMID = 10.0                           # of the two followers overlaps across the window

MIN_SIZE_UM = {"sky130": {"nmos": (0.42, 0.15), "pmos": (0.42, 0.15)},
               "sg13g2": {"nmos": (0.15, 0.13), "pmos": (0.15, 0.13)}}


class SizingError(ValueError):
    """The specification cannot be met on the grid; the message says where."""


@dataclass(frozen=True)
class StackSide:
    gmid_source: float
    gmid_cascode: float
    l_source_um: float
    w_source_um: float
    l_cascode_um: float
    w_cascode_um: float
    vgs_source_v: float
    vgs_cascode_v: float
    vds_source_v: float
    on_level_v: float         # A_on or B_on, from the side's own rail
    sigma_pct: float          # the pair, at 27 C
    sigma_cold_pct: float     # the pair, at -40 C
    rout_ohm: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    sizes: PumpSizes
    tpulse_s: float
    up: StackSide
    down: StackSide
    vbpc_v: float
    vbnc_v: float
    predictions: dict
    area_um2: dict


def _round_up(x: float, step: float) -> float:
    return math.ceil(x / step - 1e-9) * step


def fingers(w_um: float) -> tuple[float, int]:
    """Total width on the 0.01 um grid a finger, and an even finger count with fingers no wider
    than FINGER_MAX_UM (units are two fingers about a shared drain)."""
    nf = max(2, 2 * math.ceil(w_um / (2 * FINGER_MAX_UM)))
    finger = _round_up(w_um / nf, 0.01)
    return round(finger * nf, 4), nf


def pair_fingers(w_um: float) -> tuple[float, int]:
    """Fingers of a matched source: the count the least multiple of four (at least KEEPER_FINGERS)
    whose finger is no wider than FINGER_MAX_UM. The generator's common-centroid pair needs an
    even number of two-finger units a device (hoglet.layout.array.common_centroid), and each keeper
    is one finger of its side."""
    nf = max(KEEPER_FINGERS, 4 * math.ceil(w_um / (4 * FINGER_MAX_UM)))
    finger = _round_up(w_um / nf, 0.01)
    return round(finger * nf, 4), nf


def split(z: Size) -> Size:
    """The same device in fingers no wider than FINGER_MAX_UM."""
    if z.w_um / z.nf <= FINGER_MAX_UM + 1e-9:
        return z
    nf = math.ceil(z.w_um / FINGER_MAX_UM)
    return Size(round(_round_up(z.w_um / nf, 0.01) * nf, 4), z.l_um, nf)


def source_gmid(headroom_v: float, gmid_cascode: float, devices: str = "the switch, source and cascode") -> float:
    """The least gm/ID on the grid whose source fits the headroom beside the switch and cascode."""
    for g in GMID_GRID:
        if SWITCH_DROP_V + 2 / g + 2 / gmid_cascode + 2 * MARGIN_V <= headroom_v:
            return g
    need = SWITCH_DROP_V + 2 / GMID_GRID[-1] + 2 / gmid_cascode + 2 * MARGIN_V
    raise SizingError(f"the window leaves {headroom_v:.3f} V of headroom for {devices}, which need at least "
                      f"{need:.3f} V ({SWITCH_DROP_V * 1e3:g} mV of switch drop, source and cascode at gm/ID "
                      f"{GMID_GRID[-1]:g} and {gmid_cascode:g} with {MARGIN_V * 1e3:g} mV of margin each)")


@dataclass(frozen=True)
class SourceChoice:
    l_um: float
    w_um: float
    sigma_pct: float
    sigma_cold_pct: float
    gate_f: float


def source_choices(t: Table, t_cold: Table, current_a: float, gmid: float, vds_v: float,
                   pel: Coefficients) -> list[SourceChoice]:
    """Each tabulated length from SOURCE_L_MIN_UM: the width at gm/ID, the pair's sigma at 27 C and
    at -40 C (gm/ID read at the same current density, where it is highest), and the gate's
    capacitance."""
    out = []
    for l_um in (float(l) for l in t.l_um if l >= SOURCE_L_MIN_UM):
        try:
            p = at_gmid(t, l_um, vds_v, 0.0, gmid)
            cold = at_density(t_cold, l_um, vds_v, 0.0, p.id_a_per_um)
        except TableError:
            continue
        w = current_a / p.id_a_per_um
        out.append(SourceChoice(l_um, w, 100 * sigma_ratio(gmid, w, l_um, pel),
                                100 * sigma_ratio(cold.gm_id_per_v, w, l_um, pel), p.cgg_f_per_um * w))
    return out


def pick_sources(up: list[SourceChoice], down: list[SourceChoice], aim_pct: float) -> tuple[SourceChoice, SourceChoice]:
    """The pair of lengths whose cold sigma meets the aim with the least gate capacitance in all:
    gate charge sets each side's turn-on and its kick."""
    best = None
    for u in up:
        for d in down:
            if math.hypot(u.sigma_cold_pct, d.sigma_cold_pct) <= aim_pct:
                if best is None or u.gate_f + d.gate_f < best[0].gate_f + best[1].gate_f:
                    best = (u, d)
    if best is None:
        raise SizingError(f"no pair of source lengths on the grid brings mismatch under {aim_pct:.2f} % at -40 C")
    return best


def side(t: Table, choice: SourceChoice, current_a: float, gmid_s: float, gmid_c: float, on_vsb_v: float) -> StackSide:
    """Source and cascode of one side at the chosen length."""
    vds_s = 2 / gmid_s + MARGIN_V
    vds_c = 2 / gmid_c + MARGIN_V
    on_level = SWITCH_DROP_V + vds_s
    w_s, _ = pair_fingers(choice.w_um)
    ps = at_gmid(t, choice.l_um, vds_s, 0.0, gmid_s)
    pc = at_gmid(t, CASCODE_L_UM, vds_c, on_vsb_v, gmid_c)
    w_c = _round_up(current_a / pc.id_a_per_um, 0.01)
    rout = cascode_rout_ohm(pc.gm_id_per_v * current_a, rout_ohm(current_a, pc.gds_id_per_v),
                            rout_ohm(current_a, ps.gds_id_per_v))
    return StackSide(gmid_s, gmid_c, choice.l_um, w_s, CASCODE_L_UM, w_c, ps.vgs_v, pc.vgs_v, vds_s, on_level,
                     choice.sigma_pct, choice.sigma_cold_pct, rout)


def switch_width_um(t: Table, l_um: float, vdd_v: float, current_a: float, c_load_f: float) -> float:
    """A source switch fully on: no more than SWITCH_DROP_V at the pump current, and its
    resistance against the source's gate capacitance under TAU_SWITCH_S."""
    r = on_resistance_ohm_um(t, l_um, vdd_v)
    return _round_up(max(current_a * r / SWITCH_DROP_V, r * c_load_f / TAU_SWITCH_S), 0.01)


def pass_width_um(t_cold: Table, l_um: float, vgs_v: float, vsb_v: float, c_load_f: float, tau_s: float,
                  w_min_um: float) -> float:
    """A pass switch whose resistance, at -40 C with its body effect, charges c_load within tau."""
    r = on_resistance_ohm_um(t_cold, l_um, vgs_v, vsb_v)
    return max(w_min_um, _round_up(r * c_load_f / tau_s, 0.01))


DIODE_L_GRID_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)


def diode_size(t: Table, vgs_v: float, current_a: float, w_min_um: float, longest: bool = False,
               name: str = "a diode") -> Size:
    """A diode that carries current_a at vgs_v: the shortest L on the grid whose width is at least
    w_min_um (a longer L asks a wider device for the same current and voltage), or with longest
    the longest L, the widest such diode."""
    for l_um in (reversed(DIODE_L_GRID_UM) if longest else DIODE_L_GRID_UM):
        p = at_vgs(t, l_um, vgs_v, 0.0, vgs_v)
        w = _round_up(current_a / p.id_a_per_um, 0.01)
        if w >= w_min_um:
            return Size(w, l_um)
    raise SizingError(f"{name} at {vgs_v:.3f} V and {current_a * 1e6:.3g} uA is narrower than "
                      f"{w_min_um} um even at L = {DIODE_L_GRID_UM[-1]} um")


def at_gmid_size(t: Table, current_a: float, gmid_per_v: float, vds_v: float, w_min_um: float,
                 l_grid_um: tuple[float, ...] = DIODE_L_GRID_UM) -> Size:
    """A device carrying current_a at gmid_per_v: the shortest L on the grid whose width is at
    least the kit's minimum."""
    for l_um in l_grid_um:
        try:
            p = at_gmid(t, l_um, vds_v, 0.0, gmid_per_v)
        except TableError:
            continue
        w = _round_up(current_a / p.id_a_per_um, 0.01)
        if w >= w_min_um:
            return Size(w, l_um)
    raise SizingError(f"no L on the grid gives {current_a * 1e6:.2f} uA at gm/ID {gmid_per_v:g} "
                      f"with W of {w_min_um} um or more")


def decap_size(t: Table, c_f: float) -> Size:
    """A MOS capacitor of c_f in strong inversion, L = 2 um in fingers (short fingers keep its
    channel resistance low enough to deliver charge within a pre-charge pulse)."""
    cox = cox_f_per_um2(t, 2.0)
    w, nf = fingers(c_f / cox / 2.0)
    return Size(w, 2.0, nf)


def kick_size(t: Table, charge_c: float, v_gate_v: float, vdd_v: float, w_min_um: float) -> Size:
    """A kick capacitor that puts charge_c on its bias node as its driver swings through VDD."""
    q = kick_charge_per_um2(t, KICK_L_UM, v_gate_v, vdd_v)
    return Size(max(w_min_um, _round_up(charge_c / q / KICK_L_UM, 0.01)), KICK_L_UM)


def source_swing_v(t: Table, s: StackSide, current_a: float, c_extra_f: float, t_off_s: float) -> float:
    """How far the source node (PS, NS) falls from its on-level while its side is off: the source
    discharges it through its own subthreshold current, with the body effect of the drop, for
    the off time, C dV = I dt stepped in 2 mV."""
    dens = current_a / s.w_source_um
    vds = 2 * s.vds_source_v
    on = at_density(t, s.l_source_um, vds, 0.0, dens)
    elapsed, swing, dv = 0.0, 0.0, 0.002
    while elapsed < t_off_s and swing < on.vgs_v:
        p = at_vgs(t, s.l_source_um, vds, swing + dv / 2, on.vgs_v - swing - dv / 2)
        c = (p.cgg_f_per_um - p.cgd_f_per_um) * s.w_source_um + c_extra_f
        elapsed += c * dv / (p.id_a_per_um * s.w_source_um)
        swing += dv
    return swing


def source_kick_c(t: Table, s: StackSide, current_a: float, swing_v: float) -> float:
    """The charge a side's source pushes into its gate's bias node as its switch closes and the
    source node rises by swing_v to its on-level, read at half the swing's body bias."""
    dens = current_a / s.w_source_um
    vds = 2 * s.vds_source_v
    on = at_density(t, s.l_source_um, vds, 0.0, dens)
    return gate_charge_over_swing_c(t, s.l_source_um, s.w_source_um, vds, on.vgs_v - swing_v, on.vgs_v, swing_v / 2)


def cascode_gate_charge_c(t: Table, s: StackSide, gate_swing_v: float) -> float:
    """The charge a cascode's gate draws from its bias as it swings from its rail to the bias: the
    table's cgg over VGS from 0 to the on-point, and the VGS = 0 value across the rest."""
    q_on = gate_charge_over_swing_c(t, s.l_cascode_um, s.w_cascode_um, s.vds_source_v, 0.0, s.vgs_cascode_v)
    p0 = at_vgs(t, s.l_cascode_um, s.vds_source_v, 0.0, 0.0)
    return q_on + p0.cgg_f_per_um * s.w_cascode_um * max(gate_swing_v - s.vgs_cascode_v, 0.0)


def choose_tpulse(qnet_max_c: float, sigma_pct: float, current_a: float) -> tuple[float, bool]:
    """The shortest tpulse on the grid, no shorter than TPULSE_MIN_S, with
    abs(qnet) + 3 sigma iref tpulse <= 3 fC (second review, case 2), and whether the rule is met.
    When no grid value meets it, the shortest allowed is returned with False: recorded as unmet,
    never hidden (the net_charge row stays open)."""
    allowed = [t for t in TPULSE_GRID_S if t >= TPULSE_MIN_S]
    for t in allowed:
        if abs(qnet_max_c) + 3 * sigma_pct / 100 * current_a * t <= QNET_LIMIT_C:
            return t, True
    return allowed[0], False


def node_c_f(ts: Table, s: StackSide) -> float:
    """Node A (B) at the on-point: the source's drain junction and gate-drain capacitance, and the
    saturated cascode's gate-source capacitance (cgg less cgd)."""
    ps = at_gmid(ts, s.l_source_um, s.vds_source_v, 0.0, s.gmid_source)
    pc = at_gmid(ts, s.l_cascode_um, 2 / s.gmid_cascode + MARGIN_V, 0.0, s.gmid_cascode)
    return s.w_source_um * (ps.cdb_f_per_um + ps.cgd_f_per_um) + s.w_cascode_um * (pc.cgg_f_per_um - pc.cgd_f_per_um)


def device_area_um2(z: Size, count: int = 1) -> float:
    """Rough drawn area of plain devices: gate plus contacted source/drain and spacing."""
    return count * (z.w_um + 1.0 * z.nf) * (z.l_um + 1.2) * (1 + 0.2 * (z.nf > 1))


def size(spec: Spec, kit: str, tables_root: Path) -> Sizing:
    ks = spec.kit(kit)
    tn, tp = (load(table_path(tables_root, kit, d, 27)) for d in ("nmos", "pmos"))
    tn_cold, tp_cold = (load(table_path(tables_root, kit, d, -40)) for d in ("nmos", "pmos"))
    pel = load_pelgrom(Path(tables_root) / kit / "pelgrom.json")
    i_a = spec.pump_current_ua * 1e-6
    vdd = ks.vdd_v
    lo, mid, hi = ks.window_lo_v, ks.window_mid_v, ks.window_hi_v
    wn, ln = MIN_SIZE_UM[kit]["nmos"]
    wp, lp = MIN_SIZE_UM[kit]["pmos"]

    # stacks: gm/ID from the headroom, lengths from the mismatch aim at -40 C
    gs_up = source_gmid(vdd - hi, GMID_CASCODE["pmos"], "SP, MP and MPC between window_hi_v and VDD")
    gs_dn = source_gmid(lo, GMID_CASCODE["nmos"], "SN, MN and MNC between VSS and window_lo_v")
    vds_up, vds_dn = 2 / gs_up + MARGIN_V, 2 / gs_dn + MARGIN_V
    cu, cd = pick_sources(source_choices(tp, tp_cold, i_a, gs_up, vds_up, pel["pmos"]),
                          source_choices(tn, tn_cold, i_a, gs_dn, vds_dn, pel["nmos"]), SIGMA_AIM_PCT)
    up = side(tp, cu, i_a, gs_up, GMID_CASCODE["pmos"], SWITCH_DROP_V + vds_up)
    down = side(tn, cd, i_a, gs_dn, GMID_CASCODE["nmos"], SWITCH_DROP_V + vds_dn)
    b_on = down.on_level_v
    a_on = vdd - up.on_level_v
    vbnc = b_on + down.vgs_cascode_v
    vbpc = a_on - up.vgs_cascode_v
    vbp = vdd - SWITCH_DROP_V - up.vgs_source_v
    vbn = SWITCH_DROP_V + down.vgs_source_v
    i_b = max(i_a / BIAS_RATIO, BIAS_MIN_A)
    nf_up, nf_dn = pair_fingers(up.w_source_um)[1], pair_fingers(down.w_source_um)[1]
    # a cascode finger no narrower than the kit allows: at 1 uA MNC's fingers were 0.21 um
    finger_p = max(wp, _round_up(up.w_cascode_um / nf_up, 0.01))
    finger_n = max(wn, _round_up(down.w_cascode_um / nf_dn, 0.01))
    i_k = (i_a / nf_up + i_a / nf_dn) / 2
    half = BUF_TAIL_A / 2

    # turn-on: source switches, pass gates, pre-charge switches
    ps_up = at_gmid(tp, up.l_source_um, up.vds_source_v, 0.0, up.gmid_source)
    ps_dn = at_gmid(tn, down.l_source_um, down.vds_source_v, 0.0, down.gmid_source)
    cgs_up = (ps_up.cgg_f_per_um - ps_up.cgd_f_per_um) * up.w_source_um
    cgs_dn = (ps_dn.cgg_f_per_um - ps_dn.cgd_f_per_um) * down.w_source_um
    w_sp = switch_width_um(tp, lp, vdd, i_a, cgs_up)
    w_sn = switch_width_um(tn, ln, vdd, i_a, cgs_dn)
    c_a, c_b = node_c_f(tp, up), node_c_f(tn, down)
    pc_up = at_gmid(tp, up.l_cascode_um, 2 / up.gmid_cascode + MARGIN_V, 0.0, up.gmid_cascode)
    pc_dn = at_gmid(tn, down.l_cascode_um, 2 / down.gmid_cascode + MARGIN_V, 0.0, down.gmid_cascode)
    c_gate_up = pc_up.cgg_f_per_um * up.w_cascode_um
    c_gate_dn = pc_dn.cgg_f_per_um * down.w_cascode_um
    vsb_grid = lambda t, v: min((float(x) for x in t.vsb_v), key=lambda x: abs(x - v))  # noqa: E731
    w_gpc = pass_width_um(tn_cold, ln, vdd - vbpc, vsb_grid(tn_cold, vbpc), c_gate_up, TAU_PASS_S, wn)
    w_gnc = pass_width_um(tn_cold, ln, vdd - vbnc, vsb_grid(tn_cold, vbnc), c_gate_dn, TAU_PASS_S, wn)
    w_pcu = pass_width_um(tp, lp, a_on, vsb_grid(tp, vdd - a_on), c_a, TAU_PRECHARGE_S, wp)
    w_pcd = pass_width_um(tn, ln, vdd - b_on, vsb_grid(tn, b_on), c_b, TAU_PRECHARGE_S, wn)

    # kicks: what each switched node pushes into its bias node, and the capacitor that returns it
    t_off = spec.period_s - TPULSE_MIN_S
    dps = source_swing_v(tp, up, i_a, at_vgs(tp, lp, 0.05, 0.0, 0.0).cdb_f_per_um * w_sp, t_off)
    dns = source_swing_v(tn, down, i_a, at_vgs(tn, ln, 0.05, 0.0, 0.0).cdb_f_per_um * w_sn, t_off)
    q_kick_up = source_kick_c(tp, up, i_a, dps)
    q_kick_dn = source_kick_c(tn, down, i_a, dns)
    q_gpc = cascode_gate_charge_c(tp, up, vdd - vbpc)
    q_gnc = cascode_gate_charge_c(tn, down, vbnc)

    # the bias diodes: VBPC leaves MP its VDSAT and margin; no narrower than the tables' width
    try:
        bias_diode_p = diode_size(tp, vdd - vbpc, i_b, tp.w_ref_um)
    except SizingError:  # SG13G2 at 10 uA: narrower than the tables' width even at L 8 um
        bias_diode_p = diode_size(tp, vdd - vbpc, i_b, wp, longest=True, name="MBPC, the VBPC diode,")
    sizes = PumpSizes(
        source_p=Size(up.w_source_um, up.l_source_um, nf_up),
        source_n=Size(down.w_source_um, down.l_source_um, nf_dn),
        # cascodes in as many fingers as their sources, so each keeper is one finger of its side's
        # source and one of its cascode: a single narrow keeper sat 21 mV off A_on, through the
        # width-dependent VT
        cascode_p=Size(finger_p * nf_up, up.l_cascode_um, nf_up),
        cascode_n=Size(finger_n * nf_dn, down.l_cascode_um, nf_dn),
        switch_p=Size(w_sp, lp), switch_n=Size(w_sn, ln),
        pass_n=Size(wn, ln), pass_p=Size(wp, lp),
        pass_gpc_n=Size(w_gpc, ln), pass_gnc_n=Size(w_gnc, ln),
        pass_pc_p=Size(w_pcu, lp), pass_pc_n=Size(w_pcd, ln),
        rail_p=Size(wp, lp), rail_n=Size(wn, ln),
        logic_n=Size(wn, ln), logic_p=Size(2 * wp, lp),
        drive_n=Size(DRIVE_FACTOR * wn, ln), drive_p=Size(2 * DRIVE_FACTOR * wp, lp),
        delay_n=Size(wn, PRECHARGE_DELAY_L_UM[kit]), delay_p=Size(2 * wp, PRECHARGE_DELAY_L_UM[kit]),
        buf_pair_n=at_gmid_size(tn, half, BUF_PAIR_GMID["nmos"], 0.3, wn),
        buf_load_p=at_gmid_size(tp, half, BUF_LOAD_GMID, 0.5, wp),
        buf_tail_n=Size(_round_up(down.w_source_um * BUF_TAIL_A / i_a, 0.01), down.l_source_um),
        buf_pair_p=at_gmid_size(tp, half, BUF_PAIR_GMID["pmos"], 0.3, wp),
        buf_load_n=at_gmid_size(tn, half, BUF_LOAD_GMID, 0.5, wn),
        buf_tail_p=Size(_round_up(up.w_source_um * BUF_TAIL_A / i_a, 0.01), up.l_source_um),
        bias_src_p=bias_diode_p,
        bias_diode_n=diode_size(tn, vbnc, i_b, wn, longest=True, name="MBNC, the VBNC diode,"),
        bias_src_n=Size(_round_up(down.w_source_um * i_b / i_a, 0.01), down.l_source_um),
        bias_diode_p=bias_diode_p,
        keep_src_p=Size(round(up.w_source_um / nf_up, 4), up.l_source_um),
        keep_cas_p=Size(finger_p, up.l_cascode_um),
        keep_src_n=Size(round(down.w_source_um / nf_dn, 4), down.l_source_um),
        keep_cas_n=Size(finger_n, down.l_cascode_um),
        kick_p=kick_size(tp, q_kick_up, vbp, vdd, wp), kick_pc=kick_size(tp, q_gpc, vbpc, vdd, wp),
        kick_n=kick_size(tp, q_kick_dn, vbn, vdd, wp), kick_nc=kick_size(tp, q_gnc, vbnc, vdd, wp),
        decap_bias_n=decap_size(tn, DECAP_BIAS_F), decap_bias_p=decap_size(tp, DECAP_BIAS_F),
        decap_rep_n=decap_size(tn, DECAP_REPLICA_F), decap_rep_p=decap_size(tp, DECAP_REPLICA_F),
        reservoir_n=decap_size(tn, RESERVOIR_F), reservoir_p=decap_size(tp, RESERVOIR_F))
    sizes = PumpSizes(**{role: split(z) for role, z in asdict_shallow(sizes).items()})

    # net charge against V(OUT): each reservoir droops by the charge it gives A (B), which the
    # source then makes up: C^2 (V_on - V_before) / C_res, plus the on-levels' travel
    sigma_pct = math.hypot(up.sigma_pct, down.sigma_pct)
    sigma_cold_pct = math.hypot(up.sigma_cold_pct, down.sigma_cold_pct)

    def droop_c(v_out: float) -> float:
        return (c_a * c_a * (a_on - v_out) - c_b * c_b * (v_out - b_on)) / RESERVOIR_F

    qnet = {v: -c_a * c_a * (a_on - v) / RESERVOIR_F + c_b * c_b * (v - b_on) / RESERVOIR_F for v in (lo, mid, hi)}
    qmax = max(abs(q - qnet[mid]) for q in qnet.values())
    tpulse, tpulse_rule_met = choose_tpulse(qmax, sigma_cold_pct, i_a)

    tn85, tp85 = load(table_path(tables_root, kit, "nmos", 85)), load(table_path(tables_root, kit, "pmos", 85))
    vds_leak = float(tn85.vds_v[1])
    leak_a = (at_vgs(tn85, down.l_cascode_um, vds_leak, 0.0, 0.0).id_a_per_um * down.w_cascode_um
              + at_vgs(tp85, up.l_cascode_um, float(tp85.vds_v[1]), 0.0, 0.0).id_a_per_um * up.w_cascode_um)
    window = hi - lo

    def dev_pct(rout: float) -> float:
        return 100 * (window / 2) / (rout * i_a)

    def rout_with(t: Table, s: StackSide, l_c: float) -> float:
        ps = at_gmid(t, s.l_source_um, s.vds_source_v, 0.0, s.gmid_source)
        pc = at_gmid(t, l_c, 2 / s.gmid_cascode + MARGIN_V, 0.0, s.gmid_cascode)
        return cascode_rout_ohm(pc.gm_id_per_v * i_a, rout_ohm(i_a, pc.gds_id_per_v), rout_ohm(i_a, ps.gds_id_per_v))

    def rout_mid(t: Table, s: StackSide, bias_rail_v: float, out_rail_v: float, drop_v: float) -> float:
        """At mid-window, where the iout bench reads it, in volts from the side's own rail. The
        on-level there is the cascode's bias less its gate-source drop at its own VDS there (three
        passes); the source sits between the switch's drop and that on-level; the cascode's gm
        takes its body transconductance, read across the tables' VSB grid."""
        dens_c = i_a / s.w_cascode_um
        on = s.on_level_v
        for _ in range(3):
            pc = at_density(t, s.l_cascode_um, out_rail_v - on, on, dens_c)
            on = bias_rail_v - pc.vgs_v
        ps = at_density(t, s.l_source_um, on - drop_v, 0.0, i_a / s.w_source_um)
        pb = at_vgs(t, s.l_cascode_um, out_rail_v - on, on + 0.2, pc.vgs_v)
        gmb = abs(pc.id_a_per_um - pb.id_a_per_um) / 0.2 * s.w_cascode_um
        return cascode_rout_ohm(pc.gm_id_per_v * i_a + gmb, rout_ohm(i_a, pc.gds_id_per_v), rout_ohm(i_a, ps.gds_id_per_v))

    drop_p = i_a * on_resistance_ohm_um(tp, lp, vdd) / sizes.switch_p.w_um
    drop_n = i_a * on_resistance_ohm_um(tn, ln, vdd) / sizes.switch_n.w_um
    lmin = float(tn.l_um[0])
    kicks = (sizes.kick_p, sizes.kick_pc, sizes.kick_n, sizes.kick_nc)
    area = {
        "matched_sources_up": 0.0, "matched_sources_down": 0.0,   # filled from the generator below
        "cascodes": device_area_um2(sizes.cascode_p, 2) + device_area_um2(sizes.cascode_n, 3),
        "switches": device_area_um2(sizes.switch_p, 2) + device_area_um2(sizes.switch_n, 3),
        "pass_and_logic": device_area_um2(sizes.pass_n, 2) + device_area_um2(sizes.pass_p, 4)
        + device_area_um2(sizes.pass_gpc_n) + device_area_um2(sizes.pass_gnc_n)
        + device_area_um2(sizes.pass_pc_p) + device_area_um2(sizes.pass_pc_n)
        + device_area_um2(sizes.rail_p) + device_area_um2(sizes.rail_n)
        + device_area_um2(sizes.logic_n, 3) + device_area_um2(sizes.logic_p, 3)
        + device_area_um2(sizes.drive_n, 14) + device_area_um2(sizes.drive_p, 14)
        + device_area_um2(sizes.delay_n, 4) + device_area_um2(sizes.delay_p, 4),
        "buffer": 2 * sum(device_area_um2(z) for z in (sizes.buf_pair_n, sizes.buf_load_p, sizes.buf_pair_p,
                                                       sizes.buf_load_n)) + device_area_um2(sizes.buf_tail_n)
        + device_area_um2(sizes.buf_tail_p),
        "bias": sum(device_area_um2(z) for z in (sizes.bias_src_p, sizes.bias_diode_n, sizes.bias_src_n,
                                                sizes.bias_diode_p)),
        "keepers": sum(device_area_um2(z) for z in (sizes.keep_src_p, sizes.keep_cas_p, sizes.keep_src_n,
                                                   sizes.keep_cas_n)),
        "kick_capacitors": sum(device_area_um2(z) for z in kicks),
        "decoupling": device_area_um2(sizes.decap_bias_n, 3) + device_area_um2(sizes.decap_bias_p)
        + device_area_um2(sizes.decap_rep_n) + device_area_um2(sizes.decap_rep_p),
        "reservoirs": device_area_um2(sizes.reservoir_n) + device_area_um2(sizes.reservoir_p),
    }
    from hoglet.kits import KitError, layout_rules
    from hoglet.layout.matched import draw_matched
    from hoglet.layout.pump import arrays
    from hoglet.pump import devices
    try:
        rules = layout_rules(kit)
        for key, (name, m) in zip(("matched_sources_up", "matched_sources_down"),
                                  arrays(rules, devices(sizes)).items()):
            _, rep = draw_matched(rules, m)
            area[key] = round(rep.area_um2, 1)
        area_note = "matched sources drawn by the generator; other lines estimated from W and L"
    except KitError as e:  # a kit without layout rules yet: estimate the pairs too
        area["matched_sources_up"] = device_area_um2(sizes.source_p, 2) * 1.6
        area["matched_sources_down"] = device_area_um2(sizes.source_n, 3) * 1.6
        area_note = f"every line estimated from W and L ({type(e).__name__}: {e})"
    area["rings_and_routing"] = 0.3 * sum(area.values())
    area = {k: round(v, 1) for k, v in area.items()}
    area["total"] = round(sum(area.values()), 1)
    area["note"] = area_note

    # supply: the static branches, and each cycle's switched charge from VDD at fref
    kick_gate_f = sum(z.w_um * z.l_um for z in kicks) * cox_f_per_um2(tp, KICK_L_UM)
    idd_static_a = i_a + 2 * i_b + 2 * BUF_TAIL_A + 2 * i_k
    idd_switched_a = (kick_gate_f + c_gate_up + c_gate_dn) * vdd * spec.fref_hz

    pred = {
        "iup_mid_ua": spec.pump_current_ua, "idn_mid_ua": spec.pump_current_ua,
        "rout_up_mohm": round(up.rout_ohm / 1e6, 1), "rout_dn_mohm": round(down.rout_ohm / 1e6, 1),
        "rout_up_mid_mohm": round(rout_mid(tp, up, vdd - vbpc, vdd - mid, drop_p) / 1e6, 2),
        "rout_dn_mid_mohm": round(rout_mid(tn, down, vbnc, mid, drop_n) / 1e6, 2),
        "ipump_dev_max_pct": round(max(dev_pct(up.rout_ohm), dev_pct(down.rout_ohm)), 4),
        "mismatch_sigma_pct": round(sigma_pct, 3), "mismatch_sigma_cold_pct": round(sigma_cold_pct, 3),
        "a_on_v": round(a_on, 4), "b_on_v": round(b_on, 4), "vbpc_v": round(vbpc, 4), "vbnc_v": round(vbnc, 4),
        "turn_on": {
            "c_a_ff": round(c_a * 1e15, 2), "c_b_ff": round(c_b * 1e15, 2),
            "tau_ps_ns": round(on_resistance_ohm_um(tp, lp, vdd) / sizes.switch_p.w_um * cgs_up * 1e9, 3),
            "tau_ns_ns": round(on_resistance_ohm_um(tn, ln, vdd) / sizes.switch_n.w_um * cgs_dn * 1e9, 3),
            "ps_swing_v": round(dps, 4), "ns_swing_v": round(dns, 4),
            "kick_vbp_fc": round(q_kick_up * 1e15, 1), "kick_vbn_fc": round(q_kick_dn * 1e15, 1),
            "gate_gpc_fc": round(q_gpc * 1e15, 1), "gate_gnc_fc": round(q_gnc * 1e15, 1),
            "precharge_up_fc": {k: round(c_a * (a_on - v) * 1e15, 1) for k, v in (("lo", lo), ("mid", mid), ("hi", hi))},
            "precharge_dn_fc": {k: round(c_b * (v - b_on) * 1e15, 1) for k, v in (("lo", lo), ("mid", mid), ("hi", hi))},
            "droop_qnet_fc": {k: round(-droop_c(v) * 1e15, 3) for k, v in (("lo", lo), ("mid", mid), ("hi", hi))},
            "qnet_slope_fc": round((qnet[hi] - qnet[lo]) * 1e15, 3),
        },
        "qmismatch_3sigma_fc": round(3 * sigma_cold_pct / 100 * i_a * tpulse * 1e15, 3),
        "tpulse_rule": {"rule": "max abs(qnet) + 3 sigma iref tpulse <= 3 fC, qnet the reservoirs' droop about mid-window",
                        "met": tpulse_rule_met,
                        "value_fc": round((qmax + 3 * sigma_cold_pct / 100 * i_a * tpulse) * 1e15, 3)},
        "ileak_bound_na": round(leak_a * 1e9, 4),
        "idd_static_ua": round(idd_static_a * 1e6, 2),
        "idd_switched_ua": round(idd_switched_a * 1e6, 2),
        "area_um2": area["total"],
    }
    rout_min_l = rout_with(tn, down, lmin)
    rout_min_l_p = rout_with(tp, up, lmin)
    faults = {
        "cascode_min_length": {"row": "current_window", "limit_pct": 5.0,
                               "ipump_dev_max_pct": round(max(dev_pct(rout_min_l), dev_pct(rout_min_l_p)), 3),
                               "caught": max(dev_pct(rout_min_l), dev_pct(rout_min_l_p)) > 5.0},
        "up_source_narrow": {"row": "mismatch_window", "limit_pct": 2.0,
                             "mismatch_max_pct": round(100 * (1 - 0.5) / 0.75, 1), "caught": True,
                             "how": "the patch halves MP's W; Iup falls to about half of Idn"},
        "buffer_node_a_open": {"row": "net_charge", "caught": False,
                               "how": "with the pre-charge from ARS at each turn-on, A starts from A_on whatever "
                                      "SW1 held, so opening SW1's net is expected to move net charge little"},
        "lookup_swap": {"command": "make check-prediction", "caught": True,
                        "how": "NMOS tables give the PMOS side's widths and the reverse; predictions miss by far more than 15 %"},
    }
    pred["faults"] = faults
    return Sizing(kit, sizes, tpulse, up, down, vbpc, vbnc, pred, area)


def record(z: Sizing, spec: Spec, generator: str) -> str:
    """sizing.json, its generator on the first line."""
    body = {"kit": z.kit, "spec": spec.name, "tpulse_s": z.tpulse_s,
            "choices": {"sigma_aim_pct": SIGMA_AIM_PCT, "margin_v": MARGIN_V, "switch_drop_v": SWITCH_DROP_V,
                        "tau_switch_s": TAU_SWITCH_S, "tau_pass_s": TAU_PASS_S, "tau_precharge_s": TAU_PRECHARGE_S,
                        "tpulse_min_s": TPULSE_MIN_S, "decap_replica_f": DECAP_REPLICA_F, "decap_bias_f": DECAP_BIAS_F,
                        "reservoir_f": RESERVOIR_F, "keeper_fingers": KEEPER_FINGERS, "bias_ratio": BIAS_RATIO, "bias_min_a": BIAS_MIN_A,
                        "buffer_tail_a": BUF_TAIL_A, "drive_factor": DRIVE_FACTOR,
                        "precharge_delay_l_um": PRECHARGE_DELAY_L_UM,
                        "gmid_cascode": GMID_CASCODE},
            "up": asdict(z.up), "down": asdict(z.down),
            "sizes": {k: asdict(v) for k, v in asdict_shallow(z.sizes).items()},
            "predictions": z.predictions, "area_um2": z.area_um2}
    text = json.dumps(body, indent=1, sort_keys=False, default=_num)
    return "{" + json.dumps("generator") + ": " + json.dumps(generator) + ",\n" + text[2:] + "\n"


NOTE = """\
Sized by the tool from the specification, the kit's gm/ID tables and its Pelgrom fit; sizes a
role, every device of the role alike. The turn-on follows doc/turn-on-plan.md; sizing.json gives
each turn-on term's hand figure."""


WRITES = ("chargepump.spice", "sizing.json", "pump.param")


def write(z: Sizing, spec: Spec, out: Path, generator: str) -> list[Path]:
    """chargepump.spice, sizing.json and pump.param, each naming its generator in its first line."""
    from hoglet.pump import ChargePump
    out.mkdir(parents=True, exist_ok=True)
    files = {
        out / "chargepump.spice": ChargePump(z.sizes, z.tpulse_s, NOTE).spice(z.kit, generator),
        out / "sizing.json": record(z, spec, generator),
        out / "pump.param": f"* pump.param: written by {generator}; do not edit\n"
                            f"* tpulse: the UP and DN overlap in lock, the design's choice (sizing.json)\n"
                            f".param tpulse={z.tpulse_s * 1e9:g}n\n",
    }
    for path, text in files.items():
        path.write_text(text)
    return list(files)


def asdict_shallow(obj) -> dict:
    return {f: getattr(obj, f) for f in obj.__dataclass_fields__}


def _num(x):
    return float(x)
