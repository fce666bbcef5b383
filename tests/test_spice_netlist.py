"""Drawn cells in the benches: flat (extracted) netlists and the probes into them."""
import pytest

from blams import spice

HIER = """.subckt inner a b vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt top p q vss
x1 p m vss inner
x2 m q vss inner
.ends top
"""
FLAT = """* top, extracted by Magic
.subckt top p q vss
X0 p x1_m vss vss sg13_lv_nmos w=1u l=0.13u
X1 x1_m q vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 x1_m vss 1e-16
.ends top
"""


def _inc(tmp_path, text, name):
    f = tmp_path / name
    f.write_text(text)
    return f".include {f}\n"


def test_hierarchical_and_flat(tmp_path):
    assert not spice.is_flat("top", _inc(tmp_path, HIER, "h.sp"))
    assert spice.is_flat("top", _inc(tmp_path, FLAT, "f.sp"))
    # the inner cell alone instantiates only kit devices
    assert spice.is_flat("inner", _inc(tmp_path, HIER, "h.sp"))


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.is_flat("nocell", _inc(tmp_path, HIER, "h.sp"))
    with pytest.raises(spice.SpiceError):
        spice.is_flat("top", f".include {tmp_path / 'none.sp'}\n")


def test_probes_renamed_only_when_flat():
    text = "save v(xs.xd.x) v(xs.nb) v(xxs.xd.x) v(xs.xd.xsa.p)"
    assert spice.probes(text, "xs", False) == text
    assert spice.probes(text, "xs", True) == "save v(xs.xd_x) v(xs.nb) v(xxs.xd.x) v(xs.xd_xsa_p)"


def test_alias_reads_either_name():
    flat = {"time": [0], "v(xs.xd_x)": [1], "v(xs.xe_x)": [2]}
    w = spice.alias(flat, "xs", ["v(xs.xd.x)", "v(xs.xe.x)"])
    assert w["v(xs.xd.x)"] == [1] and w["v(xs.xe.x)"] == [2]
    hier = {"v(xs.xd.x)": [3], "v(xs.xd_x)": [4]}
    assert spice.alias(hier, "xs", ["v(xs.xd.x)"])["v(xs.xd.x)"] == [3]
    assert "v(xs.xd.y)" not in spice.alias(flat, "xs", ["v(xs.xd.y)"])
