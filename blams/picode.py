"""Interpolator code to pin levels, as the logic's decoder drives them (plan, section 3).

Code c in 0..63: quadrant q = c // 16, step k = c % 16; phase c * 5.625 degrees.
th[j] = 1 steers unit cell j to the Q pair, th[j] = 0 to the I pair; sgn_i = 1 (sgn_q = 1)
inverts the I (Q) pair's polarity.  Thermometer order: th0 switches first.

    q  sgn_i sgn_q  cells on Q   phase at k = 0 -> 16
    0    0     0       k         +I (0)   -> +Q (90)
    1    1     0     16 - k      +Q (90)  -> -I (180)
    2    1     1       k         -I (180) -> -Q (270)
    3    0     1     16 - k      -Q (270) -> +I (360)
"""
from __future__ import annotations

CODES = 64
EDGE_OFFSET = 16  # the edge interpolator runs at c + 16 (+90 degrees of WCK, +0.5 UI)


def pins(code: int) -> dict[str, int]:
    """Levels (0/1) of sgn_i, sgn_q and th0..th15 for a code."""
    if not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code} out of 0..63")
    q, k = divmod(code, 16)
    sgn_i, sgn_q = [(0, 0), (1, 0), (1, 1), (0, 1)][q]
    on_q = k if q in (0, 2) else 16 - k
    out = {"sgn_i": sgn_i, "sgn_q": sgn_q}
    for j in range(16):
        out[f"th{j}"] = 1 if j < on_q else 0
    return out


def edge_code(code_d: int) -> int:
    return (code_d + EDGE_OFFSET) % CODES
