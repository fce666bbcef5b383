"""Measurements of the lane bench: bit comparison, energy, eye opening, sampling.

Every function checks its inputs and raises MeasureError on a missing, empty,
mismatched or non-finite input: an absent signal is never measured as zero.
"""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def _vec(x, name: str) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise MeasureError(f"{name}: needs a 1-D vector of at least 2 points")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: non-finite values")
    return a


def _time(t) -> np.ndarray:
    t = _vec(t, "time")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time: not strictly increasing")
    return t


def _bits(b, name: str) -> np.ndarray:
    a = np.asarray(b)
    if a.ndim != 1 or a.size == 0:
        raise MeasureError(f"{name}: no bits")
    if not np.all(np.isin(a, (0, 1))):
        raise MeasureError(f"{name}: values other than 0 and 1")
    return a.astype(int)


def count_errors(sent, got) -> int:
    """Bit errors between two equal-length bit sequences."""
    s, g = _bits(sent, "sent"), _bits(got, "received")
    if s.size != g.size:
        raise MeasureError(f"sent {s.size} bits, received {g.size}")
    return int(np.sum(s != g))


def align(sent, stream, max_shift: int) -> tuple[int, int]:
    """Offset k (0..max_shift) at which stream[k:k+len(sent)] best matches sent.

    Returns (offset, errors).  The stream must hold len(sent) + max_shift bits.  Ties
    take the smallest offset.  Used where the latency of a path is not fixed by the
    bench (the received word stream); the errors are counted over every sent bit.
    """
    s, r = _bits(sent, "sent"), _bits(stream, "stream")
    if max_shift < 0 or r.size < s.size + max_shift:
        raise MeasureError(f"stream of {r.size} bits too short for {s.size} + {max_shift}")
    best = None
    for k in range(max_shift + 1):
        e = int(np.sum(r[k:k + s.size] != s))
        if best is None or e < best[1]:
            best = (k, e)
    return best


def value_at(t, v, times) -> np.ndarray:
    """Linear interpolation of v at the given times, all inside the waveform."""
    t, v = _time(t), _vec(v, "signal")
    if t.size != v.size:
        raise MeasureError("time and signal differ in length")
    ts = np.atleast_1d(np.asarray(times, dtype=float))
    if ts.size == 0 or np.any(ts < t[0]) or np.any(ts > t[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(ts, t, v)


def logic_at(t, v, times, vdd: float) -> np.ndarray:
    """Logic levels of a CMOS node at the given times; a level within 20 % of VDD about
    mid-rail is not a valid logic level and raises."""
    x = value_at(t, v, times)
    bad = np.abs(x - vdd / 2) < 0.3 * vdd
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasureError(f"no valid logic level at t={np.atleast_1d(times)[k]:.4g}: {x[k]:.3f} V")
    return (x > vdd / 2).astype(int)


def energy(t, p, t0: float, t1: float) -> float:
    """Integral of power p over [t0, t1] (trapezoids, end points interpolated)."""
    t, p = _time(t), _vec(p, "power")
    if t.size != p.size:
        raise MeasureError("time and power differ in length")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0}, {t1}] not inside [{t[0]}, {t[-1]}]")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inner], [np.interp(t1, t, p)]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))


def crossings(t, v, level: float, rising: bool | None = None) -> np.ndarray:
    """Times at which v crosses level (linear interpolation); rising, falling or both."""
    t, v = _time(t), _vec(v, "signal")
    if t.size != v.size:
        raise MeasureError("time and signal differ in length")
    d = v - level
    idx = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    out = []
    for i in idx:
        up = d[i + 1] > d[i]
        if rising is not None and up != rising:
            continue
        f = d[i] / (d[i] - d[i + 1])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def eye(t, v, t_first: float, ui: float, bits, vth: float, steps: int = 64):
    """Inner eye of a waveform carrying the given bits from t_first, one per ui.

    At each of `steps` phases across the UI, the opening is the lowest sample of the
    ones minus the highest sample of the zeros (all bits of the sequence).  Returns
    (height, width_ui, best_phase_ui, errors_at_best): the height is the largest
    opening over the phases, the width the fraction of phases with a positive opening
    about vth, errors the count of samples on the wrong side of vth at the best phase.
    """
    b = _bits(bits, "bits")
    if not (np.any(b == 1) and np.any(b == 0)):
        raise MeasureError("eye needs both ones and zeros")
    if ui <= 0 or steps < 4:
        raise MeasureError("bad unit interval or phase count")
    phases = (np.arange(steps) + 0.5) / steps
    openings, errs = [], []
    n_open = 0
    for ph in phases:
        ts = t_first + (np.arange(b.size) + ph) * ui
        x = value_at(t, v, ts)
        lo1 = np.min(x[b == 1])
        hi0 = np.max(x[b == 0])
        if lo1 > vth and hi0 < vth:
            n_open += 1
        openings.append(lo1 - hi0)
        errs.append(int(np.sum((x > vth) != (b == 1))))
    openings = np.array(openings)
    # the best phase: the middle one of those within 0.1 mV of the largest opening
    top = np.nonzero(openings >= openings.max() - 1e-4)[0]
    k = int(top[len(top) // 2])
    return float(openings[k]), n_open / steps, float(phases[k]), errs[k]


def edge_phase(t, v, level: float, t_ref: float, ui: float, t0: float, t1: float) -> float:
    """Mean phase (0..1 UI, circular) of the crossings of v through level in [t0, t1],
    relative to t_ref."""
    c = crossings(t, v, level)
    c = c[(c >= t0) & (c <= t1)]
    if c.size < 4:
        raise MeasureError(f"only {c.size} crossings in the window")
    ang = 2 * np.pi * ((c - t_ref) / ui)
    m = np.angle(np.mean(np.exp(1j * ang)))
    return float((m / (2 * np.pi)) % 1.0)


def receive(t, v, vref: float, t_ref: float, ui: float, nbits: int, t0: float, t1: float):
    """A receiver that samples v against vref at the centre of each bit.

    The bit boundaries are taken from the mean phase of the crossings in [t0, t1]; bit
    k is sampled at t_ref + (k + phase + 0.5) * ui.  Returns (bits, sample_times).
    """
    ph = edge_phase(t, v, vref, t_ref, ui, t0, t1)
    ts = t_ref + (np.arange(nbits) + ph + 0.5) * ui
    x = value_at(t, v, ts)
    return (x > vref).astype(int), ts


def opening_at(t, v, t_first: float, ui: float, bits, phase: float) -> float:
    """Noiseless eye opening at one phase: the lowest sample of the ones minus the
    highest sample of the zeros, bit k sampled at t_first + (k + phase) * ui.

    Negative when the eye is closed at that phase (or the bits do not match v).
    """
    b = _bits(bits, "bits")
    if not (np.any(b == 1) and np.any(b == 0)):
        raise MeasureError("opening needs both ones and zeros")
    if not (ui > 0 and np.isfinite(ui) and np.isfinite(t_first)):
        raise MeasureError("bad unit interval or start time")
    if not (0.0 <= phase < 1.0):
        raise MeasureError(f"phase {phase} outside [0, 1)")
    x = value_at(t, v, t_first + (np.arange(b.size) + phase) * ui)
    return float(np.min(x[b == 1]) - np.max(x[b == 0]))


def clock_phase(t, v, level: float, t_ref: float, period: float, t0: float, t1: float) -> float:
    """Mean phase (0..1 of period, circular) of the rising crossings of v through level
    in [t0, t1], relative to t_ref.  Crossings that do not keep one phase (spread of
    more than about 0.07 period rms) are no clock and raise."""
    if not (period > 0 and np.isfinite(period)):
        raise MeasureError("bad period")
    c = crossings(t, v, level, rising=True)
    c = c[(c >= t0) & (c <= t1)]
    if c.size < 4:
        raise MeasureError(f"only {c.size} rising crossings in the window")
    z = np.mean(np.exp(2j * np.pi * (c - t_ref) / period))
    if abs(z) < 0.9:
        raise MeasureError(f"rising crossings spread over the period (|mean| {abs(z):.2f})")
    return float((np.angle(z) / (2 * np.pi)) % 1.0)


def wrap_deg(x):
    """Angles in degrees wrapped into (-180, 180]."""
    y = np.mod(np.asarray(x, dtype=float) + 180.0, 360.0) - 180.0
    y = np.where(y == -180.0, 180.0, y)
    return float(y) if np.ndim(y) == 0 else y


def circular_mean_deg(deg) -> float:
    """Circular mean of angles in degrees, in [0, 360)."""
    a = np.asarray(deg, dtype=float).ravel()
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise MeasureError("circular mean: no angle, or a non-finite one")
    r = np.radians(a)
    m = float(np.degrees(np.arctan2(np.mean(np.sin(r)), np.mean(np.cos(r)))) % 360.0)
    return 0.0 if m >= 360.0 else m


def phase_deg(t_ref, t_edges, period: float) -> np.ndarray:
    """Phase in degrees, [0, 360), of each edge against the latest reference edge at or
    before it.  An edge with no reference edge within 1.5 periods before it raises."""
    r = np.asarray(t_ref, dtype=float)
    e = np.asarray(t_edges, dtype=float)
    if not period > 0:
        raise MeasureError("period must be positive")
    if r.ndim != 1 or r.size == 0 or e.ndim != 1 or e.size == 0:
        raise MeasureError("phase_deg: no reference or no edge")
    if np.any(np.diff(r) <= 0):
        raise MeasureError("phase_deg: reference edges not increasing")
    k = np.searchsorted(r, e, side="right") - 1
    if np.any(k < 0):
        raise MeasureError("phase_deg: an edge comes before every reference edge")
    lag = e - r[k]
    if np.any(lag > 1.5 * period):
        raise MeasureError("phase_deg: reference edges missing before an edge")
    return np.mod(lag / period * 360.0, 360.0)


def settle_time(t, dev, tol: float, t_start: float, interpolate: bool = True) -> float:
    """Time from t_start until |dev| stays within tol for good.

    dev is the deviation from the final value, sampled at times t (a waveform, or one
    value per clock edge with interpolate=False, when the settling instant is the first
    sample that is within tol).  A deviation beyond tol at the last sample, or no
    sample after t_start, raises.
    """
    t, d = _time(t), np.abs(_vec(dev, "deviation"))
    if t.size != d.size:
        raise MeasureError("time and deviation differ in length")
    if not tol > 0:
        raise MeasureError("tolerance must be positive")
    sel = t >= t_start
    if np.count_nonzero(sel) < 2:
        raise MeasureError("too few samples after the start")
    ts, ds = t[sel], d[sel]
    if ds[-1] > tol:
        raise MeasureError("not settled at the end of the run")
    out = np.nonzero(ds > tol)[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    if not interpolate:
        return float(ts[i + 1] - t_start)
    f = (ds[i] - tol) / (ds[i] - ds[i + 1])
    return float(ts[i] + f * (ts[i + 1] - ts[i]) - t_start)


def c2q(t, x, y, t_clock: float, vdd: float, window: float):
    """Clock-to-output delay of a clocked comparator with a precharged output pair x, y.

    From the clock edge t_clock to |x - y| reaching vdd/2; the decision is 1 when y is
    above x.  Returns (seconds, decision), or (inf, None) when the pair does not part
    by vdd/2 within `window` (an unresolved trial).  A pair already apart at the clock
    edge (no precharge) raises.
    """
    t = _time(t)
    x, y = _vec(x, "x"), _vec(y, "y")
    if not (t.size == x.size == y.size):
        raise MeasureError("c2q: vectors of unequal length")
    if not (t[0] <= t_clock and t_clock + window <= t[-1]):
        raise MeasureError("c2q: the window lies outside the waveform")
    sel = (t >= t_clock) & (t <= t_clock + window)
    ts, ds = t[sel], (y - x)[sel]
    if ts.size < 2:
        raise MeasureError("c2q: no samples after the clock edge")
    hit = np.nonzero(np.abs(ds) >= vdd / 2)[0]
    if hit.size == 0:
        return float("inf"), None
    i = int(hit[0])
    if i == 0:
        raise MeasureError("c2q: output pair already apart at the clock edge")
    a, b = abs(ds[i - 1]), abs(ds[i])
    tq = ts[i - 1] + (vdd / 2 - a) / (b - a) * (ts[i] - ts[i - 1])
    return float(tq - t_clock), (1 if ds[i] > 0 else 0)


def nearest_edges(t, v, level: float, planned, tol: float) -> np.ndarray:
    """The rising crossing of level nearest each planned time; one farther than tol
    from its planned time raises."""
    tc = crossings(t, v, level, rising=True)
    if tc.size == 0:
        raise MeasureError("no rising edge at all")
    out = []
    for tp in np.atleast_1d(np.asarray(planned, dtype=float)):
        k = int(np.argmin(np.abs(tc - tp)))
        if abs(tc[k] - tp) > tol:
            raise MeasureError(f"edge {abs(tc[k] - tp) * 1e12:.1f} ps off plan at "
                               f"{tp * 1e9:.3f} ns (more than {tol * 1e12:.0f} ps)")
        out.append(float(tc[k]))
    return np.array(out)
