"""Known-answer tests of the pi bench's measurements (benches/pi_bench.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pi_bench as pb  # noqa: E402

T = 1.25e-9
CASES = Path(__file__).resolve().parent / "cases"


def square(t, delay, period=T, lo=0.0, hi=1.2, edge=30e-12):
    """A clock with linear edges, rising (mid-edge) at delay + k * period, 50 % duty."""
    ph = np.mod(t - delay + edge / 2, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - period / 2) / edge, 0, 1)
    return lo + (hi - lo) * (up - down)


def sine(t, delay, period=T):
    return np.sin(2 * np.pi * (t - delay) / period)


# ---- crossings and phase ------------------------------------------------------------

def test_crossings_rising_and_falling():
    t = np.linspace(0, 10e-9, 20001)
    v = sine(t, 0.3e-9)
    r = pb.crossings(t, v, 0.0, True)
    f = pb.crossings(t, v, 0.0, False)
    assert r[0] == pytest.approx(0.3e-9, abs=1e-13)
    assert f[0] == pytest.approx(0.3e-9 + T / 2, abs=1e-13)
    assert np.allclose(np.diff(r), T, atol=1e-13)


@pytest.mark.parametrize("delay_ps", [0.0, 100.0, 312.5, 700.0, 1200.0])
def test_window_phase_known_delay(delay_ps):
    """A clock delayed by d ps from the reference reads d / 1250 * 360 deg: catches a
    factor of 2, a sign and a swapped edge (a falling edge would read 180 deg off)."""
    t = np.linspace(0, 12e-9, 60001)
    ref = pb.crossings(t, sine(t, 0.5e-9), 0.0, True)
    sig = pb.crossings(t, square(t, 0.5e-9 + delay_ps * 1e-12), 0.6, True)
    ph = pb.window_phase(ref, sig, T, 6e-9, 6e-9 + 2.5 * T)
    want = (delay_ps / 1250.0 * 360.0) % 360.0
    assert abs(pb.wrap180(ph - want)) < 0.05


def test_window_phase_counts_edges():
    t = np.linspace(0, 12e-9, 60001)
    ref = pb.crossings(t, sine(t, 0.5e-9), 0.0, True)
    sig = pb.crossings(t, square(t, 0.6e-9, period=T / 2), 0.6, True)   # twice too fast
    with pytest.raises(pb.PiMeasureError):
        pb.window_phase(ref, sig, T, 6e-9, 6e-9 + 2.5 * T)
    with pytest.raises(pb.PiMeasureError):                               # no edge at all
        pb.window_phase(ref, np.array([]), T, 6e-9, 6e-9 + 2.5 * T)


def test_window_phase_rejects_moving_phase():
    ref = np.arange(20) * T
    sig = ref[5:8] + np.array([100e-12, 100e-12, 200e-12])   # 29 deg apart: unsettled
    with pytest.raises(pb.PiMeasureError):
        pb.window_phase(ref, sig, T, ref[5], ref[5] + 2.5 * T)


def test_duty_known_spacing():
    t = np.linspace(0, 12e-9, 60001)
    ck = pb.crossings(t, square(t, 0.7e-9), 0.6, True)
    ckb = pb.crossings(t, square(t, 0.7e-9 + T / 2 + 25e-12), 0.6, True)   # 25 ps late
    d = pb.duty_pct(ck, ckb, T, 6e-9, 6e-9 + 2.5 * T)
    assert d == pytest.approx(50.0 + 25e-12 / T * 100, abs=0.01)          # 52.0 %
    d2 = pb.duty_pct(ckb, ck, T, 6e-9, 6e-9 + 2.5 * T)                     # swapped: 48 %
    assert d2 == pytest.approx(50.0 - 25e-12 / T * 100, abs=0.01)


# ---- monotonicity, INL -------------------------------------------------------------

def ideal(offset=37.0):
    return (offset + np.arange(64) * 5.625) % 360.0


def test_ideal_characteristic():
    n, total = pb.monotonicity(ideal())
    assert n == 0
    assert total == pytest.approx(360.0)
    assert pb.inl(ideal()) == pytest.approx(0.0, abs=1e-9)


def test_single_backward_step_at_quadrant_boundary():
    """Code 15 at 88 deg, code 16 at 86 deg, the rest ideal: exactly one step."""
    p = np.arange(64) * 5.625
    p[15] = 88.0
    p[16] = 86.0
    n, total = pb.monotonicity(p)
    assert n == 1
    assert total == pytest.approx(360.0)


def test_backward_step_that_mod360_would_pass():
    """A step of -3 deg is 357 deg mod 360: the naive test passes it, this one must not."""
    p = ideal(0.0)
    p[40] = p[39] - 3.0
    n, _ = pb.monotonicity(p)
    assert n >= 1


def test_two_turns_fail():
    p = (np.arange(64) * 11.25) % 360.0         # goes round twice: steps sum to 720
    n, total = pb.monotonicity(p)
    assert total == pytest.approx(720.0)
    assert n == 1


def test_zero_turns_fail():
    p = 10.0 * np.sin(np.arange(64) / 64 * 2 * np.pi)   # wobbles, never goes round
    n, total = pb.monotonicity(p)
    assert total == pytest.approx(0.0, abs=1e-9)
    assert n >= 1


def test_flat_step_counts():
    p = ideal()
    p[21] = p[20]
    n, _ = pb.monotonicity(p)
    assert n == 1


def test_inl_known_bow():
    """A sine bent characteristic of 4 deg amplitude (zero mean) gives INL 4 deg,
    whatever the absolute offset and across the 360 wrap."""
    c = np.arange(64)
    bend = 4.0 * np.sin(2 * np.pi * c / 16)
    for off in (0.0, 200.0, 350.0):
        p = (off + c * 5.625 + bend) % 360.0
        assert pb.inl(p) == pytest.approx(4.0, abs=0.02)


def test_inl_mean_removed_and_not_doubled():
    """A constant offset is no INL; a single code 3 deg off gives 3 * 63/64 deg."""
    p = ideal(100.0)
    assert pb.inl(p) == pytest.approx(0.0, abs=1e-9)
    p[30] = (p[30] + 3.0) % 360.0
    assert pb.inl(p) == pytest.approx(3.0 * 63 / 64, abs=1e-6)


def test_rel_inl():
    d = ideal(10.0)
    e = ideal(10.0)                      # the edge PI at code c+16 is 90 deg later: ideal
    assert pb.rel_inl(d, e) == pytest.approx(0.0, abs=1e-9)
    e2 = e.copy()
    e2[20] = (e2[20] + 4.0) % 360.0      # edge code 20 = data code 4 + 16, 4 deg late
    assert pb.rel_inl(d, e2) == pytest.approx(4.0 * 63 / 64, abs=1e-6)
    d2 = d.copy()
    d2[4] = (d2[4] + 4.0) % 360.0        # the same error on the data side: opposite sign
    assert pb.rel_inl(d2, e) == pytest.approx(4.0 * 63 / 64, abs=1e-6)


# ---- worst-of, in both orders --------------------------------------------------------

def test_worst_and_least_both_orders():
    assert pb.worst([1.5, 7.25]) == 7.25
    assert pb.worst([7.25, 1.5]) == 7.25
    assert pb.least([310.0, 290.0]) == 290.0
    assert pb.least([290.0, 310.0]) == 290.0


def test_inl_worst_of_two_interpolators_both_orders():
    c = np.arange(64)
    a = (c * 5.625 + 2.0 * np.sin(2 * np.pi * c / 16)) % 360.0
    b = (c * 5.625 + 6.0 * np.sin(2 * np.pi * c / 16)) % 360.0
    assert pb.worst([pb.inl(a), pb.inl(b)]) == pytest.approx(6.0, abs=0.05)
    assert pb.worst([pb.inl(b), pb.inl(a)]) == pytest.approx(6.0, abs=0.05)


# ---- settle ---------------------------------------------------------------------------

def test_settle_time_known():
    t_en = 10e-9
    tk = t_en + np.arange(1, 60) * T
    ph = 100.0 + 30.0 * np.exp(-(tk - t_en) / 10e-9)   # 2 deg reached at 10 ns ln 15
    s = pb.settle_time(tk, ph, t_en, 2.0)
    k = int(np.nonzero(np.abs(ph - ph[-8:].mean()) <= 2.0)[0][0])
    assert s == pytest.approx(tk[k] - t_en)
    assert 25e-9 < s < 29e-9


def test_settle_time_unsettled_raises():
    tk = np.arange(1, 30) * T
    ph = np.linspace(0, 100, tk.size)               # still moving at the end
    with pytest.raises(pb.PiMeasureError):
        pb.settle_time(tk, ph, 0.0, 2.0)


# ---- missing or garbled input ---------------------------------------------------------

def test_garbled_inputs_raise():
    with pytest.raises(pb.PiMeasureError):
        pb.monotonicity(np.arange(63) * 5.625)             # a code missing
    with pytest.raises(pb.PiMeasureError):
        pb.inl([float("nan")] * 64)
    with pytest.raises(pb.PiMeasureError):
        pb.crossings([0, 1, 2], [0, 1], 0.5)               # lengths differ
    with pytest.raises(pb.PiMeasureError):
        pb.crossings([0, 2, 1], [0, 1, 0], 0.5)            # time not increasing
    with pytest.raises(pb.PiMeasureError):
        pb.worst([])
    with pytest.raises(pb.PiMeasureError):
        pb.rel_inl(ideal(), ideal()[:60])


def test_raw_case_missing_and_truncated(tmp_path):
    """The bench reads its waveforms with blams.raw: a missing or cut raw file raises."""
    from blams.raw import RawError, read_raw
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
    src = (CASES / "pi_truncated_raw.txt").read_bytes()
    with pytest.raises(RawError):
        read_raw(CASES / "pi_truncated_raw.txt")
    assert src.startswith(b"Title")


def test_evaluate_codes_missing_vector_raises():
    t = np.linspace(0, 20e-9, 1001)
    d = {"time": t, "v(wck_ip)": sine(t, 0.5e-9), "v(wck_in)": -sine(t, 0.5e-9)}
    with pytest.raises(KeyError):
        pb.evaluate_codes(d, 1.2)
