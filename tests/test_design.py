"""The design description: Mos and Matched refuse bad values, and Mos renders each kit's device line."""
import math

import pytest

from hoglet.design import DesignError, Matched, Mos

MP = dict(name="MP", kind="pmos", d="A", g="VBP", s="PS", b="VDD", w_um=64, l_um=2, nf=8)
MPR = dict(MP, name="MPR", d="AR", s="PSR")
PORTS = ("VDD", "VBP", "PS", "A", "PSR", "AR")


@pytest.mark.parametrize("field, value", [
    ("w_um", 0), ("w_um", -1.0), ("w_um", math.nan), ("w_um", "64"), ("l_um", 0), ("nf", 0),
])
def test_mos_refuses_bad_value(field, value):
    with pytest.raises(DesignError, match=field):
        Mos(**dict(MP, **{field: value}))


def test_matched_refuses_twins_of_different_size():
    with pytest.raises(DesignError, match="not the same device"):
        Matched("cp_psrc", (Mos(**MP), Mos(**dict(MPR, w_um=32))), PORTS, 2, "")


def test_matched_refuses_twins_on_another_gate():
    with pytest.raises(DesignError, match="share gate and body"):
        Matched("cp_psrc", (Mos(**MP), Mos(**dict(MPR, g="VBN"))), (*PORTS, "VBN"), 2, "")


def test_matched_refuses_odd_nf():
    with pytest.raises(DesignError, match="odd"):
        Matched("cp_psrc", (Mos(**dict(MP, nf=7)), Mos(**dict(MPR, nf=7))), PORTS, 2, "")


def test_matched_refuses_one_device_and_four():
    with pytest.raises(DesignError, match="two or three"):
        Matched("cp_psrc", (Mos(**MP),), ("VDD", "VBP", "PS", "A"), 2, "")
    four = tuple(Mos(**dict(MP, name=f"M{i}", d=f"D{i}", s=f"S{i}")) for i in range(4))
    with pytest.raises(DesignError, match="two or three"):
        Matched("cp_psrc", four, ("VDD", "VBP", *(f"{x}{i}" for i in range(4) for x in "SD")), 2, "")


def test_matched_refuses_shared_drain():
    with pytest.raises(DesignError, match="share a source or drain"):
        Matched("cp_psrc", (Mos(**MP), Mos(**dict(MPR, d="A"))), ("VDD", "VBP", "PS", "A", "PSR"), 2, "")


def test_matched_refuses_ports_that_are_not_the_nets():
    with pytest.raises(DesignError, match="ports"):
        Matched("cp_psrc", (Mos(**MP), Mos(**MPR)), ("VDD", "VBP", "PS", "A", "PSR", "XX"), 2, "")


def test_matched_accepts_its_nets_as_ports():
    assert Matched("cp_psrc", (Mos(**MP), Mos(**MPR)), PORTS, 2, "").units_per_device == 4


def test_spice_sky130():
    assert Mos(**MP).spice("sky130") == "XMP A VBP PS VDD sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8"


def test_spice_sg13g2():
    assert Mos(**MP).spice("sg13g2") == "XMP A VBP PS VDD sg13_lv_pmos w=64u l=2u ng=8"


def test_spice_unknown_kit_is_refused():
    with pytest.raises(DesignError, match="nokit"):
        Mos(**MP).spice("nokit")
