#!/usr/bin/env python3
"""Lane bench: the whole Blams lane in one ngspice transient at one corner.

    python3 benches/lane_bench.py [--corner tt] [--code-d N] [--trims T0D,T0E,T1D,T1E]
                                  [--aperture-ps A] [--standin CELL,...]

Preamble, a 64-bit PRBS-7 read burst (seed 0x7F) driven by the DRAM bench through the
channel into the IP's pad, termination and samplers, deserialised; a turnaround; then a
64-bit PRBS-7 write burst (seed 0x55) from the IP's serialiser and driver on the same
pad into the DRAM bench, whose receiver samples the pad against its VREF at each bit's
centre.  Both neighbours carry PRBS-7 (seeds 0x2A, 0x33) in both bursts.  Every bit is
compared with those sent.  Figures (bench `lane`): errors, read_errors, write_errors,
bits, read_energy_pj_per_bit and write_energy_pj_per_bit with each block group's energy
and power over the two bursts, termination and driver resistance seen in the lane, the
noiseless eyes at the two pads, the data clock's phase against the DRAM's bit
boundaries and the pad's eye, the noiseless eye at each data slicer's input at its
sampling phase, and whether the operating point needed the transient fallback
(op_fallback) or the transient a rerun with gear (gear_rerun).  run_lane() does the same
for a caller with its own codes.

    python3 benches/lane_bench.py --analyse RUN_FOLDER [--params PARAMS.json]

analyses a finished run again (its lane.sp, lane.raw and lane.log) without simulating;
with the model bench's block parameters of the same corner it adds the idle power of
each block group (idle_power()).

The run fails (exit 1) on any simulation error, missing waveform or failed measure.
--standin swaps a leaf cell (or a level: ser8to2, des1to8, rxclk) for its behavioural
stand-in in benches/standins/; a run with any stand-in says so and is not the met row.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from blams import benchparts as bp  # noqa: E402
from blams import measure as ms  # noqa: E402
from blams import picode, prbs, spice  # noqa: E402
from blams.raw import read_raw  # noqa: E402

UI = bp.UI
NBITS = 64

# ---- fixed codes (until the logic's training exists) ---------------------------------
# Data interpolator code.  The read sampling-phase scan at tt (benches/margin_scan.py,
# the read burst alone, codes 5 to 41 in steps of 4; doc/datasheet.rst) read no error
# from code 13 to 37 and errors at 9 and 41: the middle is 25.  The clock path moves
# the sampling phase by +8.7 codes at slow and -6.7 at fast against tt (the lane at
# code 29: read_sample_offset_ui +0.448 slow, +0.176 tt, -0.033 fast), so code 24
# leaves about 4 codes to either end of the tt window at every corner.
CODE_D = 24
# Trim codes (sign + 5 bits) of the four slicers: 0, no trim.  At tt without mismatch
# the slicers' offset is systematic only; offset calibration belongs to the logic.
TRIMS = {"t0d": 0, "t0e": 0, "t1d": 0, "t1e": 0}

# ---- timeline (s) ------------------------------------------------------------------
T_WCK0 = 0.5e-9          # WCK I rises (mid-ramp) at T_WCK0 + k * 1.25 ns
T_RST = 2.7e-9           # dividers leave reset (>= 200 ps from a TX clock edge at every corner)
T_PRE = 3.0e-9           # DRAM read preamble (alternating) starts
T_READ0 = 10.5e-9        # first read bit leaves the DRAM driver (on a WCK edge)
T_TA = T_READ0 + (NBITS + 2) * UI   # turnaround: DRAM driver off, its termination on
READ_END = T_READ0 + NBITS * UI + 1.0e-9   # the last read bit has left the IP's pad
LOGIC_TCQ = 1.0e-9       # the logic's byte launch delay after clk200 rises
# clk200 of the TX divider rises at TX_CLK200_EDGE + k * 5 ns (measured on the
# transistor lane at tt; the bench checks it at every run, within -1.2 / +1.5 ns, the
# window in which the serialiser, capturing at clk200 falling, takes the right byte)
TX_CLK200_EDGE = 3.6e-9
T_TAIL = 12e-9           # after the last write byte's launch
STANDIN_LEAVES = ROOT / "benches" / "standins" / "standins.sp"
STANDIN_LEVELS = ROOT / "benches" / "standins" / "levels.sp"
LEVELS = ["ser8to2", "des1to8", "rxclk"]

# Operating point.  At DC each cml2cmos has its self-biased stages at their trip point,
# where the keeper's balance (cp = cn, ck and ckb both high) is a solution as well: the
# .ic holds cp low (ck low, ckb high, as with WCK I low at t = 0) until t = 0.  Source
# stepping then converges at every corner with a relative pivot threshold of 1e-6; at
# the default 1e-3 it fails at fast, where some 570 nodes are held by leakage alone.
OP_OPTIONS = ".option pivrel=1e-6\n"
OP_START = ".ic v(xlane.xc2cd.cp)=0 v(xlane.xc2ce.cp)=0 v(xlane.xc2ct.cp)=0\n"

GROUPS_VDD = ["vdd_pi", "vdd_ck", "vdd_samp", "vdd_des", "vdd_tx"]
GROUPS_VDDQ = ["vddq_term", "vddq_drv", "vddq_vref"]
GROUPS = GROUPS_VDD + GROUPS_VDDQ
# before WCK's first edge: every clock still, the dividers in reset
T_STILL = (0.1e-9, T_WCK0 - bp.WCK_RAMP / 2)

# Idle: en_term, en_clk and en_samp low, oe low; VREF and the TX clock path stay on.
# From the model bench's block runs (params.json): a group's current with its enable
# low (idle_ua), VREF's with its enable high (active_ua).  The block runs hold neither
# the TX clock path nor the deserialisers; from the lane run: vdd_tx over the read
# window (TX clocks, serialiser and mux running on ones, oe low, as in idle), vdd_des
# before WCK's first edge (its clocks still, as in idle; the dividers in reset).
IDLE_FROM_BLOCKS = {"vdd_pi": "idle_ua", "vdd_ck": "idle_ua", "vdd_samp": "idle_ua",
                    "vddq_term": "idle_ua", "vddq_drv": "idle_ua", "vddq_vref": "active_ua"}
IDLE_FROM_LANE = {"vdd_tx": "read_power_vdd_tx_mw", "vdd_des": "still_power_vdd_des_mw"}


def trim_bits(code: int) -> list[int]:
    """Sign + 5-bit magnitude, trim5 = sign; code in -31..31, a positive code (sign 1)
    raises the slicer's trip point, as the sampler bench and the logic take it."""
    if not -31 <= code <= 31:
        raise ValueError("trim code out of -31..31")
    mag = abs(code)
    return [(mag >> i) & 1 for i in range(5)] + [1 if code > 0 else 0]


def write_schedule():
    """Launch times of the TX bytes: the 8 PRBS bytes, then one byte of ones.

    The first byte is launched so that the serialiser takes it (at clk200 falling)
    only after the read burst has left the pad: the read energy window holds no write
    activity.  Before it, the byte inputs carry ones (the pad's idle level).
    """
    first = TX_CLK200_EDGE
    while first < READ_END - 2.4e-9:
        first += 5e-9
    wbits = prbs.prbs7(prbs.SEED_WRITE, NBITS)
    bytes_ = [wbits[8 * j:8 * j + 8] for j in range(NBITS // 8)] + [[1] * 8]
    launches = [first + 5e-9 * k + LOGIC_TCQ for k in range(len(bytes_))]
    return launches, bytes_, wbits


def read_window(t_ch: float) -> tuple[float, float]:
    """The read burst's bits at the IP pad: the DRAM's bit boundaries plus the channel."""
    return T_READ0 + t_ch, T_READ0 + t_ch + NBITS * UI


def write_window(t_ch: float, latency_bits: int, phase_ui: float) -> tuple[float, float]:
    """The write burst's bits at the IP pad: the first byte's launch, the latency and
    edge phase the DRAM's receiver found (bit 0 at the DRAM pad), less the channel delay
    the read measured.  Fails if it reaches back to the read or the turnaround."""
    if not 0 <= phase_ui < 1 or latency_bits < 0 or t_ch < 0:
        raise ms.MeasureError(f"write window: latency {latency_bits}, phase {phase_ui}, "
                              f"channel {t_ch}")
    launches, _, _ = write_schedule()
    t0 = launches[0] + (latency_bits + phase_ui) * UI - t_ch
    if t0 < max(read_window(t_ch)[1], T_TA):
        raise ms.MeasureError(f"write window starts at {t0 * 1e9:.3f} ns, inside the read "
                              "burst or the turnaround")
    return t0, t0 + NBITS * UI


def burst_energy(r: dict, vdd: float, vddq: float, t0: float, t1: float,
                 burst: str) -> dict[str, float]:
    """Energy a bit (pJ) and mean power (mW) of each block group over a burst's
    NBITS bits [t0, t1], from the group's supply source; the sum as
    BURST_energy_pj_per_bit and BURST_power_mw."""
    if not math.isclose(t1 - t0, NBITS * UI, rel_tol=1e-9):
        raise ms.MeasureError(f"{burst} window of {(t1 - t0) * 1e9:.4f} ns holds no "
                              f"{NBITS} bits")
    fig, tot = {}, 0.0
    for g in GROUPS:
        key = f"i(v{g})"
        if key not in r:
            raise ms.MeasureError(f"supply current {key} missing")
        v = vdd if g in GROUPS_VDD else vddq
        e = ms.energy(r["time"], -v * r[key], t0, t1)
        fig[f"{burst}_energy_{g}_pj_per_bit"] = e / NBITS * 1e12
        fig[f"{burst}_power_{g}_mw"] = e / (t1 - t0) * 1e3
        tot += e
    fig[f"{burst}_energy_pj_per_bit"] = tot / NBITS * 1e12
    fig[f"{burst}_power_mw"] = tot / (t1 - t0) * 1e3
    return fig


def idle_power(params: dict, lane: dict, corner: str) -> dict[str, float]:
    """Idle power (mW) of each block group and their sum, from the model bench's block
    parameters (params.json) and a lane run's figures at the same corner
    (IDLE_FROM_BLOCKS, IDLE_FROM_LANE)."""
    if params.get("corner") != corner:
        raise ms.MeasureError(f"block parameters of corner {params.get('corner')!r}, "
                              f"lane run of {corner!r}")
    out = {}
    for g, key in IDLE_FROM_BLOCKS.items():
        try:
            ua = float(params[key][g])
            v = float(params["vdd" if g in GROUPS_VDD else "vddq"])
        except (KeyError, TypeError, ValueError):
            raise ms.MeasureError(f"block parameters: {key}.{g} or the supply missing") from None
        out[f"idle_power_{g}_mw"] = ua * v * 1e-3
    for g, key in IDLE_FROM_LANE.items():
        if key not in lane:
            raise ms.MeasureError(f"lane figure {key} missing")
        out[f"idle_power_{g}_mw"] = float(lane[key])
    if not all(math.isfinite(x) for x in out.values()):
        raise ms.MeasureError("idle power not finite")
    out["idle_power_mw"] = sum(out.values())
    return out


def check_trims(trims: dict[str, int] | None) -> dict[str, int]:
    """The four slicers' trim codes, each -31..31; None gives the defaults."""
    if trims is None:
        return dict(TRIMS)
    if set(trims) != set(TRIMS):
        raise ValueError(f"trims must name exactly {sorted(TRIMS)}, got {sorted(trims)}")
    out = {}
    for k in TRIMS:
        v = trims[k]
        if isinstance(v, bool) or int(v) != v:
            raise ValueError(f"trim {k}: {v!r} is not an integer")
        trim_bits(int(v))
        out[k] = int(v)
    return out


def parse_trims(text: str) -> dict[str, int]:
    """'T0D,T0E,T1D,T1E' (four integers, -31..31) to the trims dict."""
    parts = [x.strip() for x in text.split(",")]
    if len(parts) != 4 or not all(parts):
        raise ValueError(f"--trims needs four codes t0d,t0e,t1d,t1e, got {text!r}")
    try:
        vals = [int(x) for x in parts]
    except ValueError:
        raise ValueError(f"--trims: {text!r} holds a code that is not an integer") from None
    return check_trims(dict(zip(TRIMS, vals)))


def build_deck(corner: str, code_d: int, standins: list[str], t_end: float,
               channel: Path | None = None, cell_files: dict[str, Path] | None = None,
               trims: dict[str, int] | None = None, method: str = "trap") -> str:
    if not 0 <= code_d <= 63:
        raise ValueError(f"data interpolator code {code_d} outside 0..63")
    trims = check_trims(trims)
    cells = spice.leaf_cells()
    cell_files = cell_files or {}
    leaf_real = [c for c in cells if c not in standins and c not in cell_files]
    parts = [f"* Blams lane transient, corner {corner}\n", spice.header(corner)]
    # trapezoidal integration: at tt it takes 7525 + 1275 rejected steps against gear's
    # 9763 + 2258 (886 against 1129 CPU s) for the same bits and energy (within 0.01 %)
    # and eyes (within 1.3 mV); doc/failures.rst item 35.  Gear is the rerun after a
    # trapezoidal step collapse (item 43).
    if method not in ("trap", "gear"):
        raise ValueError(f"integration method {method!r}")
    parts.append(f".option method={method} reltol=1e-3 klu\n")
    # operating point: doc/failures.rst item 42
    parts.append(OP_OPTIONS + ("" if "cml2cmos" in standins else OP_START))
    parts.append(spice.netlist(only=leaf_real) if leaf_real else "")
    for c, f in cell_files.items():
        if c not in cells or not Path(f).is_file():
            raise spice.SpiceError(f"--cell-file {c}={f}: no such leaf cell or file")
        parts.append(f".include {Path(f).resolve()}\n")
    if any(c in cells for c in standins):
        parts.append(bp_standin_subset(STANDIN_LEAVES, [c for c in standins if c in cells]))
    for lv in LEVELS:
        if lv in standins:
            parts.append(bp_standin_subset(STANDIN_LEVELS, [lv]))
        else:
            f = ROOT / "lane" / f"{lv}.sp"
            if not f.is_file():
                raise spice.SpiceError(f"level {lv} missing: {f}")
            parts.append(f".include {f}\n")
    parts.append(f".include {ROOT / 'lane' / 'lane.sp'}\n")
    ch = channel or ROOT / "channel" / "channel3.sp"
    if not ch.is_file():
        raise spice.SpiceError(f"channel missing: {ch} (make channel)")
    parts.append(f".include {ch}\n")

    s = "\n* ---- supplies: one source per block group (energy) ----\n"
    for g in GROUPS_VDD:
        s += f"v{g} {g} 0 {{vdd}}\n"
    for g in GROUPS_VDDQ:
        s += f"v{g} {g} 0 {{vddq}}\n"
    s += "vvddq_bench vddq_bench 0 {vddq}\nvvddq_dram vddq_dram 0 {vddq}\n"

    s += "\n* ---- channel: near end at the IP, far end at the DRAM bench ----\n"
    s += "xch nba_ip pad nbb_ip nba_dr pad_dr nbb_dr channel3\n"

    # DRAM bench: read data from the far end, its termination for writes
    rbits = prbs.prbs7(prbs.SEED_READ, NBITS)
    npre = int(round((T_READ0 - T_PRE) / UI))
    pre = [(k + 1) % 2 for k in range(npre)]          # 0101... ends on 1 before bit 0
    s += "\n* ---- DRAM bench: 40 ohm driver (60 ps 20-80 % edges), 200 fF pad, 60 ohm ODT ----\n"
    s += "cdram_pad pad_dr 0 200f\n"
    s += bp.pwl_bits("dram_src", "dram_src", T_PRE, UI, pre + rbits, "0", "vddq",
                     ramp=100e-12, before=1, after=1)
    s += bp.pwl_levels("dram_den", "dram_den", [(0, 1.0), (T_TA, 0.0)])
    s += bp.pwl_levels("dram_ten", "dram_ten", [(0, 0.0), (T_TA, 1.0)])
    s += bp.pod_driver("dram_drv", "pad_dr", "dram_src", "dram_den", 40.0)
    s += bp.termination("dram_odt", "pad_dr", "vddq_dram", "dram_ten", 60.0)

    # neighbours: read: driven at the DRAM end, 60 ohm at the IP end; write: reversed
    s += "\n* ---- neighbours A and B: PRBS-7 through 40 ohm, 60 ohm far-end termination ----\n"
    nbits_n = int((t_end - T_PRE) / UI) + 2
    for tag, seed in (("a", prbs.SEED_NEIGHBOUR_A), ("b", prbs.SEED_NEIGHBOUR_B)):
        nb = prbs.prbs7(seed, nbits_n)
        for end in ("ip", "dr"):
            s += f"cnb{tag}_{end} nb{tag}_{end} 0 200f\n"
        s += bp.pwl_bits(f"nb{tag}_src", f"nb{tag}_src", T_PRE, UI, nb, "0", "vddq",
                         ramp=100e-12, before=1, after=1)
        s += bp.pod_driver(f"nb{tag}_drdrv", f"nb{tag}_dr", f"nb{tag}_src", "dram_den", 40.0)
        s += bp.termination(f"nb{tag}_ipodt", f"nb{tag}_ip", "vddq_bench", "dram_den", 60.0)
        s += bp.pod_driver(f"nb{tag}_ipdrv", f"nb{tag}_ip", f"nb{tag}_src", "dram_ten", 40.0)
        s += bp.termination(f"nb{tag}_drodt", f"nb{tag}_dr", "vddq_bench", "dram_ten", 60.0)

    s += "\n* ---- WCK ----\n" + bp.wck(T_WCK0)

    s += "\n* ---- control pins of the lane (through 1 kohm or 100 ohm) ----\n"
    s += bp.digital("en_term", "en_term", [0, T_TA], [1, 0])
    s += bp.digital("oe", "oe", [0, T_TA], [0, 1])
    s += bp.static("cal", "cal", False)
    s += bp.static("en_clk", "en_clk", True)
    s += bp.static("en_samp", "en_samp", True)
    s += bp.static("en_vref", "en_vref", True, supply="vddq")
    s += bp.digital("rst_rx", "rst_rx", [0, T_RST], [1, 0])
    s += bp.digital("rst_tx", "rst_tx", [0, T_RST], [1, 0])
    code_e = picode.edge_code(code_d)
    for pre_, code in (("pd", code_d), ("pe", code_e)):
        for pin, lv in picode.pins(code).items():
            s += bp.static(f"{pre_}_{pin}", f"{pre_}_{pin}", bool(lv))
    for key, code in trims.items():
        for i, lv in enumerate(trim_bits(code)):
            s += bp.static(f"{key}{i}", f"{key}{i}", bool(lv))
    launches, bytes_, _ = write_schedule()
    for i in range(8):
        levels = [1] + [b[i] for b in bytes_]
        times = [0.0] + launches
        s += bp.digital(f"txd{i}", f"txd{i}", times, levels)

    s += "\n* ---- the lane ----\n"
    outs = " ".join(f"rd0_{i}" for i in range(8)) + " " + \
        " ".join(f"rd180_{i}" for i in range(8)) + " " + \
        " ".join(f"re0_{i}" for i in range(8)) + " " + \
        " ".join(f"re180_{i}" for i in range(8))
    pins = ["pad", "wck_ip", "wck_in", "wck_qp", "wck_qn", "en_term", "oe", "cal", "en_clk",
            "en_samp", "en_vref", "rst_rx", "rst_tx"]
    for pre_ in ("pd", "pe"):
        pins += [f"{pre_}_sgn_i", f"{pre_}_sgn_q"] + [f"{pre_}_th{j}" for j in range(16)]
    for key in ("t0d", "t0e", "t1d", "t1e"):
        pins += [f"{key}{i}" for i in range(6)]
    pins += [f"txd{i}" for i in range(8)] + ["clk200", "clk100"]
    pins += outs.split() + ["rck100"] + GROUPS_VDD + GROUPS_VDDQ + ["0"]
    s += "xlane " + " ".join(pins) + " lane\n"
    s += "* the logic's inputs load the lane's outputs: 5 fF each\n"
    for n in outs.split() + ["rck100", "clk200", "clk100"]:
        s += f"cl_{n} {n} 0 5f\n"

    saves = ["v(pad)", "v(pad_dr)", "v(rck100)", "v(clk200)", "v(xlane.vref)",
             "v(xlane.ckd)", "v(xlane.ckdb)", "v(xlane.txq)", "v(xlane.xs0.sd)",
             "v(xlane.xs1.sd)"] + [f"v({n})" for n in outs.split()]
    saves += [f"i(v{g})" for g in GROUPS_VDD + GROUPS_VDDQ] + ["i(vvddq_dram)"]
    s += f"""
.control
set num_threads=1
set filetype=binary
save {' '.join(saves)}
* operating point by source stepping alone: Newton fails at every corner and gmin
* stepping at tt and fast; the 300 ns transient behind it is a fallback (op_fallback)
optran 0 0 1 100p 300n 0
tran 10p {t_end:.6g} 0 50p
write lane.raw {' '.join(saves)}
rusage all
.endc
.end
"""
    return "".join(parts) + s


def bp_standin_subset(path: Path, names: list[str]) -> str:
    """The .subckt blocks of the named stand-ins (and their helpers) from a file."""
    text = path.read_text()
    blocks, cur, name = {}, [], None
    head = []
    for line in text.splitlines(keepends=True):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, cur = low.split()[1], [line]
        elif name is not None:
            cur.append(line)
            if low.startswith(".ends"):
                blocks[name] = "".join(cur)
                name = None
        elif low.startswith(".model"):
            head.append(line)
    out = "".join(head)
    helpers = [n for n in blocks if n.startswith("sb_")]
    for n in helpers:
        out += blocks[n]
    for n in names:
        if n not in blocks:
            raise spice.SpiceError(f"no stand-in for {n} in {path}")
        out += blocks[n]
    return out


def analyse(r: dict, corner: str, code_d: int, t_end: float, read_only: bool = False,
            aperture_s: float = 0.0) -> dict:
    cv = spice.corner_values(corner)
    vdd, vddq = cv["vdd"], cv["vddq"]
    t = r["time"]
    need = ["v(pad)", "v(pad_dr)", "v(rck100)", "v(clk200)"]
    for n in need:
        if n not in r:
            raise ms.MeasureError(f"waveform {n} missing from lane.raw")
    fig: dict[str, float] = {}

    # -- check the TX byte timing assumption against the clk200 the lane made
    c200 = ms.crossings(t, r["v(clk200)"], vdd / 2, rising=True)
    c200 = c200[c200 > T_RST]
    if c200.size < 4:
        raise ms.MeasureError("clk200 does not toggle")
    dev = ((c200 - TX_CLK200_EDGE + 2.5e-9) % 5e-9) - 2.5e-9
    if np.max(dev) > 1.5e-9 or np.min(dev) < -1.2e-9:
        raise ms.MeasureError(f"clk200 edges {np.max(np.abs(dev))*1e12:.0f} ps off the bench's "
                              "byte timing: the serialiser's clock moved")
    fig["tx_clk200_offset_ps"] = float(np.mean(dev) * 1e12)

    # -- read: the deserialised words, sampled mid-word
    rbits = prbs.prbs7(prbs.SEED_READ, NBITS)
    ck = ms.crossings(t, r["v(rck100)"], vdd / 2, rising=True)
    ck = ck[(ck > T_READ0) & (ck + 5e-9 < t[-1])]
    if ck.size < NBITS // 16 + 1:
        raise ms.MeasureError(f"only {ck.size} read words captured")
    data = []
    for tc in ck:
        ts = tc + 5e-9
        d0 = [int(ms.logic_at(t, r[f"v(rd0_{i})"], [ts], vdd)[0]) for i in range(8)]
        d1 = [int(ms.logic_at(t, r[f"v(rd180_{i})"], [ts], vdd)[0]) for i in range(8)]
        for i in range(8):
            data += [d0[i], d1[i]]
    if len(data) < NBITS + 1:
        raise ms.MeasureError("too few read bits deserialised")
    off, rerr = ms.align(rbits, data, len(data) - NBITS)
    fig["read_errors"] = rerr
    fig["read_latency_bits"] = off

    launches, bytes_, wbits = write_schedule()
    if read_only:
        return _read_figures(r, fig, vdd, vddq, rbits, t, aperture_s)

    # -- write: the DRAM receiver at the far end
    vr_dram = 0.7 * vddq
    t_ref = launches[0]
    nrx = int((t[-1] - t_ref) / UI) - 1
    got, _ = ms.receive(t, r["v(pad_dr)"], vr_dram, t_ref, UI, nrx, T_TA + 1e-9, t[-1])
    woff, werr = ms.align(wbits, got, nrx - NBITS)
    fig["write_errors"] = werr
    fig["write_latency_bits"] = woff

    fig["errors"] = fig["read_errors"] + fig["write_errors"]
    fig["bits"] = 2 * NBITS
    _read_figures(r, fig, vdd, vddq, rbits, t, aperture_s)

    # -- the write's noiseless eye at the DRAM pad, and the driver's pull-down
    t_w0 = t_ref + woff * UI
    ph_w = ms.edge_phase(t, r["v(pad_dr)"], vr_dram, t_ref, UI, T_TA + 1e-9, t[-1])
    hw, ww, _, _ = ms.eye(t, r["v(pad_dr)"], t_w0 + ph_w * UI, UI, wbits, vr_dram)
    fig["write_pad_eye_mv"], fig["write_pad_eye_ui"] = hw * 1e3, ww
    tzw = _mid_zero_run(wbits, t_w0 + ph_w * UI)
    vpw = ms.value_at(t, r["v(pad)"], [tzw])[0]
    iw = -ms.value_at(t, r["i(vvddq_dram)"], [tzw])[0]
    if iw <= 0:
        raise ms.MeasureError("no write current in a run of zeros")
    fig["drv_pd_ohm"] = vpw / iw

    fig.update(write_energy_figures(r, vdd, vddq, fig["channel_delay_ps"] * 1e-12, woff, ph_w))
    return fig


def read_energy_figures(r: dict, vdd: float, vddq: float, t_ch: float) -> dict:
    """Each block group's energy and power over the read burst, and the deserialisers'
    power with their clocks still (for the idle figure)."""
    fig = burst_energy(r, vdd, vddq, *read_window(t_ch), "read")
    if "i(vvdd_des)" not in r:
        raise ms.MeasureError("supply current i(vvdd_des) missing")
    fig["still_power_vdd_des_mw"] = \
        ms.energy(r["time"], -vdd * r["i(vvdd_des)"], *T_STILL) / (T_STILL[1] - T_STILL[0]) * 1e3
    return fig


def write_energy_figures(r: dict, vdd: float, vddq: float, t_ch: float,
                         latency_bits: int, phase_ui: float) -> dict:
    """Each block group's energy and power over the write burst.  The IP's termination
    is off; the write's termination current comes from the DRAM's VDDQ through its
    60 ohm, a bench part: its energy is printed apart and in no total."""
    ww0, ww1 = write_window(t_ch, latency_bits, phase_ui)
    fig = burst_energy(r, vdd, vddq, ww0, ww1, "write")
    if "i(vvddq_dram)" not in r:
        raise ms.MeasureError("supply current i(vvddq_dram) missing")
    fig["write_energy_dram_odt_pj_per_bit"] = \
        ms.energy(r["time"], -vddq * r["i(vvddq_dram)"], ww0, ww1) / NBITS * 1e12
    return fig


def _mid_zero_run(bits, t_first: float) -> float:
    """Middle of the longest run of zeros of a bit sequence sent from t_first."""
    best, run, k_best = 0, 0, 0
    for k, b in enumerate(bits):
        run = run + 1 if b == 0 else 0
        if run > best:
            best, k_best = run, k
    return t_first + (k_best + 1 - best / 2) * UI


def slicer_eye(t, v, w0: float, t_off: float, bits) -> float:
    """Noiseless opening seen by a half-rate slicer that decides at w0 + t_off + 2k UI
    (t_off in [0, 2 UI)): bit 2k at t_off < 1 UI, else bit 2k + 1."""
    if not 0 <= t_off < 2 * UI:
        raise ms.MeasureError(f"slicer offset {t_off} outside one clock period")
    n = int(t_off // UI)
    return ms.opening_at(t, v, w0 + n * UI, 2 * UI, list(bits)[n::2], (t_off - n * UI) / (2 * UI))


def _read_figures(r, fig, vdd, vddq, rbits, t, aperture_s=0.0):
    # -- channel delay and the read window at the IP pad
    vr = float(np.median(ms.value_at(t, r["v(xlane.vref)"], [T_READ0, T_TA])))
    fig["vref_mv"] = vr * 1e3
    cdr = ms.crossings(t, r["v(pad_dr)"], vr, rising=False)
    cip = ms.crossings(t, r["v(pad)"], vr, rising=False)
    cdr, cip = cdr[cdr > T_PRE], cip[cip > T_PRE]
    if cdr.size == 0 or cip.size == 0:
        raise ms.MeasureError("no read preamble at the pads")
    t_ch = cip[0] - cdr[0]
    fig["channel_delay_ps"] = t_ch * 1e12
    w0, w1 = read_window(t_ch)

    # -- sampling phase.  Reference: the DRAM's bit boundaries, T_READ0 + k UI at its
    #    driver.  read_clock_phase_ui is where the data clock pin (ckd) rises, mid-rail;
    #    read_eye_centre_ui the middle of the pad's noiseless read eye; their difference
    #    is read_sample_offset_ui.  The slicers decide aperture_s after their clock pin
    #    (negative: before it), which the sample phase and the slicer eyes include.
    h_pad, w_pad, ph_eye, _ = ms.eye(t, r["v(pad)"], w0, UI, rbits, vr)
    ph_ck = {}
    for pin in ("ckd", "ckdb"):
        if f"v(xlane.{pin})" not in r:
            raise ms.MeasureError(f"v(xlane.{pin}) missing")
        ph_ck[pin] = ms.clock_phase(t, r[f"v(xlane.{pin})"], vdd / 2, T_READ0, 2 * UI, w0, w1)
    fig["read_clock_phase_ui"] = (2 * ph_ck["ckd"]) % 1.0
    fig["read_eye_centre_ui"] = (t_ch / UI + ph_eye) % 1.0
    fig["read_sample_offset_ui"] = \
        ((fig["read_clock_phase_ui"] - fig["read_eye_centre_ui"] + 0.5) % 1.0) - 0.5
    fig["aperture_ps"] = aperture_s * 1e12
    fig["read_sample_phase_ui"] = (fig["read_clock_phase_ui"] + aperture_s / UI) % 1.0

    # -- noiseless eye at each data slicer's input (after its mux), over the bits that
    #    slicer decides, at its own clock's phase plus the aperture
    eyes = []
    for pin, node in (("ckd", "v(xlane.xs0.sd)"), ("ckdb", "v(xlane.xs1.sd)")):
        if node not in r:
            raise ms.MeasureError(f"{node} missing")
        t_off = (ph_ck[pin] * 2 * UI + T_READ0 - w0 + aperture_s) % (2 * UI)
        eyes.append(slicer_eye(t, r[node], w0, t_off, rbits))
    fig["read_slicer_eye_d0_mv"], fig["read_slicer_eye_d180_mv"] = eyes[0] * 1e3, eyes[1] * 1e3
    fig["read_slicer_eye_mv"] = min(eyes) * 1e3

    # -- read energy, by block group
    fig.update(read_energy_figures(r, vdd, vddq, t_ch))

    # -- the read's noiseless eye at the IP pad (schematic, crosstalk included)
    fig["read_pad_eye_mv"], fig["read_pad_eye_ui"] = h_pad * 1e3, w_pad

    # -- termination resistance, mid of the longest run of zeros of the read
    tz = _mid_zero_run(rbits, T_READ0 + t_ch)
    vp = ms.value_at(t, r["v(pad)"], [tz])[0]
    it = -ms.value_at(t, r["i(vvddq_term)"], [tz])[0]
    if it <= 0:
        raise ms.MeasureError("no termination current in a run of zeros")
    fig["term_ohm"] = (vddq - vp) / it
    return fig


def op_fallback(log: str) -> int:
    """1 when the operating point came from the transient fallback, 0 when source
    stepping found it; a start state on a node that does not exist raises."""
    if "IC on non-existent node" in log:
        raise spice.SpiceError("a start-state .ic names a node the lane does not have")
    if "Transient op started" in log:
        return 1
    if "Source stepping completed" in log:
        return 0
    raise spice.SpiceError("the log reports no operating point")


def run_lane(corner: str = "tt", code_d: int = CODE_D, trims: dict[str, int] | None = None,
             *, name: str = "lane", aperture_s: float = 0.0, read_only: bool = False,
             standins: list[str] | None = None, cell_files: dict[str, Path] | None = None,
             channel: Path | None = None) -> dict[str, float]:
    """Build the lane deck with these codes, run it in its run folder and return the
    figures, ngspice CPU seconds (both runs if gear ran again) as cpu_s.  Raises on any
    failure."""
    standins = list(standins or [])
    launches, _, _ = write_schedule()
    t_end = launches[-1] + T_TAIL if not read_only else T_TA + 25e-9
    folder = spice.run_dir(f"{name}_{corner}")
    t0 = os.times()
    for method in ("trap", "gear"):
        deck = build_deck(corner, code_d, standins, t_end, channel, cell_files, trims, method)
        try:
            run = spice.run(deck, folder, "lane")
            break
        except spice.SpiceError as e:
            # a trapezoidal run whose step collapsed is run again with gear; the failed
            # log stays beside it
            if method == "gear" or "timestep too small" not in str(e).lower():
                raise
            (folder / "lane.log").rename(folder / "lane_trap.log")
    t1 = os.times()
    fig = analyse(read_raw(folder / "lane.raw"), corner, code_d, t_end, read_only, aperture_s)
    fig["op_fallback"] = op_fallback(run.log)
    fig["gear_rerun"] = int(method == "gear")
    fig["cpu_s"] = (t1.children_user + t1.children_system) - \
        (t0.children_user + t0.children_system)
    return fig


def deck_facts(text: str) -> dict:
    """Corner, supplies, end time and sources of a lane deck written by build_deck();
    of_record is False when a cell or level is not the project's own file (a stand-in
    or --cell-file)."""
    m = re.match(r"\* Blams lane transient, corner (\S+)\n", text)
    vdd = re.search(r"^\.param vdd=(\S+)$", text, re.M)
    vddq = re.search(r"^\.param vddq=(\S+)$", text, re.M)
    tran = re.search(r"^tran \S+ (\S+)", text, re.M)
    if not (m and vdd and vddq and tran):
        raise spice.SpiceError("not a lane deck: corner, .param vdd/vddq or tran missing")
    incl = set(re.findall(r"^\.include (\S+)$", text, re.M))
    own = [str(f) for f in spice.leaf_cells().values()]
    own += [str(ROOT / "lane" / f"{lv}.sp") for lv in LEVELS]
    try:
        facts = {"corner": m.group(1), "vdd": float(vdd.group(1)),
                 "vddq": float(vddq.group(1)), "t_end": float(tran.group(1))}
    except ValueError:
        raise spice.SpiceError("lane deck: a supply or the end time is not a number") from None
    facts["of_record"] = all(f in incl for f in own) and ".subckt sb_" not in text.lower()
    facts["extracted"] = sorted(Path(f).stem for f in incl if "/build/extracted/" in f)
    return facts


def analyse_run(folder: Path, aperture_s: float = 0.0) -> tuple[dict, dict]:
    """Figures of a finished lane run (lane.sp, lane.raw, lane.log in folder) and the
    deck's facts; nothing is simulated."""
    for f in ("lane.sp", "lane.raw", "lane.log"):
        if not (folder / f).is_file():
            raise spice.SpiceError(f"{folder / f} missing")
    facts = deck_facts((folder / "lane.sp").read_text())
    cv = spice.corner_values(facts["corner"])
    if (cv["vdd"], cv["vddq"]) != (facts["vdd"], facts["vddq"]):
        raise spice.SpiceError(f"deck's supplies {facts['vdd']} / {facts['vddq']} V are not "
                               f"those of corner {facts['corner']} here")
    launches, _, _ = write_schedule()
    read_only = facts["t_end"] < launches[-1] + T_TAIL - 1e-12
    fig = analyse(read_raw(folder / "lane.raw"), facts["corner"], CODE_D, facts["t_end"],
                  read_only, aperture_s)
    fig["op_fallback"] = op_fallback((folder / "lane.log").read_text())
    fig["gear_rerun"] = int((folder / "lane_trap.log").is_file())
    return fig, facts


def main_analyse(folder: Path, params: Path | None, aperture_s: float) -> int:
    try:
        fig, facts = analyse_run(folder, aperture_s)
        if params is not None:
            fig.update(idle_power(json.loads(params.read_text()), fig, facts["corner"]))
    except Exception as e:  # any failure is a failed analysis
        print(f"# lane analysis failed: {e}")
        return 1
    print(f"# lane run {folder} at {facts['corner']}, analysed again (not simulated); "
          f"extracted: {', '.join(facts['extracted']) or 'none'}"
          + (f"; idle from {params}" if params is not None else ""))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if not facts["of_record"]:
        print("# this run holds stand-ins or other files: it is not the lane of record")
    return 0


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    ap.add_argument("--standin", default="", help="comma-separated cells to run as stand-ins")
    ap.add_argument("--code-d", type=int, default=CODE_D)
    ap.add_argument("--trims", default=",".join(str(v) for v in TRIMS.values()),
                    help="trim codes t0d,t0e,t1d,t1e, each -31..31 (sign + 5 bits)")
    ap.add_argument("--aperture-ps", type=float, default=0.0,
                    help="the slicers' aperture centre against their clock pin, for the "
                         "sample phase and the slicer eyes (negative: before the clock)")
    ap.add_argument("--name", default="lane")
    ap.add_argument("--cell-file", action="append", default=[],
                    help="CELL=PATH: take a leaf cell from another file (design studies only)")
    ap.add_argument("--read-only", action="store_true",
                    help="stop after the read burst's words (sampling-phase scans)")
    ap.add_argument("--channel", type=Path, default=None,
                    help="another channel subcircuit file (design studies only)")
    ap.add_argument("--analyse", type=Path, default=None, metavar="RUN_FOLDER",
                    help="analyse a finished run's lane.raw again, without simulating")
    ap.add_argument("--params", type=Path, default=None,
                    help="with --analyse: the model bench's params.json of the same corner, "
                         "for the idle power")
    a = ap.parse_args()
    if a.analyse is not None:
        return main_analyse(a.analyse, a.params, a.aperture_ps * 1e-12)
    if a.params is not None:
        ap.error("--params goes with --analyse")
    standins = [x for x in a.standin.split(",") if x]
    cell_files = dict(x.split("=", 1) for x in a.cell_file)
    cpu0 = time.process_time()
    try:
        trims = parse_trims(a.trims)
        fig = run_lane(a.corner, a.code_d, trims, name=a.name, aperture_s=a.aperture_ps * 1e-12,
                       read_only=a.read_only, standins=standins, cell_files=cell_files,
                       channel=a.channel)
    except Exception as e:  # any failure is a failed bench
        print(f"# lane bench failed: {e}")
        return 1
    cpu = fig.pop("cpu_s")
    print(f"# lane at {a.corner}: code_d {a.code_d}, code_e {picode.edge_code(a.code_d)}, "
          f"trims {trims}; stand-ins: {', '.join(standins) if standins else 'none'}"
          + (f"; cells from other files: {cell_files}" if cell_files else ""))
    print(f"# ngspice CPU {cpu:.0f} s, python {time.process_time() - cpu0:.1f} s")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if standins or cell_files or a.channel:
        print("# this run holds stand-ins or other files: it is not the lane of record")
    return 0


if __name__ == "__main__":
    sys.exit(main())
