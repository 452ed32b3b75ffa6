"""The equations the sizing tool sizes with, each a small pure function with units in its names.

- channel-length modulation: gds = lambda(L) ID, lambda fitted from the tables as a L^-b;
- Pelgrom mismatch: sigma of a mirror pair's current ratio (hoglet.mismatch.sigma_ratio, with the fit);
- switch charge injection and clock feedthrough: channel charge W L Cox (VGS - VT), half to each
  side; overlap capacitance times the gate swing;
- the turn-on charge of a node held at V(OUT) and slewed to its on-level: the integral of its
  capacitance over the swing, C (V_on - V(OUT)) for a fixed C (design review O2, B1).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from hoglet.lookup import Table, TableError, at_gmid, at_vgs, curves, nearest
from hoglet.mismatch import Coefficients, sigma_ratio  # noqa: F401  (the law's one home, named here)


# --- channel-length modulation -----------------------------------------------------------------

@dataclass(frozen=True)
class ClmFit:
    """lambda(L) = a_per_v x (L / 1 um)^(-b), fitted at one VDS and gm/ID."""
    a_per_v: float
    b: float
    vds_v: float
    gmid_per_v: float
    worst_error_pct: float    # largest misfit over the tabulated L

    def lambda_per_v(self, l_um: float) -> float:
        return self.a_per_v * l_um ** (-self.b)


def lambda_per_v(table: Table, l_um: float, vds_v: float, gmid_per_v: float, vsb_v: float = 0.0) -> float:
    """gds / ID from the table at one point."""
    return at_gmid(table, l_um, vds_v, vsb_v, gmid_per_v).gds_id_per_v


def fit_lambda(table: Table, vds_v: float, gmid_per_v: float, vsb_v: float = 0.0,
               l_min_um: float = 0.0) -> ClmFit:
    """Least squares of log lambda against log L over every tabulated L from l_min_um that reaches
    gmid_per_v. The worst misfit is recorded: SKY130's binned models follow no single power law
    from 0.15 to 8 um, so the sizing reads lambda from the table at its L and uses the fit only as
    a designer's summary."""
    ls, lams = [], []
    for l in table.l_um[table.l_um >= l_min_um - 1e-9]:
        try:
            lams.append(lambda_per_v(table, float(l), vds_v, gmid_per_v, vsb_v))
            ls.append(float(l))
        except TableError:
            continue
    if len(ls) < 3:
        raise TableError(f"only {len(ls)} lengths reach gm/ID = {gmid_per_v:g} /V in {table.path}")
    slope, icept = np.polyfit(np.log(ls), np.log(lams), 1)
    fit = ClmFit(float(math.exp(icept)), float(-slope), vds_v, gmid_per_v, 0.0)
    worst = max(abs(fit.lambda_per_v(l) / lam - 1) for l, lam in zip(ls, lams)) * 100
    return ClmFit(fit.a_per_v, fit.b, vds_v, gmid_per_v, worst)


def rout_ohm(id_a: float, lambda_v: float) -> float:
    """Output resistance of one device, 1 / (lambda ID)."""
    return 1.0 / (lambda_v * id_a)


def cascode_rout_ohm(gm_cas_s: float, ro_cas_ohm: float, ro_src_ohm: float) -> float:
    """Output resistance of a cascoded source: ro_src + ro_cas + gm_cas ro_cas ro_src (gm_cas with
    the cascode's gmb where its source moves against its body)."""
    return ro_src_ohm + ro_cas_ohm + gm_cas_s * ro_cas_ohm * ro_src_ohm


def degenerated_rout_ohm(ro_ohm: float, gm_s: float, r_source_ohm: float) -> float:
    """A source's output resistance over a resistance in its source (its switch): ro + R (1 + gm ro),
    gm with gmb."""
    return ro_ohm + r_source_ohm * (1 + gm_s * ro_ohm)


# --- switches ----------------------------------------------------------------------------------

def channel_charge_c(w_um: float, l_um: float, cox_f_per_um2: float, vgs_v: float, vt_v: float) -> float:
    """Inversion charge of an on switch, W L Cox (VGS - VT); zero when it is off."""
    return w_um * l_um * cox_f_per_um2 * max(vgs_v - vt_v, 0.0)


def injected_charge_c(w_um: float, l_um: float, cox_f_per_um2: float, vgs_v: float, vt_v: float) -> float:
    """The half of the channel charge that goes to each side when the switch opens."""
    return 0.5 * channel_charge_c(w_um, l_um, cox_f_per_um2, vgs_v, vt_v)


def feedthrough_c(cov_f: float, gate_swing_v: float) -> float:
    """Charge coupled through an overlap capacitance by a gate swing, Cov dV."""
    return cov_f * gate_swing_v


def cox_f_per_um2(table: Table, l_um: float) -> float:
    """Gate capacitance per area in strong inversion, from the table: cgg / L at the highest VGS,
    VDS = 0 (triode, the channel under the whole gate)."""
    (l, _), c = curves(table, l_um, float(table.vds_v[0]), 0.0)
    return float(c["cgg_f_per_um"][-1]) / l


# --- turn-on charge ----------------------------------------------------------------------------

def turn_on_charge_c(c_node_f: float, v_on_v: float, v_out_v: float) -> float:
    """Charge to slew a node of fixed capacitance from V(OUT) to its on-level, C (V_on - V(OUT))."""
    return c_node_f * (v_on_v - v_out_v)


def slew_charge_c(v_grid_v: np.ndarray, c_grid_f: np.ndarray, v_from_v: float, v_to_v: float) -> float:
    """Charge to slew a node whose capacitance varies with its voltage from v_from to v_to: the
    integral of C(V) dV (trapezoids on the grid), signed like v_to - v_from."""
    v = np.asarray(v_grid_v, dtype=float)
    c = np.asarray(c_grid_f, dtype=float)
    lo, hi = sorted((v_from_v, v_to_v))
    if lo < v[0] - 1e-12 or hi > v[-1] + 1e-12:
        raise ValueError(f"swing {v_from_v:g} to {v_to_v:g} V leaves the grid {v[0]:g} to {v[-1]:g} V")
    inner = (v > lo) & (v < hi)
    xs = np.concatenate(([lo], v[inner], [hi]))
    ys = np.interp(xs, v, c)
    q = float(np.sum((ys[1:] + ys[:-1]) * np.diff(xs)) / 2)
    return q if v_to_v >= v_from_v else -q


def drain_node_c(table: Table, l_um: float, w_um: float, vgs_v: float, vsb_v: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Capacitance of a drain node against its voltage (VDS axis) at one gate voltage: drain
    junction plus gate-drain capacitance, for a device of width w_um."""
    il = nearest(table.l_um, l_um, "L (um)")
    iv = nearest(table.vsb_v, vsb_v, "VSB (V)")
    j = nearest(table.vgs_v, vgs_v, "VGS (V)")
    c = table.data["cdb_f_per_um"][il, iv, j, :] + table.data["cgd_f_per_um"][il, iv, j, :]
    return table.vds_v.copy(), c * w_um


# --- turn-on kicks ------------------------------------------------------------------------------

def gate_charge_over_swing_c(table: Table, l_um: float, w_um: float, vds_v: float, vgs_from_v: float,
                             vgs_to_v: float, vsb_v: float = 0.0, steps: int = 40) -> float:
    """Charge through the gate-source capacitance (cgg - cgd) of a device of width w_um as its VGS
    moves from vgs_from to vgs_to at a fixed VDS: what a switched source pushes into the bias
    node on its gate. Signed like vgs_to - vgs_from."""
    vs = np.linspace(vgs_from_v, vgs_to_v, steps + 1)
    q = 0.0
    for a, b in zip(vs[:-1], vs[1:]):
        p = at_vgs(table, l_um, vds_v, vsb_v, (a + b) / 2)
        q += (p.cgg_f_per_um - p.cgd_f_per_um) * (b - a)
    return q * w_um


def kick_charge_per_um2(table: Table, l_um: float, v_gate_v: float, vdd_v: float, steps: int = 72) -> float:
    """Charge per um2 of gate that a PMOS capacitor puts on the node at its gate (v_gate) as its
    channel and n-well are driven from 0 to VDD: Cox while the well is below the gate
    (accumulation), the table's cgg at VSG = V(well) - v_gate above it."""
    cox = cox_f_per_um2(table, l_um)
    vs = np.linspace(0.0, vdd_v, steps + 1)
    q = 0.0
    for a, b in zip(vs[:-1], vs[1:]):
        vsg = (a + b) / 2 - v_gate_v
        c = cox * l_um if vsg <= 0 else at_vgs(table, l_um, 0.0, 0.0, vsg).cgg_f_per_um
        q += c * (b - a)
    return q / l_um


def on_resistance_ohm_um(table: Table, l_um: float, vgs_v: float, vsb_v: float = 0.0) -> float:
    """Resistance times width of a switch fully on, at the table's smallest non-zero VDS."""
    vds = float(table.vds_v[1])
    p = at_vgs(table, l_um, vds, vsb_v, vgs_v)
    return vds / p.id_a_per_um
