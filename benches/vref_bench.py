#!/usr/bin/env python3
"""Bench `vref`: the read reference (schematic), one corner.

    python3 benches/vref_bench.py [--corner tt|slow|fast]

Two ngspice runs, one after the other, each in its own folder:

1. vref_settle: vref with en from a bench digital source (50 ps edge through 100 ohm),
   low for the first 20 ns (so vref starts where en = 0 leaves it), then high to 600 ns.
   - vref_mv, vref_frac: the mean of vref over 560..600 ns, in mV and over vddq.
   - settle_ns: en's mid-rail crossing to the last time vref is more than 1 mV from
     that final value.
   - current_ua: mean vddq current over 560..600 ns; power_uw = current x vddq;
     pj_per_bit = power / 1.6 Gb/s.  off_current_na: mean over 10..19 ns (en = 0).
2. vref_kick: en high from the start (operating point on), with a stand-in for the
   four slicers' vref inputs: four NMOS W = 4 um, L = 0.13 um with the gate on vref
   (through 200 um of lane wire, 30 fF, a bench capacitor), drain swung 0 <-> vdd and
   source 0 <-> 0.45 V by bench sources (50 ps edges, 100 ohm) as a StrongARM's
   reset and evaluation do, one device each at the four sampling phases of an
   800 MHz clock (0, T/4, T/2, 3T/4).  kickback_mv: the largest |vref - its mean| over
   the last 10 ns of 30 ns.  The real samplers' load is not in this bench.

Figures go to stdout as `name = number`; other lines start with "# ".  Any failed
simulation, missing vector or unmeasurable value raises, and the script exits 1.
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
from blams.raw import read_raw  # noqa: E402

T_EN = 20e-9
T_END = 600e-9
WIN = (560e-9, 600e-9)
BAND = 1e-3
T800 = 1.25e-9


class VrefError(RuntimeError):
    """A measurement that cannot be made from what the simulation gave."""


# ---- measurements (tested in tests/test_serdes.py) ---------------------------------

def mean_in(t, v, t0: float, t1: float) -> float:
    """Time-weighted mean of v over [t0, t1] (trapezoids); the window must be inside."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise VrefError("mean_in: bad waveform")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise VrefError(f"mean_in: window [{t0}, {t1}] outside the waveform")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def settle_time(t, v, t_start: float, final: float, band: float) -> float:
    """Time from t_start to the last instant v is outside final +- band.

    Raises if v is still outside the band at the end of the waveform, or if it never
    was outside after t_start (then the start is not where the step begins).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or band <= 0 or not np.all(np.isfinite(v)):
        raise VrefError("settle_time: bad waveform or band")
    if not (t[0] <= t_start < t[-1]):
        raise VrefError("settle_time: start outside the waveform")
    out = np.abs(v - final) > band
    sel = out & (t >= t_start)
    if out[-1]:
        raise VrefError("settle_time: not settled at the end of the run")
    if not np.any(sel):
        raise VrefError("settle_time: never outside the band after the start")
    i = int(np.nonzero(sel)[0][-1])
    # interpolate the crossing of the band edge between samples i and i+1
    edge = final + band * np.sign(v[i] - final)
    f = (v[i] - edge) / (v[i] - v[i + 1]) if v[i] != v[i + 1] else 0.0
    return float(t[i] + f * (t[i + 1] - t[i]) - t_start)


def first_crossing(t, v, level: float, after: float) -> float:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    d = v - level
    idx = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    idx = idx[t[idx] >= after]
    if idx.size == 0:
        raise VrefError(f"no crossing of {level} after {after}")
    i = int(idx[0])
    return float(t[i] + d[i] / (d[i] - d[i + 1]) * (t[i + 1] - t[i]))


# ---- decks -----------------------------------------------------------------------

def settle_deck(corner: str) -> str:
    return "\n".join([
        f"* vref settling and current, corner {corner}", spice.header(corner),
        spice.netlist(only=["vref"]),
        "vq vddq 0 {vddq}",
        benchparts.digital("en", "en", [0.0, T_EN - 25e-12], [0, 1]),
        "xvref vref en vddq 0 vref",
        ".control", "set num_threads=1", "set filetype=binary",
        "save v(vref) v(en) i(vq)",
        f"tran 0.1n {T_END:.6g} 0 0.5n",
        "write out.raw v(vref) v(en) i(vq)",
        ".endc", ".end"])


def kick_deck(corner: str) -> str:
    s = [f"* vref kickback from a stand-in slicer load, corner {corner}",
         spice.header(corner), spice.netlist(only=["vref"]),
         "vq vddq 0 {vddq}", "vsup vdd 0 {vdd}",
         benchparts.static("en", "en", True),
         "xvref vref en vddq 0 vref",
         "* lane wire to the four slicers: 200 um x 0.15 fF/um (bench estimate)",
         "cwire vref 0 30f"]
    n = 24
    for k in range(4):
        t0 = 1e-9 + k * T800 / 4
        times, dl, sl = [0.0], [1], [1]
        for j in range(n):
            a = t0 + j * T800 - 25e-12
            times += [a, a + T800 / 2]
            dl += [0, 1]          # evaluate: drain falls; reset: drain back to vdd
            sl += [0, 1]
        s.append(benchparts.digital(f"dr{k}", f"dr{k}", times, dl))
        # source: 0.45 V in reset (tail off, node floats near vref - vt), 0 in evaluation
        pts = " ".join(f"{t:.6g} {0.45 * lv}" for t, lv in _pwl(times, sl))
        s.append(f"vsr{k} sr{k}_src 0 pwl({pts})\nrsr{k} sr{k}_src sr{k} 100")
        s.append(f"xin{k} dr{k} vref sr{k} 0 sg13_lv_nmos w=4u l=0.13u ng=1 "
                 "as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    s += [".control", "set num_threads=1", "set filetype=binary", "save v(vref)",
          "tran 5p 31n 0 20p", "write out.raw v(vref)", ".endc", ".end"]
    return "\n".join(s)


def _pwl(times, levels, edge=50e-12):
    pts = [(0.0, levels[0])]
    for t, lv in zip(times[1:], levels[1:]):
        if lv != pts[-1][1]:
            pts.append((t, pts[-1][1]))
            pts.append((t + edge, lv))
    return pts


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = ap.parse_args()
    cv = spice.corner_values(a.corner)
    vddq = cv["vddq"]
    print(f"# vref bench, schematic, corner {a.corner} (vddq {vddq} V, {cv['temp']} C)")
    f1 = spice.run_dir("vref_settle")
    spice.run(settle_deck(a.corner), f1, "settle")
    w = read_raw(f1 / "out.raw")
    t, v, iq = w["time"], w["v(vref)"], w["i(vq)"]
    vf = mean_in(t, v, *WIN)
    t_en = first_crossing(t, w["v(en)"], cv["vdd"] / 2, 0.0)
    ts = settle_time(t, v, t_en, vf, BAND)
    i_on = -mean_in(t, iq, *WIN)
    i_off = -mean_in(t, iq, 10e-9, 19e-9)
    f2 = spice.run_dir("vref_kick")
    spice.run(kick_deck(a.corner), f2, "kick")
    k = read_raw(f2 / "out.raw")
    tk, vk = k["time"], k["v(vref)"]
    sel = tk >= 21e-9
    m = mean_in(tk, vk, 21e-9, tk[-1])
    kick = float(np.max(np.abs(vk[sel] - m)))
    figs = {"vref_mv": vf * 1e3, "vref_frac": vf / vddq, "settle_ns": ts * 1e9,
            "current_ua": i_on * 1e6, "power_uw": i_on * vddq * 1e6,
            "pj_per_bit": i_on * vddq / 1.6e9 * 1e12, "off_current_na": i_off * 1e9,
            "kickback_mv": kick * 1e3}
    for name, val in figs.items():
        if not math.isfinite(val):
            raise VrefError(f"{name} is not finite")
        print(f"{name} = {val:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:  # noqa: BLE001 - any failure is a failed bench
        print(f"# vref bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
