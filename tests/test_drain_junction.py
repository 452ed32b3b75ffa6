"""The drain-junction figures of the source arrays' descriptions: one ngspice .op of the kit
model (tests/cases/drain_junction.sp) against a hand calculation from the kit's tt parameters,
and the AD and PD the deck uses against those the generator draws."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hoglet.kits import layout_rules
from hoglet.layout.matched import draw_matched
from hoglet.layout.cells import arrays
from hoglet.pump import devices, read_sizes

CASE = Path(__file__).parent / "cases" / "drain_junction.sp"


def hand_ff(ad_um2: float, pd_um: float, w_um: float, cj: float, cjsw: float, cjswg: float) -> float:
    """cj in fF/um2, cjsw and cjswg in fF/um, at zero bias."""
    return ad_um2 * cj + pd_um * cjsw + w_um * cjswg


# sky130 tt: pfet_01v8 cjs = sw_psd_nw_cj = 0.7408e-3 F/m2, cjsws = 9.888892e-11 F/m and
# cjswgs = 2.39155046e-10 F/m, both times sw_func_psd_nw_cj = 0.7408e-3 / 0.73802e-3;
# nfet_01v8 cjs = 1.35e-3 F/m2, cjsws = 3.67354204e-11 F/m, cjswgs = 2.38232788e-10 F/m.
SW_P = 0.7408 / 0.73802
HAND_MP_FF = hand_ff(9.1002, 3.48, 62.76, 0.7408, 0.09888892 * SW_P, 0.239155046 * SW_P)
HAND_MN_FF = hand_ff(3.074, 1.16, 21.2, 1.35, 0.0367354204, 0.238232788)


def run_case(tmp_path: Path) -> dict[str, float]:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    (tmp_path / "deck.sp").write_text(CASE.read_text().replace("/opt/pdk", root))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+_ff) = (\S+)$", out.stdout, re.M)}


def test_hand_figures_tell_pmos_from_nmos():
    assert 21.5 < HAND_MP_FF < 22.8 and 9.0 < HAND_MN_FF < 9.5


@pytest.fixture(scope="module")
def simulated(tmp_path_factory) -> dict[str, float]:
    return run_case(tmp_path_factory.mktemp("junction"))


def test_ngspice_gives_both(simulated):
    assert set(simulated) == {"cd_mp_ff", "cd_mn_ff"}, simulated


def test_mp_ngspice_against_hand(simulated):
    assert abs(simulated["cd_mp_ff"] / HAND_MP_FF - 1) < 0.05


@pytest.mark.miss("hoglet:miss:drain_junction/mn")
def test_mn_ngspice_against_hand(simulated):
    assert abs(simulated["cd_mn_ff"] / HAND_MN_FF - 1) < 0.05


def test_deck_uses_the_drawn_drain():
    rules = layout_rules("sky130")
    arr = arrays(rules, devices(read_sizes(Path("designs/sky130/sizing.json"))))
    deck = CASE.read_text()
    for cell, inst in (("cp_psrc", "xp"), ("cp_nsrc", "xn")):
        _, report = draw_matched(rules, arr[cell])
        line = next(l for l in deck.splitlines() if l.startswith(inst + " "))
        assert f"W={arr[cell].a.w_um:g} " in line
        assert f"ad={report.drain_area_um2:g} " in line
        assert f"pd={report.drain_perimeter_um:g} " in line
