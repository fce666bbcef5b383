#!/usr/bin/env python3
"""Bench `pi`: both phase interpolators, each through cml2cmos and two clkbufs (schematic).

    python3 benches/pi_bench.py [--corner tt|slow|fast] [--full]

The codes and the settling come from the model bench's stepping deck
benches/blocks/pi_codes.sp (blams.blocks), run alone in build/runs/pi_<corner>_pi_codes:
the data and the edge interpolator on one bench WCK (blams.benchparts.wck: 800 MHz
quadrature CML through 50 ohm, 250 ps ramps), each followed by cml2cmos and two clkbufs
into the lane's clock loads (the deck's tt values of the cells' clock-pin charge, and
100 um of wire).  An enable run (codes 0 and 16, en rising at 5 ns) gives settle_ns
and places every code step of the main run on an edge of its own clock; the main run
steps the data interpolator through codes 1..63, 0 and 1 (the edge one at c + 16) with
three WCK periods a code at the locked corners and four at the crossed ones
(blams.blocks.pi_periods), one more for codes 16 q and 16 q + 1, where a polarity
switch flips, and measures each code at its slot's last edge, 2.55 ns (3.8 ns) or more
after the step (blams.blocks.pi_codes, which also requires the last two periods of ckd
and cke to agree within 0.75 deg).  --full runs the former stepping bench
instead (5 ns a code, measured over the last 1.5 periods of each slot, settling at
code 8 in a run of its own), the reference that the deck was checked against.
  - phase: rising edge of the clkbuf output ck (vdd/2; the sampler clock pin) against
    the rising zero crossing of the WCK I difference (wck_ip - wck_in), in degrees of
    WCK.
  - inl_deg: unwrap the characteristic by its wrapped steps, subtract c * 5.625 deg,
    remove the mean, worst |.| over both interpolators.
  - nonmonotonic_steps: each step phase(c+1) - phase(c), the wrap 63 -> 0 included,
    wrapped into (-180, 180]; every step <= 0 counts, and a loop that does not sum to
    +360 deg counts once more (wrap_sum_deg is printed then); sum over both.
  - codes: the smaller number of codes measured on either interpolator.
  - rel_inl_deg: (phase_e(c+16) - phase_d(c)) wrapped, minus 16 x 5.625 deg, mean removed,
    worst |.| (16 = blams.picode.EDGE_OFFSET, the lane's spacing).
  - duty_err_pct: duty = (ckb rise - ck rise) / period, the spacing that the second
    sampler group sees; worst |duty - 50 %| over codes and both chains.
  - ck_high_err_pct: the same for the high time of ck alone (ck rise to ck fall; in the
    stepping deck the cycle before the last one of each slot).
  - pi_swing_mv: differential output amplitude of the interpolator, (max - min) / 2 of
    outp - outn over the last period of each slot; the smallest over codes and both.
  - delay_code0_ps: phase of the data chain at code 0 in ps (absolute clock-path delay
    from the WCK I crossing to the sampler clock pin, modulo one period).
  - supply currents (average over the stepping) and the energy per bit of both
    interpolator paths at 1.6 Gb/s.
  - settle_ns: from the enable to the first ck edge after which every edge is within
    2 deg of the final phase (the mean of the last 8 edges, whose own spread must stay
    below 0.5 deg); the worse of ckd and cke (blams.blocks.pi_enable; --full: ckd alone
    at code 8).
Two more runs: pi_tx (transient, 20 ns): a cml2cmos straight on WCK I (wck_ip/wck_in)
and two clkbufs into 35 fF each (TX divider and mux clocks, estimate, + 100 um of
wire): tx_delay_ps (WCK I crossing to the clkbuf output, modulo one period) and
tx_duty_err_pct over the last 8 periods; pi_cin (ac, 800 MHz, enabled, code 0): input
capacitance Im(Y)/(2 pi f) of one leg of a pi (wck_ip) and of a cml2cmos input, each
seen from a 50 ohm source.

Figures go to stdout as `name = number`; other lines start with "# ".  A failed
simulation, a missing vector or an edge that cannot be measured raises, and the script
exits 1.
"""
from __future__ import annotations

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from blams import benchparts, picode, spice  # noqa: E402
from blams import blocks  # noqa: E402
from blams.raw import read_raw  # noqa: E402

CODES = picode.CODES
STEP_DEG = 360.0 / CODES          # 5.625 deg a code
PERIOD = benchparts.WCK_PERIOD   # 1.25 ns
UI = benchparts.UI
T_WCK0 = 0.5e-9                  # WCK I rises (mid-ramp) at T_WCK0 + k * PERIOD
T_INIT = 15e-9                   # first slot: operating point to steady clock
DWELL = 5e-9                     # one code per slot afterwards
N_MEAS = 1.5                     # periods measured at the end of each slot (1-2 edges,
                                 # 3.1 ns and more after the code step)
T_EN = 10e-9                     # settle run: en rises here
T_SETTLE_RUN = 100e-9            # settle run: simulated time after T_EN
T_TX = 20e-9                     # TX run: length (the self-bias settles in about 10 ns)
SETTLE_CODE = 8
SETTLE_TOL_DEG = 2.0
C_SAMPLER = 30e-15               # sampler clock pin (estimate until the samplers report)
C_FLOP = 5e-15                   # retiming flop clock pin
C_WIRE = 15e-15                  # 100 um of wire at 0.15 fF/um
C_DIV = 5e-15                    # RX divider chain on the data ck
BITRATE = 1.6e9


class PiMeasureError(RuntimeError):
    """A measurement that cannot be made from the given waveforms."""


# ---- measurements (tested in tests/test_pi.py) ----------------------------------------

def _vec(x, name: str) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise PiMeasureError(f"{name}: need a 1-D vector of at least 2 points")
    if not np.all(np.isfinite(a)):
        raise PiMeasureError(f"{name}: non-finite values")
    return a


def crossings(t, v, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = _vec(t, "time")
    v = _vec(v, "signal")
    if t.size != v.size:
        raise PiMeasureError("time and signal differ in length")
    if np.any(np.diff(t) <= 0):
        raise PiMeasureError("time is not strictly increasing")
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = -d[idx] / (d[idx + 1] - d[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def wrap180(x):
    """Wrap degrees into (-180, 180]."""
    y = np.mod(np.asarray(x, dtype=float) + 180.0, 360.0) - 180.0
    y = np.where(y == -180.0, 180.0, y)
    return float(y) if np.ndim(y) == 0 else y


def edge_phases(t_ref: np.ndarray, t_sig: np.ndarray, period: float,
                t_from: float, t_to: float) -> np.ndarray:
    """Phase in degrees (0..360) of each signal edge in [t_from, t_to] after the latest
    reference edge before it."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_sig = np.asarray(t_sig, dtype=float)
    if not period > 0:
        raise PiMeasureError("period must be positive")
    sel = t_sig[(t_sig >= t_from) & (t_sig <= t_to)]
    if sel.size == 0:
        raise PiMeasureError(f"no signal edge in [{t_from:.4g}, {t_to:.4g}]")
    out = []
    for ts in sel:
        prev = t_ref[t_ref <= ts]
        if prev.size == 0:
            raise PiMeasureError(f"no reference edge before {ts:.4g}")
        if ts - prev[-1] > 1.5 * period:
            raise PiMeasureError(f"reference edges missing before {ts:.4g}")
        out.append(((ts - prev[-1]) / period * 360.0) % 360.0)
    return np.array(out)


def circ_mean(deg) -> float:
    """Circular mean of angles in degrees, in [0, 360)."""
    a = np.radians(np.asarray(deg, dtype=float))
    if a.size == 0:
        raise PiMeasureError("no angle to average")
    m = math.degrees(math.atan2(np.mean(np.sin(a)), np.mean(np.cos(a))))
    return m % 360.0


def window_phase(t_ref, t_sig, period: float, t_from: float, t_to: float,
                 max_spread: float = 5.0) -> float:
    """Phase of the signal in a window: circular mean of its edges there.  One edge per
    period is required (a window of n.5 periods holds n or n + 1 of them), and the
    edges must agree within max_spread deg."""
    ph = edge_phases(t_ref, t_sig, period, t_from, t_to)
    n_exp = (t_to - t_from) / period
    if not (math.floor(n_exp) <= ph.size <= math.ceil(n_exp)):
        raise PiMeasureError(f"{ph.size} edges in a window of {n_exp:.2f} periods")
    m = circ_mean(ph)
    spread = float(np.max(np.abs(wrap180(ph - m))))
    if spread > max_spread:
        raise PiMeasureError(f"edges spread {spread:.2f} deg in the window (unsettled)")
    return m


def steps(phases) -> np.ndarray:
    """The 64 wrapped steps phase(c+1) - phase(c), the wrap 63 -> 0 included."""
    p = _phases(phases)
    return wrap180(np.roll(p, -1) - p)


def _phases(phases) -> np.ndarray:
    p = np.asarray(phases, dtype=float)
    if p.ndim != 1 or p.size != CODES:
        raise PiMeasureError(f"need {CODES} phases, got shape {p.shape}")
    if not np.all(np.isfinite(p)):
        raise PiMeasureError("phase list holds non-finite values")
    return p


def monotonicity(phases) -> tuple[int, float]:
    """(nonmonotonic count, sum of wrapped steps).  Every wrapped step <= 0 counts;
    a loop whose steps do not sum to +360 deg counts once more."""
    s = steps(phases)
    n = int(np.sum(s <= 0.0))
    total = float(np.sum(s))
    if abs(total - 360.0) > 1e-6:
        n += 1
    return n, total


def inl(phases) -> float:
    """Worst |deviation from c * 5.625 deg| after removing the mean; the characteristic
    is unwrapped by its wrapped steps from code 0."""
    p = _phases(phases)
    s = steps(p)
    u = p[0] + np.concatenate([[0.0], np.cumsum(s[:-1])])
    dev = u - np.arange(CODES) * STEP_DEG
    dev -= dev.mean()
    return float(np.max(np.abs(dev)))


def rel_inl(ph_d, ph_e) -> float:
    """Worst |(phase_e(c+16) - phase_d(c)) - 16 x 5.625| after removing its mean."""
    d = _phases(ph_d)
    e = _phases(ph_e)
    spacing = picode.EDGE_OFFSET * STEP_DEG
    r = wrap180(np.array([e[picode.edge_code(c)] - d[c] for c in range(CODES)]) - spacing)
    r -= r.mean()
    return float(np.max(np.abs(r)))


def duty_pct(t_ck, t_ckb, period: float, t_from: float, t_to: float) -> float:
    """Spacing ckb rise - ck rise over the period, in percent (circular mean)."""
    ph = edge_phases(t_ck, t_ckb, period, t_from, t_to)
    return circ_mean(ph) / 360.0 * 100.0


def worst(values) -> float:
    """Largest of a list of figures (|.| taken by the caller); empty raises."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise PiMeasureError("no finite value to pick the worst of")
    return max(v)


def least(values) -> float:
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise PiMeasureError("no finite value to pick the least of")
    return min(v)


def settle_time(t_edges, phases, t_en: float, tol: float, n_final: int = 8,
                final_spread: float = 0.5) -> float:
    """Time from t_en to the first edge after which every edge's phase lies within tol
    of the final phase (circular mean of the last n_final edges, which must agree
    within final_spread and must not be reached only inside that final group)."""
    t = np.asarray(t_edges, dtype=float)
    p = np.asarray(phases, dtype=float)
    if t.size != p.size or t.size < n_final + 2:
        raise PiMeasureError("too few edges to judge settling")
    fin = circ_mean(p[-n_final:])
    if float(np.max(np.abs(wrap180(p[-n_final:] - fin)))) > final_spread:
        raise PiMeasureError("phase still moving at the end of the run")
    bad = np.nonzero(np.abs(wrap180(p - fin)) > tol)[0]
    k = 0 if bad.size == 0 else int(bad[-1]) + 1
    if k >= t.size - n_final:
        raise PiMeasureError("settled only inside the final window: run too short")
    return float(t[k] - t_en)


# ---- decks --------------------------------------------------------------------------

def slot_end(k: int) -> float:
    return T_INIT + k * DWELL


def pin_sources(prefix: str, codes: list[int]) -> str:
    """Bench sources for the code pins of one interpolator, one code a slot."""
    times = [0.0] + [slot_end(k) for k in range(len(codes) - 1)]
    lv = [picode.pins(c) for c in codes]
    s = ""
    for pin in ["sgn_i", "sgn_q"] + [f"th{j}" for j in range(16)]:
        s += benchparts.digital(f"{prefix}{pin}", f"{prefix}_{pin}", times,
                                [x[pin] for x in lv])
    return s


def chain(p: str, en: str, load_ck: float, load_ckb: float) -> str:
    """pi -> cml2cmos -> clkbuf x2 -> loads, supplies vdd_pi_<p>, vdd_cc_<p>, vdd_bf_<p>."""
    pins = " ".join(f"{p}_{x}" for x in ["sgn_i", "sgn_q"] + [f"th{j}" for j in range(16)])
    s = f"* {p} chain\n"
    for blk in ("pi", "cc", "bf"):
        s += f"v{blk}{p} vdd_{blk}_{p}_s 0 {{vdd}}\nr{blk}{p} vdd_{blk}_{p}_s vdd_{blk}_{p} 0.1\n"
    s += (f"xpi{p} wck_ip wck_in wck_qp wck_qn {pins} {en} {p}_outp {p}_outn vdd_pi_{p} 0 pi\n"
          f"xcc{p} {p}_outp {p}_outn {en} {p}_ck {p}_ckb vdd_cc_{p} 0 cml2cmos\n"
          f"xbf{p}1 {p}_ck ck{p} vdd_bf_{p} 0 clkbuf\n"
          f"xbf{p}2 {p}_ckb ck{p}b vdd_bf_{p} 0 clkbuf\n"
          f"* loads: sampler clock pin + retiming flop + 100 um wire (+ divider on ckd)\n"
          f"cl{p}1 ck{p} 0 {load_ck:.4g}\n"
          f"cl{p}2 ck{p}b 0 {load_ckb:.4g}\n")
    return s


LOAD = C_SAMPLER + C_FLOP + C_WIRE


SLOT_CODES_D = [0] + list(range(1, CODES)) + [0]     # slot 0 unmeasured, then 1..63, 0


def codes_deck(corner: str) -> str:
    cd = SLOT_CODES_D
    ce = [picode.edge_code(c) for c in cd]
    t_end = slot_end(len(cd) - 1)
    return f"""* pi bench: both interpolators stepping through the codes ({corner})
{spice.header(corner)}
{spice.netlist(only=["pi", "cml2cmos", "clkbuf"])}
{benchparts.wck(T_WCK0)}
{benchparts.static("en", "en", True)}
{pin_sources("d", cd)}
{pin_sources("e", ce)}
{chain("d", "en", LOAD + C_DIV, LOAD)}
{chain("e", "en", LOAD, LOAD)}
.control
set num_threads=1
save v(wck_ip) v(wck_in) v(ckd) v(ckdb) v(cke) v(ckeb) v(d_outp) v(d_outn) v(e_outp) v(e_outn) i(vpid) i(vccd) i(vbfd) i(vpie) i(vcce) i(vbfe)
tran 20p {t_end:.6g}
meas tran i_pi_d avg i(vpid) from={T_INIT:.6g} to={t_end:.6g}
meas tran i_cc_d avg i(vccd) from={T_INIT:.6g} to={t_end:.6g}
meas tran i_bf_d avg i(vbfd) from={T_INIT:.6g} to={t_end:.6g}
meas tran i_pi_e avg i(vpie) from={T_INIT:.6g} to={t_end:.6g}
meas tran i_cc_e avg i(vcce) from={T_INIT:.6g} to={t_end:.6g}
meas tran i_bf_e avg i(vbfe) from={T_INIT:.6g} to={t_end:.6g}
set filetype=binary
write out.raw v(wck_ip) v(wck_in) v(ckd) v(ckdb) v(cke) v(ckeb) v(d_outp) v(d_outn) v(e_outp) v(e_outn)
.endc
.end
"""


def settle_deck(corner: str) -> str:
    t_end = T_EN + T_SETTLE_RUN
    return f"""* pi bench: enable to settled phase ({corner})
{spice.header(corner)}
{spice.netlist(only=["pi", "cml2cmos", "clkbuf"])}
{benchparts.wck(T_WCK0)}
{benchparts.digital("en", "en", [0.0, T_EN], [0, 1])}
{pin_sources("d", [SETTLE_CODE])}
{chain("d", "en", LOAD + C_DIV, LOAD)}
{tx_chain()}
.control
set num_threads=1
save v(wck_ip) v(wck_in) v(ckd) v(ckdb) v(cktx) v(cktxb)
tran 20p {t_end:.6g}
set filetype=binary
write out.raw v(wck_ip) v(wck_in) v(ckd) v(ckdb) v(cktx) v(cktxb)
.endc
.end
"""


def tx_chain() -> str:
    return f"""* TX: a cml2cmos straight on WCK I, enabled throughout, and its clkbuf
{benchparts.static("entx", "entx", True)}
vtx vdd_tx_s 0 {{vdd}}
rtx vdd_tx_s vdd_tx 0.1
xcctx wck_ip wck_in entx tx_ck tx_ckb vdd_tx 0 cml2cmos
xbftx1 tx_ck cktx vdd_tx 0 clkbuf
xbftx2 tx_ckb cktxb vdd_tx 0 clkbuf
* loads: the TX divider chain and mux clocks (estimate 20 fF) + 100 um of wire
cltx1 cktx 0 35f
cltx2 cktxb 0 35f
"""


def tx_deck(corner: str) -> str:
    return f"""* pi bench: TX clock path on WCK I ({corner})
{spice.header(corner)}
{spice.netlist(only=["cml2cmos", "clkbuf"])}
{benchparts.wck(T_WCK0)}
{tx_chain()}
.control
set num_threads=1
save v(wck_ip) v(wck_in) v(cktx) v(cktxb)
tran 20p {T_TX:.6g}
set filetype=binary
write out.raw v(wck_ip) v(wck_in) v(cktx) v(cktxb)
.endc
.end
"""


def cin_deck(corner: str) -> str:
    """ac at 800 MHz: 10 mV on wck_ip of a pi, and on inp of a cml2cmos, each through 50 ohm."""
    pins = " ".join(["sgn_i", "sgn_q"] + [f"th{j}" for j in range(16)])
    lv = picode.pins(0)
    src = "".join(benchparts.static(f"p{k}", k, bool(v)) for k, v in lv.items())
    return f"""* pi bench: input capacitance at 800 MHz ({corner})
{spice.header(corner)}
{spice.netlist(only=["pi", "cml2cmos", "clkbuf"])}
vdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 0.1
{benchparts.static("en", "en", True)}
{src}
* pi: ip driven with ac, in/qp/qn at their DC common mode, all through 50 ohm
vip ip_s 0 dc {{vdd-0.4}} ac 0.01
rip ip_s ip 50
vin in_s 0 dc {{vdd-0.4}}
rin in_s in 50
vqp qp_s 0 dc {{vdd-0.4}}
rqp qp_s qp 50
vqn qn_s 0 dc {{vdd-0.4}}
rqn qn_s qn 50
xpi ip in qp qn {pins} en outp outn vdd 0 pi
xccl outp outn en ckl ckbl vdd 0 cml2cmos
* cml2cmos alone on a CML source
vcp cp_s 0 dc {{vdd-0.4}} ac 0.01
rcp cp_s cp 50
vcn cn_s 0 dc {{vdd-0.4}}
rcn cn_s cn 50
xcc cp cn en ck ckb vdd 0 cml2cmos
.control
set num_threads=1
ac lin 1 800meg 800meg
let yp = -i(vip) / v(ip)
let yc = -i(vcp) / v(cp)
let cpi = imag(yp) / (2 * pi * 800e6)
let ccc = imag(yc) / (2 * pi * 800e6)
print cpi ccc
.endc
.end
"""


# ---- evaluation ---------------------------------------------------------------------

def evaluate_codes(d: dict, vdd: float) -> dict:
    t = d["time"]
    t_ref = crossings(t, d["v(wck_ip)"] - d["v(wck_in)"], 0.0, True)
    res = {}
    for p in ("d", "e"):
        tck = crossings(t, d[f"v(ck{p})"], vdd / 2, True)
        tckf = crossings(t, d[f"v(ck{p})"], vdd / 2, False)
        tckb = crossings(t, d[f"v(ck{p}b)"], vdd / 2, True)
        codes = [c if p == "d" else picode.edge_code(c) for c in SLOT_CODES_D]
        by_code = {}
        for k, code in enumerate(codes):
            if k == 0:
                continue
            t_to = slot_end(k)
            t_from = t_to - N_MEAS * PERIOD
            try:
                phk = window_phase(t_ref, tck, PERIOD, t_from, t_to)
                dk = duty_pct(tck, tckb, PERIOD, t_from, t_to)
                hk = duty_pct(tck, tckf, PERIOD, t_from, t_to)
            except PiMeasureError as e:
                print(f"# {p} code {code}: {e}")
                continue
            sel = (t >= t_from) & (t <= t_to)
            vd = d[f"v({p}_outp)"][sel] - d[f"v({p}_outn)"][sel]
            if vd.size < 10:
                raise PiMeasureError("too few points in a window")
            by_code[code] = (phk, dk, (vd.max() - vd.min()) / 2 * 1e3, hk)
        res[p] = by_code
    return res


def tx_figures(d: dict, vdd: float, t_to: float) -> tuple[float, float]:
    """(delay ps, |duty - 50| %) of the TX clock over the 8.5 periods before t_to."""
    t = d["time"]
    t_ref = crossings(t, d["v(wck_ip)"] - d["v(wck_in)"], 0.0, True)
    t_from = t_to - 8.5 * PERIOD
    ttx = crossings(t, d["v(cktx)"], vdd / 2, True)
    ttxb = crossings(t, d["v(cktxb)"], vdd / 2, True)
    delay = window_phase(t_ref, ttx, PERIOD, t_from, t_to) / 360 * PERIOD * 1e12
    return delay, abs(duty_pct(ttx, ttxb, PERIOD, t_from, t_to) - 50.0)


def full_run(corner: str, vdd: float) -> dict:
    """The former stepping bench: 5 ns a code, its own settle run (with the TX chain)."""
    jobs = {
        "codes": (codes_deck(corner), spice.run_dir(f"pi_codes_{corner}")),
        "settle": (settle_deck(corner), spice.run_dir(f"pi_settle_{corner}")),
    }
    with ThreadPoolExecutor(max_workers=2) as ex:
        fut = {k: ex.submit(spice.run, deck, folder, k) for k, (deck, folder) in jobs.items()}
        runs = {k: f.result() for k, f in fut.items()}
    res = evaluate_codes(runs["codes"].raw(), vdd)
    out = {"by_code": res}
    cur = spice.measures(runs["codes"].log, ["i_pi_d", "i_cc_d", "i_bf_d",
                                             "i_pi_e", "i_cc_e", "i_bf_e"])
    out["currents_ua"] = {k: -v * 1e6 for k, v in cur.items()}
    out["p_pi"] = -(cur["i_pi_d"] + cur["i_pi_e"] + cur["i_cc_d"] + cur["i_cc_e"]) * vdd
    out["p_bf"] = -(cur["i_bf_d"] + cur["i_bf_e"]) * vdd
    ds = runs["settle"].raw()
    t = ds["time"]
    t_ref = crossings(t, ds["v(wck_ip)"] - ds["v(wck_in)"], 0.0, True)
    tck = crossings(t, ds["v(ckd)"], vdd / 2, True)
    tck = tck[tck > T_EN]
    phs = edge_phases(t_ref, tck, PERIOD, T_EN, T_EN + T_SETTLE_RUN)
    tck = tck[tck <= T_EN + T_SETTLE_RUN]
    out["settle_s"] = settle_time(tck, phs, T_EN, SETTLE_TOL_DEG)
    out["tx"] = tx_figures(ds, vdd, T_EN + T_SETTLE_RUN)
    return out


def lean_run(corner: str, vdd: float) -> dict:
    """The model bench's stepping deck and a short TX run."""
    periods = blocks.pi_periods(corner)
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_codes = ex.submit(blocks.run_job, blocks.pi_job({}, periods), corner, "pi")
        f_tx = ex.submit(spice.run, tx_deck(corner), spice.run_dir(f"pi_tx_{corner}"), "tx")
        folder, log, _ = f_codes.result()
        tx_run = f_tx.result()
    al = spice.measures(log, ["tsd", "tse"])
    w = blocks._raw(folder, "out.raw")
    ph = blocks.pi_codes(w, al["tsd"], al["tse"], vdd, periods)["phase_deg"]
    t = w["time"]
    bounds = {p: blocks.pi_steps(al[f"ts{p}"], periods) for p in ("d", "e")}
    res = {}
    for p in ("d", "e"):
        rise = crossings(t, w[f"v(ck{p})"], vdd / 2, True)
        fall = crossings(t, w[f"v(ck{p})"], vdd / 2, False)
        offset = 0 if p == "d" else blocks.PI_DECK_EDGE_OFFSET
        by_code = {}
        for k, (t_step, t_next) in enumerate(zip(bounds[p][:-1], bounds[p][1:])):
            code = (k + 2 + offset) % CODES
            last = rise[(rise > t_step + 0.1e-9) & (rise <= t_next + 0.1e-9)]
            if last.size < 2:
                raise PiMeasureError(f"{p} code {code}: fewer than two edges in its slot")
            high = duty_pct(rise, fall, PERIOD, last[-2], last[-2] + 0.6 * PERIOD)
            sel = (t >= last[-1] - PERIOD) & (t <= last[-1])
            vd = w[f"v(pi{p}_p)"][sel] - w[f"v(pi{p}_n)"][sel]
            if vd.size < 10:
                raise PiMeasureError("too few points in a window")
            duty = float(np.mod(ph[f"ck{p}b"][code] - ph[f"ck{p}"][code], 360.0)) / 3.6
            by_code[code] = (ph[f"ck{p}"][code], duty, (vd.max() - vd.min()) / 2 * 1e3, high)
        res[p] = by_code
    out = {"by_code": res}
    t0, t1 = min(bounds["d"][0], bounds["e"][0]), float(t[-1])
    i_pi = blocks.mean_current(t, w["i(vpi)"], t0, t1)
    i_ck = blocks.mean_current(t, w["i(vck)"], t0, t1)
    out["currents_ua"] = {"i_pi_cml2cmos": i_pi * 1e6, "i_clkbuf": i_ck * 1e6}
    out["p_pi"], out["p_bf"] = i_pi * vdd, i_ck * vdd
    en = blocks.pi_enable(blocks._raw(folder, "enable.raw"), vdd, blocks.PI_TEN,
                          blocks.PI_TENRUN)
    out["settle_s"] = en["settle_pi_s"]
    out["tx"] = tx_figures(tx_run.raw(), vdd, T_TX)
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt",
                    choices=sorted(spice.corners()))
    ap.add_argument("--full", action="store_true",
                    help="the former stepping bench, 5 ns a code (about 3x the CPU)")
    a = ap.parse_args()
    corner = a.corner
    cv = spice.corner_values(corner)
    vdd = cv["vdd"]

    run = full_run(corner, vdd) if a.full else lean_run(corner, vdd)
    cin_run = spice.run(cin_deck(corner), spice.run_dir(f"pi_cin_{corner}"), "cin")

    # ---- codes ----
    res = run["by_code"]
    n_codes = min(len(res["d"]), len(res["e"]))
    print(f"codes = {n_codes}")
    if n_codes < CODES:
        print("# not every code could be measured: no further figure")
        return 1
    ph = {p: np.array([res[p][c][0] for c in range(CODES)]) for p in ("d", "e")}
    mono = {p: monotonicity(ph[p]) for p in ph}
    inls = {p: inl(ph[p]) for p in ph}
    print(f"inl_deg = {worst(inls.values()):.3f}")
    print(f"nonmonotonic_steps = {sum(m[0] for m in mono.values())}")
    for p in ph:
        if abs(mono[p][1] - 360.0) > 1e-6:
            print(f"wrap_sum_deg = {mono[p][1]:.3f}")
            print(f"# interpolator {p}: wrapped steps sum to {mono[p][1]:.3f} deg")
    print(f"rel_inl_deg = {rel_inl(ph['d'], ph['e']):.3f}")
    duty_err = worst(abs(res[p][c][1] - 50.0) for p in ph for c in range(CODES))
    print(f"duty_err_pct = {duty_err:.3f}")
    high_err = worst(abs(res[p][c][3] - 50.0) for p in ph for c in range(CODES))
    print(f"ck_high_err_pct = {high_err:.3f}")
    print(f"pi_swing_mv = {least(res[p][c][2] for p in ph for c in range(CODES)):.1f}")
    print(f"delay_code0_ps = {ph['d'][0] / 360.0 * PERIOD * 1e12:.1f}")
    st = {p: steps(ph[p]) for p in ph}
    print(f"step_min_deg = {min(float(np.min(s)) for s in st.values()):.3f}")
    print(f"step_max_deg = {max(float(np.max(s)) for s in st.values()):.3f}")
    for p in ph:
        print(f"# interpolator {p}: INL {inls[p]:.3f} deg, steps {np.min(st[p]):.3f}.."
              f"{np.max(st[p]):.3f} deg")
        print("# phase " + p + " by code: " + " ".join(f"{x:.2f}" for x in ph[p]))
    for k, v in run["currents_ua"].items():
        print(f"{k}_ua = {v:.1f}")
    print(f"pi_cml2cmos_pj_per_bit = {run['p_pi'] / BITRATE * 1e12:.3f}")
    print(f"clkbuf_pj_per_bit = {run['p_bf'] / BITRATE * 1e12:.3f}")

    # ---- settle, TX, input capacitance ----
    print(f"settle_ns = {run['settle_s'] * 1e9:.2f}")
    print(f"tx_delay_ps = {run['tx'][0]:.1f}")
    print(f"tx_duty_err_pct = {run['tx'][1]:.3f}")
    cin = spice.measures(cin_run.log, ["cpi", "ccc"])
    print(f"cin_pi_ff = {cin['cpi'] * 1e15:.1f}")
    print(f"cin_cml2cmos_ff = {cin['ccc'] * 1e15:.1f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU time {ru.ru_utime + ru.ru_stime:.0f} s "
          f"({'full' if a.full else 'stepping deck'}, corner {corner})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PiMeasureError, blocks.BlockError, spice.SpiceError, OSError, KeyError) as e:
        print(f"# pi bench failed: {e}")
        sys.exit(1)
