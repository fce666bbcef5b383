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
        monkeypatch.setattr(se, "edge_surplus", lambda eye, p, pi, bit, dacs, k, n: f(k))
        return se.threshold_balance(None, None, None, None, None)
    assert run(lambda k: 0.1 * (3.25 - k)) == pytest.approx(3.25, abs=1e-9)
    assert run(lambda k: 0.1 * (-7.5 - k)) == pytest.approx(-7.5, abs=1e-9)
    assert run(lambda k: 0.5 - 0.01 * k) == se.THRESHOLD_LIMIT_CODES
    assert run(lambda k: -0.5 - 0.01 * k) == -se.THRESHOLD_LIMIT_CODES
    with pytest.raises(se.ModelError):
        run(lambda k: 0.1 * k)


# ---- the pattern-filtered phase detector ------------------------------------------------
# Three taps with linear edges: the step rises by C[j] of the swing over RAMP, j UI after
# DELAY.  Inside a transition's ramp the level goes linearly from y_n to y_n+1, with
# y_k = sum_j C[j] b_k-j, so each preceding pattern crosses the middle at a known time.

C = (0.6, 0.25, 0.15)
PHASE_STEP = UI_S / se.PHASES_PER_UI
RAMP = 72 * PHASE_STEP                     # puts the pattern crossings on the phase grid


def taps(t):
    return sum(c * np.clip((t - DELAY - j * UI_S) / RAMP, 0, 1) for j, c in enumerate(C))


def taps_channel(synthetic):
    p = with_channel(synthetic, taps)
    p["vref_v"] = 0.5 * (p["read"]["v_high"] + p["read"]["v_low"])
    return p


def level(bits):
    """y_k for bits (.., b_k-1, b_k), newest last."""
    return sum(c * bits[-1 - j] for j, c in enumerate(C) if j < len(bits))


def test_keyed_densities_hold_their_key_and_level(synthetic):
    """Keyed by b_n-3 .. b_n+1 in mid-ramp of the edge n -> n+1: each key holds 1/32 of the
    mass, at the level its own bits give; keyed by b_n alone they are the sums."""
    p = taps_channel(synthetic)
    e = Edges(p)
    near = se.Grid(e.v_low - se.GRID_MARGIN_V, e.v_high + se.GRID_MARGIN_V, se.DV_NEAR)
    t = DELAY + UI_S + 0.5 * RAMP
    m_near = 12
    fgrid, far = se.far_tail(e, t, m_near)
    start = {1: near.rebinned(fgrid, far[1], e.v_high), 0: near.rebinned(fgrid, far[0], e.v_low)}
    keyed = se.isi_pdfs(e, near, start, t, m_near, history=4)
    plain = se.isi_pdfs(e, near, start, t, m_near)
    assert len(keyed) == 32 and all(len(k) == 5 for k in keyed)
    for key, pdf in keyed.items():
        assert pdf.sum() == pytest.approx(1 / 32, abs=1e-12)
        before, after = level(key[:4]), level(key)
        want = e.v_low + e.swing * 0.5 * (before + after)
        assert (pdf @ near.v) * 32 == pytest.approx(want, abs=0.1e-3)
    for b in se.BITS:
        summed = sum(q for k, q in keyed.items() if k[-2:] == b)
        assert np.max(np.abs(summed - plain[b])) < 1e-12
    with pytest.raises(ModelError):
        se.isi_pdfs(e, near, start, t, m_near, history=m_near)


def test_filter_lets_through_runs_before_the_transition():
    assert se.voting((1, 0, 0, 0, 1), 2) and not se.voting((1, 0, 0, 0, 1), 3)
    assert se.voting((0, 0, 0, 0, 1), 3) and se.voting((1, 1, 0, 1, 0), 0)
    assert not se.voting((1, 1, 0, 1, 0), 1)
    assert not se.voting((0, 0, 0, 1, 1), 0)          # no transition, no vote
    assert se.run_before((1, 1, 1, 0, 0)) == 1 and se.run_before((1, 1, 1, 1, 0)) == 4


@pytest.fixture(scope="module")
def taps_eye(synthetic):
    p = taps_channel(synthetic)
    return p, se.Eye(p, noise_mv=0.0, rj_ui=0.02)


def test_filtered_lock_moves_by_the_known_amount(taps_eye):
    """Both edges cross the middle at DELAY + f RAMP after their boundary, with f known
    from the patterns before them.  Equal masses blurred by the jitter balance at their
    midpoint; with 0.02 UI of jitter the outer patterns count fully:
    n = 0: midpoint of f = 0.5 and 7/9 (b_n-1 = 1, b_n-2 = 0; b_n-1 = 0, b_n-2 = 1);
    n = 1: midpoint of 7/9 and 5/6 (b_n-2 = 1 or 0);  n = 2, 3: f = 5/6 alone."""
    p, eye = taps_eye
    pi = Interpolators(p)
    th = {s: eye.vref for s in ("t0d", "t0e", "t1d", "t1e")}
    want = {0: (0.5 + 7 / 9) / 2, 1: (7 / 9 + 5 / 6) / 2, 2: 5 / 6, 3: 5 / 6}
    got = {}
    for n, f in want.items():
        crossing = DELAY + f * RAMP
        code = se.lock_codes(eye, p, pi, 0.0, th, n)[0]
        ph = se.sampling_phases(p, pi, code, 0.0)
        got[n] = 0.5 * (se.near(ph["t0e"], crossing) + se.near(ph["t1e"], crossing))
        assert got[n] == pytest.approx(crossing, abs=2.5e-12), f"filter {n}"
        # each direction alone is read to half a phase step: the pattern that crosses
        # exactly on a phase of the grid sits on the threshold there
        rise, fall = (eye.median_crossing(eye.vref, r, n) - UI_S for r in (True, False))
        assert rise == pytest.approx(crossing, abs=0.51 * PHASE_STEP)
        assert fall == pytest.approx(crossing, abs=0.51 * PHASE_STEP)
        assert 0.5 * (rise + fall) == pytest.approx(crossing, abs=0.5e-12)
    assert got[1] - got[0] == pytest.approx((5 / 6 - 0.5) / 2 * RAMP, abs=2e-12)   # 58.6 ps
    assert got[2] - got[1] == pytest.approx((5 / 6 - 7 / 9) / 2 * RAMP, abs=2e-12)  # 9.8 ps
    assert got[3] == pytest.approx(got[2], abs=0.5e-12)


def test_plain_votes_are_todays_densities(taps_eye):
    """Filter 0 reads the eye's own (b_n, b_n+1) densities; the filtered ones are kept
    apart and hold 2^-(n+2) of the bits for each direction."""
    p, eye = taps_eye
    v = eye.vref
    below = eye.grid.v < v
    rise, fall = eye.P[(0, 1)], eye.P[(1, 0)]
    plain = (rise[:, below].sum(axis=1) + fall[:, ~below].sum(axis=1)) / \
        (rise.sum(axis=1) + fall.sum(axis=1))
    assert np.array_equal(eye.early_fraction(v, 0), plain)
    assert np.array_equal(eye.early_fraction(v), plain)
    for n in (1, 2, 3):
        for b in se.TRANSITIONS:
            mass = eye.votes[n][b].sum(axis=1)
            assert np.max(np.abs(mass - 2.0 ** -(n + 2))) < 1e-9
    filtered = eye.early_fraction(v, 1)
    assert np.all(np.isnan(filtered[:eye.vote_from]))
    assert np.all(eye.t[eye.vote_from] <= eye.t_cross + 0.5 * UI_S)


@pytest.mark.parametrize("n", [1, 3])
def test_threshold_loop_balances_at_the_filtered_lock(synthetic, n):
    """Mirror-image edges cross at the middle whatever the filter, so the edge samples at
    the filtered lock balance at the code that lifts VREF (12 mV under the middle) back
    onto it."""
    p = with_channel(synthetic, ramp)
    middle = 0.5 * (p["read"]["v_high"] + p["read"]["v_low"])
    p["vref_v"] = middle - 12e-3
    eye = se.Eye(p, noise_mv=1.0, rj_ui=0.02)
    dacs = {k: TrimDac(p, k) for k in ("data", "edge")}
    bit = {"bit": 0, "skew_s": 0.0, "offsets_v": {s: 0.0 for s in ("t0d", "t0e", "t1d", "t1e")}}
    want = float(np.interp(12e-3, dacs["edge"].shift, dacs["edge"].codes))
    got = se.threshold_balance(eye, p, Interpolators(p), bit, dacs, n)
    assert got == pytest.approx(want, abs=0.3)


def test_threshold_loop_counts_every_transition_at_the_filtered_lock(taps_eye):
    """The surplus is read at the lock of the filtered votes, over every transition: the
    plain ones at n = 3's phases, which the filtered ones there are not."""
    p, eye = taps_eye
    pi = Interpolators(p)
    dacs = {k: TrimDac(p, k) for k in ("data", "edge")}
    bit = {"bit": 0, "skew_s": 0.0, "offsets_v": {s: 0.0 for s in ("t0d", "t0e", "t1d", "t1e")}}
    th = se.thresholds(eye, bit, dacs, 0)
    centre = eye.t_cross + UI_S

    def surplus(code, n):
        ph = se.sampling_phases(p, pi, code, 0.0)
        return 2.0 * np.mean([eye.at(eye.ones_fraction(th[s], n), se.near(ph[s], centre))
                              for s in ("t0e", "t1e")]) - 1.0

    late = se.lock_codes(eye, p, pi, 0.0, th, 3)[0]
    plain = se.lock_codes(eye, p, pi, 0.0, th, 0)[0]
    got = se.edge_surplus(eye, p, pi, bit, dacs, 0, 3)
    assert got == pytest.approx(surplus(late, 0), abs=1e-12)
    assert abs(got - surplus(late, 3)) > 0.02
    assert abs(got - surplus(plain, 0)) > 0.02
    assert se.edge_surplus(eye, p, pi, bit, dacs, 0, 0) == pytest.approx(surplus(plain, 0),
                                                                         abs=1e-12)


@pytest.mark.parametrize("bad", [4, -1, 1.0, True, "2", None])
def test_garbled_vote_filter_fails(synthetic, taps_eye, bad):
    with pytest.raises(ModelError):
        se.corner_eye(synthetic, vote_filter=bad)
    p, eye = taps_eye
    with pytest.raises(ModelError):
        eye.early_fraction(eye.vref, bad)
    with pytest.raises(ModelError):
        th = dict.fromkeys(("t0d", "t0e", "t1d", "t1e"), eye.vref)
        se.lock_codes(eye, p, Interpolators(p), 0.0, th, bad)


def test_plain_filter_gives_the_figures_of_record(synthetic_figures):
    """vote_filter 0 is the detector the figures were taken with before the filter: the
    synthetic set's byte at the default options, as the model gave it then, height and width
    within a unit of the sixth digit (floating point differs between CPUs)."""
    f = synthetic_figures
    assert f["vote_filter"] == 0
    assert f["eye_height_mv"] == pytest.approx(146.82017618414997, rel=1e-6)
    assert f["eye_width_ui"] == pytest.approx(0.5353744905812865, rel=1e-6)
    assert [b["lock_codes"] for b in f["bits"]] == [
        [23.28, 55.23], [15.63, 47.55], [21.99, 53.93], [11.54, 43.47], [1.21, 33.2],
        [24.35, 56.3], [20.4, 52.34], [29.84, 61.82]]


def test_loop_dither_is_half_the_phase_spread():
    loop = {"dither_codes_pp": 3.08, "phase_dither_codes_pp": 2.2}
    assert se.loop_dither_codes(loop) == pytest.approx(1.1)
    # the code's spread, which holds the INL the ramp sweeps, is not what is taken
    assert se.loop_dither_codes(dict(loop, dither_codes_pp=6.0)) == pytest.approx(1.1)
    assert se.loop_dither_codes(dict(loop, phase_dither_codes_pp=4.4)) == pytest.approx(2.2)


@pytest.mark.parametrize("bad", [None, -0.5, float("nan"), float("inf"), "2.2", True])
def test_loop_dither_garbled_fails(bad):
    with pytest.raises(ModelError):
        se.loop_dither_codes({"dither_codes_pp": 3.0, "phase_dither_codes_pp": bad})
    with pytest.raises(ModelError):
        se.loop_dither_codes({"dither_codes_pp": 3.0})
