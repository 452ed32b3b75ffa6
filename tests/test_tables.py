"""The sweep tables (hoglet.tables): gm/ID and ID/W read from a freshly built one-L, one-VSB table
against one device of that size in a deck of the test's own (an .op for ID, the same .op moved
+-1 mV on the gate for gm; the PMOS with its source at VDD), the table file's keys and shapes, its
reader's refusals (hoglet.lookup.load, the project's one reader of them), and a kit that is not
on the machine."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoglet import tables
from hoglet.kits import KitError
from hoglet.lookup import TableError, load
from hoglet.ngspice import Models, figures, run

# L, VGS and VDS = VDD/2 of the point read on each kit, VSB = 0 (all on the table's grid). At
# SKY130's minimum L the kit's series resistance lowers the terminal gm by 4-5 % from the model's
# intrinsic gm, so the point also holds the table's correction for it.
POINT = {"sky130": (0.15, 1.2, 0.9), "sg13g2": (0.13, 0.8, 0.6)}


def one_device(kit: str, device: str, l_um: float, vgs: float, vds: float, folder: Path) -> dict:
    """ID (uA) and gm (uS) of one device at W = w_ref; the PMOS's source and body at VDD."""
    k = tables.SWEEPS[kit]
    w, model = k.w_ref_um, k.models[device]
    size = f"w={w:g} l={l_um:g} nf=1" if kit == "sky130" else f"w={w:g}u l={l_um:g}u ng=1"
    s, sign = (k.vdd_v, -1) if device == "pmos" else (0.0, 1)
    vg, vd = s + sign * vgs, s + sign * vds
    deck = f"""* one {device} of {kit}: W = {w:g} um, L = {l_um:g} um, VGS = {vgs:g} V, VDS = {vds:g} V
{Models(kit, 'tt').header()}.option reltol=1e-6
vs s 0 dc {s:g}
vg g 0 dc {vg:g}
vd d 0 dc {vd:g}
xm d g s s {model} {size}
.control
op
let id_ua = abs(i(vd)) * 1e6
print id_ua
dc vg {vg - 0.001:g} {vg + 0.0015:g} 0.001
let gm_us = abs(i(vd)[2] - i(vd)[0]) / 0.002 * 1e6
print gm_us
.endc
.end
"""
    return figures(run(Models(kit, "tt"), deck, folder, name=device))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_table_against_one_device(kit, tmp_path):
    l_um, vgs, vds = POINT[kit]
    built = tables.build(kit, tmp_path / "tables", temps_c=(27.0,), l_um=(l_um,), vsb_v=(0.0,))
    for device in ("nmos", "pmos"):
        t = load(tmp_path / "tables" / f"{device}_27.npz")
        ig, idd = int(np.argmin(abs(t.vgs_v - vgs))), int(np.argmin(abs(t.vds_v - vds)))
        assert t.vgs_v[ig] == pytest.approx(vgs) and t.vds_v[idd] == pytest.approx(vds)
        id_w, gm = t.data["id_a_per_um"][0, 0, ig, idd], t.data["gm_s_per_um"][0, 0, ig, idd]
        ref = one_device(kit, device, l_um, vgs, vds, tmp_path / "one")
        assert set(ref) == {"id_ua", "gm_us"}, ref
        assert id_w * 1e6 / (ref["id_ua"] / t.w_ref_um) == pytest.approx(1, abs=0.02), (device, id_w)
        assert (gm / id_w) / (ref["gm_us"] / ref["id_ua"]) == pytest.approx(1, abs=0.02), device
    assert len(built.paths) == 2 and built.cpu_s > 0


def test_table_file_keys_and_shapes(tmp_path):
    tables.build("sg13g2", tmp_path, devices=("pmos",), temps_c=(-40.0,), l_um=(0.5, 2.0),
                 vsb_v=(0.0, 0.3, 0.6), step_v=0.1)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["pmos_m40.npz", "work"]
    with np.load(tmp_path / "pmos_m40.npz") as z:
        assert set(z.files) == set(tables.KEYS)
        assert all(z[k].shape == (2, 3, 13, 13) for k in tables.FIGURES)
        assert all(z[k].ndim == 0 for k in tables.SCALARS)
        assert str(z["model"]) == "sg13_lv_pmos"
    t = load(tmp_path / "pmos_m40.npz")
    assert (t.kit, t.device, t.temp_c) == ("sg13g2", "pmos", -40.0)
    assert np.all(t.data["id_a_per_um"] >= 0) and t.vgs_v[-1] == pytest.approx(1.2)


def test_missing_and_garbled_files_name_the_file(tmp_path):
    missing = tmp_path / "nmos_27.npz"
    with pytest.raises(TableError, match=str(missing)):
        load(missing)
    garbled = tmp_path / "pmos_27.npz"
    garbled.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(TableError, match=str(garbled)):
        load(garbled)


def test_kit_not_on_the_machine(tmp_path, capsys):
    out = tmp_path / "nokit"
    with pytest.raises(KitError, match="nokit"):
        tables.build("nokit", out)
    assert tables.main(["--kit", "nokit", "--out", str(out)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_sweep_does_not_import_the_lookup():
    code = "import sys, hoglet.tables; print(sorted(m for m in sys.modules if m.startswith('hoglet')))"
    got = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                         cwd=Path(__file__).resolve().parent.parent)
    assert got.returncode == 0, got.stderr
    assert "lookup" not in got.stdout and "physics" not in got.stdout, got.stdout
