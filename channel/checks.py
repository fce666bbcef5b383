#!/usr/bin/env python3
"""Checks of the bench channel: the ngspice ladder (channel/channel3.sp) against the
exact RLGC model of channel/build_channel.py.

    python3 channel/checks.py

(a) ac: the ladder's .ac response against the scikit-rf RLGC S-parameters, 10 MHz to
    3.2 GHz: victim thru |S(v_far, v_near)| and both FEXT terms |S(v_near, a_far)|,
    |S(v_near, b_far)|, 200 fF to ground at each end of every line, 50 ohm at all six
    ports; limit 0.3 dB at every frequency of the sweep.
(b) pulse: one 625 ps pulse (50 % width), 100 ps 0-100 % linear edges (60 ps 20-80 %),
    1 V into a 50 ohm source at v_far, 50 ohm + 200 fF at every port; v_near from an
    ngspice transient against the response computed from the scikit-rf S-parameters by
    FFT (the pulse's exact spectrum times S/2); limit 3 % of the FFT pulse's peak at
    every 5 ps sample from 0 to 12 ns.  The two FEXT pulses (source at a_far, b_far) are
    printed too.  The read case (40 ohm source at v_far and at the quiet a_far, b_far,
    60 ohm to a 1.2 V rail at every near end, 200 fF everywhere) prints its near-end
    pulse peak, its error against the FFT and the near-end DC level.
(c) spec: |S(v_far, v_near)| = -6.0 +-0.2 dB and each FEXT term = -30 +-1 dB at
    800 MHz, for the ngspice ladder and for the RLGC model.
Also: channel3.sp must equal what build_channel.py writes now (a stale file fails).

Figures are printed as `name = value`; the script exits non-zero when a check fails or
cannot run (a missing file, a failed simulation, a missing vector).
"""
from __future__ import annotations

import math
import os
import re
import sys
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
import build_channel as bc  # noqa: E402
from blams import raw, spice  # noqa: E402

from pulse import DT, EDGE, T_CENTRE, UI, PulseError, fft_bins, fft_response  # noqa: E402

T_WINDOW = 12e-9
AC_LIMIT_DB = 0.3
PULSE_LIMIT_PCT = 3.0
LOSS_TOL_DB = 0.2
FEXT_TOL_DB = 1.0
VDDQ = 1.2

# (source port, observed port): thru, FEXT from A, FEXT from B
AC_TERMS = {"thru": (1, 4), "fext_a": (3, 1), "fext_b": (5, 1)}
PULSE_TERMS = {"thru": (4, 1), "fext_a": (3, 1), "fext_b": (5, 1)}


class CheckError(PulseError):
    """A measurement that cannot be made from its inputs."""


# ----------------------------------------------------------------------------
# measurement code (pure functions, tested in tests/test_channel.py)
# ----------------------------------------------------------------------------

def resample(t, y, grid) -> np.ndarray:
    """y(t) on grid by linear interpolation; the grid must lie inside t."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise CheckError("waveform: time and value vectors differ or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise CheckError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise CheckError("waveform time is not monotonic")
    if grid[0] < t[0] - 1e-15 or grid[-1] > t[-1] + 1e-15:
        raise CheckError(f"waveform covers {t[0]:.3g}..{t[-1]:.3g} s, not the window "
                         f"{grid[0]:.3g}..{grid[-1]:.3g} s")
    return np.interp(grid, t, y)


def pulse_error_pct(y_test, y_ref) -> float:
    """Worst |y_test - y_ref| over all samples, in % of the reference's peak |y_ref|."""
    y_test = np.asarray(y_test, float)
    y_ref = np.asarray(y_ref, float)
    if y_test.shape != y_ref.shape or y_ref.size == 0:
        raise CheckError("pulse: the two responses differ in length or are empty")
    if not (np.all(np.isfinite(y_test)) and np.all(np.isfinite(y_ref))):
        raise CheckError("pulse: non-finite values")
    peak = float(np.max(np.abs(y_ref)))
    if peak <= 0:
        raise CheckError("pulse: reference response is zero")
    return 100 * float(np.max(np.abs(y_test - y_ref))) / peak


def db_errors(f, h_test, h_ref, f_lo: float = 10e6, f_hi: float = 3.2e9) -> float:
    """Worst |dB(h_test) - dB(h_ref)| over the frequencies in [f_lo, f_hi].

    The sweep must reach both ends of the band (within 1 %) and hold no zero or
    non-finite value.
    """
    f = np.asarray(f, float)
    h_test = np.asarray(h_test)
    h_ref = np.asarray(h_ref)
    if f.ndim != 1 or f.shape != h_test.shape or f.shape != h_ref.shape or f.size < 2:
        raise CheckError("ac: frequency and response vectors differ")
    if f.min() > f_lo * 1.01 or f.max() < f_hi * 0.99:
        raise CheckError(f"ac: sweep {f.min():.3g}..{f.max():.3g} Hz does not cover "
                         f"{f_lo:.3g}..{f_hi:.3g} Hz")
    band = (f >= f_lo * 0.99) & (f <= f_hi * 1.01)
    a, b = np.abs(h_test[band]), np.abs(h_ref[band])
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or np.any(a == 0) or np.any(b == 0):
        raise CheckError("ac: zero or non-finite response")
    return float(np.max(np.abs(20 * np.log10(a / b))))


def worst(values: dict[str, float]) -> tuple[str, float]:
    """Name and value of the largest figure (the worst error)."""
    if not values:
        raise CheckError("no figures to compare")
    for k, v in values.items():
        if not math.isfinite(v):
            raise CheckError(f"figure {k} is not finite")
    k = max(values, key=lambda n: values[n])
    return k, values[k]


def r_dc_from_level(v_near: float, vddq: float = VDDQ, r_src: float = 40.0,
                    r_term: float = 60.0) -> float:
    """Line DC resistance from the near-end level: v = vddq (r_src + R)/(r_src + r_term + R)."""
    if not (0 < v_near < vddq):
        raise CheckError(f"near-end level {v_near} outside 0..{vddq}")
    return (r_src * vddq - v_near * (r_src + r_term)) / (v_near - vddq)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def _ports(k: int) -> list[str]:
    return [f"n{k}{p.replace('_', '')}" for p in bc.PORTS]   # n1anear ... n1bfar


def ac_deck(sub: Path) -> str:
    """Three channel instances, each driven at one port (ac 1 V behind 50 ohm)."""
    lines = ["* channel ac check: 50 ohm ports, 200 fF at each end of every line",
             f".include {sub}"]
    for k, (src, obs) in enumerate(AC_TERMS.values(), start=1):
        nodes = _ports(k)
        lines.append(f"x{k} {' '.join(nodes)} channel3")
        for i, nd in enumerate(nodes):
            lines.append(f"cend{k}_{i} {nd} 0 {bc.C_END:g}")
            if i == src:
                lines.append(f"vs{k} s{k} 0 dc 0 ac 1")
                lines.append(f"rs{k} s{k} {nd} 50")
            else:
                lines.append(f"rt{k}_{i} {nd} 0 50")
    obs = " ".join(f"v({_ports(k)[o]})" for k, (_, o) in enumerate(AC_TERMS.values(), start=1))
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "ac dec 40 10meg 3.2g", f"write ac.raw {obs}",
              "ac lin 1 800meg 800meg", f"write ac800.raw {obs}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pwl(amp: float) -> str:
    t1 = T_CENTRE - UI / 2 - EDGE / 2
    pts = [(0, 0), (t1, 0), (t1 + EDGE, amp), (t1 + UI, amp), (t1 + UI + EDGE, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def tran_deck(sub: Path) -> str:
    """Instances 1-3: 50 ohm everywhere, pulse at v_far / a_far / b_far.
    Instance 4: read case, 40 ohm at the far ends (pulse at v_far), 60 ohm to a 1.2 V
    rail at the near ends.  200 fF at each end of every line throughout."""
    lines = ["* channel transient check: one 625 ps pulse, 100 ps 0-100 % edges",
             f".include {sub}", f"vrail rail 0 dc {VDDQ:g}"]
    cases = list(PULSE_TERMS.values()) + [(4, 1)]
    for k, (src, _obs) in enumerate(cases, start=1):
        nodes = _ports(k)
        lines.append(f"x{k} {' '.join(nodes)} channel3")
        for i, nd in enumerate(nodes):
            lines.append(f"cend{k}_{i} {nd} 0 {bc.C_END:g}")
            if k == 4:
                if i < 3:
                    lines.append(f"rt{k}_{i} {nd} rail 60")
                elif i == src:
                    lines.append(f"vs{k} s{k} 0 {_pwl(1.0)}")
                    lines.append(f"rs{k} s{k} {nd} 40")
                else:
                    lines.append(f"rt{k}_{i} {nd} 0 40")
            elif i == src:
                lines.append(f"vs{k} s{k} 0 {_pwl(1.0)}")
                lines.append(f"rs{k} s{k} {nd} 50")
            else:
                lines.append(f"rt{k}_{i} {nd} 0 50")
    obs = " ".join(f"v({_ports(k)[o]})" for k, (_, o) in enumerate(cases, start=1))
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"tran 1p {T_WINDOW:g} 0 1p", f"write tran.raw {obs}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _vec(d: dict, name: str) -> np.ndarray:
    k = name.lower()
    if k not in d:
        raise CheckError(f"vector {name} missing from the raw file (has {sorted(d)[:8]})")
    return d[k]


# ----------------------------------------------------------------------------
# the checks
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def same_netlist(committed: str, fresh: str, digits: int = 6) -> str | None:
    """None when two netlists agree: the same words, and numbers printed to `digits`
    significant digits within one unit of the last one (the fits differ there from one
    CPU's floating point to another's).  Otherwise the first difference, as text."""
    a, b = committed.split("\n"), fresh.split("\n")
    if len(a) != len(b):
        return f"{len(a)} lines against {len(b)}"
    for n, (la, lb) in enumerate(zip(a, b), start=1):
        wa, wb = la.split(), lb.split()
        if len(wa) != len(wb):
            return f"line {n}: {la!r} against {lb!r}"
        for x, y in zip(wa, wb):
            if x == y:
                continue
            if not (NUMBER.match(x) and NUMBER.match(y)):
                return f"line {n}: {x!r} against {y!r}"
            fx, fy = float(x), float(y)
            unit = 10.0 ** (math.floor(math.log10(max(abs(fx), abs(fy)))) - (digits - 1))
            if abs(fx - fy) > 1.01 * unit:
                return f"line {n}: {x} against {y}"
    return None


def check_fresh(p=None) -> tuple[object, object]:
    """Rebuild in memory; channel3.sp must agree with it (same_netlist).  Returns
    (params, fits)."""
    if not bc.SUBCKT.is_file():
        raise CheckError(f"{bc.SUBCKT} missing: run python3 channel/build_channel.py")
    p, ft, text = bc.build(p)
    diff = same_netlist(bc.SUBCKT.read_text(), text)
    if diff is not None:
        raise CheckError(f"channel3.sp differs from what build_channel.py writes ({diff}): "
                         "rerun it")
    return p, ft


def run_ac(p, folder: Path) -> dict[str, float]:
    run = spice.run(ac_deck(bc.SUBCKT), folder, "ac")
    d = raw.read_raw(folder / "ac.raw")
    f = np.real(_vec(d, "frequency"))
    ref = bc.reference_network(f, p)
    out = {}
    for k, (name, (src, obs)) in enumerate(AC_TERMS.items(), start=1):
        s_sp = 2 * _vec(d, f"v({_ports(k)[obs]})")
        out[f"ac_{name}_err_db"] = db_errors(f, s_sp, ref.s[:, obs, src])
    out["ac_max_err_db"] = worst({k: v for k, v in out.items()})[1]
    d8 = raw.read_raw(folder / "ac800.raw")
    f8 = np.real(_vec(d8, "frequency"))
    if len(f8) != 1 or abs(f8[0] - bc.F_SPEC) > 1:
        raise CheckError(f"800 MHz point missing (got {f8})")
    for k, name in enumerate(("loss", "fext_a", "fext_b"), start=1):
        src, obs = list(AC_TERMS.values())[k - 1]
        out[f"{name}_db_800mhz"] = 20 * math.log10(2 * abs(_vec(d8, f"v({_ports(k)[obs]})")[0]))
    ref8 = bc.spec_numbers(bc.reference_network([bc.F_SPEC], p))
    out["rlgc_loss_db_800mhz"] = ref8["loss_db"]
    out["rlgc_fext_a_db_800mhz"] = ref8["fext_a_db"]
    out["rlgc_fext_b_db_800mhz"] = ref8["fext_b_db"]
    _ = run
    return out


def run_pulse(p, folder: Path) -> dict[str, float]:
    spice.run(tran_deck(bc.SUBCKT), folder, "tran")
    d = raw.read_raw(folder / "tran.raw")
    t = np.real(_vec(d, "time"))
    grid = np.arange(0, T_WINDOW + DT / 2, DT)
    f_fft = fft_bins()
    ref = bc.reference_network(f_fft, p)
    out = {}
    cases = list(PULSE_TERMS.items()) + [("read4060", (4, 1))]
    for k, (name, (src, obs)) in enumerate(cases, start=1):
        y_sp = resample(t, np.real(_vec(d, f"v({_ports(k)[obs]})")), grid)
        if name == "read4060":
            z = [60, 60, 60, 40, 40, 40]
            h = bc.transfer(ref, src, obs, z)
            v_dc = y_sp[0]
            y_sp = y_sp - v_dc
            out["read_near_dc_v"] = v_dc
            out["r_dc_ohm"] = r_dc_from_level(v_dc)
        else:
            h = ref.s[:, obs, src] / 2
        _, y_ref = fft_response(h, f_fft)
        y_ref = y_ref[: len(grid)]
        tag = "pulse" if name == "thru" else f"pulse_{name}"
        out[f"{tag}_max_err_pct"] = pulse_error_pct(y_sp, y_ref)
        i = int(np.argmax(np.abs(y_ref)))
        out[f"{tag}_peak_v"] = float(y_ref[i])
        out[f"{tag}_peak_spice_v"] = float(y_sp[int(np.argmax(np.abs(y_sp)))])
        out[f"{tag}_peak_delay_ps"] = (grid[i] - T_CENTRE) * 1e12
    return out


def main() -> int:
    t0 = time.process_time()
    p, ft = check_fresh()
    el = bc.element_count(bc.SUBCKT.read_text())
    print(f"# channel3.sp is current; {p.sections} sections, {el['total']} elements")
    base = spice.run_dir("channel_checks")
    figs = {}
    figs.update(run_ac(p, base / "ac"))
    figs.update(run_pulse(p, base / "tran"))
    figs["elements"] = el["total"]
    figs["sections"] = p.sections
    figs["delay_ps"] = p.delay * 1e12
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    fails = []
    if figs["ac_max_err_db"] > AC_LIMIT_DB:
        fails.append(f"ac error {figs['ac_max_err_db']:.3f} dB > {AC_LIMIT_DB}")
    if figs["pulse_max_err_pct"] > PULSE_LIMIT_PCT:
        fails.append(f"pulse error {figs['pulse_max_err_pct']:.2f} % > {PULSE_LIMIT_PCT}")
    for pre in ("", "rlgc_"):
        if abs(figs[f"{pre}loss_db_800mhz"] - bc.LOSS_TARGET_DB) > LOSS_TOL_DB:
            fails.append(f"{pre}loss {figs[f'{pre}loss_db_800mhz']:.3f} dB")
        for s in ("a", "b"):
            v = figs[f"{pre}fext_{s}_db_800mhz"]
            if abs(v - bc.FEXT_TARGET_DB) > FEXT_TOL_DB:
                fails.append(f"{pre}fext_{s} {v:.3f} dB")
    print(f"# cpu seconds of this script (python; ngspice runs as child processes): "
          f"{time.process_time() - t0:.1f}")
    for msg in fails:
        print(f"# FAIL: {msg}")
    print("# all checks pass" if not fails else f"# {len(fails)} check(s) fail")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
