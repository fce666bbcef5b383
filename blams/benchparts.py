"""Bench parts as SPICE text: sources with real impedance and real edges.

These stand outside the IP.  Levels are written as expressions of the deck's
parameters vdd and vddq, so one text serves every corner.

- wck(): the quadrature WCK at 800 MHz as differential CML through 50 ohm per leg.
  Each leg swings from vdd-0.6 to vdd-0.2 (0.4 V single-ended, 0.8 V peak-to-peak
  differential, common mode vdd-0.4); trapezoid with 250 ps 0-100 % ramps (about
  150 ps 20-80 %), 375 ps flat tops.  Q lags I by 90 degrees (312.5 ps).  Nodes
  wck_ip, wck_in, wck_qp, wck_qn.  Rising edge of ip (mid-ramp) at t0 + k*1.25 ns.
- static(): a logic level from a DC source through 1 kohm (control pins).
- digital(): a logic waveform, PWL with 50 ps 0-100 % edges, through 100 ohm.
"""
from __future__ import annotations

WCK_PERIOD = 1.25e-9
WCK_RAMP = 250e-12
UI = 625e-12


def _trap(name: str, node: str, lo: str, hi: str, t_rise_mid: float, period: float,
          ramp: float, rser: float) -> str:
    # pulse(V1 V2 TD TR TF PW PER): first ramp starts at td so its middle is t_rise_mid
    td = t_rise_mid - ramp / 2
    while td < 0:
        td += period
    pw = period / 2 - ramp
    return (f"v{name} {node}_src 0 pulse({{{lo}}} {{{hi}}} {td:.6g} {ramp:.6g} {ramp:.6g} "
            f"{pw:.6g} {period:.6g})\n"
            f"r{name} {node}_src {node} {rser}\n")


def wck(t0: float = 0.5e-9, prefix: str = "wck") -> str:
    """Differential quadrature CML clock; I rises (mid-ramp) at t0 + k*1.25 ns."""
    lo, hi = "vdd-0.6", "vdd-0.2"
    p = WCK_PERIOD
    q = t0 + p / 4
    s = "* bench WCK: 800 MHz quadrature CML, 50 ohm per leg, 250 ps ramps\n"
    s += _trap(f"{prefix}ip", f"{prefix}_ip", lo, hi, t0, p, WCK_RAMP, 50)
    s += _trap(f"{prefix}in", f"{prefix}_in", hi, lo, t0, p, WCK_RAMP, 50)
    s += _trap(f"{prefix}qp", f"{prefix}_qp", lo, hi, q, p, WCK_RAMP, 50)
    s += _trap(f"{prefix}qn", f"{prefix}_qn", hi, lo, q, p, WCK_RAMP, 50)
    return s


def static(name: str, node: str, high: bool, supply: str = "vdd") -> str:
    """A control pin held at 0 or at the supply through 1 kohm."""
    v = f"{{{supply}}}" if high else "0"
    return f"v{name} {node}_src 0 dc {v}\nr{name} {node}_src {node} 1k\n"


def digital(name: str, node: str, times: list[float], levels: list[int],
            supply: str = "vdd", edge: float = 50e-12, rser: float = 100) -> str:
    """A logic waveform: level[k] from times[k] on, 50 ps edges, through 100 ohm."""
    if len(times) != len(levels) or not times:
        raise ValueError("digital(): one level per time")
    pts = [(0.0, levels[0])]
    for t, lv in zip(times[1:], levels[1:]):
        if lv != pts[-1][1]:
            pts.append((t, pts[-1][1]))
            pts.append((t + edge, lv))
    body = " ".join(f"{t:.6g} {{{supply}*{lv}}}" for t, lv in pts)
    return f"v{name} {node}_src 0 pwl({body})\nr{name} {node}_src {node} {rser}\n"


def pwl_bits(name: str, node: str, t0: float, ui: float, bits: list[int], lo: str, hi: str,
             ramp: float = 100e-12, before: int | None = None, after: int | None = None,
             t_end: float | None = None) -> str:
    """A voltage source carrying bits from t0, one per ui, with linear ramps of `ramp`
    (0-100 %) centred on the bit boundaries; `before` / `after` hold the level outside.

    lo and hi are parameter expressions (e.g. "0" and "vddq").  Unloaded: the caller
    puts its own source impedance behind it.
    """
    if not bits:
        raise ValueError("pwl_bits(): no bits")
    seq = ([before] if before is not None else [bits[0]]) + list(bits) + \
          ([after] if after is not None else [bits[-1]])
    lv = {0: f"{{{lo}}}", 1: f"{{{hi}}}"}
    pts = [(0.0, seq[0])]
    for k in range(1, len(seq)):
        tb = t0 + (k - 1) * ui          # boundary into seq[k]
        if seq[k] != seq[k - 1]:
            pts.append((tb - ramp / 2, seq[k - 1]))
            pts.append((tb + ramp / 2, seq[k]))
    if pts[1:] and pts[1][0] <= 0:
        raise ValueError("pwl_bits(): first boundary too close to t = 0")
    if t_end is not None:
        pts.append((t_end, seq[-1]))
    body = " ".join(f"{t:.6g} {lv[x]}" for t, x in pts)
    return f"v{name} {node} 0 pwl({body})\n"


def pwl_levels(name: str, node: str, events: list[tuple[float, float]], ramp: float = 100e-12) -> str:
    """A 0..1 control waveform: events (t, level) switch linearly over `ramp` from t."""
    pts = [(0.0, events[0][1])]
    for t, lv in events[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + ramp, lv))
    body = " ".join(f"{t:.6g} {lv:g}" for t, lv in pts)
    return f"v{name} {node} 0 pwl({body})\n"


def pod_driver(name: str, pad: str, src: str, en: str, r_ohm: float = 40.0) -> str:
    """A POD driver of r_ohm: Thevenin source node `src` (0 or VDDQ with real edges)
    behind r_ohm, enabled by the 0..1 control node `en` (off: high impedance)."""
    return f"b{name} {src} {pad} i = v({en})*(v({src})-v({pad}))/{r_ohm}\n"


def termination(name: str, pad: str, rail: str, en: str, r_ohm: float = 60.0) -> str:
    """r_ohm from pad to the rail node, enabled by the 0..1 control node `en`."""
    return f"b{name} {rail} {pad} i = v({en})*(v({rail})-v({pad}))/{r_ohm}\n"
