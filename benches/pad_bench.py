#!/usr/bin/env python3
"""Bench `pad`: the DQ pad node, its termination and the write driver (schematic).

    python3 benches/pad_bench.py [--corner tt|slow|fast]

Three ngspice runs, one after the other, each in its own folder:

1. pad_dc (operating point): copies of term60 and of predrv + drv40, each copy's pad
   held by a DC source through 1 ohm.  Resistances use the cells' own pin voltages.
   - term_ohm: large-signal (vddq - V) / I at V = 0.49 V (the read low level), term on.
   - term_ohm_min / _max: small-signal dV/dI (two points 10 mV apart) at the pad
     voltages 0.45, 0.7, 1.0 and 1.26 V (clipped to vddq + 0.06 V), term on.
   - term_off_leak_ua: largest |I| into the pad pin of term60 off, same voltages.
   - drv_pu_ohm / drv_pd_ohm: large-signal at V = 0.85 V (mid-swing of the write),
     (vddq - V) / I and V / I, the other leg off, term60 not connected (its off
     leakage, printed above, is below 1e-5 of the driver current).
   - drv_pu_ohm_min/_max, drv_pd_ohm_min/_max: small-signal at the four pad voltages.
2. pad_cap (ac, read mode: term on, driver tristated by predrv with oe = 0): a source
   of 25 ohm drives the pad; C = Im(Y)/(2 pi 800 MHz) with Y = I/V at the pad.
   cap_ff is the largest over three pad bias points (read low 0.49 V, mid 0.85 V,
   high = vddq) and holds pad_esd + term60 + predrv/drv40 + an estimate of the
   samplers' input (40 fF, a bench capacitor until the samplers' netlist exists) +
   the lane wire to them (100 um x 0.15 fF/um = 15 fF, a bench capacitor).  The same
   run gives each block alone at each bias (the split).  Every drv40 copy has its own
   predrv, which holds its gates (oe = 0) as in the lane.
   pole_ghz = 1 / (2 pi 25 ohm cap_ff).
3. pad_edge (transient, write mode: term off): predrv driving drv40 from a bench
   digital source (blams.benchparts.digital: 50 ps edges through 100 ohm) for d and
   oe, into a stand-in for the DRAM end: 60 ohm to vddq in parallel with 200 fF at the
   pad (the channel comes later), with pad_esd, term60 off and the same sampler and
   wire estimates.  drv_rise_ps / drv_fall_ps: 20-80 % of the settled pad swing.
   drv_delay_ps: d (vdd/2) to pad (mid-swing), worse of rise and fall; predrv_skew_ps:
   |rise delay - fall delay| of the pad, the pull-up against the pull-down edge.
   predrv_delay_ps: d to pu_b / pd (vdd/2), the largest.  predrv_bbm_ps: the smaller
   of the two break-before-make gaps (leaving gate at vdd/2 to arriving gate at vdd/2;
   negative would be make-before-break).  crowbar_fc: the charge that flows through
   both legs at once over an edge (worse edge), from drv40's own supply pins.  cin_d_ff / cin_oe_ff: charge drawn from the
   bench source over an edge, divided by vdd (mean of both edges for d; oe's falling
   edge, which also checks the tristate).

Figures go to stdout as `name = number`; other lines start with "# ".  Any failed
simulation, missing vector or unmeasurable edge raises, and the script exits 1.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from blams import benchparts, spice  # noqa: E402
from blams import measure as bm  # noqa: E402
from blams.raw import read_raw  # noqa: E402

FREQ = 800e6                 # capacitance read at the Nyquist frequency of 1.6 Gb/s
R_SRC = 25.0                 # source behind the pad in the ac run (plan: pole behind ~25 ohm)
C_SAMPLERS = 40e-15          # estimate of the samplers' input until lane/samplers.sp exists
C_WIRE = 15e-15              # lane wire pad -> samplers, 100 um x 0.15 fF/um
R_DRAM, C_DRAM = 60.0, 200e-15   # DRAM-end stand-in for the write edges
V_READ_LOW = 0.49            # read low level, plan section 2
V_MID = 0.85                 # mid-swing of the write (and of the read)
DV = 0.005                   # half step of the small-signal resistance


class PadError(RuntimeError):
    """A measurement that cannot be made from what the simulation gave."""


# ---- measurements (tested in tests/test_pad.py) ------------------------------------

def _finite(*xs: float) -> None:
    for x in xs:
        if x is None or not math.isfinite(x):
            raise PadError(f"non-finite input {x}")


def r_large(v_rail: float, v_pad: float, i_in: float) -> float:
    """Large-signal resistance of a leg from a rail to the pad: (v_pad - v_rail) / i_in.

    i_in is the current flowing from the pad node into the cell's pad pin; it must have
    the sign of (v_pad - v_rail) (a resistor, not a source), else PadError."""
    _finite(v_rail, v_pad, i_in)
    dv = v_pad - v_rail
    if abs(dv) < 1e-3:
        raise PadError(f"pad {v_pad} V too close to the rail {v_rail} V")
    if i_in == 0 or (dv > 0) != (i_in > 0):
        raise PadError(f"current {i_in} A has the wrong sign for {dv} V across the leg")
    return dv / i_in


def r_small(v1: float, i1: float, v2: float, i2: float) -> float:
    """Small-signal resistance dV/dI from two operating points (current into the pin)."""
    _finite(v1, i1, v2, i2)
    if v1 == v2 or i1 == i2:
        raise PadError("two equal points give no slope")
    r = (v2 - v1) / (i2 - i1)
    if r <= 0:
        raise PadError(f"negative small-signal resistance {r}")
    return r


def cap_from_y(y: complex, freq: float) -> float:
    """Capacitance from a small-signal admittance: Im(Y) / (2 pi f), must be > 0."""
    if not (isinstance(y, (complex, float, int, np.complexfloating, np.floating))):
        raise PadError(f"not an admittance: {y!r}")
    y = complex(y)
    _finite(y.real, y.imag, freq)
    if freq <= 0:
        raise PadError("frequency must be > 0")
    c = y.imag / (2 * math.pi * freq)
    if c <= 0:
        raise PadError(f"admittance {y} is not capacitive")
    return c


def r_from_y(y: complex) -> float:
    """Parallel resistance from a small-signal admittance: 1 / Re(Y)."""
    y = complex(y)
    _finite(y.real, y.imag)
    if y.real <= 0:
        raise PadError(f"admittance {y} has no positive conductance")
    return 1.0 / y.real


def extremes(values: dict) -> tuple[float, float]:
    """(smallest, largest) of a non-empty dict of finite values."""
    if not values:
        raise PadError("no values")
    v = list(values.values())
    _finite(*v)
    return min(v), max(v)


def worst_dev(values: dict, nominal: float):
    """Key and value farthest from nominal (relative), e.g. the worst resistance."""
    if not values:
        raise PadError("no values")
    _finite(*values.values(), nominal)
    k = max(values, key=lambda n: abs(values[n] / nominal - 1))
    return k, values[k]


def settled(t, v, t0: float, t1: float, tol: float = 0.01) -> float:
    """Mean of v over [t0, t1]; raises if the window is empty or v still moves > tol."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size != v.size or t.size < 2:
        raise PadError("time and signal differ or are empty")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise PadError(f"no samples in [{t0}, {t1}]")
    w = v[m]
    if w.max() - w.min() > tol:
        raise PadError(f"not settled in [{t0}, {t1}]: {w.min():.4f}..{w.max():.4f}")
    return float(w.mean())


def cross_after(t, v, level: float, rising: bool, t_from: float) -> float:
    """First crossing of level in the given direction after t_from."""
    try:
        c = bm.crossings(t, v, level, rising)
    except bm.MeasureError as e:
        raise PadError(str(e)) from e
    c = c[c > t_from]
    if c.size == 0:
        raise PadError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} "
                       f"after {t_from:.4g}")
    return float(c[0])


def edge_time(t, v, lo: float, hi: float, rising: bool, t_from: float,
              f1: float = 0.2, f2: float = 0.8) -> float:
    """20-80 % transition time of the first edge after t_from between levels lo < hi."""
    _finite(lo, hi)
    if hi - lo <= 0:
        raise PadError(f"levels lo {lo} and hi {hi} give no swing")
    a, b = lo + f1 * (hi - lo), lo + f2 * (hi - lo)
    if rising:
        ta = cross_after(t, v, a, True, t_from)
        tb = cross_after(t, v, b, True, ta)
    else:
        ta = cross_after(t, v, b, False, t_from)
        tb = cross_after(t, v, a, False, ta)
    return tb - ta


def charge(t, i, t0: float, t1: float) -> float:
    """Integral of current i over [t0, t1]."""
    try:
        return bm.energy(t, i, t0, t1)
    except bm.MeasureError as e:
        raise PadError(str(e)) from e


def crowbar(t, i_up, i_dn, t0: float, t1: float) -> float:
    """Shoot-through charge over [t0, t1]: integral of min(i_up, i_dn), each leg's
    current taken in its conducting direction (from vddq, into vss); >= 0."""
    a, b = np.asarray(i_up, float), np.asarray(i_dn, float)
    if a.size != b.size:
        raise PadError("leg currents differ in length")
    both = np.minimum(np.clip(a, 0, None), np.clip(b, 0, None))
    return charge(t, both, t0, t1)


def parse_values(log: str, names: list[str]) -> dict[str, float]:
    """Printed `name = value` lines of an ngspice log; a missing name raises."""
    try:
        return spice.measures(log, names)
    except spice.SpiceError as e:
        raise PadError(str(e)) from e


# ---- decks -------------------------------------------------------------------------

def supplies() -> str:
    """Bench supplies: 10 mohm source resistance and 1 nF of bench decoupling each."""
    return ("vvdd vdd_s 0 {vdd}\nrvdd vdd_s vdd 0.01\ncvdd vdd 0 1n\n"
            "vvddq vddq_s 0 {vddq}\nrvddq vddq_s vddq 0.01\ncvddq vddq 0 1n\n")


def pad_points(vddq: float) -> dict[str, float]:
    return {"v045": 0.45, "v070": 0.70, "v100": 1.00, "v126": min(1.26, vddq + 0.06)}


def dc_deck(hdr: str, net: str, vddq: float) -> tuple[str, list[str]]:
    pts = pad_points(vddq)
    lines, names = [], []

    def probe(tag: str, v: float) -> None:
        # pad of copy <tag> held at v through 1 ohm; current into the cell = -i(source)
        lines.append(f"vp_{tag} p_{tag}_s 0 dc {v:.6g}\nrp_{tag} p_{tag}_s p_{tag} 1")
        lines.append(f"* copy {tag}")
        names.extend([f"v_{tag}", f"i_{tag}"])

    # termination on (en high) and off
    lines.append(benchparts.static("en1", "en1", True))
    lines.append(benchparts.static("en0", "en0", False))
    copies = [("t_ls", V_READ_LOW, "on")]
    for k, v in pts.items():
        copies += [(f"t_{k}_a", v - DV, "on"), (f"t_{k}_b", v + DV, "on"), (f"toff_{k}", v, "off")]
    for tag, v, st in copies:
        probe(tag, v)
        lines.append(f"xt_{tag} p_{tag} {'en1' if st == 'on' else 'en0'} vddq 0 term60")
    # driver: one predrv per state, its gate nets shared by the drv40 copies
    lines.append(benchparts.static("d1", "d1", True) + benchparts.static("d0", "d0", False)
                 + benchparts.static("oe1", "oe1", True))
    lines.append("xpre_up d1 oe1 pub_up pd_up vdd 0 predrv")
    lines.append("xpre_dn d0 oe1 pub_dn pd_dn vdd 0 predrv")
    dcopies = [("u_ls", V_MID, "up"), ("d_ls", V_MID, "dn")]
    for k, v in pts.items():
        dcopies += [(f"u_{k}_a", v - DV, "up"), (f"u_{k}_b", v + DV, "up"),
                    (f"d_{k}_a", v - DV, "dn"), (f"d_{k}_b", v + DV, "dn")]
    for tag, v, st in dcopies:
        probe(tag, v)
        lines.append(f"xd_{tag} p_{tag} pub_{st} pd_{st} vddq 0 drv40")
    lets = []
    for n in names:
        tag = n[2:]
        if n.startswith("v_"):
            lets.append(f"let {n} = v(p_{tag})")
        else:
            lets.append(f"let {n} = -i(vp_{tag})")
    lets.append("let vq = v(vddq)")
    names.append("vq")
    body = "\n".join(lines)
    deck = f"""* pad bench: DC resistance of term60 and drv40 (schematic)
{hdr}
{net}
{supplies()}
{body}
.control
set num_threads=1
op
{chr(10).join(lets)}
print {' '.join(names)}
.endc
.end
"""
    return deck, names


def read_dc(vals: dict, vddq_pts: dict) -> dict:
    vq = vals["vq"]
    out = {}
    # term, large signal at the read low level: current flows out of the pad pin
    out["term_ohm"] = r_large(vq, vals["v_t_ls"], vals["i_t_ls"])
    tss = {k: r_small(vals[f"v_t_{k}_a"], vals[f"i_t_{k}_a"], vals[f"v_t_{k}_b"],
                      vals[f"i_t_{k}_b"]) for k in vddq_pts}
    out["term_ohm_min"], out["term_ohm_max"] = extremes(tss)
    out["_term_ss"] = tss
    leak = {k: abs(vals[f"i_toff_{k}"]) for k in vddq_pts}
    out["term_off_leak_ua"] = extremes(leak)[1] * 1e6
    out["drv_pu_ohm"] = r_large(vq, vals["v_u_ls"], vals["i_u_ls"])
    out["drv_pd_ohm"] = r_large(0.0, vals["v_d_ls"], vals["i_d_ls"])
    for leg, key in (("u", "pu"), ("d", "pd")):
        ss = {k: r_small(vals[f"v_{leg}_{k}_a"], vals[f"i_{leg}_{k}_a"],
                         vals[f"v_{leg}_{k}_b"], vals[f"i_{leg}_{k}_b"]) for k in vddq_pts}
        out[f"drv_{key}_ohm_min"], out[f"drv_{key}_ohm_max"] = extremes(ss)
        out[f"_drv_{key}_ss"] = ss
        # large-signal at the same points, where the leg has >= 50 mV across it
        rail = vq if leg == "u" else 0.0
        out[f"_drv_{key}_ls"] = {k: r_large(rail, vals[f"v_{leg}_{k}_a"], vals[f"i_{leg}_{k}_a"])
                                 for k in vddq_pts if abs(vals[f"v_{leg}_{k}_a"] - rail) > 0.05}
    return out


CAP_PARTS = ("all", "esd", "term", "drv")


def cap_deck(hdr: str, net: str, vddq: float, biases: dict) -> str:
    """ac at the pad, read mode; one copy of the whole node per bias and one copy of
    each block alone at each bias.  Source DC is set so the pad sits near the bias
    (with the term on the pad is pulled toward vddq through about 60 ohm)."""
    lines = [benchparts.static("en1", "en1", True), benchparts.static("oe0", "oe0", False),
             benchparts.static("dd0", "dd0", False)]
    saves = []
    for bk, vb in biases.items():
        for part in CAP_PARTS:
            tag = f"{part}_{bk}"
            has_term = part in ("all", "term")
            vs = (vb * (60 + R_SRC) - vddq * R_SRC) / 60 if has_term else vb
            lines.append(f"vs_{tag} s_{tag} 0 dc {vs:.6g} ac 1\nrs_{tag} s_{tag} p_{tag} {R_SRC}")
            if part in ("all", "esd"):
                lines.append(f"xe_{tag} p_{tag} vddq 0 pad_esd")
            if part in ("all", "term"):
                lines.append(f"xt_{tag} p_{tag} en1 vddq 0 term60")
            if part in ("all", "drv"):
                # each driver copy has its own predrv: the pad couples into the gates
                # through Cgd, so a shared gate net would carry every copy's current
                lines.append(f"xpre_{tag} dd0 oe0 pub_{tag} pd_{tag} vdd 0 predrv\n"
                             f"xd_{tag} p_{tag} pub_{tag} pd_{tag} vddq 0 drv40")
            if part == "all":
                lines.append(f"* estimates: samplers' input (bench) and lane wire (bench)\n"
                             f"csamp_{tag} p_{tag} 0 {C_SAMPLERS:.4g}\n"
                             f"cwire_{tag} p_{tag} 0 {C_WIRE:.4g}")
            saves += [f"v(p_{tag})", f"i(vs_{tag})"]
    body = "\n".join(lines)
    return f"""* pad bench: small-signal capacitance at the pad, read mode (schematic)
{hdr}
{net}
{supplies()}
{body}
.control
set num_threads=1
set filetype=binary
op
let vdcs = v(p_all_low)
print vdcs
ac lin 1 {FREQ:.6g} {FREQ:.6g}
write cap.raw {' '.join(saves)}
.endc
.end
"""


def read_cap(raw: dict, biases: dict) -> dict:
    out = {}
    for bk in biases:
        for part in CAP_PARTS:
            tag = f"{part}_{bk}"
            kv, ki = f"v(p_{tag})", f"i(vs_{tag})"
            if kv not in raw or ki not in raw:
                raise PadError(f"ac vector {kv} or {ki} missing")
            v, i = complex(raw[kv][0]), complex(raw[ki][0])
            if abs(v) < 1e-9:
                raise PadError(f"no ac voltage at the pad of {tag}")
            out[(part, bk)] = cap_from_y(-i / v, FREQ)
    return out


# edge-deck timing: d toggles every 2 ns, oe drops at the end (tristate)
T_EDGES = [1e-9, 3e-9, 5e-9, 7e-9]
T_OE_OFF = 8.5e-9
T_STOP = 10e-9


def edge_deck(hdr: str, net: str) -> str:
    times = [0.0] + T_EDGES
    levels = [0, 1, 0, 1, 0]
    body = "\n".join([
        benchparts.digital("data", "d", times, levels),
        benchparts.digital("oe", "oe", [0.0, T_OE_OFF], [1, 0]),
        benchparts.static("en0", "en0", False),
        "xpre d oe pu_b pd vdd 0 predrv",
        "* drv40's own supply pins through 0 V ammeters: pull-up and pull-down currents",
        "vipu vddq vq_drv 0\nvipd vs_drv 0 0",
        "xdrv pad pu_b pd vq_drv vs_drv drv40",
        "xesd pad vddq 0 pad_esd",
        "xterm pad en0 vddq 0 term60",
        f"* estimates: samplers' input and lane wire (bench)\ncsamp pad 0 {C_SAMPLERS:.4g}\n"
        f"cwire pad 0 {C_WIRE:.4g}",
        f"* DRAM-end stand-in: {R_DRAM:g} ohm to vddq in parallel with {C_DRAM*1e15:g} fF\n"
        f"rdram pad vddq {R_DRAM:g}\ncdram pad 0 {C_DRAM:.4g}",
    ])
    return f"""* pad bench: write edges, predrv + drv40 into a DRAM-end stand-in (schematic)
{hdr}
{net}
{supplies()}
{body}
* gear integration: with trapezoids the first steps after the operating point
* sometimes stalled ("timestep too small" at t = 10 fs) for some predrv sizes
.option method=gear
.control
set num_threads=1
set filetype=binary
tran 0.5p {T_STOP:.6g}
write edge.raw v(d) v(oe) v(pu_b) v(pd) v(pad) i(vdata) i(voe) i(vipu) i(vipd)
.endc
.end
"""


def read_edges(w: dict, vdd: float, vddq: float) -> dict:
    for k in ("time", "v(d)", "v(oe)", "v(pu_b)", "v(pd)", "v(pad)", "i(vdata)", "i(voe)",
              "i(vipu)", "i(vipd)"):
        if k not in w:
            raise PadError(f"transient vector {k} missing")
    t = w["time"].real
    pad, d = w["v(pad)"].real, w["v(d)"].real
    pub, pdn = w["v(pu_b)"].real, w["v(pd)"].real
    tr, tf = T_EDGES[0], T_EDGES[1]
    lo = settled(t, pad, tr - 0.3e-9, tr - 0.02e-9)
    hi = settled(t, pad, tf - 0.3e-9, tf - 0.02e-9)
    if not (hi - lo > 0.4 * vddq):
        raise PadError(f"pad swing {lo:.3f}..{hi:.3f} V is not a write swing")
    out = {"_lo": lo, "_hi": hi}
    out["drv_rise_ps"] = edge_time(t, pad, lo, hi, True, tr) * 1e12
    out["drv_fall_ps"] = edge_time(t, pad, lo, hi, False, tf) * 1e12
    mid = 0.5 * (lo + hi)
    td_r = cross_after(t, d, vdd / 2, True, tr - 0.1e-9)
    td_f = cross_after(t, d, vdd / 2, False, tf - 0.1e-9)
    dr = cross_after(t, pad, mid, True, td_r) - td_r
    df = cross_after(t, pad, mid, False, td_f) - td_f
    out["drv_delay_ps"] = max(dr, df) * 1e12
    out["predrv_skew_ps"] = abs(dr - df) * 1e12
    # gates: d rising -> pd falls (leaving), pu_b falls (arriving); d falling -> pu_b
    # rises (leaving), pd rises (arriving)
    t_pd_off = cross_after(t, pdn, vdd / 2, False, td_r)
    t_pu_on = cross_after(t, pub, vdd / 2, False, td_r)
    t_pu_off = cross_after(t, pub, vdd / 2, True, td_f)
    t_pd_on = cross_after(t, pdn, vdd / 2, True, td_f)
    out["predrv_delay_ps"] = max(t_pd_off - td_r, t_pu_on - td_r,
                                 t_pu_off - td_f, t_pd_on - td_f) * 1e12
    out["predrv_bbm_ps"] = min(t_pu_on - t_pd_off, t_pd_on - t_pu_off) * 1e12
    # crowbar: charge that flows through both legs at once (pointwise smaller of the
    # pull-up and pull-down currents) over each edge, against the charge the pull-down
    # moves in one bit at the low level
    i_pu, i_pd = w["i(vipu)"].real, w["i(vipd)"].real
    out["crowbar_fc"] = max(crowbar(t, i_pu, i_pd, e - 0.1e-9, e + 0.6e-9) for e in (tr, tf)) * 1e15
    win = (t > tr - 0.1e-9) & (t < tf + 0.6e-9)
    out["_crowbar_peak_ma"] = float(np.max(np.minimum(np.clip(i_pu, 0, None),
                                                      np.clip(i_pd, 0, None))[win])) * 1e3
    # input capacitance: charge from the bench source over each d edge / vdd
    i_d = -w["i(vdata)"].real
    q_r = charge(t, i_d, tr - 0.05e-9, tr + 0.6e-9)
    q_f = charge(t, i_d, tf - 0.05e-9, tf + 0.6e-9)
    if not (q_r > 0 and q_f < 0):
        raise PadError(f"d input charge has the wrong sign: {q_r}, {q_f}")
    out["cin_d_ff"] = 0.5 * (q_r - q_f) / vdd * 1e15
    i_oe = -w["i(voe)"].real
    q_oe = charge(t, i_oe, T_OE_OFF - 0.05e-9, T_OE_OFF + 0.6e-9)
    if not q_oe < 0:
        raise PadError(f"oe input charge has the wrong sign: {q_oe}")
    out["cin_oe_ff"] = -q_oe / vdd * 1e15
    # tristate: after oe falls both legs are off and the DRAM stand-in pulls the pad up
    tz = T_STOP - 0.1e-9
    gz = bm.value_at(t, pub, [tz])[0], bm.value_at(t, pdn, [tz])[0], bm.value_at(t, pad, [tz])[0]
    if not (gz[0] > 0.9 * vdd and gz[1] < 0.1 * vdd and gz[2] > vddq - 0.02):
        raise PadError(f"tristate failed: pu_b {gz[0]:.3f}, pd {gz[1]:.3f}, pad {gz[2]:.3f}")
    out["_tristate"] = gz
    return out


# ---- main --------------------------------------------------------------------------

def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                    choices=sorted(spice.corners()))
    a = ap.parse_args()
    cv = spice.corner_values(a.corner)
    vdd, vddq = cv["vdd"], cv["vddq"]
    hdr = spice.header(a.corner)
    net = spice.netlist(only=["pad_esd", "term60", "drv40", "predrv"])
    print(f"# pad bench, corner {a.corner}: vdd {vdd} V, vddq {vddq} V, {cv['temp']} C "
          "(schematic)")

    pts = pad_points(vddq)
    deck, names = dc_deck(hdr, net, vddq)
    r = spice.run(deck, spice.run_dir(f"pad_dc_{a.corner}"), "pad_dc")
    dc = read_dc(parse_values(r.log, names), pts)

    biases = {"low": V_READ_LOW, "mid": V_MID, "high": vddq}
    r = spice.run(cap_deck(hdr, net, vddq, biases), spice.run_dir(f"pad_cap_{a.corner}"), "pad_cap")
    caps = read_cap(r.raw("cap.raw"), biases)
    worst_b = max(biases, key=lambda b: caps[("all", b)])
    cap = caps[("all", worst_b)]

    r = spice.run(edge_deck(hdr, net), spice.run_dir(f"pad_edge_{a.corner}"), "pad_edge")
    ed = read_edges(r.raw("edge.raw"), vdd, vddq)

    for k in ("low", "mid", "high"):
        print(f"# pad node at {k} ({biases[k]:.3f} V): "
              + ", ".join(f"{p} {caps[(p, k)]*1e15:.1f} fF" for p in CAP_PARTS))
    print(f"# worst bias {worst_b}: split esd+pad metal {caps[('esd', worst_b)]*1e15:.1f}, "
          f"term60 on {caps[('term', worst_b)]*1e15:.1f}, drv40+predrv off "
          f"{caps[('drv', worst_b)]*1e15:.1f}, samplers est {C_SAMPLERS*1e15:.0f}, "
          f"lane wire est {C_WIRE*1e15:.0f} fF")
    print("# term small-signal ohm by pad voltage: "
          + ", ".join(f"{pts[k]:.2f} V {v:.2f}" for k, v in dc["_term_ss"].items()))
    for key in ("pu", "pd"):
        print(f"# drv {key} small-signal ohm by pad voltage: "
              + ", ".join(f"{pts[k]:.2f} V {v:.2f}" for k, v in dc[f"_drv_{key}_ss"].items()))
        print(f"# drv {key} large-signal ohm by pad voltage (5 mV below): "
              + ", ".join(f"{pts[k]:.2f} V {v:.2f}" for k, v in dc[f"_drv_{key}_ls"].items()))
    print(f"# write levels at the DRAM stand-in: low {ed['_lo']:.3f} V, high {ed['_hi']:.3f} V; "
          f"tristate at end: pu_b {ed['_tristate'][0]:.3f}, pd {ed['_tristate'][1]:.3f}, "
          f"pad {ed['_tristate'][2]:.3f} V")
    print(f"# crowbar peak (both legs at once, first rise and fall): {ed['_crowbar_peak_ma']:.2f} mA")
    figs = {"cap_ff": cap * 1e15, "pole_ghz": 1 / (2 * math.pi * R_SRC * cap) / 1e9}
    figs.update({k: v for k, v in dc.items() if not k.startswith("_")})
    figs.update({k: v for k, v in ed.items() if not k.startswith("_")})
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:  # any failure is a failed bench, never a pass
        print(f"# pad bench FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
