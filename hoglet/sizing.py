"""Sizing of the whole pump from the specification, the gm/ID tables and the Pelgrom fit.

Every choice is made on a fixed grid, so the result is deterministic. The order follows the
stack's headroom: the switch drop, then gm/ID of source and cascode (the least that fits the
window end with a margin a device), then the source length that brings the pair's mismatch under
its share of the 1.2 % aim (design review O3, B5), then widths from the tables; bias diodes are
sized so each cascode gate sits at its device's on-level; tpulse so that net charge plus three
sigma of mismatch charge stays inside 3 fC (second review, case 2).
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from hoglet.lookup import Table, TableError, at_gmid, at_vgs, load, table_path
from hoglet.mismatch import Coefficients, sigma_ratio
from hoglet.mismatch import load as load_pelgrom
from hoglet.physics import cascode_rout_ohm, cox_f_per_um2, rout_ohm
from hoglet.pump import PumpSizes, Size
from hoglet.spec import Spec

GMID_GRID = tuple(float(g) for g in range(12, 25))
SOURCE_L_MIN_UM = 1.0        # sources from 1 um up, at the tables' own lengths only
CASCODE_L_GRID_UM = (0.5, 1.0, 2.0)
SIGMA_AIM_PCT = 1.2          # total up/down mismatch sigma aimed at (limit 1.5 %, 30 samples)
MARGIN_V = 0.025             # VDS above 2/(gm/ID) for every stacked device
SWITCH_DROP_V = 0.010        # source switch drop at the pump current
FINGER_MAX_UM = 8.0          # widest finger the generator draws
TPULSE_GRID_S = (1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9)
TPULSE_MIN_S = 1.5e-9        # the shortest overlap allowed, meant to exceed the pump's turn-on; the
                             # sized pump does not turn on within it yet (doc/turn-on-study.md)
QNET_LIMIT_C = 3e-15
DECAP_REPLICA_F = 1e-12      # AR and BR, the pre-charge sources
DECAP_BIAS_F = 0.2e-12       # VBN, VBNC, VBP, VBPC
BIAS_RATIO = 8               # the cascode-bias branches run at I / 8
BUF_TAIL_A = 1e-6
PRECHARGE_DELAY_L_UM = 2.0   # the pre-charge pulse's delay inverters: the pulse outlasts PS's rise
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
    on_level_v: float         # A_on or B_on
    sigma_pct: float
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
    """fingers(), the count a multiple of four: the generator's common-centroid source pair needs an
    even number of two-finger units a device (hoglet.layout.array.interdigitate)."""
    nf = 4 * math.ceil(w_um / (4 * FINGER_MAX_UM))
    finger = _round_up(w_um / nf, 0.01)
    return round(finger * nf, 4), nf


def side(t: Table, current_a: float, headroom_v: float, pel: Coefficients, sigma_pct: float) -> StackSide:
    """Source and cascode of one side."""
    best = None
    for gs in GMID_GRID:
        for gc in GMID_GRID:
            need = SWITCH_DROP_V + 2 / gs + 2 / gc + 2 * MARGIN_V
            if need <= headroom_v and (best is None or gs + gc < best[0] + best[1]):
                best = (gs, gc)
    if best is None:
        raise SizingError(f"no gm/ID on the grid fits {headroom_v:.3f} V of headroom")
    gs, gc = best
    vds_s = 2 / gs + MARGIN_V
    vds_c = 2 / gc + MARGIN_V
    on_level = SWITCH_DROP_V + vds_s
    for l_s in (float(l) for l in t.l_um if l >= SOURCE_L_MIN_UM):
        try:
            ps = at_gmid(t, l_s, vds_s, 0.0, gs)
        except TableError:
            continue
        w_s = current_a / ps.id_a_per_um
        if 100 * sigma_ratio(gs, w_s, l_s, pel) <= sigma_pct:
            break
    else:
        raise SizingError(f"no source length on the grid brings mismatch under {sigma_pct:.2f} %")
    w_s, _ = pair_fingers(w_s)
    sig = 100 * sigma_ratio(gs, w_s, l_s, pel)
    l_c = CASCODE_L_GRID_UM[0]
    pc = at_gmid(t, l_c, vds_c, on_level, gc)
    w_c = _round_up(current_a / pc.id_a_per_um, 0.01)
    ro_s = rout_ohm(current_a, ps.gds_id_per_v)
    ro_c = rout_ohm(current_a, pc.gds_id_per_v)
    rout = cascode_rout_ohm(pc.gm_id_per_v * current_a, ro_c, ro_s)
    return StackSide(gs, gc, l_s, w_s, l_c, w_c, ps.vgs_v, pc.vgs_v, vds_s, on_level, sig, rout)


def switch_width_um(t: Table, l_um: float, vdd_v: float, current_a: float) -> float:
    """Width that drops SWITCH_DROP_V at current_a, fully on (VGS = VDD, triode)."""
    p = at_vgs(t, l_um, float(t.vds_v[1]), 0.0, vdd_v)
    r_w = float(t.vds_v[1]) / p.id_a_per_um          # ohm um
    return _round_up(current_a * r_w / SWITCH_DROP_V, 0.01)


DIODE_L_GRID_UM = (0.5, 1.0, 2.0, 4.0, 8.0)


def diode_size(t: Table, vgs_v: float, current_a: float, w_min_um: float) -> Size:
    """A diode that carries current_a at vgs_v: the shortest L on the grid whose width is at least
    the kit's minimum (a longer L asks a wider device for the same current and voltage)."""
    for l_um in DIODE_L_GRID_UM:
        p = at_vgs(t, l_um, vgs_v, 0.0, vgs_v)
        w = _round_up(current_a / p.id_a_per_um, 0.01)
        if w >= w_min_um:
            return Size(w, l_um)
    raise SizingError(f"a diode at {vgs_v:.3f} V and {current_a * 1e6:.2f} uA is narrower than "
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


def turn_on_residual_c(c_node_f: float, swing_v: float, c_dec_f: float) -> float:
    """Charge the pump still gives a node after it shares charge with a replica node of c_dec_f
    held at the on-level: C^2 swing / (C + C_dec)."""
    return c_node_f * c_node_f * swing_v / (c_node_f + c_dec_f)


def node_c_f(ts: Table, tc: Table, s: StackSide) -> float:
    """Node A (B): the source's drain junction and gate-drain capacitance, and two thirds of the
    saturated cascode's gate capacitance (its source side), from the tables at the on-point."""
    ps = at_gmid(ts, s.l_source_um, s.vds_source_v, 0.0, s.gmid_source)
    pc = at_gmid(tc, s.l_cascode_um, 2 / s.gmid_cascode + MARGIN_V, s.on_level_v, s.gmid_cascode)
    return s.w_source_um * (ps.cdb_f_per_um + ps.cgd_f_per_um) + s.w_cascode_um * pc.cgg_f_per_um * 2 / 3


def device_area_um2(z: Size, count: int = 1) -> float:
    """Rough drawn area of plain devices: gate plus contacted source/drain and spacing."""
    return count * (z.w_um + 1.0 * z.nf) * (z.l_um + 1.2) * (1 + 0.2 * (z.nf > 1))


def size(spec: Spec, kit: str, tables_root: Path) -> Sizing:
    ks = spec.kit(kit)
    tn = load(table_path(tables_root, kit, "nmos", 27))
    tp = load(table_path(tables_root, kit, "pmos", 27))
    pel = load_pelgrom(Path(tables_root) / kit / "pelgrom.json")
    i_a = spec.pump_current_ua * 1e-6
    vdd = ks.vdd_v
    share = SIGMA_AIM_PCT / math.sqrt(2)
    down = side(tn, i_a, ks.window_lo_v, pel["nmos"], share)
    up = side(tp, i_a, vdd - ks.window_hi_v, pel["pmos"], share)
    wn, ln = MIN_SIZE_UM[kit]["nmos"]
    wp, lp = MIN_SIZE_UM[kit]["pmos"]
    b_on = down.on_level_v
    a_on = vdd - up.on_level_v
    vbnc = b_on + down.vgs_cascode_v
    vbpc = a_on - up.vgs_cascode_v
    i_b = i_a / BIAS_RATIO
    half = BUF_TAIL_A / 2
    # VBPC sets A_on, so MP's VDS: its diode no narrower than the tables' reference width, where the
    # lookup holds (a 0.79 um wide diode sat 70 mV above its predicted VBPC, MP in triode)
    bias_diode_p = diode_size(tp, vdd - vbpc, i_b, tp.w_ref_um)
    sizes = PumpSizes(
        source_p=Size(up.w_source_um, up.l_source_um, pair_fingers(up.w_source_um)[1]),
        source_n=Size(down.w_source_um, down.l_source_um, pair_fingers(down.w_source_um)[1]),
        cascode_p=Size(up.w_cascode_um, up.l_cascode_um), cascode_n=Size(down.w_cascode_um, down.l_cascode_um),
        switch_p=Size(switch_width_um(tp, lp, vdd, i_a), lp), switch_n=Size(switch_width_um(tn, ln, vdd, i_a), ln),
        pass_n=Size(wn, ln), pass_p=Size(wp, lp),
        # the pre-charge switches carry MP's (MN's) channel charge at turn-on: as wide as the source switches
        pass_pc_p=Size(switch_width_um(tp, lp, vdd, i_a), lp), pass_pc_n=Size(switch_width_um(tn, ln, vdd, i_a), ln),
        rail_p=Size(wp, lp), rail_n=Size(wn, ln),
        logic_n=Size(wn, ln), logic_p=Size(2 * wp, lp), delay_n=Size(wn, PRECHARGE_DELAY_L_UM), delay_p=Size(2 * wp, PRECHARGE_DELAY_L_UM),
        buf_pair_n=at_gmid_size(tn, half, BUF_PAIR_GMID["nmos"], 0.3, wn),
        buf_load_p=at_gmid_size(tp, half, BUF_LOAD_GMID, 0.5, wp),
        buf_tail_n=Size(_round_up(down.w_source_um * BUF_TAIL_A / i_a, 0.01), down.l_source_um),
        buf_pair_p=at_gmid_size(tp, half, BUF_PAIR_GMID["pmos"], 0.3, wp),
        buf_load_n=at_gmid_size(tn, half, BUF_LOAD_GMID, 0.5, wn),
        buf_tail_p=Size(_round_up(up.w_source_um * BUF_TAIL_A / i_a, 0.01), up.l_source_um),
        bias_diode_n=diode_size(tn, vbnc, i_b, wn),
        bias_src_n=Size(_round_up(down.w_source_um / BIAS_RATIO, 0.01), down.l_source_um),
        bias_diode_p=bias_diode_p, bias_src_p=bias_diode_p,
        decap_bias_n=decap_size(tn, DECAP_BIAS_F), decap_bias_p=decap_size(tp, DECAP_BIAS_F),
        decap_rep_n=decap_size(tn, DECAP_REPLICA_F), decap_rep_p=decap_size(tp, DECAP_REPLICA_F))

    sigma_pct = math.hypot(up.sigma_pct, down.sigma_pct)
    c_a, c_b = node_c_f(tp, tp, up), node_c_f(tn, tn, down)
    c_dec = DECAP_REPLICA_F
    lo, mid, hi = ks.window_lo_v, ks.window_mid_v, ks.window_hi_v

    def qnet(v: float, c_dec_f: float | None) -> float:
        if c_dec_f is None:        # no pre-charge: the whole swing comes out of the pump
            return -c_a * (a_on - v) + c_b * (v - b_on)
        return -turn_on_residual_c(c_a, a_on - v, c_dec_f) + turn_on_residual_c(c_b, v - b_on, c_dec_f)

    qmax = max(abs(qnet(v, c_dec)) for v in (lo, mid, hi))
    tpulse, tpulse_rule_met = choose_tpulse(qmax, sigma_pct, i_a)

    tn85, tp85 = load(table_path(tables_root, kit, "nmos", 85)), load(table_path(tables_root, kit, "pmos", 85))
    vds_leak = float(tn85.vds_v[1])
    leak_a = (at_vgs(tn85, down.l_cascode_um, vds_leak, 0.0, 0.0).id_a_per_um * down.w_cascode_um
              + at_vgs(tp85, up.l_cascode_um, float(tp85.vds_v[1]), 0.0, 0.0).id_a_per_um * up.w_cascode_um)
    window = hi - lo

    def dev_pct(rout: float) -> float:
        return 100 * (window / 2) / (rout * i_a)

    def rout_with(t: Table, s: StackSide, l_c: float) -> float:
        ps = at_gmid(t, s.l_source_um, s.vds_source_v, 0.0, s.gmid_source)
        pc = at_gmid(t, l_c, 2 / s.gmid_cascode + MARGIN_V, s.on_level_v, s.gmid_cascode)
        return cascode_rout_ohm(pc.gm_id_per_v * i_a, rout_ohm(i_a, pc.gds_id_per_v), rout_ohm(i_a, ps.gds_id_per_v))

    lmin = float(tn.l_um[0])
    area = {
        "matched_sources_up": 0.0, "matched_sources_down": 0.0,   # filled from the generator below
        "cascodes": device_area_um2(sizes.cascode_p, 2) + device_area_um2(sizes.cascode_n, 3),
        "switches": device_area_um2(sizes.switch_p, 2) + device_area_um2(sizes.switch_n, 3),
        "pass_and_logic": device_area_um2(sizes.pass_n, 8) + device_area_um2(sizes.pass_p, 5)
        + device_area_um2(sizes.pass_pc_p) + device_area_um2(sizes.pass_pc_n)
        + device_area_um2(sizes.logic_n, 8) + device_area_um2(sizes.logic_p, 8)
        + device_area_um2(sizes.delay_n, 4) + device_area_um2(sizes.delay_p, 4),
        "buffer": 2 * sum(device_area_um2(z) for z in (sizes.buf_pair_n, sizes.buf_load_p, sizes.buf_pair_p,
                                                       sizes.buf_load_n)) + device_area_um2(sizes.buf_tail_n)
        + device_area_um2(sizes.buf_tail_p),
        "bias": sum(device_area_um2(z) for z in (sizes.bias_src_p, sizes.bias_diode_n, sizes.bias_src_n,
                                                sizes.bias_diode_p)) + device_area_um2(sizes.source_n),
        "decoupling": device_area_um2(sizes.decap_bias_n, 3) + device_area_um2(sizes.decap_bias_p)
        + device_area_um2(sizes.decap_rep_n) + device_area_um2(sizes.decap_rep_p),
    }
    from hoglet.design import Mos, Pair
    from hoglet.kits import KitError, layout_rules
    from hoglet.layout.source_pair import draw_pair
    try:
        rules = layout_rules(kit)
        for key, s, kind in (("matched_sources_up", sizes.source_p, "pmos"), ("matched_sources_down", sizes.source_n, "nmos")):
            a = Mos("A1", kind, "D1", "G", "S1", "B", s.w_um, s.l_um, s.nf)
            b = Mos("B1", kind, "D2", "G", "S2", "B", s.w_um, s.l_um, s.nf)
            _, rep = draw_pair(rules, Pair("pair", a, b, ("D1", "G", "S1", "B", "D2", "S2"), 2 if s.nf >= 8 else 1, ""))
            area[key] = round(rep.area_um2, 1)
        area_note = "matched sources drawn by the generator; other lines estimated from W and L"
    except KitError as e:  # a kit without layout rules yet: estimate the pairs too
        area["matched_sources_up"] = device_area_um2(sizes.source_p, 2) * 1.6
        area["matched_sources_down"] = device_area_um2(sizes.source_n, 2) * 1.6
        area_note = f"every line estimated from W and L ({type(e).__name__}: {e})"
    area["rings_and_routing"] = 0.3 * sum(area.values())
    area = {k: round(v, 1) for k, v in area.items()}
    area["total"] = round(sum(area.values()), 1)
    area["note"] = area_note

    pred = {
        "iup_mid_ua": spec.pump_current_ua, "idn_mid_ua": spec.pump_current_ua,
        "rout_up_mohm": round(up.rout_ohm / 1e6, 1), "rout_dn_mohm": round(down.rout_ohm / 1e6, 1),
        "ipump_dev_max_pct": round(max(dev_pct(up.rout_ohm), dev_pct(down.rout_ohm)), 4),
        "mismatch_sigma_pct": round(sigma_pct, 3),
        "c_a_ff": round(c_a * 1e15, 2), "c_b_ff": round(c_b * 1e15, 2),
        "a_on_v": round(a_on, 4), "b_on_v": round(b_on, 4), "vbpc_v": round(vbpc, 4), "vbnc_v": round(vbnc, 4),
        "qnet_lo_fc": round(qnet(lo, c_dec) * 1e15, 3), "qnet_mid_fc": round(qnet(mid, c_dec) * 1e15, 3),
        "qnet_hi_fc": round(qnet(hi, c_dec) * 1e15, 3),
        "qnet_no_precharge_lo_fc": round(qnet(lo, None) * 1e15, 2),
        "qnet_no_precharge_mid_fc": round(qnet(mid, None) * 1e15, 2),
        "qnet_no_precharge_hi_fc": round(qnet(hi, None) * 1e15, 2),
        "qmismatch_3sigma_fc": round(3 * sigma_pct / 100 * i_a * tpulse * 1e15, 3),
        "tpulse_rule": {"rule": "max abs(qnet) + 3 sigma iref tpulse <= 3 fC", "met": tpulse_rule_met,
                        "value_fc": round((qmax + 3 * sigma_pct / 100 * i_a * tpulse) * 1e15, 3)},
        "ileak_bound_na": round(leak_a * 1e9, 4),
        "idd_static_ua": round((i_a + 2 * i_b + 2 * BUF_TAIL_A) * 1e6, 2),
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
                               "how": "with the pre-charge from AR at each turn-on, A starts from A_on whatever "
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
                        "tpulse_min_s": TPULSE_MIN_S, "decap_replica_f": DECAP_REPLICA_F, "decap_bias_f": DECAP_BIAS_F, "bias_ratio": BIAS_RATIO,
                        "buffer_tail_a": BUF_TAIL_A, "precharge_delay_l_um": PRECHARGE_DELAY_L_UM},
            "up": asdict(z.up), "down": asdict(z.down),
            "sizes": {k: asdict(v) for k, v in asdict_shallow(z.sizes).items()},
            "predictions": z.predictions, "area_um2": z.area_um2}
    text = json.dumps(body, indent=1, sort_keys=False, default=_num)
    return "{" + json.dumps("generator") + ": " + json.dumps(generator) + ",\n" + text[2:] + "\n"


NOTE = """\
Sized by the tool from the specification, the kit's gm/ID tables (tt, 27 C) and its Pelgrom fit;
sizes a role, every device of the role alike. The turn-on pre-charge of A and B from AR and BR is
the first candidate of the turn-on study (doc/turn-on-study.md); sizing.json gives its predicted
residual net charge."""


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
