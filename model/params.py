"""Block parameters of one corner, as blams.blocks writes them, and the quantities the
model derives from them: edge responses carried past their span, interpolator phase
against code, the trim DAC's trip-point shift.

Units follow the parameter file: seconds and volts unless a key says otherwise.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from blams.picode import EDGE_OFFSET as EDGE_CODE_OFFSET

UI_S = 625e-12
WCK_PERIOD_S = 2 * UI_S
CODES = 64
PINS = ("ckd", "ckdb", "cke", "ckeb")
SLICERS = ("t0d", "t0e", "t1d", "t1e")
SETTLE_KEYS = ("pi", "cml2cmos", "term", "vref", "samplers")
MIN_SPAN_S = 30e-9

# tail carried past the arrays: until a pulse cursor falls below this, at most T_TAIL_MAX
CURSOR_FLOOR_V = 10e-6
T_TAIL_MAX_S = 1e-6
# a residual below this at the end of the arrays is taken as settled
RESIDUAL_SETTLED_V = 1e-3
OFFSET_SIGN_TOL_MV = 1.0


class ModelError(ValueError):
    """Parameters the model cannot use: missing, garbled or out of their range."""


# ---- reading and checking -------------------------------------------------------------

def load(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ModelError(f"{path}: not JSON ({err})") from err
    check(params)
    return params


def _number(d: dict, key: str, where: str) -> float:
    if key not in d:
        raise ModelError(f"{where}.{key}: missing")
    x = d[key]
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ModelError(f"{where}.{key}: not a finite number ({x!r})")
    return float(x)


def _array(d: dict, key: str, where: str, n: int | None = None) -> np.ndarray:
    if key not in d:
        raise ModelError(f"{where}.{key}: missing")
    try:
        a = np.asarray(d[key], dtype=float)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{where}.{key}: not a list of numbers") from err
    if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)):
        raise ModelError(f"{where}.{key}: needs a list of finite numbers")
    if n is not None and a.size != n:
        raise ModelError(f"{where}.{key}: {a.size} values, expected {n}")
    return a


def _section(params: dict, key: str) -> dict:
    if key not in params:
        raise ModelError(f"{key}: missing")
    if not isinstance(params[key], dict):
        raise ModelError(f"{key}: not a table")
    return params[key]


def check(params: dict) -> None:
    """Every key of the block-parameter schema present, finite and in range."""
    if not isinstance(params, dict):
        raise ModelError("parameters: not a table")
    if not isinstance(params.get("corner"), str):
        raise ModelError("corner: missing or not a name")
    for key in ("vdd", "vddq", "temp", "ui_s", "vref_v", "cpu_s"):
        _number(params, key, "")
    if abs(params["ui_s"] - UI_S) > 1e-15:
        raise ModelError(f"ui_s: {params['ui_s']} is not 625 ps")

    read = _section(params, "read")
    dt = _number(read, "dt_s", "read")
    span = _number(read, "t_span_s", "read")
    if not 0 < dt <= 20e-12:
        raise ModelError(f"read.dt_s: {dt} outside (0, 20 ps]")
    if span < MIN_SPAN_S:
        raise ModelError(f"read.t_span_s: {span * 1e9:.1f} ns, at least 30 ns needed")
    n = int(round(span / dt))
    for key in ("rise_v", "fall_v"):
        a = _array(read, key, "read")
        if abs(a.size - n) > 1:
            raise ModelError(f"read.{key}: {a.size} samples do not span {span} s at {dt} s")
    v_high, v_low = _number(read, "v_high", "read"), _number(read, "v_low", "read")
    if not v_low < params["vref_v"] < v_high:
        raise ModelError(f"vref_v {params['vref_v']} not between read.v_low and read.v_high")
    rise, fall = np.asarray(read["rise_v"], float), np.asarray(read["fall_v"], float)
    swing = v_high - v_low
    for name, a, start in (("rise_v", rise, v_low), ("fall_v", fall, v_high)):
        if abs(a[0] - start) > 0.02 * swing:
            raise ModelError(f"read.{name} does not start at its settled level")
        if abs(a[-1] - (v_low + v_high - start)) > 0.25 * swing:
            raise ModelError(f"read.{name} ends {abs(a[-1] - start) * 1e3:.0f} mV from its"
                             " start: the span is too short or the levels do not match")

    fext = _section(params, "fext")
    for key in ("a_rise_v", "a_fall_v", "b_rise_v", "b_fall_v"):
        a = _array(fext, key, "fext")
        if abs(a.size - n) > 1:
            raise ModelError(f"fext.{key}: {a.size} samples, the read arrays hold {n}")
    if fext.get("victim_level") not in ("high", "low"):
        raise ModelError("fext.victim_level: missing or not 'high' / 'low'")

    sampler = _section(params, "sampler")
    for key in ("vstar_mv", "c2q0_ps", "tau_ps", "aperture_data_ps", "aperture_edge_ps",
                "offset_data_mv", "offset_edge_mv", "trim_lsb_mv"):
        _number(sampler, key, "sampler")
    if sampler["vstar_mv"] < 0 or sampler["trim_lsb_mv"] <= 0:
        raise ModelError("sampler.vstar_mv or trim_lsb_mv out of range")
    codes = _array(sampler, "trim_codes", "sampler")
    if np.any(np.diff(codes) <= 0) or np.any(codes != np.round(codes)):
        raise ModelError("sampler.trim_codes: not increasing whole codes")
    for c in (-31, -16, -1, 0, 1, 16, 31):
        if c not in codes:
            raise ModelError(f"sampler.trim_codes: code {c:+d} not measured")
    tables = {"trim_trip_mv": "offset_data_mv", "trim_trip_edge_mv": "offset_edge_mv"}
    for table, key in tables.items():
        if table not in sampler and table != "trim_trip_mv":
            continue
        trip = _array(sampler, table, "sampler", codes.size)
        if np.any(np.diff(trip) <= 0):
            # a positive code has the sign bit set, which must raise the trip point
            raise ModelError(f"sampler.{table}: trip point not rising with the signed code")
        # a slicer with a positive offset says 1 too readily: it trips at minus its offset
        trip0 = float(np.interp(0.0, codes, trip))
        if abs(trip0 + sampler[key]) > OFFSET_SIGN_TOL_MV:
            raise ModelError(f"sampler.{key} = {sampler[key]:+.2f} mV against a trip point of "
                             f"{trip0:+.2f} mV at code 0 in {table}: offset sign swapped?")

    pi = _section(params, "pi")
    phase = _section(pi, "phase_deg")
    for pin in PINS:
        a = _array(phase, pin, "pi.phase_deg", CODES)
        if np.any(a < 0) or np.any(a >= 360):
            raise ModelError(f"pi.phase_deg.{pin}: phases outside [0, 360)")

    settle = _section(params, "settle_ns")
    for key in SETTLE_KEYS:
        if _number(settle, key, "settle_ns") < 0:
            raise ModelError(f"settle_ns.{key}: negative")
    for key in ("idle_ua", "active_ua"):
        for name in _section(params, key):
            _number(params[key], name, key)


# ---- read and crosstalk responses -----------------------------------------------------

def power_tail(t, res, t_end):
    """Fit res(t) = res(t_end) * (t / t_end)^-alpha over the last half of the span.

    The skin loss gives the step a residual falling about as t^-0.6; an exponential
    fitted at 30 ns would drop it far too early.
    """
    sel = t >= 0.5 * t_end
    if np.any(res[sel] <= 0):
        raise ModelError("read response: residual changes sign in the last half of its "
                         "span, the tail cannot be carried on")
    slope = np.polyfit(np.log(t[sel]), np.log(res[sel]), 1)[0]
    alpha = -slope
    if not 0.1 <= alpha <= 3.0:
        raise ModelError(f"read response: tail exponent {alpha:.2f} outside 0.1 .. 3")
    return alpha


class Edges:
    """Change of the victim's slicer input for one edge at t = 0, as functions of t.

    rise: 0 -> swing, fall: 0 -> -swing (the victim's own edges, double-edge response);
    a_rise, a_fall, b_rise, b_fall: crosstalk of a neighbour's edge.  The victim's
    arrays are carried past the span with a power-law residual until a cursor falls
    below CURSOR_FLOOR_V (t_tail); crosstalk holds its last value.
    """

    def __init__(self, params: dict):
        check(params)
        read, fext = params["read"], params["fext"]
        self.dt = float(read["dt_s"])
        self.v_high = float(read["v_high"])
        self.v_low = float(read["v_low"])
        self.swing = self.v_high - self.v_low
        rise = np.asarray(read["rise_v"], float) - self.v_low
        fall = np.asarray(read["fall_v"], float) - self.v_high
        n = min(rise.size, fall.size)
        self.t_span = n * self.dt
        tails = [self._tail(rise[:n]), self._tail(-fall[:n])]
        self.alpha_rise, self.alpha_fall = tails[0][0], tails[1][0]
        self.t_tail = max(t for _, t in tails)
        self.rise = self._carried(rise[:n], self.alpha_rise)
        self.fall = -self._carried(-fall[:n], self.alpha_fall)
        self.fext = {k: np.asarray(fext[f"{k}_v"], float)[:n]
                     for k in ("a_rise", "a_fall", "b_rise", "b_fall")}

    def _tail(self, step):
        """Exponent of the residual and the time at which its cursors, UI * alpha * res / t,
        fall below the floor (the arrays' span when the step has settled)."""
        t = np.arange(step.size) * self.dt
        res = self.swing - step
        if abs(res[-1]) < RESIDUAL_SETTLED_V:
            return 0.0, step.size * self.dt
        alpha = power_tail(t, res, t[-1])
        t_stop = t[-1]
        while t_stop < T_TAIL_MAX_S:
            if UI_S * alpha * res[-1] * (t_stop / t[-1]) ** -alpha / t_stop < CURSOR_FLOOR_V:
                break
            t_stop *= 1.1
        return alpha, min(t_stop, T_TAIL_MAX_S)

    def _carried(self, step, alpha):
        """step continued to t_tail with res(t) = res(t_end) (t / t_end)^-alpha."""
        t_end = (step.size - 1) * self.dt
        t_more = t_end + self.dt * np.arange(1, int(round((self.t_tail - t_end) / self.dt)))
        if alpha == 0.0 or t_more.size == 0:
            return np.concatenate([step, np.full(t_more.size, step[-1])])
        res_end = self.swing - step[-1]
        return np.concatenate([step, self.swing - res_end * (t_more / t_end) ** -alpha])

    @staticmethod
    def _at(table, dt, tau):
        """Linear interpolation of a response at delays tau; 0 before, last value after."""
        x = np.asarray(tau, float) / dt
        i = np.floor(x).astype(np.int64)
        f = x - i
        last = table.size - 1
        inside = (i >= 0) & (i < last)
        j = np.clip(i, 0, last - 1)
        v = table[j] * (1 - f) + table[j + 1] * f
        return np.where(inside, v, np.where(i < 0, 0.0, table[last]))

    def victim(self, kind: str, tau):
        return self._at(self.rise if kind == "rise" else self.fall, self.dt, tau)

    def neighbour(self, kind: str, tau):
        return self._at(self.fext[kind], self.dt, tau)

    def residual(self, kind: str) -> float:
        """What the victim's edge still lacks of the full step at t_tail (the lumped rest)."""
        if kind == "rise":
            return float(self.swing - self.rise[-1])
        return float(self.swing + self.fall[-1])

    def vref_slope(self, vref: float) -> float:
        """Smaller of the rising and falling slopes (V/s) where the edge crosses VREF."""
        slopes = []
        for table, start in ((self.rise, self.v_low), (-self.fall, self.v_high)):
            level = abs(vref - start)
            k = int(np.argmax(table >= level))
            if table[k] < level or k == 0:
                raise ModelError("read response never crosses VREF")
            slopes.append((table[k] - table[k - 1]) / self.dt)
        return min(slopes)

    def vref_crossing(self, vref: float) -> float:
        """Mean of the rising and falling edges' VREF crossing times (s after the edge)."""
        times = []
        for table, start in ((self.rise, self.v_low), (-self.fall, self.v_high)):
            level = abs(vref - start)
            k = int(np.argmax(table >= level))
            f = (level - table[k - 1]) / (table[k] - table[k - 1])
            times.append((k - 1 + f) * self.dt)
        return float(np.mean(times))


def victim_voltage(edges: Edges, bits, boundaries, times, level_before: int = 1):
    """Victim's slicer input at `times` for bits whose leading edges leave at `boundaries`.

    v(t) = level(b_before) + sum_k [b_k > b_(k-1)] rise(t - t_k) + [b_k < b_(k-1)] fall(t - t_k)
    """
    b = np.asarray(bits, dtype=np.int8)
    tk = np.asarray(boundaries, float)
    times = np.atleast_1d(np.asarray(times, float))
    prev = np.concatenate([[level_before], b[:-1]])
    v = np.full(times.shape, edges.v_high if level_before else edges.v_low)
    up, down = np.nonzero(b > prev)[0], np.nonzero(b < prev)[0]
    if up.size:
        v += edges.victim("rise", times[:, None] - tk[None, up]).sum(axis=1)
    if down.size:
        v += edges.victim("fall", times[:, None] - tk[None, down]).sum(axis=1)
    return v


def crosstalk_voltage(edges: Edges, name: str, bits, boundaries, times, level_before: int = 0):
    """Change of the victim's input from neighbour `name` ("a" or "b"): the same sum over
    its own edges through its crosstalk responses."""
    b = np.asarray(bits, dtype=np.int8)
    tk = np.asarray(boundaries, float)
    times = np.atleast_1d(np.asarray(times, float))
    prev = np.concatenate([[level_before], b[:-1]])
    v = np.zeros(times.shape)
    up, down = np.nonzero(b > prev)[0], np.nonzero(b < prev)[0]
    if up.size:
        v += edges.neighbour(f"{name}_rise", times[:, None] - tk[None, up]).sum(axis=1)
    if down.size:
        v += edges.neighbour(f"{name}_fall", times[:, None] - tk[None, down]).sum(axis=1)
    return v


# ---- interpolator ---------------------------------------------------------------------

class Interpolators:
    """Phase (degrees of WCK against WCK I rising) of each sampler clock pin at a code.

    ckd, ckdb: data interpolator at code c; cke, ckeb: edge interpolator at c + EDGE_CODE_OFFSET.
    Codes may be fractional: phases in between are linear on the unwrapped table.
    """

    def __init__(self, params: dict):
        table = params["pi"]["phase_deg"]
        self.unwrapped = {p: np.unwrap(np.asarray(table[p], float), period=360.0) for p in PINS}
        for p, u in self.unwrapped.items():
            if abs(u[-1] - u[0] - 360.0 * (CODES - 1) / CODES) > 90.0:
                raise ModelError(f"pi.phase_deg.{p}: 64 codes do not span one turn")

    def phase(self, pin: str, code: float) -> float:
        u = self.unwrapped[pin]
        turns, c = divmod(float(code), CODES)
        i = int(c)
        f = c - i
        nxt = u[i + 1] if i + 1 < CODES else u[0] + 360.0
        return u[i] + f * (nxt - u[i]) + 360.0 * turns

    def pin_phase(self, pin: str, code_d: float) -> float:
        """Phase of a pin when the data interpolator is at code_d."""
        code = code_d + EDGE_CODE_OFFSET if pin in ("cke", "ckeb") else code_d
        return self.phase(pin, code)

    def delays(self, code_d: float) -> dict:
        """Each pin's rising edge against WCK I (s), the data clock in [0, T) and the others
        unwrapped about it: ckdb about +T/2, cke and ckeb EDGE_CODE_OFFSET codes after
        ckd and ckdb."""
        d = self.pin_phase("ckd", code_d) % 360.0
        out = {"ckd": d}
        edge = EDGE_CODE_OFFSET * 360.0 / CODES
        for pin, nominal in (("ckdb", 180.0), ("cke", edge), ("ckeb", 180.0 + edge)):
            rel = (self.pin_phase(pin, code_d) - d - nominal + 180.0) % 360.0 - 180.0
            out[pin] = d + nominal + rel
        return {p: v / 360.0 * WCK_PERIOD_S for p, v in out.items()}


# ---- trim DAC -------------------------------------------------------------------------

def signed_trim(code6: int) -> int:
    """Pin code (bit 5 sign, bits 4..0 magnitude) to the signed code: sign 1 -> +m."""
    if isinstance(code6, bool) or not isinstance(code6, (int, np.integer)) or not 0 <= code6 < 64:
        raise ModelError(f"trim code {code6!r} outside 0..63")
    m = int(code6) & 31
    return m if code6 & 32 else -m


class TrimDac:
    """Shift of a slicer's trip point (V) against its signed trim code, from the table
    (the edge slicers' own table where the block runs give one)."""

    def __init__(self, params: dict, kind: str = "data"):
        s = params["sampler"]
        self.codes = np.asarray(s["trim_codes"], float)
        table = "trim_trip_mv"
        if kind == "edge" and "trim_trip_edge_mv" in s:
            table = "trim_trip_edge_mv"
        trip = np.asarray(s[table], float) * 1e-3
        self.shift = trip - np.interp(0.0, self.codes, trip)

    def trip_shift(self, code6: int) -> float:
        return float(np.interp(signed_trim(code6), self.codes, self.shift))

    def step(self, code: float) -> float:
        """Trip-point shift (V) at a signed code, fractional codes linear between."""
        if not -31 <= code <= 31:
            raise ModelError(f"trim code {code} outside -31..31")
        return float(np.interp(code, self.codes, self.shift))

    def residual_bound(self) -> float:
        """Half the largest step the calibration can land between (V): adjacent measured
        codes, or the mean step over a measured span where codes were skipped."""
        steps = np.diff(self.shift) / np.diff(self.codes)
        return 0.5 * float(np.max(np.abs(steps)))
