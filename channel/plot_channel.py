#!/usr/bin/env python3
"""Loss and far-end crosstalk of the bench channel against frequency (doc/img/channel.png).

    python3 channel/plot_channel.py [--out doc/img/channel.png]

ngspice .ac of channel/channel3.sp in the ac deck of channel/checks.py (50 ohm at all six
ports, 200 fF at each end of every line), run in build/runs/channel_plot, with the exact
RLGC model of channel/build_channel.py drawn over it.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # one core
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
import build_channel as bc  # noqa: E402
import checks  # noqa: E402
from blams import raw, spice  # noqa: E402
from blams.picture import save_small_png  # noqa: E402

F_NYQUIST = 800e6
F_MIN_TOP = 2e9            # the sweep must reach this
LABELS = {"thru": "victim loss |S(v_far, v_near)|", "fext_a": "FEXT from A |S(v_near, a_far)|",
          "fext_b": "FEXT from B |S(v_near, b_far)|"}


class PlotError(RuntimeError):
    pass


def ladder_db(folder: Path) -> tuple[np.ndarray, dict]:
    """Frequencies and |S| (dB) of the three terms from the ladder's .ac run."""
    if not bc.SUBCKT.is_file():
        raise PlotError(f"{bc.SUBCKT} missing: run python3 channel/build_channel.py")
    spice.run(checks.ac_deck(bc.SUBCKT), folder, "ac")
    d = raw.read_raw(folder / "ac.raw")
    f = np.real(checks._vec(d, "frequency"))
    if f.size < 10 or f[-1] < F_MIN_TOP:
        raise PlotError(f"ac sweep ends at {f[-1] / 1e9:.2f} GHz, below {F_MIN_TOP / 1e9:g} GHz")
    out = {}
    for k, (name, (_src, obs)) in enumerate(checks.AC_TERMS.items(), start=1):
        # 1 V behind 50 ohm into a matched port gives S = 2 V
        s = 2 * checks._vec(d, f"v({checks._ports(k)[obs]})")
        if np.any(np.abs(s) <= 0) or not np.all(np.isfinite(s)):
            raise PlotError(f"{name}: zero or non-finite response in the ac run")
        out[name] = 20 * np.log10(np.abs(s))
    return f, out


def model_db(f: np.ndarray) -> dict:
    """The same terms from the exact RLGC line, its Rs and kl solved as the builder does."""
    p = bc.solve(bc.Params())
    s = bc.reference_network(f, p).s
    return {name: 20 * np.log10(np.abs(s[:, obs, src]))
            for name, (src, obs) in checks.AC_TERMS.items()}


def at(f: np.ndarray, db: np.ndarray, f0: float) -> float:
    if not f[0] <= f0 <= f[-1]:
        raise PlotError(f"{f0 / 1e6:g} MHz outside the sweep")
    return float(np.interp(math.log(f0), np.log(f), db))


def plot(f, lad: dict, mod: dict, run: str, date: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ghz = f / 1e9
    for n, name in enumerate(("thru", "fext_a", "fext_b")):
        ax.plot(ghz, lad[name], color=f"C{n}", lw=1.4 if name != "fext_b" else 1.0,
                ls="-" if name != "fext_b" else (0, (4, 3)),
                label=f"{LABELS[name]}: {at(f, lad[name], F_NYQUIST):.2f} dB")
        ax.plot(ghz, mod[name], color="k", lw=0.5, ls=":")
    ax.plot([], [], color="k", lw=0.5, ls=":", label="exact RLGC model")
    ax.axvline(F_NYQUIST / 1e9, color="0.5", lw=0.8)
    ax.text(F_NYQUIST / 1e9 + 0.03, -52, "Nyquist\n800 MHz", fontsize=7)
    ax.set_xlim(0, ghz[-1])
    ax.set_ylim(-60, 2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB (50 ohm ports, 200 fF ends)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower right", title="ngspice ladder (at 800 MHz)",
              title_fontsize=7)
    ax.set_title(f"Bench channel channel3, 66 mm: ngspice .ac of the ladder netlist\n"
                 f"(run {run}, {date}) and the exact RLGC model", fontsize=8)
    fig.text(0.01, 0.01, "channel/plot_channel.py", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save_small_png(fig, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "channel.png")
    a = ap.parse_args(argv)
    cpu = time.process_time()
    folder = spice.run_dir("channel_plot")
    try:
        f, lad = ladder_db(folder)
        mod = model_db(f)
        figures = {f"{name}_db_800mhz": at(f, lad[name], F_NYQUIST) for name in lad}
        figures.update({f"{name}_db_2ghz": at(f, lad[name], 2e9) for name in lad})
        figures["ladder_vs_model_max_db"] = max(float(np.max(np.abs(lad[n] - mod[n])))
                                                for n in lad)
        date = time.strftime("%Y-%m-%d", time.gmtime((folder / "ac.raw").stat().st_mtime))
        plot(f, lad, mod, folder.name, date, a.out)
    except (PlotError, spice.SpiceError, raw.RawError, checks.CheckError) as err:
        print(f"plot_channel: {err}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.4f}")
    print(f"# wrote {a.out}; {time.process_time() - cpu:.1f} CPU s (python; ngspice as a child)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
