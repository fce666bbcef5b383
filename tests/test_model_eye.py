"""Tests of the statistical eye (model/stateye.py) and the block parameters it reads."""
from __future__ import annotations

import copy
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from model import stateye as se
from model.lane_td import ModelLane
from model.params import UI_S, Edges, Interpolators, ModelError, TrimDac, check, load
from synthetic_edges import with_channel

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "model_params_synthetic.json"
DELAY = 300e-12
TAU = 0.25 * UI_S


@pytest.fixture(scope="module")
def synthetic():
    return load(SYNTHETIC)


def single_pole(t):
    return np.where(t > DELAY, 1 - np.exp(-(t - DELAY) / TAU), 0.0)


def ramp(t, width=50e-12):
    return np.clip((t - DELAY) / width, 0, 1)


def test_single_pole_eye_has_its_closed_form(synthetic):
    p = with_channel(synthetic, single_pole)
    eye = se.Eye(p, noise_mv=0.0, rj_ui=0.0)
    e = eye.edges
    v_mid = 0.5 * (e.v_high + e.v_low)
    tau = eye.t - DELAY                       # time since bit n's edge reached the slicer
    sel = (tau > 0.3 * UI_S) & (tau < 0.95 * UI_S)
    want = e.swing * (1 - 2 * np.exp(-tau[sel] / TAU))
    assert np.max(np.abs(eye.height(v_mid)[sel] - want)) < 1e-3
    width = UI_S + TAU * math.log(1 - math.exp(-UI_S / TAU))
    assert eye.width(v_mid) == pytest.approx(width, abs=0.005 * UI_S)


def test_noise_alone_closes_the_eye_by_its_tail(synthetic):
    p = with_channel(synthetic, ramp)
    for noise_mv in (1.0, 3.0):
        eye = se.Eye(p, noise_mv=noise_mv, rj_ui=0.02)
        e = eye.edges
        mid = np.argmin(np.abs(eye.t - (DELAY + 25e-12 + 0.5 * UI_S)))
        z = norm.isf(2 * se.BER)              # the ones are half of all bits
        want = e.swing - 2 * 1e-3 * noise_mv * z
        assert eye.height(0.5 * (e.v_high + e.v_low))[mid] == pytest.approx(want, abs=0.3e-3)


def test_cursor_sum_reaches_the_dc_step(synthetic):
    """E[v | b_n = 1] = v_mid + p0 / 2 holds only if every cursor, the lumped rest of the
    tail included, sums to the step v_high - v_low."""
    s = copy.deepcopy(synthetic)
    r = s["read"]
    r["fall_v"] = (r["v_high"] + r["v_low"] - np.asarray(r["rise_v"])).tolist()
    for k in ("a_rise_v", "a_fall_v", "b_rise_v", "b_fall_v"):
        s["fext"][k] = [0.0] * len(r["rise_v"])
    eye = se.Eye(s, noise_mv=0.0, rj_ui=0.0)
    e = eye.edges
    assert e.rise[-1] + e.residual("rise") == pytest.approx(e.swing, abs=1e-9)
    ones = eye.ones()
    mean_one = (ones @ eye.grid.v) / ones.sum(axis=1)
    p0 = e.victim("rise", eye.t) - e.victim("rise", eye.t - UI_S)
    want = 0.5 * (e.v_high + e.v_low) + 0.5 * p0
    assert np.max(np.abs(mean_one - want)) < 0.2e-3


def test_lock_balances_the_edge_votes_with_the_edge_aperture(synthetic):
    p = with_channel(synthetic, ramp)
    p["sampler"]["aperture_edge_ps"] = -100.0          # 19.3 ps after the data slicers
    eye = se.Eye(p, noise_mv=1.0, rj_ui=0.02)
    pi = Interpolators(p)
    th = {s: eye.vref for s in ("t0d", "t0e", "t1d", "t1e")}
    codes = se.lock_codes(eye, p, pi, 0.0, th)
    assert len(codes) == 2 and abs(abs(codes[1] - codes[0]) - 32) < 1.0
    crossing = DELAY + 25e-12 + (eye.vref - eye.edges.v_low) / eye.edges.swing * 50e-12 - 25e-12
    for c in codes:
        ph = se.sampling_phases(p, pi, c, 0.0)
        t0 = se.near(ph["t0e"], crossing)
        t1 = se.near(ph["t1e"], crossing)
        # the loop splits group 1's later clock (duty error) evenly about the crossing
        assert t0 < crossing < t1
        assert 0.5 * (t0 + t1) == pytest.approx(crossing, abs=0.5e-12)


@pytest.mark.parametrize("below_mv", [12.0, -9.0])
def test_threshold_loop_balances_at_the_middle(synthetic, below_mv):
    """Symmetric ramps cross at the middle level, so the edge samples balance at the code
    whose step lifts VREF (set below_mv under the middle) back onto it."""
    p = with_channel(synthetic, ramp)
    middle = 0.5 * (p["read"]["v_high"] + p["read"]["v_low"])
    p["vref_v"] = middle - 1e-3 * below_mv
    eye = se.Eye(p, noise_mv=1.0, rj_ui=0.02)
    pi = Interpolators(p)
    dacs = {k: TrimDac(p, k) for k in ("data", "edge")}
    bit = {"bit": 0, "skew_s": 0.0, "offsets_v": {s: 0.0 for s in ("t0d", "t0e", "t1d", "t1e")}}
    want = float(np.interp(1e-3 * below_mv, dacs["edge"].shift, dacs["edge"].codes))
    got = se.threshold_balance(eye, p, pi, bit, dacs)
    assert got == pytest.approx(want, abs=0.3)
    assert se.edge_surplus(eye, p, pi, bit, dacs, round(want) - 2) > 0
    assert se.edge_surplus(eye, p, pi, bit, dacs, round(want) + 2) < 0


def test_threshold_codes_held_about_the_balance():
    assert se.threshold_codes(8.45, 1.0) == [8, 9]
    assert se.threshold_codes(-10.6, 1.0) == [-11, -10]
    assert se.threshold_codes(0.0, 1.0) == [-1, 0, 1]
    assert se.threshold_codes(3.5, 0.2) == [3, 4]


def test_trim_step_at_a_signed_code(synthetic):
    dac = TrimDac(synthetic, "data")
    assert dac.step(0) == pytest.approx(0.0, abs=1e-12)
    assert dac.step(16) == pytest.approx(1e-3 * (38.023 + 1.2), abs=1e-9)
    assert dac.step(-16) == pytest.approx(1e-3 * (-40.423 + 1.2), abs=1e-9)
    with pytest.raises(ModelError):
        dac.step(32)


def test_worst_in_both_orders():
    assert se.worst({0: 0.150, 1: 0.120}) == (1, 0.120)
    assert se.worst({0: 0.120, 1: 0.150}) == (0, 0.120)
    with pytest.raises(ModelError):
        se.worst({})


def test_noiseless_height_of_a_known_pattern(synthetic):
    p = with_channel(synthetic, single_pole)
    e = Edges(p)
    bits = [0] * 10 + [1] + [0] * 10 + [1] * 10
    none = {"a": [0] * len(bits), "b": [0] * len(bits)}
    tau = 0.6 * UI_S
    got = se.noiseless_eye_height(p, bits, none, (DELAY + tau) / UI_S, level_before=0)
    want = e.swing * (1 - math.exp(-tau / TAU)) \
        - e.swing * math.exp(-tau / TAU) * (1 - math.exp(-UI_S / TAU))
    assert got == pytest.approx(want, abs=0.2e-3)
    with pytest.raises(ModelError):
        se.noiseless_eye_height(p, [1] * 8, none, 1.0)
    with pytest.raises(ModelError):
        se.noiseless_eye_height(p, bits, {"a": none["a"]}, 1.0)


def test_byte_draw_is_fixed_and_bounded(synthetic):
    a, b = se.draw_byte(synthetic), se.draw_byte(synthetic)
    assert a == b and len(a) == 8 and a[0]["skew_s"] == 0.0
    offs = [v for bit in a for v in bit["offsets_v"].values()]
    assert max(abs(v) for v in offs) <= 0.5 * 2.49e-3 * 1.001
    assert len(set(offs)) == len(offs)


@pytest.mark.parametrize("garble", [
    lambda p: p["read"].pop("v_low"),
    lambda p: p["read"]["rise_v"].__setitem__(5, float("nan")),
    lambda p: p["read"].__setitem__("t_span_s", 20e-9),
    lambda p: p["pi"]["phase_deg"]["cke"].pop(),
    lambda p: p["sampler"].__setitem__("trim_trip_mv", p["sampler"]["trim_trip_mv"][::-1]),
    lambda p: p["sampler"].__setitem__("vstar_mv", "7.8"),
    lambda p: p["fext"].__setitem__("victim_level", "mid"),
    lambda p: p["settle_ns"].pop("vref"),
    lambda p: p.__setitem__("vref_v", 1.3),
    lambda p: p["sampler"].__setitem__("offset_data_mv", -p["sampler"]["offset_data_mv"]),
])
def test_garbled_parameters_fail(synthetic, garble):
    p = copy.deepcopy(synthetic)
    garble(p)
    with pytest.raises(ModelError):
        check(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{\"corner\": \"tt\",")
    with pytest.raises(ModelError):
        load(bad)


@pytest.fixture(scope="module")
def synthetic_figures(synthetic):
    return se.eyes(synthetic)


def test_synthetic_eyes_run(synthetic_figures):
    f = synthetic_figures
    assert 50 < f["eye_height_mv"] < 400 and 0.3 < f["eye_width_ui"] < 0.9
    assert f["eye_height_mv"] == min(b["height_mv"] for b in f["bits"])
    assert f["eye_width_ui"] == pytest.approx(min(b["width_ui"] for b in f["bits"]))


def test_time_domain_loop_locks_where_the_eye_says(synthetic, synthetic_figures):
    """A bang-bang loop on the time-domain lane (1/8 code a word) settles at bit 0's lock."""
    no_trim = {"t0d": 0, "t0e": 0, "t1d": 0, "t1e": 0}
    lane = ModelLane(synthetic, seed=11)
    lane.dram("prbs")
    acc, codes = 10.0, []
    for _ in range(2500):
        data, edge = lane.step(int(round(acc)) % 64, no_trim, False, True, True, True)
        d = [(data >> j) & 1 for j in range(16)]
        e = [(edge >> j) & 1 for j in range(16)]
        net = sum(1 if e[k] == d[k] else -1 for k in range(15) if d[k] != d[k + 1])
        acc += np.sign(net) / 8
        codes.append(acc % 64)
    want = min(synthetic_figures["bits"][0]["lock_codes"], key=lambda c: abs(c - 23))
    assert np.mean(codes[-1000:]) == pytest.approx(want, abs=0.5)


def test_threshold_balance_bisects_and_stands_at_the_limit(monkeypatch):
    """A surplus falling through zero at 3.25 codes gives 3.25; one that stays positive
    (negative) over the range leaves the loop at +16 (-16), as the logic holds it; one
    that rises with the code is refused."""
    def run(f):
        monkeypatch.setattr(se, "edge_surplus", lambda eye, p, pi, bit, dacs, k: f(k))
        return se.threshold_balance(None, None, None, None, None)
    assert run(lambda k: 0.1 * (3.25 - k)) == pytest.approx(3.25, abs=1e-9)
    assert run(lambda k: 0.1 * (-7.5 - k)) == pytest.approx(-7.5, abs=1e-9)
    assert run(lambda k: 0.5 - 0.01 * k) == se.THRESHOLD_LIMIT_CODES
    assert run(lambda k: -0.5 - 0.01 * k) == -se.THRESHOLD_LIMIT_CODES
    with pytest.raises(se.ModelError):
        run(lambda k: 0.1 * k)
