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
