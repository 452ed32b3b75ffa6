"""A small analytic gm/ID table in the format hoglet.tables writes, for lookup and physics tests
that need no ngspice: ID/W = I0 ln(1 + e^((VGS - VT) / (2 n Ut)))^2 (1 + lambda VDS), with
lambda = A L^-B, VT rising with VSB (gmb = 0.1 gm). Written by the tests themselves (tmp_path)."""
from pathlib import Path

import numpy as np

I0_A_PER_UM = 2e-7
N = 1.3
UT_V = 0.02585
A_PER_V = 0.08
B = 1.0
CGD_F_PER_UM = 0.3e-15
CDB_F_PER_UM = 0.5e-15


def vt_v(vsb):
    return 0.5 + 0.1 * vsb


def write(path: Path, **drop) -> Path:
    l_um = np.array([0.15, 0.5, 1.0, 2.0, 4.0, 8.0])
    vsb_v = np.array([0.0, 0.4, 0.8])
    vgs_v = np.round(np.arange(0.0, 1.8001, 0.025), 4)
    vds_v = np.round(np.arange(0.0, 1.8001, 0.05), 4)
    L, S, G, D = np.meshgrid(l_um, vsb_v, vgs_v, vds_v, indexing="ij")
    x = (G - vt_v(S)) / (2 * N * UT_V)
    soft = np.log1p(np.exp(x))
    lam = A_PER_V * L ** -B
    ids = I0_A_PER_UM * soft ** 2 * (1 + lam * D)
    gm = I0_A_PER_UM * 2 * soft / (1 + np.exp(-x)) / (2 * N * UT_V) * (1 + lam * D)
    gds = I0_A_PER_UM * soft ** 2 * lam
    data = dict(l_um=l_um, vsb_v=vsb_v, vgs_v=vgs_v, vds_v=vds_v,
                id_a_per_um=ids, gm_s_per_um=gm, gds_s_per_um=gds, gmb_s_per_um=0.1 * gm,
                cgg_f_per_um=np.full(ids.shape, 1e-15) * L, cgd_f_per_um=np.full(ids.shape, CGD_F_PER_UM),
                cdb_f_per_um=np.full(ids.shape, CDB_F_PER_UM) * (1 + 0 * D), vth_v=vt_v(S) + 0 * G,
                kit=np.array("sky130"), device=np.array("nmos"), model=np.array("analytic"),
                temp_c=np.array(27.0), w_ref_um=np.array(5.0), process=np.array("tt"))
    for key, value in drop.items():
        if value is None:
            data.pop(key)
        else:
            data[key] = value
    np.savez(path, **data)
    return path
