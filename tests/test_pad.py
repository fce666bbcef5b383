"""Known-answer tests of the pad bench's measurements (benches/pad_bench.py)."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pad_bench as pb  # noqa: E402
from blams import spice  # noqa: E402
from blams.raw import RawError, read_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = 800e6


# ---- resistance -----------------------------------------------------------------

def test_r_large_known_and_sign():
    # 60 ohm from a 1.2 V rail to a pad at 0.49 V: current flows out of the pad pin
    i = (0.49 - 1.2) / 60
    assert pb.r_large(1.2, 0.49, i) == pytest.approx(60, rel=1e-9)
    # pull-down to vss: current flows into the pad pin
    assert pb.r_large(0.0, 0.85, 0.85 / 40) == pytest.approx(40, rel=1e-9)
    with pytest.raises(pb.PadError):          # swapped sign: a source, not a resistor
        pb.r_large(1.2, 0.49, -i)
    with pytest.raises(pb.PadError):          # no voltage across the leg
        pb.r_large(1.2, 1.2, 1e-3)
    with pytest.raises(pb.PadError):
        pb.r_large(1.2, float("nan"), i)


def test_r_small_known():
    def i_of(v):                              # 60 ohm to 1.2 V, current into the pin
        return (v - 1.2) / 60
    assert pb.r_small(0.445, i_of(0.445), 0.455, i_of(0.455)) == pytest.approx(60, rel=1e-9)
    assert pb.r_small(0.455, i_of(0.455), 0.445, i_of(0.445)) == pytest.approx(60, rel=1e-9)
    with pytest.raises(pb.PadError):
        pb.r_small(0.45, 1e-3, 0.45, 2e-3)
    with pytest.raises(pb.PadError):          # negative slope
        pb.r_small(0.445, -i_of(0.445), 0.455, -i_of(0.455))


# ---- capacitance ----------------------------------------------------------------

def test_cap_and_r_from_admittance():
    y = 1 / 60 + 1j * 2 * math.pi * F * 300e-15
    assert pb.cap_from_y(y, F) == pytest.approx(300e-15, rel=1e-9)
    assert pb.r_from_y(y) == pytest.approx(60, rel=1e-9)
    # a factor of 2 in frequency halves the answer: the frequency is used, not assumed
    assert pb.cap_from_y(y, 2 * F) == pytest.approx(150e-15, rel=1e-9)
    with pytest.raises(pb.PadError):          # inductive: not a capacitance
        pb.cap_from_y(1 / 60 - 1j * 1e-3, F)
    with pytest.raises(pb.PadError):
        pb.cap_from_y("garbled", F)
    with pytest.raises(pb.PadError):
        pb.cap_from_y(complex(float("nan"), 1e-3), F)
    with pytest.raises(pb.PadError):
        pb.r_from_y(1j * 1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_deck_60ohm_300ff(tmp_path):
    """A plain 60 ohm || 300 fF to a 1.2 V rail, driven like the bench drives the pad
    (25 ohm source, ac at 800 MHz; DC through 1 ohm at 0.49 V), gives back 60 and 300."""
    deck = f"""* known network for the pad bench measurements
vq q 0 1.2
vs s 0 dc 0.49 ac 1
rs s p 25
rk p q 60
ck p 0 300f
vp2 s2 0 dc 0.49
rp2 s2 p2 1
rk2 p2 q 60
.control
set num_threads=1
set filetype=binary
op
let v_a = v(p2)
let i_a = -i(vp2)
print v_a i_a
ac lin 1 {F} {F}
write cap.raw v(p) i(vs)
.endc
.end
"""
    r = spice.run(deck, tmp_path, "known")
    vals = pb.parse_values(r.log, ["v_a", "i_a"])
    assert pb.r_large(1.2, vals["v_a"], vals["i_a"]) == pytest.approx(60, rel=0.01)
    w = read_raw(tmp_path / "cap.raw")
    y = -complex(w["i(vs)"][0]) / complex(w["v(p)"][0])
    assert pb.cap_from_y(y, F) == pytest.approx(300e-15, rel=0.01)
    assert pb.r_from_y(y) == pytest.approx(60, rel=0.01)


# ---- edges ------------------------------------------------------------------------

def ramp(t, t0, dur, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - t0) / dur, 0, 1)


def test_edge_time_linear_ramps():
    t = np.linspace(0, 2e-9, 20001)
    # rising 0.5 -> 1.2 V, 100 ps 0-100 %: 20-80 % = 60 ps; falling 200 ps: 120 ps
    v = ramp(t, 0.5e-9, 100e-12, 0.5, 1.2) + ramp(t, 1.2e-9, 200e-12, 0, -0.7)
    assert pb.edge_time(t, v, 0.5, 1.2, True, 0.2e-9) == pytest.approx(60e-12, rel=1e-3)
    assert pb.edge_time(t, v, 0.5, 1.2, False, 1.0e-9) == pytest.approx(120e-12, rel=1e-3)
    with pytest.raises(pb.PadError):          # no rising edge after 1 ns: not swapped in
        pb.edge_time(t, v, 0.5, 1.2, True, 1.0e-9)
    with pytest.raises(pb.PadError):          # levels swapped
        pb.edge_time(t, v, 1.2, 0.5, True, 0.2e-9)


def test_edge_time_rc():
    t = np.linspace(0, 1e-9, 100001)
    tau = 20e-12
    v = np.where(t < 0.1e-9, 0.0, 1 - np.exp(-(t - 0.1e-9) / tau))
    assert pb.edge_time(t, v, 0.0, 1.0, True, 0.0) == pytest.approx(tau * math.log(4), rel=2e-3)


def test_settled():
    t = np.linspace(0, 1e-9, 1001)
    v = np.full_like(t, 0.48)
    assert pb.settled(t, v, 0.2e-9, 0.4e-9) == pytest.approx(0.48)
    with pytest.raises(pb.PadError):          # still moving
        pb.settled(t, ramp(t, 0, 1e-9, 0, 1), 0.2e-9, 0.4e-9)
    with pytest.raises(pb.PadError):          # empty window
        pb.settled(t, v, 2e-9, 3e-9)


def test_charge_and_crowbar():
    t = np.linspace(0, 2e-9, 2001)
    i_up = np.where(t < 1e-9, 1e-3, 0.0)                 # 1 mA until 1 ns
    i_dn = np.where((t > 0.5e-9) & (t < 1.5e-9), 2e-3, 0.0)
    # both legs conduct 0.5..1 ns: min is 1 mA for 0.5 ns = 0.5 pC
    assert pb.crowbar(t, i_up, i_dn, 0, 2e-9) == pytest.approx(0.5e-12, rel=0.01)
    assert pb.crowbar(t, i_dn, i_up, 0, 2e-9) == pytest.approx(0.5e-12, rel=0.01)
    # a leg current of the wrong direction is no crowbar
    assert pb.crowbar(t, -i_up, i_dn, 0, 2e-9) == pytest.approx(0, abs=1e-18)
    with pytest.raises(pb.PadError):
        pb.charge(t, i_up, 0, 3e-9)


# ---- worst-of picks ----------------------------------------------------------------

def test_extremes_both_orders():
    a = {"v045": 58.0, "v070": 60.0, "v126": 63.5}
    b = dict(reversed(list(a.items())))
    assert pb.extremes(a) == (58.0, 63.5)
    assert pb.extremes(b) == (58.0, 63.5)
    with pytest.raises(pb.PadError):
        pb.extremes({})
    with pytest.raises(pb.PadError):
        pb.extremes({"x": float("nan")})


def test_worst_dev_both_orders():
    lo_worst = {"a": 52.0, "b": 61.0, "c": 66.0}     # -13.3 % beats +10 %
    hi_worst = {"a": 55.0, "b": 61.0, "c": 68.0}     # +13.3 % beats -8.3 %
    for d in (lo_worst, dict(reversed(list(lo_worst.items())))):
        assert pb.worst_dev(d, 60.0) == ("a", 52.0)
    for d in (hi_worst, dict(reversed(list(hi_worst.items())))):
        assert pb.worst_dev(d, 60.0) == ("c", 68.0)


# ---- parsing and whole-waveform reading --------------------------------------------

def test_parse_values():
    log = "v_a = 4.900000e-01\ni_a = -1.183333e-02\n"
    assert pb.parse_values(log, ["v_a", "i_a"]) == {"v_a": 0.49, "i_a": -1.183333e-02}
    with pytest.raises(pb.PadError):
        pb.parse_values(log, ["v_b"])
    with pytest.raises(pb.PadError):
        pb.parse_values("v_a = garbled\n", ["v_a"])


def synthetic_edges(pad_rise_delay=200e-12, pad_fall_delay=250e-12):
    """Waveforms like the edge deck's, with known answers."""
    vdd, lo, hi = 1.2, 0.48, 1.2
    t = np.linspace(0, pb.T_STOP, 200001)
    tr, tf = pb.T_EDGES[0], pb.T_EDGES[1]
    d = ramp(t, tr - 25e-12, 50e-12, 0, vdd) - ramp(t, tf - 25e-12, 50e-12, 0, vdd)
    # pad: 100 ps 0-100 % rise (60 ps 20-80), 150 ps fall (90 ps 20-80), mid at the delay
    pad = (lo + ramp(t, tr + pad_rise_delay - 50e-12, 100e-12, 0, hi - lo)
           - ramp(t, tf + pad_fall_delay - 75e-12, 150e-12, 0, hi - lo))
    # from the third d edge on the pad is held high, as the tristated pad would be
    pad = np.where(t > pb.T_EDGES[2] - 0.1e-9, hi, pad)
    # gates: d up -> pd falls at +100 ps, pu_b falls at +140 ps; d down -> pu_b rises
    # at +90 ps, pd rises at +150 ps (all mid-ramp, 40 ps ramps)
    pd = vdd - ramp(t, tr + 80e-12, 40e-12, 0, vdd) + ramp(t, tf + 130e-12, 40e-12, 0, vdd)
    pub = vdd - ramp(t, tr + 120e-12, 40e-12, 0, vdd) + ramp(t, tf + 70e-12, 40e-12, 0, vdd)
    pd = np.where(t > pb.T_EDGES[2] - 0.1e-9, 0.0, pd)
    pub = np.where(t > pb.T_EDGES[2] - 0.1e-9, vdd, pub)
    # d source current: 20 fF charged on the rise, discharged on the fall (Gaussian pulses)
    def pulse(tc, q):
        s = 20e-12
        return q / (s * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - tc) / s) ** 2)
    i_d = -(pulse(tr + 20e-12, 20e-15 * vdd) - pulse(tf + 20e-12, 20e-15 * vdd))
    i_oe = -(-pulse(pb.T_OE_OFF + 20e-12, 15e-15 * vdd))
    oe = vdd - ramp(t, pb.T_OE_OFF - 25e-12, 50e-12, 0, vdd)
    return {"time": t, "v(d)": d, "v(oe)": oe, "v(pu_b)": pub, "v(pd)": pd, "v(pad)": pad,
            "i(vdata)": i_d, "i(voe)": i_oe, "i(vipu)": np.zeros_like(t),
            "i(vipd)": np.zeros_like(t)}


def test_read_edges_known():
    w = synthetic_edges()
    out = pb.read_edges(w, 1.2, 1.2)
    assert out["drv_rise_ps"] == pytest.approx(60, rel=0.01)
    assert out["drv_fall_ps"] == pytest.approx(90, rel=0.01)
    assert out["drv_delay_ps"] == pytest.approx(250, abs=1)       # the worse (fall)
    assert out["predrv_skew_ps"] == pytest.approx(50, abs=1)
    assert out["predrv_delay_ps"] == pytest.approx(150, abs=1)
    # gaps: pu_b on 40 ps after pd off; pd on 60 ps after pu_b off -> 40
    assert out["predrv_bbm_ps"] == pytest.approx(40, abs=1)
    assert out["cin_d_ff"] == pytest.approx(20, rel=0.02)
    assert out["cin_oe_ff"] == pytest.approx(15, rel=0.02)
    assert out["crowbar_fc"] == pytest.approx(0, abs=1e-6)
    # the other order of the delays gives the same skew and worst delay
    out2 = pb.read_edges(synthetic_edges(250e-12, 200e-12), 1.2, 1.2)
    assert out2["predrv_skew_ps"] == pytest.approx(50, abs=1)
    assert out2["drv_delay_ps"] == pytest.approx(250, abs=1)


def test_read_edges_fails_on_missing_or_broken():
    w = synthetic_edges()
    del w["v(pad)"]
    with pytest.raises(pb.PadError):
        pb.read_edges(w, 1.2, 1.2)
    w = synthetic_edges()
    w["v(pd)"] = np.full_like(w["time"], 1.2)                    # pull-down never turns off
    with pytest.raises(pb.PadError):
        pb.read_edges(w, 1.2, 1.2)
    w = synthetic_edges()
    w["v(pad)"] = np.full_like(w["time"], 0.48)                  # no swing
    with pytest.raises(pb.PadError):
        pb.read_edges(w, 1.2, 1.2)


def test_read_cap_missing_vector():
    with pytest.raises(pb.PadError):
        pb.read_cap({"v(p_all_low)": np.array([1 + 0j])}, {"low": 0.49})


def test_truncated_raw_fails():
    with pytest.raises(RawError):
        read_raw(CASES / "pad_truncated.bin")
    with pytest.raises(RawError):
        read_raw(CASES / "pad_no_such_file.raw")
