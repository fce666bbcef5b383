"""ngspice runs for the project's benches.

One run folder per worker, one ngspice thread per run.  A corner comes either from
signoff ($SIGNOFF_HEADER and $SIGNOFF_NETLIST, set when signoff runs a command bench)
or, when a bench is run by hand or by make, from the corner table of the locked limits
(signoff/blams.limits.toml) and the leaf cells listed in signoff/blams.toml.  Any
ngspice error, a non-zero exit or a missing output is raised, never returned as a value.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# kit library section names for the process, res, cap and hbt keys of a corner
_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
_DIO = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class SpiceError(RuntimeError):
    """A simulation that failed, or an output that is missing or cannot be read."""


def corners() -> dict[str, dict]:
    """The corners of the locked limits, by name."""
    with open(ROOT / "signoff" / "blams.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    return {c["name"]: c for c in lim["corner"]}


def corner_values(name: str | None = None) -> dict:
    """vdd, vddq and temp of the corner in use (signoff's environment first)."""
    if os.environ.get("SIGNOFF_CORNER"):
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"])),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    c = corners()[name or "tt"]
    return {"name": c["name"], "vdd": float(c["vdd"]),
            "vddq": float(c.get("params", {}).get("vddq", c["vdd"])),
            "temp": float(c["temp"])}


def header(name: str | None = None) -> str:
    """The corner's model lines, .temp and .param vdd/vddq.

    Under signoff this is the file $SIGNOFF_HEADER (mismatch libraries and seed
    included); otherwise it is written from the locked corner table.
    """
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        p = Path(path)
        if not p.is_file():
            raise SpiceError(f"SIGNOFF_HEADER names no file: {path}")
        return p.read_text()
    c = corners()[name or "tt"]
    proc = c.get("process", "tt")
    res = c.get("res", "typ")
    cap = c.get("cap", "typ")
    hbt = c.get("hbt", "typ")
    vddq = c.get("params", {}).get("vddq", c["vdd"])
    lines = [
        f"* corner {c['name']}: {proc}, {c['vdd']} V, {c['temp']} C, res {res}, cap {cap}",
        f".lib {MODELS}/cornerMOSlv.lib {_MOS[proc]}",
        f".lib {MODELS}/cornerMOShv.lib {_MOS[proc]}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib {_DIO[proc]}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vddq={vddq}",
    ]
    return "\n".join(lines) + "\n"


def leaf_cells() -> dict[str, Path]:
    """Leaf cells and their schematics, as listed in signoff/blams.toml."""
    with open(ROOT / "signoff" / "blams.toml", "rb") as f:
        cfg = tomllib.load(f)
    out = {}
    for c in cfg.get("cell", []):
        out[c["name"]] = ROOT / c["schematic"]
    return out


def netlist(only: list[str] | None = None) -> str:
    """Include lines for the leaf cells: signoff's $SIGNOFF_NETLIST, or the listed files."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        if not Path(path).is_file():
            raise SpiceError(f"SIGNOFF_NETLIST names no file: {path}")
        return f".include {path}\n"
    cells = leaf_cells()
    names = only if only is not None else list(cells)
    files = []
    for n in names:
        if n not in cells:
            raise SpiceError(f"cell {n} is not listed in signoff/blams.toml")
        if cells[n] not in files:
            files.append(cells[n])
    for f in files:
        if not f.is_file():
            raise SpiceError(f"schematic missing: {f}")
    return "".join(f".include {f}\n" for f in files)


def run_dir(name: str) -> Path:
    """The run folder: $SIGNOFF_DIR/<name> under signoff, else build/runs/<name>."""
    base = os.environ.get("SIGNOFF_DIR")
    d = Path(base) / name if base else ROOT / "build" / "runs" / name
    d.mkdir(parents=True, exist_ok=True)
    return d


@dataclass
class Run:
    folder: Path
    log: str

    def raw(self, name: str = "out.raw") -> dict:
        from blams.raw import read_raw
        return read_raw(self.folder / name)


_ERR = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*could not find.*|.*no such.*|.*unknown subckt.*"
                  r"|.*timestep too small.*|.*singular matrix.*)$", re.I | re.M)


def run(deck: str, folder: Path, name: str = "deck") -> Run:
    """Write deck to folder/name.sp, run ngspice in batch there, and return its log.

    The deck must set `num_threads=1` itself (in its .control block) and write what it
    needs.  Raises SpiceError on a non-zero exit or on an error line in the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise SpiceError(f"kit .spiceinit missing: {SPICEINIT}")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    if "num_threads=1" not in deck.replace(" ", ""):
        raise SpiceError("deck does not set num_threads=1")
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} on {sp}; see {name}.log\n{log[-2000:]}")
    bad = [m.group(0) for m in _ERR.finditer(log)
           if "warning" not in m.group(0).lower() and "reltol" not in m.group(0).lower()]
    if bad:
        raise SpiceError(f"ngspice reported on {sp}: {bad[:5]}")
    return Run(folder, log)


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(log: str, names: list[str]) -> dict[str, float]:
    """Values of `meas` lines in a log; a name that is absent or failed is an error."""
    found = {}
    for m in _MEAS.finditer(log):
        found[m.group(1).lower()] = float(m.group(2))
    out = {}
    for n in names:
        k = n.lower()
        if k not in found:
            raise SpiceError(f"measure {n} missing or failed")
        out[n] = found[k]
    return out
