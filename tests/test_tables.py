"""The sweep tables (hoglet.tables): gm/ID, gmb/gm and ID/W read from a freshly built one-L,
one-VSB table against one device of that size in a deck of the test's own (an .op for ID, the same
.op moved +-1 mV on the gate for gm and on the body for gmb; the PMOS with its source at VDD), a
drawn finger's table against a device of its own width, the table file's keys and shapes, its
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


def one_device(kit: str, device: str, l_um: float, vgs: float, vds: float, folder: Path,
               w_um: float | None = None) -> dict:
    """ID (uA), gm and gmb (uS) of one device at W = w_ref (or w_um); the PMOS's source and body at VDD."""
    k = tables.SWEEPS[kit]
    w, model = w_um or k.w_ref_um, k.models[device]
    size = f"w={w:g} l={l_um:g} nf=1" if kit == "sky130" else f"w={w:g}u l={l_um:g}u ng=1"
    s, sign = (k.vdd_v, -1) if device == "pmos" else (0.0, 1)
    vg, vd = s + sign * vgs, s + sign * vds
    deck = f"""* one {device} of {kit}: W = {w:g} um, L = {l_um:g} um, VGS = {vgs:g} V, VDS = {vds:g} V
{Models(kit, 'tt').header()}.option reltol=1e-6
vs s 0 dc {s:g}
vb b 0 dc {s:g}
vg g 0 dc {vg:g}
vd d 0 dc {vd:g}
xm d g s b {model} {size}
.control
op
let id_ua = abs(i(vd)) * 1e6
print id_ua
dc vg {vg - 0.001:g} {vg + 0.0015:g} 0.001
let gm_us = abs(i(vd)[2] - i(vd)[0]) / 0.002 * 1e6
print gm_us
dc vb {s - 0.001:g} {s + 0.0015:g} 0.001
let gmb_us = abs(i(vd)[2] - i(vd)[0]) / 0.002 * 1e6
print gmb_us
.endc
.end
"""
    return figures(run(Models(kit, 'tt'), deck, folder, name=device))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_table_against_one_device(kit, tmp_path):
    l_um, vgs, vds = POINT[kit]
    built = tables.build(kit, tmp_path / "tables", temps_c=(27.0,), l_um=(l_um,), vsb_v=(0.0,))
    for device in ("nmos", "pmos"):
        t = load(tmp_path / "tables" / f"{device}_27.npz")
        ig, idd = int(np.argmin(abs(t.vgs_v - vgs))), int(np.argmin(abs(t.vds_v - vds)))
        assert t.vgs_v[ig] == pytest.approx(vgs) and t.vds_v[idd] == pytest.approx(vds)
        id_w, gm = t.data["id_a_per_um"][0, 0, ig, idd], t.data["gm_s_per_um"][0, 0, ig, idd]
        gmb = t.data["gmb_s_per_um"][0, 0, ig, idd]
        ref = one_device(kit, device, l_um, vgs, vds, tmp_path / "one")
        assert set(ref) == {"id_ua", "gm_us", "gmb_us"}, ref
        assert id_w * 1e6 / (ref["id_ua"] / t.w_ref_um) == pytest.approx(1, abs=0.02), (device, id_w)
        assert (gm / id_w) / (ref["gm_us"] / ref["id_ua"]) == pytest.approx(1, abs=0.02), device
        assert (gmb / gm) / (ref["gmb_us"] / ref["gm_us"]) == pytest.approx(1, abs=0.02), device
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


def test_a_drawn_finger_reads_its_own_width(tmp_path):
    """SKY130's pfet at 1.71 um (MPC's finger) carries more per um at the same VSG than at the
    tables' 5 um; the drawn table follows the narrow device, and a second call reads the file."""
    out = tmp_path / "drawn"
    path, = tables.drawn("sky130", "pmos", ((1.71, 0.5),), out)
    t = load(path)
    assert t.w_ref_um == 1.71 and list(t.l_um) == [0.5] and "gmb_s_per_um" in t.data
    ig, idd = int(np.argmin(abs(t.vgs_v - 1.0))), int(np.argmin(abs(t.vds_v - 0.7)))
    narrow = one_device("sky130", "pmos", 0.5, 1.0, 0.7, tmp_path / "one", w_um=1.71)["id_ua"] / 1.71
    wide = one_device("sky130", "pmos", 0.5, 1.0, 0.7, tmp_path / "one")["id_ua"] / 5.0
    assert t.data["id_a_per_um"][0, 0, ig, idd] * 1e6 == pytest.approx(narrow, rel=0.01)
    assert narrow > 1.05 * wide
    stamp = path.stat().st_mtime_ns
    assert tables.drawn("sky130", "pmos", ((1.71, 0.5),), out) == (path,) and path.stat().st_mtime_ns == stamp


@pytest.mark.parametrize("shape, device", [((0.0, 0.5), "pmos"), ((1.0, float("nan")), "nmos"), ((1.0, 0.5), "pfet")])
def test_a_drawn_shape_that_is_no_size_is_refused(tmp_path, shape, device):
    with pytest.raises(ValueError):
        tables.drawn("sg13g2", device, (shape,), tmp_path)
    assert not any(tmp_path.iterdir())


def test_a_new_build_drops_the_drawn_tables(tmp_path):
    (tmp_path / "drawn").mkdir()
    (tmp_path / "drawn" / "pmos_w1_l0.5.npz").write_bytes(b"old")
    tables.build("sg13g2", tmp_path, devices=("pmos",), temps_c=(27.0,), l_um=(0.5,), vsb_v=(0.0,), step_v=0.1)
    assert not (tmp_path / "drawn").exists()


def test_a_figure_a_hair_below_zero_reads_zero_and_a_negative_one_stops(tmp_path):
    import numpy as np
    from hoglet.ngspice import SimError
    from hoglet.tables import NOISE_FLOOR, checked
    arr = np.full(101, 1.0)
    arr[0] = -0.999 * NOISE_FLOOR
    assert checked(arr.copy(), "cgd_f_per_um", tmp_path)[0] == 0.0
    arr[0] = -1.001 * NOISE_FLOOR
    with pytest.raises(SimError, match="1 negative"):
        checked(arr, "cgd_f_per_um", tmp_path)
    with pytest.raises(SimError, match="not finite"):
        checked(np.array([1.0, np.nan]), "id_a_per_um", tmp_path)
