"""Tests of the lane bench's own helpers: code pins, trim bits, schedules, analysis
input checks."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane_bench as lb  # noqa: E402
from blams import measure as ms  # noqa: E402
from blams import picode, prbs  # noqa: E402


def n_on_q(code):
    p = picode.pins(code)
    return sum(p[f"th{j}"] for j in range(16)), p["sgn_i"], p["sgn_q"]


def test_picode_quadrants():
    assert n_on_q(0) == (0, 0, 0)        # +I
    assert n_on_q(5) == (5, 0, 0)
    assert n_on_q(16) == (16, 1, 0)      # +Q, I inverted but unweighted
    assert n_on_q(17) == (15, 1, 0)      # one cell moves to -I
    assert n_on_q(32) == (0, 1, 1)       # -I
    assert n_on_q(48) == (16, 0, 1)      # -Q
    assert n_on_q(63) == (1, 0, 1)       # one cell left on -Q, 15 on +I
    p = picode.pins(3)
    assert [p[f"th{j}"] for j in range(4)] == [1, 1, 1, 0]   # th0 switches first
    assert picode.edge_code(50) == 2 and picode.edge_code(8) == 24
    with pytest.raises(ValueError):
        picode.pins(64)
    with pytest.raises(ValueError):
        picode.pins(-1)


def test_trim_bits_sign_magnitude():
    assert lb.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert lb.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert lb.trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert lb.trim_bits(31) == [1, 1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        lb.trim_bits(32)
    with pytest.raises(ValueError):
        lb.trim_bits(-32)


def test_write_schedule():
    launches, bytes_, wbits = lb.write_schedule()
    assert wbits == prbs.prbs7(prbs.SEED_WRITE, 64)
    assert [b for byte in bytes_[:8] for b in byte] == wbits      # bit 0 of byte 0 first
    assert bytes_[8] == [1] * 8
    assert np.allclose(np.diff(launches), 5e-9)
    # the serialiser takes the first byte at clk200 falling, after the read has left
    edge = launches[0] - lb.LOGIC_TCQ
    assert edge + 2.5e-9 >= lb.READ_END - 1e-12
    assert ((edge - lb.TX_CLK200_EDGE) / 5e-9) == pytest.approx(round((edge - lb.TX_CLK200_EDGE) / 5e-9))


def test_mid_zero_run():
    ui = lb.UI
    bits = [1, 0, 0, 0, 1, 0, 1]      # longest run of zeros: bits 1..3, middle of bit 2
    assert lb._mid_zero_run(bits, 0.0) == pytest.approx(2.5 * ui)
    assert lb._mid_zero_run([0, 1, 0, 0, 1], 1e-9) == pytest.approx(1e-9 + 3.0 * ui)


def test_analyse_rejects_missing_waveforms():
    t = np.linspace(0, 1e-7, 1001)
    with pytest.raises(ms.MeasureError):
        lb.analyse({"time": t, "v(pad)": t}, "tt", 8, 1e-7)


def test_analyse_rejects_dead_clock():
    t = np.linspace(0, 1e-7, 1001)
    r = {n: np.zeros_like(t) for n in ("v(pad)", "v(pad_dr)", "v(rck100)", "v(clk200)")}
    r["time"] = t
    with pytest.raises(ms.MeasureError):
        lb.analyse(r, "tt", 8, 1e-7)


def test_standin_subset_picks_blocks(tmp_path):
    f = tmp_path / "s.sp"
    f.write_text(".model m sw\n.subckt sb_x a\n.ends sb_x\n.subckt foo a b\nr1 a b 1\n.ends foo\n"
                 ".subckt bar a\n.ends bar\n")
    out = lb.bp_standin_subset(f, ["foo"])
    assert ".subckt foo" in out and ".subckt sb_x" in out and ".model m sw" in out
    assert ".subckt bar" not in out
    with pytest.raises(Exception):
        lb.bp_standin_subset(f, ["nokit_cell"])
