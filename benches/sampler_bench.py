#!/usr/bin/env python3
"""Bench `sampler`: one phase of samplers (data and edge slicers), schematic or extracted.

    python3 benches/sampler_bench.py [--corner tt|slow|fast] [--clocks clkbuf|bench]
    python3 benches/sampler_bench.py --clkbuf-edges [--corner tt|slow|fast]

Set-up (plan, section 5).  Two copies of lane/clkbuf.sp, each driven by a bench
digital source (50 ps edges through 100 ohm), give ckd and cke.  With --clocks bench
the pins are driven instead by bench sources of clkbuf's own edges (BENCH_CLOCK: linear
ramps through clkbuf's output resistance, fitted so the pin's 20-80 % times equal
clkbuf's at that corner), and the bench needs the sampler group alone;
--clkbuf-edges measures those figures and prints them.  Each clock pin carries,
besides the sampler, 5 fF for the retiming flop's clock and cw 15 fF for 100 um of
wire (bench capacitors).  cke runs half a WCK period after ckd, so the two slicers
sample one input waveform at alternate instants 625 ps apart.  inp comes from a PWL
source through 30 ohm with 100 ps 0-100 % linear edges; vref from a DC source at 0.70
vddq through 2.2 kohm with 10.1 pF to ground (the VREF block's Thevenin resistance and
decap, lane/vref.sp).  qd and qe each carry 5 fF (the retiming flop) and 3 fF (20 um of
wire).  cal = 0, trims driven by bench digital sources.  The samplers have their own
supply source (vdds) for the energy.

C2Q is read at the StrongARM output pair (x, y) of each slicer: from the rising
crossing of vdd/2 at the slicer's clock pin to |v(x) - v(y)| reaching vdd/2; the sign of
v(y) - v(x) is the decision (1 when inp > vref).

Runs, each in its own folder (build/runs/sampler_<corner>_*, with bench clocks
sampler_<corner>_benchclk_*), one ngspice at a time:
1. c2q0: both slicers clocked; the data takes a new value every 625 ps, each value
   settled (edge ended) 300 ps before the clock pin edge of the slicer that samples it,
   +-100 mV, so every slicer alternates 1, 0, 1, ... (each trial after an opposite
   decision).  2 warm-up and 4 measured cycles.  C2Q0 for each decision value; the
   clock-pin edge times that place the later runs' data; energy from the samplers' own
   supply; the VREF pin's peak-to-peak kick; qout_c2q_ps, clock pin to qd/qe at vdd/2.
2. bisect_00 .. : one deck a step carries, for both slicers at once, the four timing
   trials of each slicer and its trip-point trials.  Timing: the data is one stream
   whose every edge is a trial of the slicer whose clock it is near, and the settled
   value of the other slicer (see TIMING): setup rise and hold rise of the data slicer
   alternate with hold fall and setup fall of the edge slicer, then the reverse, so
   each trial follows a decision of the opposite value when the trial before it
   passed.  A trial whose preceding decision of the same slicer was not the opposite
   one does not move its bracket in that step; the search runs until every boundary
   has had STEPS valid steps (at most STEPS + EXTRA decks).  Setup boundary ts: latest
   data-edge time (crossing of vref, from the clock pin) at which the new value is
   caught with C2Q <= 1.1 C2Q0 of that decision value; hold boundary th: earliest time
   at which the old value is kept with C2Q <= 1.1 C2Q0.  Bracket [-250, 50] ps (the
   limiting chain's delay puts the boundaries 60 to 170 ps before the clock pin), 9
   steps: 0.59 ps.  Trip points: trim codes 0, +1, -1, +31, -31 (brackets in
   TRIP_BRACKET, 9 steps), the data slicer's five trials then the edge slicer's, one a
   WCK period, each with its input and code set 940 ps before its clock and held
   through the other slicer's clock (block_instants); a boundary or trip point
   that ends at a bracket end is an error.
3. tau: the last bisection deck goes on with C2Q trials at settled inputs of -16 (a
   preset), +8, -8, +4, -4, +2, -2, +1, -1 mV about each slicer's code-0 trip
   point as known before that deck, in per-slicer blocks like the trip trials (input
   held 940 ps before each trial).  The inputs are then taken
   about the final trip point; for each decision value C2Q = a + tau ln(1/v) is fitted
   over the +-1 .. 8 mV trials and v* = exp(-(1.1 C2Q0 - a)/tau).
4. cap_<pin><clock>: ac at 800 MHz into inp, vref and ckd, clock low and high.

Figures (stdout, `name = number`): for the edge slicer deadzone_ps (th - ts, worst
polarity), setup_ps (-ts, worst), hold_ps (th, worst), aperture_centre_ps ((ts +
th)/2, the one farthest from the clock pin, signed), c2q0_ps (the larger decision
value), tau_ps (larger), c2q0_over_tau (smaller), threshold_mv (v*, larger); the same
for the data slicer as data_*; aperture_skew_ps (|centre_data - centre_edge| per
polarity, worst); trim_lsb_mv (the largest of the steps at codes +1 and -1 and the
mean steps over 31 codes of each sign), trim_step1_mv (the smaller step at +-1),
trim_range_mv (the smaller of the two signs' shift at code 31), offset_nominal_mv (trip
point at code 0, larger magnitude of the two slicers), energy_fj (per decision per
slicer, preamplifier current included), power_uw (the block, both slicers at 800
MHz, preamplifier and bias current included), vref_kick_mv, qout_c2q_ps,
inp_cap_ff, vref_cap_ff, ck_cap_ff (the larger of clock low and high; ck is one
slicer's clock pin).  Any failed run, missing vector or unreadable trial raises, and
the script exits 1.
"""
from __future__ import annotations

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from blams import benchparts, spice  # noqa: E402
from blams.measure import MeasureError, crossings, nearest_edges  # noqa: E402
from blams.measure import c2q as shared_c2q  # noqa: E402
from blams.raw import RawError, read_raw  # noqa: E402
from pad_bench import PadError, edge_time, r_from_y, settled  # noqa: E402

P = 1.25e-9                 # WCK period: one decision per slicer per period
H = P / 2                   # spacing of the data and edge clock pins
T0 = 1.0e-9                 # first ckd ramp start at the bench source
EDGE = 100e-12              # data edge, 0-100 % linear (plan, section 5)
SWING = 0.100               # data at vref +- 100 mV
SETTLE = 300e-12            # C2Q0: data edge ended this long before the clock pin
R_DATA = 30.0               # data source impedance
R_VREF, C_VREF = 2.2e3, 10.1e-12    # VREF block's Thevenin resistance and decap
PUSH = 1.1                  # C2Q limit of a boundary: 1.1 C2Q0
STEPS = 9                   # valid bisection steps per boundary: 300 ps / 2^9 = 0.59 ps
EXTRA = 4                   # decks allowed beyond STEPS for trials that were not valid
T_LO, T_HI = -250e-12, 50e-12       # bracket of the data-edge time (s); trial edges of
                                    # the two slicers stay >= 325 ps apart
CODES = [0, 1, -1, 31, -31]         # trim codes tried (sign: + raises the trip point)
TRIP_BRACKET = {0: (-0.012, 0.012), 1: (-0.016, 0.016), -1: (-0.016, 0.016),
                31: (-0.16, 0.16), -31: (-0.16, 0.16)}   # V about vref
TAU_V = [1e-3, 2e-3, 4e-3, 8e-3]           # fit points of tau; 1 mV and up, since the
                                           # drawn group's trip point moves by up to
                                           # 0.6 mV with the decisions before it
TAU_SEQ = [-16e-3, 8e-3, -8e-3, 4e-3, -4e-3, 2e-3, -2e-3, 1e-3, -1e-3]
SLICERS = ("d", "e")                # data slicer (ckd), edge slicer (cke)
# timing section: clock instant i (0, 1 warm-up; even = data slicer, odd = edge slicer)
# -> (slicer, kind, polarity) of the trial whose edge is near it; None: no edge there
TIMING = {2: ("d", "setup", "rise"), 3: ("e", "hold", "fall"), 4: ("d", "hold", "rise"),
          5: ("e", "setup", "fall"), 6: None, 7: ("e", "setup", "rise"),
          8: ("d", "hold", "fall"), 9: ("e", "hold", "rise"), 10: ("d", "setup", "fall"),
          11: None}
N_TIMING = 12               # clock instants 0 .. 11 before the trip section


@dataclass(frozen=True)
class ClockDrive:
    """A bench clock source in place of clkbuf: 0 to vdd, linear ramps (0-100 %) through r."""
    rise: float             # s
    fall: float             # s
    r: float                # ohm


# --clocks bench: clkbuf's own edges at the clock pin, typed in per corner from
# `sampler_bench.py --clkbuf-edges --corner C` (runs sampler_C_clkedge_*, extracted
# group, 2026-12-20).  Ramps fitted so the pin's 20-80 % times equal clkbuf's; r is
# clkbuf's output resistance, mean of output high and low; clkbuf's swing is 0 to vdd
BENCH_CLOCK: dict[str, ClockDrive] = {
    # clkbuf: pin 20-80 % rise / fall 28.75 / 27.60 ps, 0 to 1200 mV; 201 / 130 ohm
    "tt": ClockDrive(rise=47.04e-12, fall=45.74e-12, r=165.7),
    # 39.84 / 38.58 ps, 0.3 to 1139.7 mV; 272 / 179 ohm
    "slow": ClockDrive(rise=65.38e-12, fall=64.04e-12, r=225.7),
    # 21.66 / 20.33 ps, 0 to 1260 mV; 141 / 109 ohm
    "fast": ClockDrive(rise=35.36e-12, fall=33.61e-12, r=125.3),
}


# ---------------------------------------------------------------- measurement code

def c2q(t: np.ndarray, ck: np.ndarray, x: np.ndarray, y: np.ndarray, vdd: float,
        t_near: float, window: float = P / 2) -> tuple[float, int | None]:
    """C2Q and decision of the trial whose clock pin rises nearest t_near.

    Returns (c2q seconds, decision) with decision 1 when y - x > 0 (x pulled low: inp
    above vref).  When |x - y| never reaches vdd/2 within `window` after the clock, the
    trial is unresolved: (inf, None).  A clock edge farther than P/4 from t_near
    raises.
    """
    t = np.asarray(t, dtype=float)
    for arr in (ck, x, y):
        if np.shape(arr) != t.shape:
            raise MeasureError("c2q: vectors of unequal length")
    tc = crossings(t, ck, vdd / 2, rising=True)
    if tc.size == 0:
        raise MeasureError("c2q: no rising clock edge")
    k = int(np.argmin(np.abs(tc - t_near)))
    if abs(tc[k] - t_near) > P / 4:
        raise MeasureError(f"c2q: no clock edge near {t_near * 1e9:.3f} ns")
    # a trial near the end of the run looks only as far as the waveform goes
    return shared_c2q(t, x, y, float(tc[k]), vdd, min(window, float(t[-1] - tc[k])))


def bisect_step(lo: float, hi: float, passed: bool, pass_low: bool) -> tuple[float, float]:
    """One bisection step on [lo, hi] after trying the midpoint.

    pass_low: the pass region lies below the boundary (setup: early edges pass); else
    above it (hold: late edges keep the old value).  The bracket keeps the boundary.
    """
    if not lo < hi:
        raise MeasureError("bisect: empty bracket")
    mid = 0.5 * (lo + hi)
    if pass_low:
        return (mid, hi) if passed else (lo, mid)
    return (lo, mid) if passed else (mid, hi)


def bisect(f, lo: float, hi: float, steps: int, pass_low: bool) -> float:
    """Boundary of a monotonic pass/fail function f on [lo, hi], fixed step count.

    Both ends are tried first: the pass end must pass and the fail end fail, else the
    boundary is not inside the bracket and the search raises.
    """
    pl, ph = f(lo), f(hi)
    if pass_low and not (pl and not ph) or (not pass_low and not (ph and not pl)):
        raise MeasureError("bisect: boundary not inside the bracket")
    for _ in range(steps):
        lo, hi = bisect_step(lo, hi, f(0.5 * (lo + hi)), pass_low)
    return 0.5 * (lo + hi)


def fit_tau(v: list[float], c: list[float]) -> tuple[float, float]:
    """Fit C2Q(v) = a + tau ln(1/v); returns (tau, a).  Needs >= 3 finite points, v > 0."""
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.size < 3 or v.shape != c.shape:
        raise MeasureError("fit_tau: fewer than 3 points or unequal lengths")
    if not (np.all(np.isfinite(c)) and np.all(v > 0) and np.all(np.isfinite(v))):
        raise MeasureError("fit_tau: non-finite C2Q or non-positive input")
    tau, a = np.polyfit(np.log(1.0 / v), c, 1)
    if tau <= 0:
        raise MeasureError("fit_tau: C2Q does not grow as the input falls")
    return float(tau), float(a)


def threshold(tau: float, a: float, c2q0: float) -> float:
    """Input v* at which the fit a + tau ln(1/v) reaches PUSH * C2Q0."""
    if not (tau > 0 and c2q0 > 0):
        raise MeasureError("threshold: tau and C2Q0 must be positive")
    return math.exp(-(PUSH * c2q0 - a) / tau)


def worst(values: dict[str, float], largest: bool = True) -> tuple[str, float]:
    """The key and value of the worst entry (largest, or smallest), NaN raises."""
    if not values:
        raise MeasureError("worst: nothing to choose from")
    for k, x in values.items():
        if x is None or not math.isfinite(x):
            raise MeasureError(f"worst: {k} is not a number")
    k = max(values, key=values.get) if largest else min(values, key=values.get)
    return k, values[k]


def aperture(ts: dict[str, float], th: dict[str, float]) -> dict[str, float]:
    """Per polarity: dead zone th - ts, centre (ts + th)/2, setup -ts, hold th."""
    if set(ts) != set(th) or not ts:
        raise MeasureError("aperture: setup and hold polarities differ")
    out = {}
    for p in ts:
        out[f"dz_{p}"] = th[p] - ts[p]
        out[f"centre_{p}"] = 0.5 * (ts[p] + th[p])
        out[f"setup_{p}"] = -ts[p]
        out[f"hold_{p}"] = th[p]
    return out


# ---------------------------------------------------------------- trial patterns

def expected(kind: str, pol: str) -> int:
    """Decision a passing trial gives: setup catches the new value, hold keeps the old.

    Rising data goes from 0 to 1: setup rise -> 1, hold rise -> 0; falling the reverse.
    """
    if kind not in ("setup", "hold") or pol not in ("rise", "fall"):
        raise MeasureError(f"unknown trial {kind} {pol}")
    new = 1 if pol == "rise" else 0
    return new if kind == "setup" else 1 - new


def timing_levels(timing: dict, first: int = 0) -> dict[int, tuple[int, int]]:
    """Data level (0/1) before and after the edge at each clock instant of a timing plan.

    The stream starts at level `first`; an instant with a trial has an edge to the
    trial's new level (it must differ from the level it meets), one without keeps the
    level.  Raises if a trial's edge would not change the level.
    """
    lv = first
    out = {}
    for i in sorted(timing):
        tr = timing[i]
        if tr is None:
            out[i] = (lv, lv)
            continue
        _, kind, pol = tr
        new = 1 if pol == "rise" else 0
        if new == lv:
            raise MeasureError(f"instant {i}: a {pol} edge from level {lv}")
        out[i] = (lv, new)
        lv = new
    return out


def sampled_levels(timing: dict, first: int = 0) -> dict[int, int]:
    """Level each instant's slicer decides when every trial passes (no edge: the level;
    setup: the new level; hold: the old one)."""
    lv = timing_levels(timing, first)
    out = {}
    for i, tr in timing.items():
        out[i] = lv[i][0] if tr is None else expected(tr[1], tr[2])
    return out


def precondition_ok(decisions: dict[int, int | None], i: int, want: int) -> bool:
    """A trial at instant i is valid when the same slicer's decision before it (instant
    i - 2) was the opposite of the trial's expected decision `want`."""
    if i - 2 not in decisions:
        raise MeasureError(f"instant {i}: no decision of the same slicer before it")
    return decisions[i - 2] == 1 - want


def c2q0_levels(n: int) -> list[int]:
    """Data levels at the clock instants of the c2q0 run (d at even, e at odd instants).

    The data slicer alternates 1, 0, 1, ... over n of its cycles; for the first half
    the edge slicer takes the same value as the data slicer just before it (the data
    stream changes only between an edge and the next data clock, so the data slicer's
    value holds 850 ps after its clock), for the second half the opposite value (so the
    edge slicer's value holds 850 ps after its clock).
    """
    out = []
    for k in range(n):
        a = 1 if k % 2 == 0 else 0
        b = a if k < n // 2 else 1 - a
        out += [a, b]
    return out


def block_instants(first: int, blocks: list[tuple[str, list]]) -> tuple[list, int]:
    """Clock instants of trials taken in per-slicer blocks (trip and tau trials).

    blocks: [(slicer, [item, ...]), ...] in order.  Each block holds one slicer's trials
    on that slicer's own instants (data slicer even, edge slicer odd), one a WCK period;
    a trial's input (and trim code) is set half a clock spacing after the same slicer's
    previous instant and held through the other slicer's instant, so every trial sees
    its input settled for P - H/2 = 940 ps (the second design set them 262 ps before,
    between the two slicers' values: the trip points carried about 2 mV of pattern
    dependence at fast, and behind the limiting chain the data slicer's tau trials came
    out 10 to 14 ps slower than the edge slicer's).  No trial may lie in (i - 2, i) of
    another trial i, so a block starts at the first instant of its slicer's parity at
    or after `first` (for the first block) or two after the previous block's last trial.
    Returns ([(instant, slicer, item)], first instant free for a later trial).
    """
    out = []
    free = first
    for s, items in blocks:
        if s not in SLICERS or not items:
            raise MeasureError(f"block_instants: bad block {s!r}")
        i = free if (free % 2 == 0) == (s == "d") else free + 1
        for it in items:
            out.append((i, s, it))
            i += 2
        free = i
    return out, free


def trim_figures(trip: dict) -> dict:
    """LSB, step at +-1 and range from trip points (V) at codes 0, +-1, +-31 of a slicer.

    trim_lsb: largest of |step at +1|, |step at -1| and the two signs' mean step over 31
    codes; step1: smaller step at +-1; range: smaller shift at +-31.  A code that moves
    the trip point the wrong way (against the trim convention) raises.
    """
    for c in CODES:
        if c not in trip or trip[c] is None or not math.isfinite(trip[c]):
            raise MeasureError(f"trim: trip point at code {c:+d} missing")
    st1 = {sg: sg * (trip[sg] - trip[0]) for sg in (1, -1)}
    rng = {sg: sg * (trip[31 * sg] - trip[0]) for sg in (1, -1)}
    for sg in (1, -1):
        if st1[sg] <= 0 or rng[sg] <= 0:
            raise MeasureError(f"trim: code sign {sg:+d} moves the trip point the wrong way")
    mean = {sg: rng[sg] / 31 for sg in (1, -1)}
    return {"lsb": max(max(st1.values()), max(mean.values())),
            "step1": min(st1.values()), "range": min(rng.values())}


# ---------------------------------------------------------------- bench decks

@dataclass
class Pwl:
    """A data waveform of linear 100 ps edges, built in time order."""
    level: float
    pts: list = field(default_factory=list)

    def __post_init__(self):
        self.pts = [(0.0, self.level)]

    def go(self, t_mid: float, level: float) -> None:
        """Edge whose middle (the crossing of the mean level) is at t_mid."""
        if level == self.level:
            return
        t0, t1 = t_mid - EDGE / 2, t_mid + EDGE / 2
        if t0 <= self.pts[-1][0] + 1e-12:
            raise MeasureError(f"data edges overlap at {t_mid * 1e9:.3f} ns")
        self.pts += [(t0, self.level), (t1, level)]
        self.level = level

    def text(self, name: str, node: str, vref: float) -> str:
        body = " ".join(f"{t:.6e} {vref + lv:.6f}" for t, lv in self.pts)
        return f"v{name} {node}_src 0 pwl({body})\nr{name} {node}_src {node} {R_DATA}\n"


def clock(name: str, node: str, first: float, n: int) -> str:
    """Bench clock source: n periods, rising ramps starting at first + k P."""
    times, levels = [0.0], [0]
    for k in range(n):
        times += [first + k * P, first + k * P + P / 2]
        levels += [1, 0]
    return benchparts.digital(name, node, times, levels)


def trims(name: str, events: list[tuple[float, int]]) -> str:
    """Six trim pins of one slicer following (time, signed code) events."""
    out = ""
    for b in range(6):
        times, levels = [], []
        for t, code in events:
            mag, sign = abs(code), 1 if code > 0 else 0
            bit = sign if b == 5 else (mag >> b) & 1
            times.append(t)
            levels.append(bit)
        out += benchparts.digital(f"{name}{b}", f"trim{name}{b}", times, levels)
    return out


def instant(i: int, pins: dict) -> float:
    """Planned clock-pin edge of clock instant i (even: ckd, odd: cke)."""
    return T0 + (i // 2) * P + (pins["d"] if i % 2 == 0 else H + pins["e"])


def deck(corner: str, body: str, tstop: float, saves: list[str], tstep: float = 1e-12,
         tmax: float = 5e-12, drive: ClockDrive | None = None) -> str:
    """The bench around the group; drive None: the clock pins through clkbuf, else
    from bench sources in `body` (bench_clock())."""
    cv = spice.corner_values(corner)
    vref = 0.70 * cv["vddq"]
    cells = spice.netlist(only=["samplers", "clkbuf"] if drive is None else ["samplers"])
    bufs = "xbd ckd_a ckd vdd 0 clkbuf\nxbe cke_a cke vdd 0 clkbuf\n" if drive is None else ""
    flat = spice.is_flat("samplers", cells)
    return spice.probes(f"""* sampler bench ({corner}), {"extracted" if flat else "schematic"} samplers
{spice.header(corner)}
{cells}
vdd vdd 0 {{vdd}}
vdds vdds 0 {{vdd}}
vrefs vref_src 0 {vref:.6f}
rrefs vref_src vref {R_VREF:g}
crefs vref 0 {C_VREF:g}
{benchparts.static("cal", "cal", False)}
{benchparts.static("en", "en", True)}
{bufs}cflop_d ckd 0 5f
cw_ckd ckd 0 15f
cflop_e cke 0 5f
cw_cke cke 0 15f
xs inp vref ckd cke cal en trimd0 trimd1 trimd2 trimd3 trimd4 trimd5 trime0 trime1 trime2 trime3 trime4 trime5 qd qe vdds 0 samplers
cqd qd 0 8f
cqe qe 0 8f
{body}
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
set filetype=binary
save {' '.join(saves)}
tran {tstep:.3e} {tstop:.6e} 0 {tmax:.3e}
write out.raw {' '.join(saves)}
.endc
.end
""", "xs", flat)


SAVES = ["time", "v(ckd)", "v(cke)", "v(xs.xd.x)", "v(xs.xd.y)",
         "v(xs.xe.x)", "v(xs.xe.y)", "v(inp)", "v(vref)", "i(vdds)", "v(qd)", "v(qe)"]


def outs(w: dict, s: str) -> tuple:
    w = spice.alias(w, "xs", [f"v(xs.x{s}.x)", f"v(xs.x{s}.y)"])
    try:
        return w["time"], w[f"v(ck{s})"], w[f"v(xs.x{s}.x)"], w[f"v(xs.x{s}.y)"]
    except KeyError as e:
        raise MeasureError(f"vector missing: {e}") from e


def both_clocks(n: int, drive: ClockDrive | None = None) -> str:
    if drive is not None:
        return bench_clock("ckd", "ckd", T0, n, drive) + bench_clock("cke", "cke", T0 + H, n, drive)
    return clock("ckd", "ckd_a", T0, n) + clock("cke", "cke_a", T0 + H, n)


def bench_clock(name: str, node: str, first: float, n: int, drive: ClockDrive) -> str:
    """Clock pin source: n periods, rising ramps starting at first + k P, falling ramps
    half a period later, through drive.r."""
    if not (0 < drive.rise < P / 2 and 0 < drive.fall < P / 2 and drive.r > 0 and first > 0):
        raise MeasureError(f"bench clock: bad drive {drive} or start {first}")
    pts = [(0.0, 0)]
    for k in range(n):
        t = first + k * P
        pts += [(t, 0), (t + drive.rise, 1), (t + P / 2, 1), (t + P / 2 + drive.fall, 0)]
    body = " ".join(f"{t:.6e} {{vdd*{lv}}}" for t, lv in pts)
    return f"v{name} {node}_src 0 pwl({body})\nr{name} {node}_src {node} {drive.r:.1f}\n"


def run_name(corner: str, what: str, drive: ClockDrive | None) -> str:
    """Run folder of one deck; the bench-clock runs apart from clkbuf's."""
    return f"sampler_{corner}_{what}" if drive is None else f"sampler_{corner}_benchclk_{what}"


def pin_edges(w: dict, s: str, vdd: float, plan: list[float], tol: float = 20e-12) -> list[float]:
    """Clock-pin crossings of slicer s nearest each planned time (within tol, else raise)."""
    t, ck, _, _ = outs(w, s)
    return [float(x) for x in nearest_edges(t, ck, vdd / 2, plan, tol)]


# ---------------------------------------------------------------- run 0: clock pins

def run_pins(corner: str, drive: ClockDrive | None = None) -> dict:
    """Clock-pin edge offsets from the bench sources' ramp starts (clkbuf delay)."""
    cv = spice.corner_values(corner)
    body = both_clocks(3, drive) + trims("d", [(0.0, 0)]) + trims("e", [(0.0, 0)])
    body += Pwl(-SWING).text("inp", "inp", 0.70 * cv["vddq"])
    folder = spice.run_dir(run_name(corner, "pins", drive))
    spice.run(deck(corner, body, T0 + 2 * P + H, SAVES, tmax=5e-12, drive=drive), folder, "pins")
    w = read_raw(folder / "out.raw")
    res = {}
    for s, first in (("d", T0), ("e", T0 + H)):
        t, ck, _, _ = outs(w, s)
        tc = crossings(t, ck, cv["vdd"] / 2, rising=True)
        if tc.size < 2:
            raise MeasureError(f"pins: {tc.size} clock edges on ck{s}")
        res[s] = float(np.median(tc[:2] - (first + np.arange(2) * P)))
    return res


# ---------------------------------------------------------------- run 1: C2Q0

N_C2Q0 = 10                 # data-slicer cycles of the c2q0 run


def run_c2q0(corner: str, pins: dict, drive: ClockDrive | None = None) -> dict:
    """Both slicers, data settled 300 ps before each clock pin; C2Q0, energy, kick."""
    cv = spice.corner_values(corner)
    vdd = cv["vdd"]
    lv = c2q0_levels(N_C2Q0)
    data = Pwl(-SWING)
    for i, b in enumerate(lv):
        data.go(instant(i, pins) - SETTLE - EDGE / 2, SWING if b else -SWING)
    body = both_clocks(N_C2Q0 + 1, drive) + trims("d", [(0.0, 0)]) + trims("e", [(0.0, 0)])
    body += data.text("inp", "inp", 0.70 * cv["vddq"])
    folder = spice.run_dir(run_name(corner, "c2q0", drive))
    tstop = instant(2 * N_C2Q0 - 1, pins) + H
    spice.run(deck(corner, body, tstop, SAVES, drive=drive), folder, "c2q0")
    w = read_raw(folder / "out.raw")
    res = {"pins": pins}
    # measured: data slicer at cycles 1..4 (first half), edge slicer at 6..9 (second)
    meas = {"d": [2 * k for k in range(1, N_C2Q0 // 2)],
            "e": [2 * k + 1 for k in range(N_C2Q0 // 2 + 1, N_C2Q0)]}
    for s in SLICERS:
        t, ck, x, y = outs(w, s)
        idx = [i for i in range(len(lv)) if (i % 2 == 0) == (s == "d")]
        tcs = dict(zip(idx, pin_edges(w, s, vdd, [instant(i, pins) for i in idx])))
        c0 = {1: [], 0: []}
        qo = []
        for i in idx:
            c, dec = c2q(t, ck, x, y, vdd, tcs[i])
            if dec != lv[i]:
                raise MeasureError(f"c2q0 {s}: instant {i} ({'+' if lv[i] else '-'}100 mV) "
                                   f"decided {dec}")
            if i in meas[s]:
                if lv[i - 2] == lv[i]:
                    raise MeasureError(f"c2q0 {s}: instant {i} follows an equal decision")
                c0[lv[i]].append(c)
                tq = crossings(t, w[f"v(q{s})"], vdd / 2, rising=bool(lv[i]))
                tq = tq[(tq > tcs[i]) & (tq < tcs[i] + P)]
                if tq.size != 1:
                    raise MeasureError(f"c2q0 {s}: q{s} did not switch once after instant {i}")
                qo.append(tq[0] - tcs[i])
        if not (c0[0] and c0[1]):
            raise MeasureError(f"c2q0 {s}: a decision value was never measured")
        res[f"c2q0_{s}"] = {b: float(np.mean(c0[b])) for b in (0, 1)}
        res[f"qout_{s}"] = float(max(qo))
    # energy: the samplers' own supply over four cycles of the first half (both slicers
    # decide every cycle and each decision is opposite to the one before)
    t = w["time"]
    i = -w["i(vdds)"]
    t_a = instant(2, pins) - 0.2e-9
    t_b = t_a + 4 * P
    sel = (t >= t_a) & (t <= t_b)
    q = float(np.trapezoid(i[sel], t[sel]))
    res["energy_fj"] = q * vdd / (4 * 2) * 1e15          # per decision per slicer
    res["power_uw"] = q * vdd / (t_b - t_a) * 1e6
    vr = w["v(vref)"][sel]
    res["vref_kick_mv"] = float(vr.max() - vr.min()) * 1e3
    return res


# ---------------------------------------------------------------- run 2: bisections + tau

def bisect_deck(corner: str, pins: dict, brackets: dict, trips: dict,
                with_tau: bool, drive: ClockDrive | None = None) -> tuple[str, dict]:
    """One deck: timing trials of both slicers, trip trials, and (with_tau) tau trials."""
    cv = spice.corner_values(corner)
    data = Pwl(-SWING)
    plan = {"timing": {}, "trip": {}, "tau": {}}
    levels = timing_levels(TIMING, first=0)
    for i in range(2, N_TIMING):
        tr = TIMING[i]
        if tr is None:
            continue
        lo, hi = brackets[tr]
        t_try = 0.5 * (lo + hi)
        new = levels[i][1]
        data.go(instant(i, pins) + t_try, SWING if new else -SWING)
        plan["timing"][i] = (tr, t_try)
    ev = {"d": [(0.0, 0)], "e": [(0.0, 0)]}
    trip_plan, i = block_instants(N_TIMING, [(s, CODES) for s in SLICERS])
    for i_t, s, code in trip_plan:
        v = 0.5 * sum(trips[(s, code)])
        t_set = instant(i_t - 2, pins) + H / 2       # input and code held 940 ps before
        data.go(t_set, v)
        ev[s].append((t_set - EDGE / 2, code))
        plan["trip"][i_t] = (s, code, v)
        if code == CODES[-1]:
            ev[s].append((instant(i_t, pins) + H / 2, 0))    # back to code 0 for tau
    if with_tau:
        centre = {s: 0.5 * sum(trips[(s, 0)]) for s in SLICERS}
        tau_plan, i = block_instants(i, [(s, TAU_SEQ) for s in SLICERS])
        for i_t, s, v in tau_plan:
            data.go(instant(i_t - 2, pins) + H / 2, centre[s] + v)
            plan["tau"][i_t] = (s, v, centre[s] + v)
    plan["n"] = i
    body = both_clocks(i // 2 + 1, drive) + trims("d", ev["d"]) + trims("e", ev["e"])
    body += data.text("inp", "inp", 0.70 * cv["vddq"])
    return deck(corner, body, instant(i - 1, pins) + H, SAVES, drive=drive), plan


def read_bisect(w: dict, vdd: float, pins: dict, c0: dict, plan: dict, brackets: dict,
                counts: dict, corr: dict, trips: dict) -> dict:
    """Decisions of every instant; moves the brackets of valid timing trials and the trip
    brackets; returns the tau trials (slicer -> list of (input, c2q, decision))."""
    dec_at = {}
    c2q_at = {}
    n = plan["n"]
    for s in SLICERS:
        t, ck, x, y = outs(w, s)
        idx = [i for i in range(n) if (i % 2 == 0) == (s == "d")]
        tcs = pin_edges(w, s, vdd, [instant(i, pins) for i in idx])
        for i, tc in zip(idx, tcs):
            c, dec = c2q(t, ck, x, y, vdd, tc)
            if dec is None:
                dec = tendency(t, x, y, tc)
                c = math.inf
            dec_at[i], c2q_at[i] = dec, (c, tc)
    for i, (key, t_try) in plan["timing"].items():
        s, kind, pol = key
        want = expected(kind, pol)
        c, tc = c2q_at[i]
        corr[key] = instant(i, pins) - tc
        if not precondition_ok(dec_at, i, want):
            continue                          # not a valid trial: bracket kept
        ok = dec_at[i] == want and c <= PUSH * c0[f"c2q0_{s}"][want]
        lo, hi = brackets[key]
        brackets[key] = bisect_step(lo, hi, ok, pass_low=(kind == "setup"))
        counts[key] += 1
    for i, (s, code, v) in plan["trip"].items():
        lo, hi = trips[(s, code)]
        trips[(s, code)] = (lo, v) if dec_at[i] == 1 else (v, hi)
    tau = {s: [] for s in SLICERS}
    for i, (s, v, vin) in plan["tau"].items():
        tau[s].append((v, vin, c2q_at[i][0], dec_at[i]))
    return tau


def tendency(t: np.ndarray, x: np.ndarray, y: np.ndarray, t_ck: float) -> int:
    """Sign of y - x at the end of the half period after t_ck (an unresolved trial)."""
    i = int(np.searchsorted(t, t_ck + P / 2 - 5e-12))
    if i >= len(t):
        raise MeasureError("tendency: waveform ends before the half period")
    return 1 if y[i] - x[i] > 0 else 0


def run_bisections(corner: str, c0: dict,
                   drive: ClockDrive | None = None) -> tuple[dict, dict, dict]:
    cv = spice.corner_values(corner)
    pins = c0["pins"]
    keys = [tr for tr in TIMING.values() if tr is not None]
    brackets = {k: (T_LO, T_HI) for k in keys}
    counts = {k: 0 for k in keys}
    corr = {}
    trips = {(s, c): TRIP_BRACKET[c] for s in SLICERS for c in CODES}
    tau = None
    step = 0
    while min(counts.values()) < STEPS:
        if step >= STEPS + EXTRA:
            short = {k: v for k, v in counts.items() if v < STEPS}
            raise MeasureError(f"bisection: trials still not valid after {step} decks: {short}")
        with_tau = min(counts.values()) >= STEPS - 1
        txt, plan = bisect_deck(corner, pins, brackets, trips, with_tau, drive)
        folder = spice.run_dir(run_name(corner, f"bisect_{step:02d}", drive))
        spice.run(txt, folder, "bisect")
        got = read_bisect(read_raw(folder / "out.raw"), cv["vdd"], pins, c0, plan,
                          brackets, counts, corr, trips)
        if with_tau:
            tau = got
        step += 1
    if tau is None:
        raise MeasureError("bisection: the tau trials never ran")
    res_t = {}
    for key in keys:
        lo, hi = brackets[key]
        if lo <= T_LO + 1e-15 or hi >= T_HI - 1e-15:
            raise MeasureError(f"{key}: boundary not inside [{T_LO * 1e12:.0f}, "
                               f"{T_HI * 1e12:.0f}] ps")
        res_t[key] = 0.5 * (lo + hi) - corr[key]
    res_v = {}
    for key, (lo, hi) in trips.items():
        blo, bhi = TRIP_BRACKET[key[1]]
        res_v[key] = None if (lo <= blo + 1e-12 or hi >= bhi - 1e-12) else 0.5 * (lo + hi)
    print(f"# bisection: {step} decks")
    return res_t, res_v, tau


def tau_fit(trials: list, trip0: float, c2q0: dict) -> dict:
    """tau, a and v* for each decision value from the tau trials (planned offset v, input
    vin, c2q, decision), with the inputs taken about the final trip point trip0."""
    pts = {1: {}, 0: {}}
    for k, (v, vin, c, dec) in enumerate(trials):
        want = 1 if v > 0 else 0
        if dec != want:
            raise MeasureError(f"tau: {v * 1e3:+.2f} mV about the trip point decided {dec}")
        if k == 0:
            continue                          # the preset (first) trial
        if k >= 1 and (trials[k - 1][3] != 1 - want):
            raise MeasureError("tau: a trial did not follow an opposite decision")
        va = vin - trip0
        if va * v <= 0:
            raise MeasureError(f"tau: input {v * 1e3:+.2f} mV changed sign about the final "
                               f"trip point")
        pts[want][abs(v)] = (abs(va), c)
    res = {"pts": pts}
    for b in (0, 1):
        if set(pts[b]) != set(TAU_V):
            raise MeasureError(f"tau: decision {b} trials missing")
        vv = [pts[b][v][0] for v in TAU_V]
        cc = [pts[b][v][1] for v in TAU_V]
        tau, a = fit_tau(vv, cc)
        res[f"tau_{b}"] = tau
        res[f"vstar_{b}"] = threshold(tau, a, c2q0[b])
    return res


# ---------------------------------------------------------------- run 4: capacitance

def run_cap(corner: str, drive: ClockDrive | None = None) -> dict:
    """Capacitance into inp, vref and ckd at 800 MHz: C = -Im(I)/(2 pi f), 1 V ac.

    Each pin in its own run, with ckd held low (precharge) and high (evaluated); the
    other pins sit at their DC levels through ideal bench sources.
    """
    cv = spice.corner_values(corner)
    vref = 0.70 * cv["vddq"]
    f = 800e6
    res = {}
    for ck in (0, 1):
        for pin in ("inp", "vref", "ck"):
            ac = {q: (" ac 1" if q == pin else "") for q in ("inp", "vref", "ck")}
            trims_dc = "".join(f"vtd{b} trimd{b} 0 0\nvte{b} trime{b} 0 0\n" for b in range(6))
            txt = f"""* sampler pin capacitance ({corner}), {pin}, clock {'high' if ck else 'low'}
{spice.header(corner)}
{spice.netlist(only=["samplers"])}
vdds vdds 0 {{vdd}}
vpin_inp inp 0 dc {vref:.6f}{ac['inp']}
vpin_vref vref 0 dc {vref:.6f}{ac['vref']}
vpin_ck ckd 0 dc {{vdd*{ck}}}{ac['ck']}
vce cke 0 dc 0
vcal cal 0 0
ven en 0 {{vdd}}
{trims_dc}xs inp vref ckd cke cal en trimd0 trimd1 trimd2 trimd3 trimd4 trimd5 trime0 trime1 trime2 trime3 trime4 trime5 qd qe vdds 0 samplers
.control
set num_threads=1
ac lin 1 {f} {f}
let cpin = -imag(i(vpin_{pin}))/(2*pi*{f})
print cpin
.endc
.end
"""
            folder = spice.run_dir(run_name(corner, f"cap_{pin}{ck}", drive))
            r = spice.run(txt, folder, "cap")
            res[f"{pin}{ck}"] = spice.measures(r.log, ["cpin"])["cpin"]
    return res


# ---------------------------------------------------------------- clkbuf's edges

CLK_CYCLES = 4              # clock periods of an edge run; the first period not measured
FIT_TOL = 0.1e-12           # bench ramps fitted until the pin's 20-80 % times agree this close
FIT_DECKS = 6


def pin_edge_figures(t: np.ndarray, v: np.ndarray, vdd: float, t_from: float) -> dict:
    """A clock pin's levels and mean 20-80 % rise and fall times after t_from.

    Levels: the pin settled (within 20 mV) from 250 to 120 ps before the mid-rail
    crossing of each edge that leaves it, averaged; then every edge after t_from is
    timed between those levels.
    """
    try:
        up = crossings(t, v, vdd / 2, rising=True)
        dn = crossings(t, v, vdd / 2, rising=False)
        up, dn = up[up > t_from], dn[dn > t_from]
        if up.size < 2 or dn.size < 2:
            raise MeasureError(f"clock pin: {up.size} rising and {dn.size} falling edges "
                               f"after {t_from * 1e9:.3f} ns")
        hi = float(np.mean([settled(t, v, x - 250e-12, x - 120e-12, 0.02) for x in dn]))
        lo = float(np.mean([settled(t, v, x - 250e-12, x - 120e-12, 0.02) for x in up]))
        rise = [edge_time(t, v, lo, hi, True, x - 200e-12) for x in up]
        fall = [edge_time(t, v, lo, hi, False, x - 200e-12) for x in dn]
    except PadError as e:
        raise MeasureError(f"clock pin: {e}") from e
    return {"low": lo, "high": hi, "rise": float(np.mean(rise)), "fall": float(np.mean(fall))}


def next_ramp(tries: list[tuple[float, float]], target: float) -> float:
    """Next source ramp (0-100 %) from (ramp, pin 20-80 % time) tries: the secant of the
    last two, or from one try the 0.6 slope of a linear ramp's 20-80 % time."""
    if not tries:
        raise MeasureError("next_ramp: no try")
    for r, got in tries:
        if not (math.isfinite(r) and math.isfinite(got) and r > 0 and got > 0):
            raise MeasureError(f"next_ramp: bad try {r}, {got}")
    r1, g1 = tries[-1]
    slope = 0.6
    if len(tries) > 1:
        r0, g0 = tries[-2]
        if r1 == r0 or g1 == g0:
            raise MeasureError("next_ramp: two equal tries give no slope")
        slope = (g1 - g0) / (r1 - r0)
        if slope <= 0:
            raise MeasureError("next_ramp: the pin edge does not grow with the ramp")
    r = r1 + (target - g1) / slope
    if not 0 < r < P / 2:
        raise MeasureError(f"next_ramp: ramp {r * 1e12:.1f} ps out of range")
    return r


def edge_run(corner: str, drive: ClockDrive | None, what: str) -> dict:
    """The group's clock pins over CLK_CYCLES periods, clocked with settled data."""
    cv = spice.corner_values(corner)
    body = both_clocks(CLK_CYCLES, drive) + trims("d", [(0.0, 0)]) + trims("e", [(0.0, 0)])
    body += Pwl(-SWING).text("inp", "inp", 0.70 * cv["vddq"])
    folder = spice.run_dir(f"sampler_{corner}_clkedge_{what}")
    spice.run(deck(corner, body, T0 + (CLK_CYCLES - 0.25) * P, SAVES, drive=drive), folder,
              "edges")
    w = read_raw(folder / "out.raw")
    return {s: pin_edge_figures(*outs(w, s)[:2], cv["vdd"], T0 + H + P) for s in SLICERS}


def clkbuf_rout(corner: str) -> dict:
    """clkbuf's output resistance at 1 MHz, output held high and low: 1 / Re(Y) of a
    bench source at the output's own level."""
    res = {}
    for lv in (1, 0):
        txt = f"""* clkbuf output resistance ({corner}), output {'high' if lv else 'low'}
{spice.header(corner)}
{spice.netlist(only=["clkbuf"])}
vdd vdd 0 {{vdd}}
vin a 0 dc {{vdd*{lv}}}
vout y 0 dc {{vdd*{lv}}} ac 1
xb a y vdd 0 clkbuf
.control
set num_threads=1
ac lin 1 1e6 1e6
let yre = real(-i(vout))
let yim = imag(-i(vout))
print yre yim
.endc
.end
"""
        folder = spice.run_dir(f"sampler_{corner}_clkedge_rout{lv}")
        m = spice.measures(spice.run(txt, folder, "rout").log, ["yre", "yim"])
        try:
            res["high" if lv else "low"] = r_from_y(complex(m["yre"], m["yim"]))
        except PadError as e:
            raise MeasureError(f"clkbuf output resistance: {e}") from e
    return res


def clkbuf_edges(corner: str) -> int:
    """clkbuf's edges and output resistance at the group's clock pins, and the bench
    source ramps that give the pins the same 20-80 % times; prints the ClockDrive."""
    ref = edge_run(corner, None, "clkbuf")
    rout = clkbuf_rout(corner)
    for s in SLICERS:
        e = ref[s]
        print(f"# clkbuf at ck{s}: 20-80 % rise {e['rise'] * 1e12:.2f} ps, fall "
              f"{e['fall'] * 1e12:.2f} ps, levels {e['low'] * 1e3:.1f} to {e['high'] * 1e3:.1f} mV")
    print(f"# clkbuf output resistance: {rout['high']:.1f} ohm high, {rout['low']:.1f} ohm low")
    target = {k: 0.5 * (ref["d"][k] + ref["e"][k]) for k in ("rise", "fall")}
    r = 0.5 * (rout["high"] + rout["low"])
    tries = {"rise": [], "fall": []}
    ramp = {k: target[k] / 0.6 for k in tries}
    for n in range(FIT_DECKS):
        drive = ClockDrive(rise=ramp["rise"], fall=ramp["fall"], r=r)
        got = edge_run(corner, drive, f"bench_{n}")
        err = {}
        for k in tries:
            g = 0.5 * (got["d"][k] + got["e"][k])
            tries[k].append((ramp[k], g))
            err[k] = g - target[k]
        print(f"# try {n}: ramps {ramp['rise'] * 1e12:.2f} / {ramp['fall'] * 1e12:.2f} ps give "
              f"20-80 % {tries['rise'][-1][1] * 1e12:.2f} / {tries['fall'][-1][1] * 1e12:.2f} ps")
        if max(abs(x) for x in err.values()) < FIT_TOL:
            lv = {k: [got[s][k] for s in SLICERS] for k in ("low", "high")}
            print(f"# bench levels {min(lv['low']) * 1e3:.1f} to {max(lv['high']) * 1e3:.1f} mV")
            print(f'BENCH_CLOCK["{corner}"] = ClockDrive(rise={ramp["rise"] * 1e12:.2f}e-12, '
                  f'fall={ramp["fall"] * 1e12:.2f}e-12, r={r:.1f})')
            return 0
        ramp = {k: next_ramp(tries[k], target[k]) for k in tries}
    raise MeasureError(f"bench clock ramps not fitted within {FIT_DECKS} decks")


# ---------------------------------------------------------------- main

def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--clocks", choices=("clkbuf", "bench"), default="clkbuf",
                    help="clock pins through clkbuf, or from bench sources of clkbuf's edges")
    ap.add_argument("--clkbuf-edges", action="store_true",
                    help="measure clkbuf's edges and fit the bench sources; no bench")
    a = ap.parse_args()
    corner = a.corner
    if a.clkbuf_edges:
        return clkbuf_edges(corner)
    drive = None
    if a.clocks == "bench":
        if corner not in BENCH_CLOCK:
            raise MeasureError(f"no bench clock figures for corner {corner} "
                               f"(sampler_bench.py --clkbuf-edges --corner {corner})")
        drive = BENCH_CLOCK[corner]
    names = {"e": "", "d": "data_"}
    pins = run_pins(corner, drive)
    kind = "extracted" if spice.is_flat("samplers", spice.netlist(only=["samplers"])) else "schematic"
    print(f"# corner {corner}, {kind} samplers; clock pin {pins['d'] * 1e12:.1f} ps after the "
          f"source ramp start (d), {pins['e'] * 1e12:.1f} ps (e)")
    if drive is not None:
        print(f"# clocks from bench sources: ramps {drive.rise * 1e12:.2f} ps rise, "
              f"{drive.fall * 1e12:.2f} ps fall, through {drive.r:.1f} ohm")
    c0 = run_c2q0(corner, pins, drive)
    tim, trip, tau_tr = run_bisections(corner, c0, drive)
    for s in SLICERS:
        if trip[(s, 0)] is None:
            raise MeasureError(f"trip point of slicer {s} at code 0 outside its bracket")
    ap_ = {}
    errors = []              # failures found after the runs: printed, then the script fails
    for s in SLICERS:
        pre = names[s]
        cq = c0[f"c2q0_{s}"]
        print(f"# {s}: C2Q0 {cq[1] * 1e12:.1f} ps (decision 1), {cq[0] * 1e12:.1f} ps (0)")
        print(f"{pre}c2q0_ps = {max(cq.values()) * 1e12:.2f}")
        print(f"# {s}: tau trials (planned mV, C2Q ps, decision): " + ", ".join(
            f"{v * 1e3:+.1f} {c * 1e12:.1f} {d}" for v, _, c, d in tau_tr[s]))
        try:
            tau = tau_fit(tau_tr[s], trip[(s, 0)], cq)
        except MeasureError as e:
            errors.append(f"{s}: {e}")
            print(f"# {s}: tau fit failed: {e}")
            tau = None
        if tau is not None:
            for b in (1, 0):
                print(f"# {s}: C2Q about the trip point, decision {b}: " + ", ".join(
                    f"{va * 1e3:.3f} mV {c * 1e12:.1f} ps"
                    for va, c in sorted(tau['pts'][b].values())))
            ratio = {b: cq[b] / tau[f"tau_{b}"] for b in (0, 1)}
            print(f"{pre}tau_ps = {max(tau[f'tau_{b}'] for b in (0, 1)) * 1e12:.3f}")
            print(f"{pre}c2q0_over_tau = {worst(ratio, largest=False)[1]:.3f}")
            print(f"{pre}threshold_mv = {max(tau[f'vstar_{b}'] for b in (0, 1)) * 1e3:.3f}")
        ts = {p: tim[(s, "setup", p)] for p in ("rise", "fall")}
        th = {p: tim[(s, "hold", p)] for p in ("rise", "fall")}
        ap_[s] = aperture(ts, th)
        print(f"# {s}: ts rise {ts['rise'] * 1e12:.2f} fall {ts['fall'] * 1e12:.2f}, "
              f"th rise {th['rise'] * 1e12:.2f} fall {th['fall'] * 1e12:.2f} ps")
        pols = ("rise", "fall")
        print(f"{pre}deadzone_ps = {worst({p: ap_[s][f'dz_{p}'] for p in pols})[1] * 1e12:.2f}")
        print(f"{pre}setup_ps = {worst({p: ap_[s][f'setup_{p}'] for p in pols})[1] * 1e12:.2f}")
        print(f"{pre}hold_ps = {worst({p: ap_[s][f'hold_{p}'] for p in pols})[1] * 1e12:.2f}")
        cen = {p: ap_[s][f"centre_{p}"] for p in pols}
        k = worst({p: abs(v) for p, v in cen.items()})[0]
        print(f"{pre}aperture_centre_ps = {cen[k] * 1e12:.2f}")
    skew = {p: abs(ap_["d"][f"centre_{p}"] - ap_["e"][f"centre_{p}"]) for p in ("rise", "fall")}
    print(f"aperture_skew_ps = {worst(skew)[1] * 1e12:.2f}")
    print(f"energy_fj = {c0['energy_fj']:.1f}")
    print(f"power_uw = {c0['power_uw']:.1f}")
    print(f"vref_kick_mv = {c0['vref_kick_mv']:.3f}")
    print(f"qout_c2q_ps = {max(c0['qout_d'], c0['qout_e']) * 1e12:.1f}")
    cap = run_cap(corner, drive)
    for k in ("inp", "vref", "ck"):
        print(f"{k}_cap_ff = {max(cap[k + '0'], cap[k + '1']) * 1e15:.2f}")
    for s in SLICERS:
        print(f"# {s}: trip point (mV about vref) " + ", ".join(
            f"code {c:+d} " + ("outside its bracket" if trip[(s, c)] is None else
                               f"{trip[(s, c)] * 1e3:.3f}") for c in CODES))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {ru.ru_utime + ru.ru_stime:.0f} s")
    missing = [k for k, v in trip.items() if v is None]
    if missing:
        errors.append(f"trip points outside their brackets: {missing}")
        raise MeasureError("; ".join(errors))
    tf = {s: trim_figures({c: trip[(s, c)] for c in CODES}) for s in SLICERS}
    print(f"trim_lsb_mv = {max(tf[s]['lsb'] for s in SLICERS) * 1e3:.3f}")
    print(f"trim_step1_mv = {min(tf[s]['step1'] for s in SLICERS) * 1e3:.3f}")
    print(f"trim_range_mv = {min(tf[s]['range'] for s in SLICERS) * 1e3:.2f}")
    print(f"offset_nominal_mv = {max(abs(trip[(s, 0)]) for s in SLICERS) * 1e3:.3f}")
    if errors:
        raise MeasureError("; ".join(errors))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasureError, RawError, OSError, KeyError, ValueError,
            AttributeError, IndexError, TypeError) as e:
        print(f"# sampler bench failed: {e}", file=sys.stderr)
        sys.exit(1)
