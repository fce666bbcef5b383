"""Tests of the sampler bench's measurement code (benches/sampler_bench.py).

Known answers on synthetic waveforms and functions, worst-of selection in both orders,
and inputs that are missing or garbled, which must raise.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import sampler_bench as sb  # noqa: E402
from blams.raw import RawError, read_raw  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def synthetic_trial(t_ck: float, c2q: float, decision: int, dt: float = 0.5e-12):
    """A clock with a 30 ps ramp centred on t_ck, and x/y that part linearly so that
    |x - y| reaches vdd/2 exactly c2q after the clock's mid-rail crossing."""
    t = np.arange(0.0, 2e-9, dt)
    ck = np.clip((t - (t_ck - 15e-12)) / 30e-12, 0, 1) * VDD
    ck[t > t_ck + 600e-12] = 0.0                        # falls half a period later
    ramp = np.clip((t - t_ck) / c2q, 0, None) * VDD / 2   # |x - y| grows linearly
    ramp = np.minimum(ramp, VDD)
    x = np.full_like(t, VDD)
    y = np.full_like(t, VDD)
    if decision == 1:
        x = x - ramp
    else:
        y = y - ramp
    return t, ck, x, y


# ---------------------------------------------------------------- crossings and C2Q

def test_c2q_known_answer_both_decisions():
    for dec, c in ((1, 123e-12), (0, 57e-12)):
        t, ck, x, y = synthetic_trial(0.8e-9, c, dec)
        got, d = sb.c2q(t, ck, x, y, VDD, 0.8e-9)
        assert d == dec
        assert got == pytest.approx(c, abs=0.3e-12)


def test_c2q_picks_the_edge_near_t_near_and_times_from_the_clock():
    t, ck, x, y = synthetic_trial(0.8e-9, 100e-12, 1)
    got, _ = sb.c2q(t, ck, x, y, VDD, 0.81e-9)
    assert got == pytest.approx(100e-12, abs=0.3e-12)   # not 110 ps: from the pin edge
    with pytest.raises(sb.MeasureError):
        sb.c2q(t, ck, x, y, VDD, 1.5e-9)                 # no clock edge near


def test_c2q_unresolved_is_inf():
    t, ck, x, y = synthetic_trial(0.8e-9, 2e-9, 1)       # far too slow: never vdd/2 apart
    got, d = sb.c2q(t, ck, x, y, VDD, 0.8e-9)
    assert got == math.inf and d is None


def test_c2q_garbled_inputs_raise():
    t, ck, x, y = synthetic_trial(0.8e-9, 100e-12, 1)
    with pytest.raises(sb.MeasureError):
        sb.c2q(t, ck[:-5], x, y, VDD, 0.8e-9)            # unequal lengths
    with pytest.raises(sb.MeasureError):
        sb.c2q(t, np.zeros_like(ck), x, y, VDD, 0.8e-9)  # no clock edge at all
    bad = ck.copy()
    bad[100] = np.nan
    with pytest.raises(sb.MeasureError):
        sb.c2q(t, bad, x, y, VDD, 0.8e-9)
    x2 = x.copy()
    x2[:] = 0.0                                          # pair apart before the clock
    with pytest.raises(sb.MeasureError):
        sb.c2q(t, ck, x2, y, VDD, 0.8e-9)


# ---------------------------------------------------------------- bisection

def test_bisect_setup_boundary_known():
    ts = -13.7e-12                      # pass for t <= ts (early edges are caught)
    got = sb.bisect(lambda t: t <= ts, -200e-12, 200e-12, 12, pass_low=True)
    assert got == pytest.approx(ts, abs=0.1e-12)


def test_bisect_hold_boundary_known():
    th = 41.3e-12                       # pass for t >= th (late edges keep the old value)
    got = sb.bisect(lambda t: t >= th, -200e-12, 200e-12, 12, pass_low=False)
    assert got == pytest.approx(th, abs=0.1e-12)


def test_bisect_swapped_sense_is_caught():
    # a hold-like function searched as a setup boundary: the ends are wrong, must raise
    with pytest.raises(sb.MeasureError):
        sb.bisect(lambda t: t >= 10e-12, -200e-12, 200e-12, 12, pass_low=True)


def test_bisect_boundary_outside_bracket_raises():
    with pytest.raises(sb.MeasureError):
        sb.bisect(lambda t: t <= 500e-12, -200e-12, 200e-12, 12, pass_low=True)


def test_bisect_step_keeps_the_boundary():
    lo, hi = sb.bisect_step(0.0, 8.0, passed=True, pass_low=True)
    assert (lo, hi) == (4.0, 8.0)
    lo, hi = sb.bisect_step(0.0, 8.0, passed=True, pass_low=False)
    assert (lo, hi) == (0.0, 4.0)
    with pytest.raises(sb.MeasureError):
        sb.bisect_step(1.0, 1.0, True, True)


# ---------------------------------------------------------------- tau fit and v*

def test_fit_tau_known():
    tau, a = 17.5e-12, 90e-12
    v = np.array([0.5e-3, 1e-3, 2e-3, 4e-3])
    c = a + tau * np.log(1 / v)
    got_tau, got_a = sb.fit_tau(list(v), list(c))
    assert got_tau == pytest.approx(tau, rel=1e-6)
    assert got_a == pytest.approx(a, rel=1e-6)


def test_threshold_known():
    # C2Q(v) = a + tau ln(1/v) reaches 1.1 C2Q0 at v* = exp(-(1.1 C2Q0 - a)/tau)
    tau, a, c0 = 10e-12, 60e-12, 100e-12
    v = sb.threshold(tau, a, c0)
    assert a + tau * math.log(1 / v) == pytest.approx(1.1 * c0, rel=1e-9)
    assert v * 1e3 == pytest.approx(math.exp(-5) * 1e3, rel=1e-9)   # 6.74 mV


def test_fit_tau_bad_inputs_raise():
    with pytest.raises(sb.MeasureError):
        sb.fit_tau([1e-3, 2e-3], [1e-10, 0.9e-10])                    # too few points
    with pytest.raises(sb.MeasureError):
        sb.fit_tau([1e-3, 2e-3, 4e-3], [1e-10, math.inf, 0.8e-10])    # unresolved trial
    with pytest.raises(sb.MeasureError):
        sb.fit_tau([1e-3, 2e-3, 4e-3], [0.8e-10, 0.9e-10, 1e-10])     # wrong sign
    with pytest.raises(sb.MeasureError):
        sb.fit_tau([0.0, 2e-3, 4e-3], [1e-10, 0.9e-10, 0.8e-10])


# ---------------------------------------------------------------- worst-of selection

def test_worst_both_orders():
    assert sb.worst({"rise": 3.0, "fall": 5.0}) == ("fall", 5.0)
    assert sb.worst({"fall": 5.0, "rise": 3.0}) == ("fall", 5.0)
    assert sb.worst({"rise": 5.0, "fall": 3.0}) == ("rise", 5.0)
    assert sb.worst({"rise": 3.0, "fall": 5.0}, largest=False) == ("rise", 3.0)
    assert sb.worst({"fall": 5.0, "rise": 3.0}, largest=False) == ("rise", 3.0)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(sb.MeasureError):
        sb.worst({"rise": float("nan"), "fall": 1.0})
    with pytest.raises(sb.MeasureError):
        sb.worst({})


def test_aperture_known_and_mismatch():
    ap = sb.aperture({"rise": -10e-12, "fall": -4e-12}, {"rise": 20e-12, "fall": 30e-12})
    assert ap["dz_rise"] == pytest.approx(30e-12)
    assert ap["dz_fall"] == pytest.approx(34e-12)
    assert ap["centre_rise"] == pytest.approx(5e-12)
    assert ap["setup_fall"] == pytest.approx(4e-12)
    assert ap["hold_fall"] == pytest.approx(30e-12)
    with pytest.raises(sb.MeasureError):
        sb.aperture({"rise": 0.0}, {"fall": 0.0})


# ---------------------------------------------------------------- bench waveform parts

def test_pwl_edges_cross_at_their_middle_and_refuse_overlap():
    p = sb.Pwl(-0.1)
    p.go(1e-9, 0.1)
    (t0, v0), (t1, v1) = p.pts[1], p.pts[2]
    assert t0 == pytest.approx(0.95e-9) and t1 == pytest.approx(1.05e-9)
    assert (v0, v1) == (-0.1, 0.1)
    with pytest.raises(sb.MeasureError):
        p.go(1.02e-9, -0.1)


def test_trim_sources_sign_and_magnitude():
    txt = sb.trims("d", [(0.0, 0), (1e-9, -5), (2e-9, 31)])
    lines = {ln.split()[0]: ln for ln in txt.splitlines() if ln.startswith("vd")}
    # -5: magnitude bits 0 and 2 set, sign 0; +31: all magnitude bits, sign 1
    assert "{vdd*1}" in lines["vd0"] and "{vdd*1}" in lines["vd2"]
    assert lines["vd5"].count("{vdd*1}") == 1          # sign set only for +31
    assert "{vdd*1}" in lines["vd4"]                    # bit 4 set only for +31


# ---------------------------------------------------------------- case files

def load_case(path: Path):
    """Columns of a case CSV (comment line, header, rows); a short or garbled row raises."""
    lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("#")]
    head = lines[0].split(",")
    rows = [ln.split(",") for ln in lines[1:]]
    if any(len(r) != len(head) for r in rows):
        raise ValueError(f"{path}: row of the wrong length")
    cols = np.array(rows, dtype=float).T
    return dict(zip(head, cols))


def test_c2q_on_an_exponential_latch_case():
    w = load_case(CASES / "sampler_regen.csv")
    got, d = sb.c2q(w["time"], w["ck"], w["x"], w["y"], VDD, 0.5e-9)
    assert d == 0
    assert got == pytest.approx(12e-12 * math.log(600), abs=0.1e-12)   # 76.76 ps


def test_garbled_and_missing_inputs_raise(tmp_path):
    bad = tmp_path / "bad.csv"
    text = (CASES / "sampler_regen.csv").read_text().splitlines()
    text[50] = text[50].rsplit(",", 1)[0]                 # a row cut short
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        load_case(bad)
    with pytest.raises(RawError):
        read_raw(tmp_path / "missing.raw")
    raw = tmp_path / "cut.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n"
                    b"\t0\ttime\ttime\n\t1\tv(x)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(RawError):
        read_raw(raw)                                     # body cut short


# ---------------------------------------------------------------- trial patterns (round 2)

def test_expected_decisions_of_the_four_trials():
    assert sb.expected("setup", "rise") == 1
    assert sb.expected("setup", "fall") == 0
    assert sb.expected("hold", "rise") == 0       # old value 0 kept
    assert sb.expected("hold", "fall") == 1
    with pytest.raises(sb.MeasureError):
        sb.expected("setup", "up")


def test_timing_plan_covers_every_boundary_once_and_alternates():
    trials = [tr for tr in sb.TIMING.values() if tr is not None]
    want = {(s, k, p) for s in sb.SLICERS for k in ("setup", "hold") for p in ("rise", "fall")}
    assert set(trials) == want and len(trials) == 8
    for i, tr in sb.TIMING.items():
        if tr is not None:
            assert tr[0] == ("d" if i % 2 == 0 else "e")     # edge near its own clock
    dec = {0: 0, 1: 0}                                      # warm-up: data low
    dec.update(sb.sampled_levels(sb.TIMING))
    for i, tr in sb.TIMING.items():
        if tr is not None:                                  # all passing: all valid
            assert sb.precondition_ok(dec, i, sb.expected(tr[1], tr[2]))


def test_timing_levels_known_and_inconsistent_plan_raises():
    lv = sb.timing_levels({2: ("d", "setup", "rise"), 3: None, 4: ("d", "hold", "fall")})
    assert lv == {2: (0, 1), 3: (1, 1), 4: (1, 0)}
    with pytest.raises(sb.MeasureError):                    # a fall from level 0
        sb.timing_levels({2: ("d", "setup", "fall")}, first=0)


def test_precondition_detects_a_failed_trial_before():
    # setup rise at 4 (wants 1) after a decision 1 at 2: not valid; after 0: valid
    assert not sb.precondition_ok({2: 1}, 4, 1)
    assert sb.precondition_ok({2: 0}, 4, 1)
    assert not sb.precondition_ok({2: None}, 4, 1)
    with pytest.raises(sb.MeasureError):
        sb.precondition_ok({3: 0}, 4, 1)                    # no decision of that slicer


def test_c2q0_levels_alternate_per_slicer_and_hold_long_after_the_measured_clock():
    lv = sb.c2q0_levels(10)
    d, e = lv[0::2], lv[1::2]
    assert d == [1, 0] * 5
    assert all(e[k] != e[k - 1] for k in range(6, 10))      # edge slicer measured 6..9
    # first half: the edge slicer's value equals the data slicer's before it (no edge
    # right after a data clock); second half: the data slicer's next value equals the
    # edge slicer's (no edge right after an edge clock)
    assert all(e[k] == d[k] for k in range(1, 5))
    assert all(d[k + 1] == e[k] for k in range(6, 9))


def test_trim_figures_known_and_both_orders():
    trip = {0: 0.5e-3, 1: 3.0e-3, -1: -1.5e-3, 31: 80.5e-3, -31: -61.5e-3}
    f = sb.trim_figures(trip)
    assert f["step1"] == pytest.approx(2.0e-3)              # the smaller of 2.5 and 2.0
    assert f["range"] == pytest.approx(62.0e-3)             # the smaller of 80 and 62
    assert f["lsb"] == pytest.approx(80.0e-3 / 31)          # mean step +: 2.58 > 2.5
    mirror = {-c: -v for c, v in trip.items()}              # the same, signs swapped
    g = sb.trim_figures(mirror)
    assert g == pytest.approx(f)


def test_trim_figures_wrong_sign_or_missing_raises():
    good = {0: 0.0, 1: 2e-3, -1: -2e-3, 31: 62e-3, -31: -62e-3}
    bad = {**good, 1: -2e-3}                          # +1 lowers the trip point
    with pytest.raises(sb.MeasureError):
        sb.trim_figures(bad)
    with pytest.raises(sb.MeasureError):
        sb.trim_figures({k: v for k, v in good.items() if k != -31})
    with pytest.raises(sb.MeasureError):
        sb.trim_figures({**good, 31: None})


def synthetic_tau_trials(tau, a, centre, trip0):
    out = []
    for v in sb.TAU_SEQ:
        va = abs(centre + v - trip0)
        out.append((v, centre + v, a + tau * math.log(1 / va), 1 if v > 0 else 0))
    return out


def test_tau_fit_known_about_the_final_trip_point():
    tau, a, c0 = 20e-12, 60e-12, 150e-12
    # trials placed about 0.05 mV beside the final trip point: the fit must use the
    # inputs taken about the final one (the exact law), not the planned offsets
    tr = synthetic_tau_trials(tau, a, centre=1.05e-3, trip0=1.0e-3)
    res = sb.tau_fit(tr, 1.0e-3, {0: c0, 1: c0})
    for b in (0, 1):
        assert res[f"tau_{b}"] == pytest.approx(tau, rel=1e-6)
        assert res[f"vstar_{b}"] == pytest.approx(math.exp(-(1.1 * c0 - a) / tau), rel=1e-6)


def test_tau_fit_wrong_decision_or_sign_change_raises():
    tr = synthetic_tau_trials(20e-12, 60e-12, centre=0.0, trip0=0.0)
    bad = list(tr)
    bad[3] = (bad[3][0], bad[3][1], bad[3][2], 1 - bad[3][3])
    with pytest.raises(sb.MeasureError):
        sb.tau_fit(bad, 0.0, {0: 1e-10, 1: 1e-10})
    with pytest.raises(sb.MeasureError):                    # final trip point 1.2 mV off
        sb.tau_fit(tr, 1.2e-3, {0: 1e-10, 1: 1e-10})
    with pytest.raises(sb.MeasureError):                    # and the other way
        sb.tau_fit(tr, -1.2e-3, {0: 1e-10, 1: 1e-10})
    with pytest.raises(sb.MeasureError):                    # a trial missing
        sb.tau_fit(tr[:-1], 0.0, {0: 1e-10, 1: 1e-10})


def test_block_instants_per_slicer_and_settled_inputs():
    plan, nxt = sb.block_instants(12, [(s, sb.CODES) for s in sb.SLICERS])
    d = [(i, c) for i, s, c in plan if s == "d"]
    e = [(i, c) for i, s, c in plan if s == "e"]
    assert d == [(12, 0), (14, 1), (16, -1), (18, 31), (20, -31)]
    assert e == [(23, 0), (25, 1), (27, -1), (29, 31), (31, -31)]    # 21 would follow a
    assert nxt == 33                                               # change before 20
    tau, end = sb.block_instants(nxt, [(s, [1, 2, 3]) for s in sb.SLICERS])
    assert [i for i, _, _ in tau] == [34, 36, 38, 41, 43, 45] and end == 47
    # each trial's input is set half a spacing after instant i - 2: no other trial may
    # lie between that change and the trial
    insts = sorted(i for i, _, _ in plan + tau)
    for i, s, _ in plan + tau:
        assert [j for j in insts if i - 2 < j < i] == [], i
        assert (i % 2 == 0) == (s == "d")


def test_block_instants_refuses_bad_blocks():
    with pytest.raises(sb.MeasureError):
        sb.block_instants(12, [("x", [0])])
    with pytest.raises(sb.MeasureError):
        sb.block_instants(12, [("d", [])])


# ---------------------------------------------------------------- bench clocks (clkbuf's edges)

def synthetic_clock(rise: float, fall: float, lo: float = 0.05, hi: float = 1.15,
                    n: int = 4, dt: float = 0.5e-12):
    """Clock of linear ramps (0-100 % times rise, fall), rising at 0.3 ns + k P."""
    t = np.arange(0.0, n * sb.P, dt)
    v = np.full_like(t, lo)
    for k in range(n):
        a = 0.3e-9 + k * sb.P
        b = a + sb.P / 2
        up = np.clip((t - a) / rise, 0, 1)
        dn = np.clip((t - b) / fall, 0, 1)
        v += (hi - lo) * np.where(t < b, up, 1 - dn) * (t >= a)
    return t, v


def test_pin_edge_figures_known_and_not_swapped():
    t, v = synthetic_clock(50e-12, 80e-12)
    e = sb.pin_edge_figures(t, v, VDD, 1.0e-9)
    assert e["rise"] == pytest.approx(30e-12, abs=0.3e-12)     # 0.6 of a linear ramp
    assert e["fall"] == pytest.approx(48e-12, abs=0.3e-12)
    assert e["low"] == pytest.approx(0.05, abs=1e-6)
    assert e["high"] == pytest.approx(1.15, abs=1e-6)
    t, v = synthetic_clock(80e-12, 50e-12)                     # the other order
    e = sb.pin_edge_figures(t, v, VDD, 1.0e-9)
    assert e["rise"] == pytest.approx(48e-12, abs=0.3e-12)
    assert e["fall"] == pytest.approx(30e-12, abs=0.3e-12)


def test_pin_edge_figures_bad_inputs_raise():
    t, v = synthetic_clock(50e-12, 80e-12)
    with pytest.raises(sb.MeasureError):                       # too few edges after t_from
        sb.pin_edge_figures(t, v, VDD, 4.0e-9)
    with pytest.raises(sb.MeasureError):                       # flat: no edge at all
        sb.pin_edge_figures(t, np.zeros_like(v), VDD, 1.0e-9)
    bad = v.copy()
    bad[3000] = np.nan
    with pytest.raises(sb.MeasureError):
        sb.pin_edge_figures(t, bad, VDD, 1.0e-9)
    ring = v + 0.05 * np.sin(2 * np.pi * t / 40e-12)           # never settles within 20 mV
    with pytest.raises(sb.MeasureError):
        sb.pin_edge_figures(t, ring, VDD, 1.0e-9)


def test_next_ramp_known_and_bad_tries():
    assert sb.next_ramp([(50e-12, 33e-12)], 30e-12) == pytest.approx(45e-12)
    f = lambda r: 0.55 * r + 3e-12                             # noqa: E731
    r = sb.next_ramp([(40e-12, f(40e-12)), (60e-12, f(60e-12))], 30e-12)
    assert f(r) == pytest.approx(30e-12, abs=1e-16)            # secant: exact on a line
    with pytest.raises(sb.MeasureError):
        sb.next_ramp([], 30e-12)
    with pytest.raises(sb.MeasureError):                       # equal tries
        sb.next_ramp([(40e-12, 30e-12), (40e-12, 30e-12)], 30e-12)
    with pytest.raises(sb.MeasureError):                       # edge shrinks as ramp grows
        sb.next_ramp([(40e-12, 30e-12), (60e-12, 20e-12)], 30e-12)
    with pytest.raises(sb.MeasureError):                       # no ramp can reach it
        sb.next_ramp([(40e-12, 30e-12)], -10e-12)
    with pytest.raises(sb.MeasureError):
        sb.next_ramp([(40e-12, math.nan)], 30e-12)


def test_bench_clock_ramps_resistance_and_no_clkbuf():
    drive = sb.ClockDrive(rise=40e-12, fall=60e-12, r=150.0)
    txt = sb.bench_clock("ckd", "ckd", 1e-9, 2, drive)
    src, res = txt.splitlines()
    body = src[src.index("(") + 1:src.rindex(")")].split()
    pts = [(float(a), b) for a, b in zip(body[::2], body[1::2])]
    assert pts[1:5] == [(1e-9, "{vdd*0}"), (pytest.approx(1.04e-9), "{vdd*1}"),
                        (pytest.approx(1.625e-9), "{vdd*1}"),
                        (pytest.approx(1.685e-9), "{vdd*0}")]
    assert res.split() == ["rckd", "ckd_src", "ckd", "150.0"]
    both = sb.both_clocks(2, drive)
    assert "ckd_a" not in both and "cke_src cke" in both
    assert "ckd_a" in sb.both_clocks(2)                        # clkbuf's input by default
    for bad in (sb.ClockDrive(0.0, 60e-12, 150.0), sb.ClockDrive(40e-12, 60e-12, 0.0),
                sb.ClockDrive(40e-12, sb.P, 150.0)):
        with pytest.raises(sb.MeasureError):
            sb.bench_clock("ckd", "ckd", 1e-9, 2, bad)
    assert sb.run_name("slow", "pins", None) == "sampler_slow_pins"
    assert sb.run_name("slow", "pins", drive) == "sampler_slow_benchclk_pins"


def test_bench_clocks_known_for_the_locked_corners_only():
    assert set(sb.BENCH_CLOCK) == {"tt", "slow", "fast"}
    ramps = {c: sb.BENCH_CLOCK[c].rise for c in sb.BENCH_CLOCK}
    assert ramps["fast"] < ramps["tt"] < ramps["slow"]
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sampler_bench.py"), "--clocks", "bench",
         "--corner", "nokit"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 1 and "no bench clock figures for corner nokit" in r.stderr
