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
from hoglet.ngspice import SimError
from hoglet.operating import Operating, OperatingError, drawn_devices, operating_point
from hoglet.physics import (cascode_rout_ohm, cox_f_per_um2, gate_charge_over_swing_c, kick_charge_per_um2,
                            on_resistance_ohm_um, rout_ohm)
from hoglet.pump import PumpSizes, Size
from hoglet.spec import KitSpec, Spec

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
DECAP_REPLICA_F = 0.2e-12    # AR and BR: 1 pF gave 5.8 % of phase gain at tt and 0.2 pF 7.4 % (issue 15's measure)
DECAP_BIAS_F = 0.2e-12       # VBN, VBNC, VBP, VBPC: 1 pF slowed their settling past the drift row
RESERVOIR_F = 3.2e-12        # ARS and BRS
# Reservoir fingers of 10 um on SKY130: a unit's lanes and gate bar (1.5 um) take 13 % of a 10 um
# finger against 23 % of 5 um. A capacitor's gate charge does not depend on the width bin the way a
# mirror's current does, and SKY130 has a bin from 7 to 100 um. SG13G2 keeps the sources' fingers.
RESERVOIR_FINGER_MAX_UM = {"sky130": 10.0, "sg13g2": 7.0}
KEEPER_FINGERS = 4           # sources and cascodes in at least 4 fingers; a keeper is one of each
BIAS_RATIO = 8               # the cascode-bias branches run at I / 8
BIAS_MIN_A = 0.5e-6          # and no less: at 0.125 uA the VBNC diode was narrower than the kit allows at L 16 um
BUF_TAIL_A = 1e-6
DRIVE_FACTOR = 4             # the drive stages, times the logic's minimum width
PRECHARGE_DELAY_L_UM = {"sky130": 1.0, "sg13g2": 1.2}   # the window's delay inverters: about 0.7 ns at tt
KICK_L_UM = 2.0              # kick capacitors, shorter where W would fall under the kit's minimum
# CKNC at this fraction of the charge GNC draws from VBNC, a trim on SKY130's drawn block (Magic's
# C extraction, fourth locked cycle): the full size put net charge at -2.40 fC (fs_hot, vlo)
# against +1.63 fC (sf_hot, vhi), 0.65 at -2.03 and +1.89 (turn-on study, "The compact block").
# The pump still has its dead zone there; SG13G2 has no drawing to trim on.
KICK_NC_TRIM = {"sky130": 0.65, "sg13g2": 1.0}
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


def fingers(w_um: float, finger_max_um: float = FINGER_MAX_UM) -> tuple[float, int]:
    """Total width on the 0.01 um grid a finger, and an even finger count with fingers no wider
    than finger_max_um (units are two fingers about a shared drain)."""
    nf = max(2, 2 * math.ceil(w_um / (2 * finger_max_um)))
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


def split(z: Size, finger_max_um: float = FINGER_MAX_UM) -> Size:
    """The same device in fingers no wider than finger_max_um."""
    if z.w_um / z.nf <= finger_max_um + 1e-9:
        return z
    nf = math.ceil(z.w_um / finger_max_um)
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


def decap_size(t: Table, c_f: float, finger_max_um: float = FINGER_MAX_UM) -> Size:
    """A MOS capacitor of c_f in strong inversion, L = 2 um in fingers (short fingers keep its
    channel resistance low enough to deliver charge within a pre-charge pulse)."""
    cox = cox_f_per_um2(t, 2.0)
    w, nf = fingers(c_f / cox / 2.0, finger_max_um)
    return Size(w, 2.0, nf)


def kick_size(t: Table, charge_c: float, v_gate_v: float, vdd_v: float, w_min_um: float,
              l_min_um: float) -> Size:
    """A kick capacitor that puts charge_c on its bias node as its driver swings through VDD: L of
    KICK_L_UM, or at the kit's least W a shorter L of the same gate area (no shorter than l_min_um)."""
    area = charge_c / kick_charge_per_um2(t, KICK_L_UM, v_gate_v, vdd_v)
    w = _round_up(area / KICK_L_UM, 0.01)
    if w >= w_min_um:
        return Size(w, KICK_L_UM)
    return Size(w_min_um, max(l_min_um, _round_up(area / w_min_um, 0.01)))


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


@dataclass(frozen=True)
class Devices:
    """The kit's gm/ID tables at 27, -40 and 85 C, its Pelgrom fit and its smallest devices."""
    nmos: Table
    pmos: Table
    nmos_cold: Table
    pmos_cold: Table
    nmos_hot: Table
    pmos_hot: Table
    pelgrom: dict[str, Coefficients]
    nmos_min: Size
    pmos_min: Size


def load_devices(tables_root: Path, kit: str) -> Devices:
    nmos, pmos = (load(table_path(tables_root, kit, device, 27)) for device in ("nmos", "pmos"))
    nmos_cold, pmos_cold = (load(table_path(tables_root, kit, device, -40)) for device in ("nmos", "pmos"))
    pelgrom = load_pelgrom(Path(tables_root) / kit / "pelgrom.json")
    nmos_hot, pmos_hot = (load(table_path(tables_root, kit, device, 85)) for device in ("nmos", "pmos"))
    return Devices(nmos, pmos, nmos_cold, pmos_cold, nmos_hot, pmos_hot, pelgrom,
                   Size(*MIN_SIZE_UM[kit]["nmos"]), Size(*MIN_SIZE_UM[kit]["pmos"]))


@dataclass(frozen=True)
class Headroom:
    gmid_up: float        # the sources' gm/ID
    gmid_down: float
    vds_up_v: float       # and their VDS
    vds_down_v: float


def stack_headroom(kit_spec: KitSpec) -> Headroom:
    gmid_up = source_gmid(kit_spec.vdd_v - kit_spec.window_hi_v, GMID_CASCODE["pmos"],
                          "SP, MP and MPC between window_hi_v and VDD")
    gmid_down = source_gmid(kit_spec.window_lo_v, GMID_CASCODE["nmos"], "SN, MN and MNC between VSS and window_lo_v")
    return Headroom(gmid_up, gmid_down, 2 / gmid_up + MARGIN_V, 2 / gmid_down + MARGIN_V)


def size_sources(devices: Devices, headroom: Headroom, current_a: float) -> tuple[SourceChoice, SourceChoice]:
    up = source_choices(devices.pmos, devices.pmos_cold, current_a, headroom.gmid_up, headroom.vds_up_v,
                        devices.pelgrom["pmos"])
    down = source_choices(devices.nmos, devices.nmos_cold, current_a, headroom.gmid_down, headroom.vds_down_v,
                          devices.pelgrom["nmos"])
    return pick_sources(up, down, SIGMA_AIM_PCT)


def size_cascodes(devices: Devices, headroom: Headroom, source_up: SourceChoice, source_down: SourceChoice,
                  current_a: float) -> tuple[StackSide, StackSide]:
    up = side(devices.pmos, source_up, current_a, headroom.gmid_up, GMID_CASCODE["pmos"],
              SWITCH_DROP_V + headroom.vds_up_v)
    down = side(devices.nmos, source_down, current_a, headroom.gmid_down, GMID_CASCODE["nmos"],
                SWITCH_DROP_V + headroom.vds_down_v)
    return up, down


@dataclass(frozen=True)
class Levels:
    """On-levels and bias voltages, from VSS."""
    a_on_v: float
    b_on_v: float
    vbp_v: float
    vbn_v: float
    vbpc_v: float
    vbnc_v: float


def on_levels(up: StackSide, down: StackSide, vdd_v: float) -> Levels:
    a_on = vdd_v - up.on_level_v
    b_on = down.on_level_v
    return Levels(a_on, b_on, vdd_v - SWITCH_DROP_V - up.vgs_source_v, SWITCH_DROP_V + down.vgs_source_v,
                  a_on - up.vgs_cascode_v, b_on + down.vgs_cascode_v)


@dataclass(frozen=True)
class Fingers:
    up: int               # fingers of MP and MPC alike
    down: int             # of MN and MNC
    cascode_p_um: float   # one finger of MPC
    cascode_n_um: float   # of MNC


def stack_fingers(devices: Devices, up: StackSide, down: StackSide) -> Fingers:
    count_up, count_down = pair_fingers(up.w_source_um)[1], pair_fingers(down.w_source_um)[1]
    # a cascode finger no narrower than the kit allows: at 1 uA MNC's fingers were 0.21 um
    return Fingers(count_up, count_down,
                   max(devices.pmos_min.w_um, _round_up(up.w_cascode_um / count_up, 0.01)),
                   max(devices.nmos_min.w_um, _round_up(down.w_cascode_um / count_down, 0.01)))


@dataclass(frozen=True)
class Switches:
    cgs_up_f: float       # Cgs of MP and MN, each switch's load
    cgs_down_f: float
    w_up_um: float        # SP and SN
    w_down_um: float


def size_switches(devices: Devices, up: StackSide, down: StackSide, current_a: float, vdd_v: float) -> Switches:
    source_up = at_gmid(devices.pmos, up.l_source_um, up.vds_source_v, 0.0, up.gmid_source)
    source_down = at_gmid(devices.nmos, down.l_source_um, down.vds_source_v, 0.0, down.gmid_source)
    cgs_up = (source_up.cgg_f_per_um - source_up.cgd_f_per_um) * up.w_source_um
    cgs_down = (source_down.cgg_f_per_um - source_down.cgd_f_per_um) * down.w_source_um
    return Switches(cgs_up, cgs_down,
                    switch_width_um(devices.pmos, devices.pmos_min.l_um, vdd_v, current_a, cgs_up),
                    switch_width_um(devices.nmos, devices.nmos_min.l_um, vdd_v, current_a, cgs_down))


def nearest_vsb(table: Table, v: float) -> float:
    return min((float(x) for x in table.vsb_v), key=lambda x: abs(x - v))


@dataclass(frozen=True)
class PassGates:
    c_gate_up_f: float    # the cascodes' gates, on GPC and GNC
    c_gate_down_f: float
    w_gpc_um: float       # MGPN
    w_gnc_um: float       # MGNN


def size_pass_gates(devices: Devices, up: StackSide, down: StackSide, levels: Levels, vdd_v: float) -> PassGates:
    cascode_up = at_gmid(devices.pmos, up.l_cascode_um, 2 / up.gmid_cascode + MARGIN_V, 0.0, up.gmid_cascode)
    cascode_down = at_gmid(devices.nmos, down.l_cascode_um, 2 / down.gmid_cascode + MARGIN_V, 0.0,
                           down.gmid_cascode)
    c_gate_up = cascode_up.cgg_f_per_um * up.w_cascode_um
    c_gate_down = cascode_down.cgg_f_per_um * down.w_cascode_um
    cold, smallest = devices.nmos_cold, devices.nmos_min
    return PassGates(c_gate_up, c_gate_down,
                     pass_width_um(cold, smallest.l_um, vdd_v - levels.vbpc_v, nearest_vsb(cold, levels.vbpc_v),
                                   c_gate_up, TAU_PASS_S, smallest.w_um),
                     pass_width_um(cold, smallest.l_um, vdd_v - levels.vbnc_v, nearest_vsb(cold, levels.vbnc_v),
                                   c_gate_down, TAU_PASS_S, smallest.w_um))


@dataclass(frozen=True)
class Precharge:
    c_a_f: float          # nodes A and B at the on-point
    c_b_f: float
    w_up_um: float        # SPCU
    w_down_um: float      # SPCD


def size_precharge(devices: Devices, up: StackSide, down: StackSide, levels: Levels, vdd_v: float) -> Precharge:
    c_a, c_b = node_c_f(devices.pmos, up), node_c_f(devices.nmos, down)
    pmos, nmos = devices.pmos, devices.nmos
    return Precharge(c_a, c_b,
                     pass_width_um(pmos, devices.pmos_min.l_um, levels.a_on_v,
                                   nearest_vsb(pmos, vdd_v - levels.a_on_v), c_a, TAU_PRECHARGE_S,
                                   devices.pmos_min.w_um),
                     pass_width_um(nmos, devices.nmos_min.l_um, vdd_v - levels.b_on_v,
                                   nearest_vsb(nmos, levels.b_on_v), c_b, TAU_PRECHARGE_S,
                                   devices.nmos_min.w_um))


@dataclass(frozen=True)
class Kicks:
    swing_ps_v: float     # PS and NS fall while their side is off
    swing_ns_v: float
    charge_vbp_c: float   # MP and MN push into VBP and VBN at turn-on
    charge_vbn_c: float
    charge_gpc_c: float   # GPC and GNC draw from VBPC and VBNC
    charge_gnc_c: float


def size_kicks(devices: Devices, up: StackSide, down: StackSide, levels: Levels, switches: Switches,
               current_a: float, vdd_v: float, period_s: float) -> Kicks:
    pmos, nmos = devices.pmos, devices.nmos
    off_time_s = period_s - TPULSE_MIN_S
    switch_drain_p_f = at_vgs(pmos, devices.pmos_min.l_um, 0.05, 0.0, 0.0).cdb_f_per_um * switches.w_up_um
    switch_drain_n_f = at_vgs(nmos, devices.nmos_min.l_um, 0.05, 0.0, 0.0).cdb_f_per_um * switches.w_down_um
    swing_ps = source_swing_v(pmos, up, current_a, switch_drain_p_f, off_time_s)
    swing_ns = source_swing_v(nmos, down, current_a, switch_drain_n_f, off_time_s)
    return Kicks(swing_ps, swing_ns,
                 source_kick_c(pmos, up, current_a, swing_ps), source_kick_c(nmos, down, current_a, swing_ns),
                 cascode_gate_charge_c(pmos, up, vdd_v - levels.vbpc_v),
                 cascode_gate_charge_c(nmos, down, levels.vbnc_v))


@dataclass(frozen=True)
class Turnon:
    pass_gates: PassGates
    precharge: Precharge
    kicks: Kicks


def size_turn_on(devices: Devices, up: StackSide, down: StackSide, levels: Levels, switches: Switches,
                 current_a: float, vdd_v: float, period_s: float) -> Turnon:
    return Turnon(size_pass_gates(devices, up, down, levels, vdd_v),
                  size_precharge(devices, up, down, levels, vdd_v),
                  size_kicks(devices, up, down, levels, switches, current_a, vdd_v, period_s))


@dataclass(frozen=True)
class Bias:
    current_a: float      # each cascode-bias branch
    diode_p: Size         # MBPC, and MBPS its twin
    diode_n: Size         # MBNC
    source_n: Size        # MBNS


def size_bias(devices: Devices, down: StackSide, levels: Levels, current_a: float, vdd_v: float) -> Bias:
    branch_a = max(current_a / BIAS_RATIO, BIAS_MIN_A)

    # VBPC leaves MP its VDSAT and margin; no narrower than the tables' width
    try:
        diode_p = diode_size(devices.pmos, vdd_v - levels.vbpc_v, branch_a, devices.pmos.w_ref_um)
    except SizingError:  # SG13G2 at 10 uA: narrower than the tables' width even at L 8 um
        diode_p = diode_size(devices.pmos, vdd_v - levels.vbpc_v, branch_a, devices.pmos_min.w_um, longest=True,
                             name="MBPC, the VBPC diode,")

    diode_n = diode_size(devices.nmos, levels.vbnc_v, branch_a, devices.nmos_min.w_um, longest=True,
                         name="MBNC, the VBNC diode,")
    source_n = Size(_round_up(down.w_source_um * branch_a / current_a, 0.01), down.l_source_um)
    return Bias(branch_a, diode_p, diode_n, source_n)


@dataclass(frozen=True)
class Capacitors:
    kick_p: Size
    kick_pc: Size
    kick_n: Size
    kick_nc: Size
    decap_bias_n: Size
    decap_bias_p: Size
    decap_rep_n: Size
    decap_rep_p: Size
    reservoir_n: Size
    reservoir_p: Size


def size_capacitors(kit: str, devices: Devices, levels: Levels, kicks: Kicks, vdd_v: float) -> Capacitors:
    pmos, nmos, w_min, l_min = devices.pmos, devices.nmos, devices.pmos_min.w_um, devices.pmos_min.l_um
    return Capacitors(
        kick_p=kick_size(pmos, kicks.charge_vbp_c, levels.vbp_v, vdd_v, w_min, l_min),
        kick_pc=kick_size(pmos, kicks.charge_gpc_c, levels.vbpc_v, vdd_v, w_min, l_min),
        kick_n=kick_size(pmos, kicks.charge_vbn_c, levels.vbn_v, vdd_v, w_min, l_min),
        kick_nc=kick_size(pmos, KICK_NC_TRIM[kit] * kicks.charge_gnc_c, levels.vbnc_v, vdd_v, w_min, l_min),
        decap_bias_n=decap_size(nmos, DECAP_BIAS_F), decap_bias_p=decap_size(pmos, DECAP_BIAS_F),
        decap_rep_n=decap_size(nmos, DECAP_REPLICA_F), decap_rep_p=decap_size(pmos, DECAP_REPLICA_F),
        reservoir_n=decap_size(nmos, RESERVOIR_F, RESERVOIR_FINGER_MAX_UM[kit]),
        reservoir_p=decap_size(pmos, RESERVOIR_F, RESERVOIR_FINGER_MAX_UM[kit]))


def pump_sizes(kit: str, devices: Devices, up: StackSide, down: StackSide, fingers: Fingers, switches: Switches,
               turnon: Turnon, bias: Bias, capacitors: Capacitors, current_a: float) -> PumpSizes:
    """Every role, each split into fingers no wider than FINGER_MAX_UM."""
    nmos_min, pmos_min = devices.nmos_min, devices.pmos_min
    delay_l_um = PRECHARGE_DELAY_L_UM[kit]
    buffer_half_a = BUF_TAIL_A / 2
    sizes = PumpSizes(
        source_p=Size(up.w_source_um, up.l_source_um, fingers.up),
        source_n=Size(down.w_source_um, down.l_source_um, fingers.down),
        # cascodes in as many fingers as their sources, so each keeper is one finger of its side's
        # source and one of its cascode: a single narrow keeper sat 21 mV off A_on, through the
        # width-dependent VT
        cascode_p=Size(fingers.cascode_p_um * fingers.up, up.l_cascode_um, fingers.up),
        cascode_n=Size(fingers.cascode_n_um * fingers.down, down.l_cascode_um, fingers.down),
        switch_p=Size(switches.w_up_um, pmos_min.l_um), switch_n=Size(switches.w_down_um, nmos_min.l_um),

        # pass gates, pre-charge switches and logic
        pass_n=nmos_min, pass_p=pmos_min,
        pass_gpc_n=Size(turnon.pass_gates.w_gpc_um, nmos_min.l_um),
        pass_gnc_n=Size(turnon.pass_gates.w_gnc_um, nmos_min.l_um),
        pass_pc_p=Size(turnon.precharge.w_up_um, pmos_min.l_um),
        pass_pc_n=Size(turnon.precharge.w_down_um, nmos_min.l_um),
        rail_p=pmos_min, rail_n=nmos_min,
        logic_n=nmos_min, logic_p=Size(2 * pmos_min.w_um, pmos_min.l_um),
        drive_n=Size(DRIVE_FACTOR * nmos_min.w_um, nmos_min.l_um),
        drive_p=Size(2 * DRIVE_FACTOR * pmos_min.w_um, pmos_min.l_um),
        delay_n=Size(nmos_min.w_um, delay_l_um), delay_p=Size(2 * pmos_min.w_um, delay_l_um),

        # buffer
        buf_pair_n=at_gmid_size(devices.nmos, buffer_half_a, BUF_PAIR_GMID["nmos"], 0.3, nmos_min.w_um),
        buf_load_p=at_gmid_size(devices.pmos, buffer_half_a, BUF_LOAD_GMID, 0.5, pmos_min.w_um),
        buf_tail_n=Size(_round_up(down.w_source_um * BUF_TAIL_A / current_a, 0.01), down.l_source_um),
        buf_pair_p=at_gmid_size(devices.pmos, buffer_half_a, BUF_PAIR_GMID["pmos"], 0.3, pmos_min.w_um),
        buf_load_n=at_gmid_size(devices.nmos, buffer_half_a, BUF_LOAD_GMID, 0.5, nmos_min.w_um),
        buf_tail_p=Size(_round_up(up.w_source_um * BUF_TAIL_A / current_a, 0.01), up.l_source_um),

        # bias and keepers
        bias_src_p=bias.diode_p,
        bias_diode_n=bias.diode_n,
        bias_src_n=bias.source_n,
        bias_diode_p=bias.diode_p,
        keep_src_p=Size(round(up.w_source_um / fingers.up, 4), up.l_source_um),
        keep_cas_p=Size(fingers.cascode_p_um, up.l_cascode_um),
        keep_src_n=Size(round(down.w_source_um / fingers.down, 4), down.l_source_um),
        keep_cas_n=Size(fingers.cascode_n_um, down.l_cascode_um),

        # capacitors
        **asdict_shallow(capacitors))
    return PumpSizes(**{role: split(z, RESERVOIR_FINGER_MAX_UM[kit] if role.startswith("reservoir") else FINGER_MAX_UM)
                        for role, z in asdict_shallow(sizes).items()})


@dataclass(frozen=True)
class Pulse:
    qnet_c: dict          # net charge at window_lo_v, the middle and window_hi_v, by V(OUT)
    qnet_max_c: float     # its widest departure from mid-window
    sigma_pct: float      # both pairs, at 27 C
    sigma_cold_pct: float  # and at -40 C
    tpulse_s: float
    rule_met: bool


def reservoir_droop_c(precharge: Precharge, levels: Levels, v_out: float) -> float:
    c_a, c_b = precharge.c_a_f, precharge.c_b_f
    return (c_a * c_a * (levels.a_on_v - v_out) - c_b * c_b * (v_out - levels.b_on_v)) / RESERVOIR_F


def choose_pulse(kit_spec: KitSpec, levels: Levels, precharge: Precharge, up: StackSide, down: StackSide,
                 current_a: float) -> Pulse:
    lo, mid, hi = kit_spec.window_lo_v, kit_spec.window_mid_v, kit_spec.window_hi_v
    sigma_pct = math.hypot(up.sigma_pct, down.sigma_pct)
    sigma_cold_pct = math.hypot(up.sigma_cold_pct, down.sigma_cold_pct)

    # each reservoir droops by the charge it gives A (B), which the source then makes up:
    # C^2 (V_on - V_before) / C_res, plus the on-levels' travel
    qnet = {v: -reservoir_droop_c(precharge, levels, v) for v in (lo, mid, hi)}
    qnet_max = max(abs(q - qnet[mid]) for q in qnet.values())

    tpulse, rule_met = choose_tpulse(qnet_max, sigma_cold_pct, current_a)
    return Pulse(qnet, qnet_max, sigma_pct, sigma_cold_pct, tpulse, rule_met)


def area_lines(sizes: PumpSizes, kit: str) -> tuple[dict, dict[str, float]]:
    """The block's area as the layout generator lays it out (hoglet.layout.floorplan): each cell's
    outline, what lies between the cells, the total, and the floorplan that `hoglet layout` draws;
    and each net's wiring on that floorplan, fF. A kit the generator does not draw yet gets an
    estimate from W and L, and no wiring."""
    from hoglet.kits import KitError, layout_rules
    from hoglet.pump import devices
    try:
        rules = layout_rules(kit)
    except KitError as error:
        return estimated_area(sizes, error), {}
    from hoglet.layout.array import PatternError
    from hoglet.layout.cells import Cells
    from hoglet.layout.draw import DrawError
    from hoglet.layout.floorplan import best, plan_boxes, plan_record, plan_wiring
    cells = Cells(rules, devices(sizes))
    try:
        total_nm2, plan = best(cells)
    except (DrawError, PatternError) as error:  # `hoglet layout` stops on the same error
        return estimated_area(sizes, error), {}
    boxes = plan_boxes(cells, plan)
    out: dict = {"cells": {b.name: round(b.width * (b.above + b.below) / 1e6, 1) for b in boxes}}
    out["between_cells"] = round(total_nm2 / 1e6 - sum(out["cells"].values()), 1)
    out["total"] = round(total_nm2 / 1e6, 1)
    out["floorplan"] = plan_record(plan)
    out["note"] = "the layout generator's floorplan, every cell's outline from its own geometry"
    return out, plan_wiring(cells, plan)


def estimated_area(sizes: PumpSizes, error: Exception) -> dict:
    """Every line estimated from W and L, for a kit without layout rules."""
    kicks = (sizes.kick_p, sizes.kick_pc, sizes.kick_n, sizes.kick_nc)
    area = {
        "matched_sources_up": 0.0, "matched_sources_down": 0.0,   # estimated below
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

    area["matched_sources_up"] = device_area_um2(sizes.source_p, 2) * 1.6
    area["matched_sources_down"] = device_area_um2(sizes.source_n, 3) * 1.6
    area["rings_and_routing"] = 0.3 * sum(area.values())
    area = {k: round(v, 1) for k, v in area.items()}
    area["total"] = round(sum(area.values()), 1)
    area["note"] = f"every line estimated from W and L ({type(error).__name__}: {error})"
    return area


def current_deviation_pct(rout: float, kit_spec: KitSpec, current_a: float) -> float:
    """The pump current's largest departure over the window, from its output resistance."""
    window = kit_spec.window_hi_v - kit_spec.window_lo_v
    return 100 * (window / 2) / (rout * current_a)


def rout_at_length(table: Table, stack: StackSide, l_cascode_um: float, current_a: float) -> float:
    """A side's output resistance with its cascode at another length."""
    source = at_gmid(table, stack.l_source_um, stack.vds_source_v, 0.0, stack.gmid_source)
    cascode = at_gmid(table, l_cascode_um, 2 / stack.gmid_cascode + MARGIN_V, 0.0, stack.gmid_cascode)
    return cascode_rout_ohm(cascode.gm_id_per_v * current_a, rout_ohm(current_a, cascode.gds_id_per_v),
                            rout_ohm(current_a, source.gds_id_per_v))


def turn_on_figures(devices: Devices, kit_spec: KitSpec, levels: Levels, switches: Switches, turnon: Turnon,
                    pulse: Pulse, sizes: PumpSizes) -> dict:
    vdd = kit_spec.vdd_v
    lo, mid, hi = kit_spec.window_lo_v, kit_spec.window_mid_v, kit_spec.window_hi_v
    c_a, c_b = turnon.precharge.c_a_f, turnon.precharge.c_b_f
    a_on, b_on = levels.a_on_v, levels.b_on_v
    kicks = turnon.kicks
    ends = (("lo", lo), ("mid", mid), ("hi", hi))
    return {
        "c_a_ff": round(c_a * 1e15, 2), "c_b_ff": round(c_b * 1e15, 2),
        "tau_ps_ns": round(on_resistance_ohm_um(devices.pmos, devices.pmos_min.l_um, vdd) / sizes.switch_p.w_um
                           * switches.cgs_up_f * 1e9, 3),
        "tau_ns_ns": round(on_resistance_ohm_um(devices.nmos, devices.nmos_min.l_um, vdd) / sizes.switch_n.w_um
                           * switches.cgs_down_f * 1e9, 3),
        "ps_swing_v": round(kicks.swing_ps_v, 4), "ns_swing_v": round(kicks.swing_ns_v, 4),
        "kick_vbp_fc": round(kicks.charge_vbp_c * 1e15, 1), "kick_vbn_fc": round(kicks.charge_vbn_c * 1e15, 1),
        "gate_gpc_fc": round(kicks.charge_gpc_c * 1e15, 1), "gate_gnc_fc": round(kicks.charge_gnc_c * 1e15, 1),
        "precharge_up_fc": {k: round(c_a * (a_on - v) * 1e15, 1) for k, v in ends},
        "precharge_dn_fc": {k: round(c_b * (v - b_on) * 1e15, 1) for k, v in ends},
        "droop_qnet_fc": {k: round(-reservoir_droop_c(turnon.precharge, levels, v) * 1e15, 3) for k, v in ends},
        "qnet_slope_fc": round((pulse.qnet_c[hi] - pulse.qnet_c[lo]) * 1e15, 3),
    }


def fault_figures(devices: Devices, kit_spec: KitSpec, up: StackSide, down: StackSide, current_a: float) -> dict:
    """What each planted fault (tests/faults) should do to the row that must catch it."""
    l_min_um = float(devices.nmos.l_um[0])
    deviation_up = current_deviation_pct(rout_at_length(devices.pmos, up, l_min_um, current_a), kit_spec, current_a)
    deviation_down = current_deviation_pct(rout_at_length(devices.nmos, down, l_min_um, current_a), kit_spec, current_a)
    # at either end of the window the two currents part in opposite senses
    mismatch_short_pct = deviation_up + deviation_down
    return {
        "cascode_min_length": {"row": "mismatch_window", "limit_pct": 2.0,
                               "mismatch_max_pct": round(mismatch_short_pct, 3),
                               "caught": mismatch_short_pct > 2.0,
                               "how": "cascodes at the kit's least L: each side's output resistance from the tables there"},
        "up_source_narrow": {"row": "mismatch_window", "limit_pct": 2.0,
                             "mismatch_max_pct": round(100 * (1 - 0.5) / 0.75, 1), "caught": True,
                             "how": "half of MP's units off its drain bus: Iup falls to about half of Idn"},
        "buffer_node_a_open": {"row": "net_charge", "caught": False,
                               "how": "with the pre-charge from ARS at each turn-on, A starts from A_on whatever "
                                      "SW1 held, so opening SW1's net is expected to move net charge little"},
        "lookup_swap": {"command": "make check-prediction", "caught": True,
                        "how": "NMOS tables give the PMOS side's widths and the reverse; predictions miss by far more than 15 %"},
    }


def current_variation_pct(points: dict[str, Operating]) -> float:
    """The pump current's largest departure from its mid-window value at the window's ends, either
    side, from the operating points there."""
    mid = points["mid"]
    return 100 * max(abs(getattr(points[end], side).current_a / getattr(mid, side).current_a - 1)
                     for end in ("lo", "hi") for side in ("up", "down"))


def predict(spec: Spec, kit_spec: KitSpec, devices: Devices, up: StackSide, down: StackSide, levels: Levels,
            fingers: Fingers, switches: Switches, turnon: Turnon, bias: Bias, pulse: Pulse, sizes: PumpSizes,
            area_total_um2: float, wiring_ff: dict[str, float], points: dict[str, Operating]) -> dict:
    current_a = spec.pump_current_ua * 1e-6
    vdd = kit_spec.vdd_v
    pmos = devices.pmos
    mid = points["mid"]

    # cascode leakage at 85 C
    nmos_hot, pmos_hot = devices.nmos_hot, devices.pmos_hot
    leak_n_a = at_vgs(nmos_hot, down.l_cascode_um, float(nmos_hot.vds_v[1]), 0.0, 0.0).id_a_per_um * down.w_cascode_um
    leak_p_a = at_vgs(pmos_hot, up.l_cascode_um, float(pmos_hot.vds_v[1]), 0.0, 0.0).id_a_per_um * up.w_cascode_um
    leak_a = leak_n_a + leak_p_a

    # supply: the static branches, and each cycle's switched charge from VDD at fref
    kicks = (sizes.kick_p, sizes.kick_pc, sizes.kick_n, sizes.kick_nc)
    kick_gate_f = sum(z.w_um * z.l_um for z in kicks) * cox_f_per_um2(pmos, KICK_L_UM)
    keeper_a = (current_a / fingers.up + current_a / fingers.down) / 2
    idd_static_a = current_a + 2 * bias.current_a + 2 * BUF_TAIL_A + 2 * keeper_a
    pass_gates = turnon.pass_gates
    idd_switched_a = (kick_gate_f + pass_gates.c_gate_up_f + pass_gates.c_gate_down_f) * vdd * spec.fref_hz

    mismatch_c = 3 * pulse.sigma_cold_pct / 100 * current_a * pulse.tpulse_s
    return {
        # the operating point of the drawn devices (hoglet.operating), tt, 27 C
        "iup_mid_ua": round(mid.up.current_a * 1e6, 4), "idn_mid_ua": round(mid.down.current_a * 1e6, 4),
        "rout_up_mid_mohm": round(mid.up.rout_ohm / 1e6, 4), "rout_dn_mid_mohm": round(mid.down.rout_ohm / 1e6, 4),
        "ipump_dev_max_pct": round(current_variation_pct(points), 4),
        "a_on_v": round(mid.a_on_v, 4), "b_on_v": round(mid.b_on_v, 4),
        "vbpc_v": round(mid.bias.vbpc_v, 4), "vbnc_v": round(mid.bias.vbnc_v, 4), "vbn_v": round(mid.bias.vbn_v, 4),
        "vbp_v": round(mid.vbp_v, 4),
        "mismatch_sigma_pct": round(pulse.sigma_pct, 3), "mismatch_sigma_cold_pct": round(pulse.sigma_cold_pct, 3),
        "turn_on": turn_on_figures(devices, kit_spec, levels, switches, turnon, pulse, sizes),
        "qmismatch_3sigma_fc": round(mismatch_c * 1e15, 3),
        "tpulse_rule": {"rule": "max abs(qnet) + 3 sigma iref tpulse <= 3 fC, qnet the reservoirs' droop about mid-window",
                        "met": pulse.rule_met,
                        "value_fc": round((pulse.qnet_max_c + mismatch_c) * 1e15, 3)},
        "ileak_bound_na": round(leak_a * 1e9, 4),
        "idd_static_ua": round(idd_static_a * 1e6, 2),
        "idd_switched_ua": round(idd_switched_a * 1e6, 2),
        "area_um2": area_total_um2,
        "wiring_ff": wiring_ff,    # each net's wiring on the recorded plan; the turn-on is sized without it yet
        "faults": fault_figures(devices, kit_spec, up, down, current_a),
    }


def size(spec: Spec, kit: str, tables_root: Path) -> Sizing:
    kit_spec = spec.kit(kit)
    devices = load_devices(tables_root, kit)
    current_a = spec.pump_current_ua * 1e-6
    vdd = kit_spec.vdd_v

    # stacks: gm/ID from the headroom, lengths from the mismatch aim at -40 C
    headroom = stack_headroom(kit_spec)
    source_up, source_down = size_sources(devices, headroom, current_a)
    up, down = size_cascodes(devices, headroom, source_up, source_down, current_a)
    levels = on_levels(up, down, vdd)
    fingers = stack_fingers(devices, up, down)

    # turn-on
    switches = size_switches(devices, up, down, current_a, vdd)
    turnon = size_turn_on(devices, up, down, levels, switches, current_a, vdd, spec.period_s)

    # bias and capacitors
    bias = size_bias(devices, down, levels, current_a, vdd)
    capacitors = size_capacitors(kit, devices, levels, turnon.kicks, vdd)
    sizes = pump_sizes(kit, devices, up, down, fingers, switches, turnon, bias, capacitors, current_a)

    # pulse, area, and predictions from the drawn devices at the window's ends and middle
    pulse = choose_pulse(kit_spec, levels, turnon.precharge, up, down, current_a)
    area, wiring = area_lines(sizes, kit)
    ends = (("lo", kit_spec.window_lo_v), ("mid", kit_spec.window_mid_v), ("hi", kit_spec.window_hi_v))
    try:
        drawn = drawn_devices(tables_root, kit, sizes, devices.nmos, devices.pmos)
        points = {end: operating_point(drawn, vdd, v, current_a) for end, v in ends}
    except (OperatingError, TableError, SimError) as error:
        raise SizingError(f"the sized devices' operating point: {error}") from None
    predictions = predict(spec, kit_spec, devices, up, down, levels, fingers, switches, turnon, bias, pulse, sizes,
                          area["total"], wiring, points)
    return Sizing(kit, sizes, pulse.tpulse_s, up, down, levels.vbpc_v, levels.vbnc_v, predictions, area)


def record(z: Sizing, spec: Spec, generator: str) -> str:
    """sizing.json, its generator on the first line."""
    body = {"kit": z.kit, "spec": spec.name, "tpulse_s": z.tpulse_s,
            "choices": {"sigma_aim_pct": SIGMA_AIM_PCT, "margin_v": MARGIN_V, "switch_drop_v": SWITCH_DROP_V,
                        "tau_switch_s": TAU_SWITCH_S, "tau_pass_s": TAU_PASS_S, "tau_precharge_s": TAU_PRECHARGE_S,
                        "tpulse_min_s": TPULSE_MIN_S, "decap_replica_f": DECAP_REPLICA_F, "decap_bias_f": DECAP_BIAS_F,
                        "reservoir_f": RESERVOIR_F, "reservoir_finger_max_um": RESERVOIR_FINGER_MAX_UM,
                        "kick_nc_trim": KICK_NC_TRIM, "keeper_fingers": KEEPER_FINGERS, "bias_ratio": BIAS_RATIO, "bias_min_a": BIAS_MIN_A,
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
