"""The channel's test pulse and its response through a linear network by FFT.

One UI pulse of the read bench: 625 ps between the 50 % points, linear edges of
100 ps 0-100 % (60 ps 20-80 %), amplitude 1.  Its spectrum is exact (a rectangle
convolved with a unit-area box), so the FFT response is the band-limited continuous
response sampled at dt, with the period n*dt of the discrete transform.
"""
from __future__ import annotations

import numpy as np

UI = 625e-12
EDGE = 100e-12          # 0-100 % of a linear edge: 60 ps 20-80 %
T_CENTRE = 1.0e-9       # centre of the pulse
DT = 5e-12              # sample step of every comparison
N_FFT = 1 << 15         # 164 ns period: every response here has settled long before
F_MAX = 25e9            # above this the pulse spectrum and the channel are negligible


class PulseError(RuntimeError):
    """A pulse computation that cannot be made from its inputs."""


def trapezoid_spectrum(f, width: float = UI, edge: float = EDGE,
                       t_centre: float = T_CENTRE) -> np.ndarray:
    """Fourier transform of the unit trapezoid: width between the 50 % points, linear
    0-100 % edges of `edge`, centred on t_centre."""
    if not (width > 0 and 0 <= edge < width):
        raise PulseError(f"bad pulse: width {width}, edge {edge}")
    f = np.asarray(f, float)
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * t_centre)


def trapezoid(t, width: float = UI, edge: float = EDGE, t_centre: float = T_CENTRE):
    """The unit trapezoid in time."""
    a = np.abs(np.asarray(t, float) - t_centre)
    if edge == 0:
        return (a < width / 2).astype(float)
    return np.clip((width / 2 + edge / 2 - a) / edge, 0.0, 1.0)


def fft_response(h, f_h, dt: float = DT, n: int = N_FFT, width: float = UI,
                 edge: float = EDGE, t_centre: float = T_CENTRE):
    """Response to the trapezoid of the network whose transfer function is h at the
    frequencies f_h, which must be the first len(f_h) bins of rfftfreq(n, dt) (from 0);
    above them h is taken as zero.  Returns (t, y), n samples of dt."""
    f_all = np.fft.rfftfreq(n, dt)
    h = np.asarray(h, complex)
    f_h = np.asarray(f_h, float)
    if h.ndim != 1 or h.shape != f_h.shape or len(h) == 0 or len(h) > len(f_all):
        raise PulseError("transfer function and frequencies differ in length")
    if not np.allclose(f_h, f_all[: len(h)], rtol=1e-9, atol=1e-3):
        raise PulseError("transfer function is not on the FFT's frequency bins")
    if not np.all(np.isfinite(h)):
        raise PulseError("transfer function is not finite")
    hh = np.zeros(len(f_all), complex)
    hh[: len(h)] = h
    y = np.fft.irfft(trapezoid_spectrum(f_all, width, edge, t_centre) * hh, n) / dt
    return np.arange(n) * dt, y


def fft_bins(dt: float = DT, n: int = N_FFT, f_max: float = F_MAX) -> np.ndarray:
    """The FFT's frequency bins from 0 to f_max."""
    f = np.fft.rfftfreq(n, dt)
    return f[f <= f_max]
