#!/usr/bin/env python3
"""Eye pictures of a lane run: the read burst at the IP's pad, the write at the DRAM's.

    python3 benches/plot_eye.py RUN_FOLDER [--corner tt] [--out doc/img/eyes_tt.png]

Reads RUN_FOLDER/lane.raw and lane.sp written by benches/lane_bench.py and folds the pad
voltages over two UI (noiseless transient).  The title names the run, the date ngspice
wrote into the raw file, the data code of the deck and whether the deck took the
samplers' extracted netlist or their schematic.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lane_bench as lb  # noqa: E402
from blams import measure as ms  # noqa: E402
from blams import picode, spice  # noqa: E402
from blams.picture import save_small_png  # noqa: E402
from blams.raw import RawError, read_raw  # noqa: E402

TRACE_DT = 2e-12
EXTRACTED = "build/extracted/samplers.spice"
SCHEMATIC = "lane/samplers.sp"


class PlotError(RuntimeError):
    pass


def deck_source(deck: str) -> str:
    """"samplers extracted" or "schematic", from the samplers' include of the lane deck."""
    inc = [ln.split(None, 1)[1].strip() for ln in deck.splitlines()
           if ln.lower().startswith(".include") and len(ln.split()) > 1]
    ext = any(p.endswith(EXTRACTED) for p in inc)
    sch = any(p.endswith(SCHEMATIC) for p in inc)
    if ext == sch:
        raise PlotError("lane deck includes " + ("both" if ext else "neither") +
                        " the samplers' extracted netlist and their schematic")
    return "schematic, samplers extracted" if ext else "schematic"


def deck_code(deck: str) -> int:
    """Data interpolator code of the deck's static pins vpd_* (see lane_bench.build_deck)."""
    levels = {m.group(1): int(m.group(2) != "0")
              for m in re.finditer(r"^vpd_(\w+) pd_\1_src 0 dc (\S+)", deck, re.M)}
    for code in range(picode.CODES):
        if picode.pins(code) == levels:
            return code
    raise PlotError(f"lane deck: data interpolator pins {sorted(levels)} match no code")


def raw_date(path: Path) -> str:
    """The Date line of an ngspice raw header, as YYYY-MM-DD hh:mm."""
    with open(path, "rb") as f:
        for _ in range(8):
            line = f.readline().decode("latin-1")
            m = re.match(r"Date:\s+\w+\s+(\w+)\s+(\d+)\s+(\d+):(\d+):\d+\s+(\d{4})", line)
            if m:
                mon, day, hh, mm, year = m.groups()
                months = "Jan Feb Mar Apr May Jun Jul Aug Sep Oct Nov Dec".split()
                if mon not in months:
                    break
                return f"{year}-{months.index(mon) + 1:02d}-{int(day):02d} {hh}:{mm}"
    raise PlotError(f"{path}: no Date line in the raw header")


def traces(t, v, t0, t1, ui, phase):
    """v resampled every TRACE_DT and cut into two-UI traces starting at t0 + phase + 2k UI."""
    span = 2 * ui
    n = int(round(span / TRACE_DT))
    starts = t0 + phase + span * np.arange(int((t1 - t0 - phase) // span))
    starts = starts[(starts >= t[0]) & (starts + span <= min(t1, t[-1]))]
    if starts.size < 4:
        raise PlotError("fewer than four two-UI traces in the window")
    grid = starts[:, None] + TRACE_DT * np.arange(n + 1)[None, :]
    return TRACE_DT * np.arange(n + 1) / ui, ms.value_at(t, v, grid.ravel()).reshape(grid.shape)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args()
    try:
        deck_file = a.run / "lane.sp"
        if not deck_file.is_file():
            raise PlotError(f"{deck_file}: missing")
        deck = deck_file.read_text()
        if f"corner {a.corner}" not in deck.splitlines()[0]:
            raise PlotError(f"{deck_file} is not a deck of corner {a.corner}")
        source, code_d = deck_source(deck), deck_code(deck)
        r = read_raw(a.run / "lane.raw")
        date = raw_date(a.run / "lane.raw")
        t = r["time"]
        for key in ("v(pad)", "v(pad_dr)", "v(xlane.vref)"):
            if key not in r:
                raise PlotError(f"waveform {key} missing from the lane run")
        cv = spice.corner_values(a.corner)
        ui = lb.UI
        vr = float(np.median(ms.value_at(t, r["v(xlane.vref)"], [lb.T_READ0, lb.T_TA])))
        cdr = ms.crossings(t, r["v(pad_dr)"], vr, rising=False)
        cip = ms.crossings(t, r["v(pad)"], vr, rising=False)
        if not (np.any(cdr > lb.T_PRE) and np.any(cip > lb.T_PRE)):
            raise PlotError("no read preamble edge at the pads")
        t_ch = cip[cip > lb.T_PRE][0] - cdr[cdr > lb.T_PRE][0]
        r0, r1 = lb.T_READ0 + t_ch, lb.T_READ0 + t_ch + lb.NBITS * ui
        launches, _, _ = lb.write_schedule()
        w0 = lb.T_TA + 1e-9
        ph_w = ms.edge_phase(t, r["v(pad_dr)"], 0.7 * cv["vddq"], launches[0], ui, w0, t[-1])
        x_r, y_r = traces(t, r["v(pad)"], r0, r1, ui, -0.5 * ui)
        x_w, y_w = traces(t, r["v(pad_dr)"], w0, t[-1], ui,
                          (ph_w - 0.5) * ui + (launches[0] - w0))
        clocks = []
        # data clock pins' rising edges (mid-rail): ckd and ckdb, one UI apart
        for pin in ("ckd", "ckdb"):
            key = f"v(xlane.{pin})"
            if key not in r:
                raise PlotError(f"waveform {key} missing from the lane run")
            ph = ms.clock_phase(t, r[key], cv["vdd"] / 2, r0, 2 * ui, r0, r1)
            clocks.append(((ph * 2 * ui + 0.5 * ui) % (2 * ui)) / ui)
    except (PlotError, RawError, ms.MeasureError, OSError) as err:
        print(f"plot_eye: {err}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    axs[0].plot(x_r, y_r.T, color="tab:blue", lw=0.5, alpha=0.35)
    axs[0].axhline(vr, color="gray", lw=0.5)
    for x in clocks:
        axs[0].axvline(x, color="tab:green", lw=0.8, ls="--")
    axs[0].set_title(f"read at the IP pad: {2 * y_r.shape[0]} UI of the burst; -- data clock pins",
                     fontsize=8)
    axs[1].plot(x_w, y_w.T, color="tab:orange", lw=0.5, alpha=0.35)
    axs[1].axhline(0.7 * cv["vddq"], color="gray", lw=0.5)
    axs[1].set_title(f"write at the DRAM pad: {2 * y_w.shape[0]} UI from the burst on", fontsize=8)
    for ax in axs:
        ax.set_xlabel("UI")
        ax.set_xlim(0, 2)
        ax.grid(True, lw=0.3)
    axs[0].set_ylabel("V")
    fig.suptitle(f"Lane transient at {a.corner}, run {a.run.name} ({date}, ngspice): {source}, "
                 f"code_d {code_d}, noiseless", fontsize=9)
    fig.text(0.01, 0.01, "benches/plot_eye.py", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    out = a.out or ROOT / "doc" / "img" / f"eyes_{a.corner}.png"
    save_small_png(fig, out)
    print(f"# wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
