"""The design description: Mos and Pair refuse bad values, and Mos renders each kit's device line."""
import math

import pytest

from hoglet.design import DesignError, Mos, Pair

MP = dict(name="MP", kind="pmos", d="A", g="VBP", s="PS", b="VDD", w_um=64, l_um=2, nf=8)
MPR = dict(MP, name="MPR", d="AR", s="PSR")
PORTS = ("VDD", "VBP", "PS", "A", "PSR", "AR")


@pytest.mark.parametrize("field, value", [
    ("w_um", 0), ("w_um", -1.0), ("w_um", math.nan), ("w_um", "64"), ("l_um", 0), ("nf", 0),
])
def test_mos_refuses_bad_value(field, value):
    with pytest.raises(DesignError, match=field):
        Mos(**dict(MP, **{field: value}))


def test_pair_refuses_twins_of_different_size():
    with pytest.raises(DesignError, match="not the same device"):
        Pair("cp_psrc", Mos(**MP), Mos(**dict(MPR, w_um=32)), PORTS, 2, "")


def test_pair_refuses_odd_nf():
    with pytest.raises(DesignError, match="odd"):
        Pair("cp_psrc", Mos(**dict(MP, nf=7)), Mos(**dict(MPR, nf=7)), PORTS, 2, "")


def test_pair_refuses_ports_that_are_not_the_nets():
    with pytest.raises(DesignError, match="ports"):
        Pair("cp_psrc", Mos(**MP), Mos(**MPR), ("VDD", "VBP", "PS", "A", "PSR", "XX"), 2, "")


def test_pair_accepts_its_nets_as_ports():
    assert Pair("cp_psrc", Mos(**MP), Mos(**MPR), PORTS, 2, "").units_per_device == 4


def test_spice_sky130():
    assert Mos(**MP).spice("sky130") == "XMP A VBP PS VDD sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8"


def test_spice_sg13g2():
    assert Mos(**MP).spice("sg13g2") == "XMP A VBP PS VDD sg13_lv_pmos w=64u l=2u ng=8"


def test_spice_unknown_kit_is_refused():
    with pytest.raises(DesignError, match="nokit"):
        Mos(**MP).spice("nokit")
