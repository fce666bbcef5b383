"""Bit error rate against sampling phase at one threshold (the bathtub) of a statistical eye.

At phase t and threshold v_th, over random bits,

    BER(t) = P(v(t) < v_th, b_n = 1) + P(v(t) > v_th, b_n = 0)

from the eye's joint densities (model/stateye.py, Eye.ones() and Eye.zeros(): each row
sums to 1/2), which already hold the ISI, both neighbours' crosstalk, the Gaussian noise
and the sampling jitter.  Between grid points each side's cumulative is interpolated
linearly in its logarithm, as Eye.contours() inverts it, so that the bathtub at the
1e-12 contour's voltage reads 1e-12 for that side.
"""
from __future__ import annotations

import math

import numpy as np

from .params import ModelError


def _tail_mass(p: np.ndarray, v: np.ndarray, v_th: float) -> np.ndarray:
    """Mass of each row of p (on the rising grid v) at or below v_th."""
    if not v[0] <= v_th <= v[-1]:
        raise ModelError(f"threshold {v_th:.4f} V outside the density grid")
    cum = np.cumsum(p, axis=1)
    i = int(np.searchsorted(v, v_th, side="right")) - 1
    if i >= v.size - 1:
        return cum[:, -1]
    f = (v_th - v[i]) / (v[i + 1] - v[i])
    lo, hi = cum[:, i], cum[:, i + 1]
    out = lo + f * (hi - lo)
    # log-linear where both ends are positive
    both = (lo > 0) & (hi > 0)
    out[both] = np.exp((1 - f) * np.log(lo[both]) + f * np.log(hi[both]))
    return out


def error_rate(ones: np.ndarray, zeros: np.ndarray, v: np.ndarray, v_th: float) -> np.ndarray:
    """BER at each phase row: the ones at or below v_th plus the zeros above it."""
    ones, zeros, v = np.asarray(ones, float), np.asarray(zeros, float), np.asarray(v, float)
    if ones.ndim != 2 or ones.shape != zeros.shape or ones.shape[1] != v.size:
        raise ModelError("densities and grid differ in shape")
    if v.size < 2 or np.any(np.diff(v) <= 0):
        raise ModelError("density grid not rising")
    if not (np.all(np.isfinite(ones)) and np.all(np.isfinite(zeros))) \
            or np.any(ones < 0) or np.any(zeros < 0):
        raise ModelError("densities: negative or not finite")
    mass = ones.sum(axis=1) + zeros.sum(axis=1)
    if np.any(np.abs(mass - 1.0) > 1e-6):
        raise ModelError(f"densities sum to {mass.min():.6g} .. {mass.max():.6g}, not 1")
    # zeros above v_th: the same sum from the top of the grid down
    upper = _tail_mass(zeros[:, ::-1], -v[::-1], -v_th)
    return _tail_mass(ones, v, v_th) + upper


def bathtub(eye, v_threshold: float) -> tuple[np.ndarray, np.ndarray]:
    """Phases (s after bit n's leading edge leaves the DRAM) and BER of an Eye."""
    return eye.t, error_rate(eye.ones(), eye.zeros(), eye.grid.v, v_threshold)


def opening(t: np.ndarray, ber: np.ndarray, level: float) -> tuple[float, float]:
    """Phases (left, right) where BER rises through `level` either side of its lowest
    point, linear in log10(BER) between phases."""
    t, ber = np.asarray(t, float), np.asarray(ber, float)
    if t.ndim != 1 or t.shape != ber.shape or t.size < 3:
        raise ModelError("bathtub: phases and BER differ in shape")
    if not 0 < level < 0.5:
        raise ModelError(f"BER level {level} outside (0, 0.5)")
    if np.any(~np.isfinite(ber)) or np.any(ber < 0):
        raise ModelError("bathtub: BER negative or not finite")
    k = int(np.argmin(ber))
    if ber[k] >= level:
        raise ModelError(f"bathtub closed: lowest BER {ber[k]:.3g} at or above {level:g}")
    left, right = k, k
    while left > 0 and ber[left - 1] < level:
        left -= 1
    while right < ber.size - 1 and ber[right + 1] < level:
        right += 1
    if left == 0 or right == ber.size - 1:
        raise ModelError("bathtub open past the computed phases")
    lg = np.log10(np.maximum(ber, 1e-300))
    x = math.log10(level)

    def cross(i, j):
        return t[i] + (t[j] - t[i]) * (x - lg[i]) / (lg[j] - lg[i])

    return cross(left - 1, left), cross(right, right + 1)
