"""ngspice runs for the project's benches.

One run folder per worker, one ngspice thread per run.  A corner comes either from
signoff ($SIGNOFF_HEADER and $SIGNOFF_NETLIST, set when signoff runs a command bench)
or, when a bench is run by hand or by make, from the corner table of the locked limits
(signoff/blams.limits.toml), then the project's crossed corners
(benches/crossed_corners.toml), and the leaf cells listed in signoff/blams.toml.  Any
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


LOCKED_CORNERS = ROOT / "signoff" / "blams.limits.toml"
PROJECT_CORNERS = ROOT / "benches" / "crossed_corners.toml"
_SPREAD = ("typ", "wcs", "bcs")


def _check_corner(c: dict, where: Path) -> None:
    name = c.get("name")
    if not isinstance(name, str) or not name:
        raise SpiceError(f"{where}: a corner without a name")
    if c.get("process", "tt") not in _MOS:
        raise SpiceError(f"{where}: corner {name}: unknown process {c.get('process')!r}")
    for key in ("res", "cap", "hbt"):
        if c.get(key, "typ") not in _SPREAD:
            raise SpiceError(f"{where}: corner {name}: unknown {key} {c.get(key)!r}")
    for key in ("vdd", "temp"):
        if isinstance(c.get(key), bool) or not isinstance(c.get(key), (int, float)):
            raise SpiceError(f"{where}: corner {name}: {key} missing or not a number")
    vddq = c.get("params", {}).get("vddq", c["vdd"])
    if isinstance(vddq, bool) or not isinstance(vddq, (int, float)):
        raise SpiceError(f"{where}: corner {name}: vddq is not a number")


def _read_corners(path: Path) -> list[dict]:
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpiceError(f"corner table {path} cannot be read: {e}") from e
    rows = table.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpiceError(f"corner table {path} holds no [[corner]]")
    for c in rows:
        _check_corner(c, path)
    return rows


def corners(project: bool = True) -> dict[str, dict]:
    """Corners by name: the locked limits' first, then the project's crossed corners.

    A project corner may not reuse a locked name.  The project table is read only when
    it exists, so the locked corners keep working without it.
    """
    out = {}
    for c in _read_corners(LOCKED_CORNERS):
        out[c["name"]] = c
    if project and PROJECT_CORNERS.is_file():
        for c in _read_corners(PROJECT_CORNERS):
            if c["name"] in out:
                raise SpiceError(f"{PROJECT_CORNERS}: corner {c['name']} is already defined "
                                 "(a locked name, or twice)")
            out[c["name"]] = c
    return out


def project_corners() -> list[str]:
    """Names of the crossed corners, in table order; a missing table is an error."""
    if not PROJECT_CORNERS.is_file():
        raise SpiceError(f"crossed corner table missing: {PROJECT_CORNERS}")
    corners()
    return [c["name"] for c in _read_corners(PROJECT_CORNERS)]


def corner(name: str) -> dict:
    """One corner by name; the project table is read only for a name not locked."""
    table = corners(project=False)
    if name in table:
        return table[name]
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner {name!r} (known: {', '.join(table)})")
    return table[name]


def corner_values(name: str | None = None) -> dict:
    """vdd, vddq and temp of the corner in use (signoff's environment first)."""
    if os.environ.get("SIGNOFF_CORNER"):
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"])),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    c = corner(name or "tt")
    return {"name": c["name"], "vdd": float(c["vdd"]),
            "vddq": float(c.get("params", {}).get("vddq", c["vdd"])),
            "temp": float(c["temp"])}


def header(name: str | None = None) -> str:
    """The corner's model lines, .temp and .param vdd/vddq.

    Under signoff this is the file $SIGNOFF_HEADER (mismatch libraries and seed
    included); otherwise it is written from the corner tables (corners()).
    """
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        p = Path(path)
        if not p.is_file():
            raise SpiceError(f"SIGNOFF_HEADER names no file: {path}")
        return p.read_text()
    c = corner(name or "tt")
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
    """Leaf cells and their netlists, as listed in signoff/blams.toml: a drawn cell
    (one with a layout key) is simulated from its extraction, build/extracted/CELL.spice
    (`make extract`), the others from their schematics."""
    with open(ROOT / "signoff" / "blams.toml", "rb") as f:
        cfg = tomllib.load(f)
    out = {}
    for c in cfg.get("cell", []):
        if c.get("layout"):
            out[c["name"]] = ROOT / "build" / "extracted" / f"{c['name']}.spice"
        else:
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
            hint = " (make extract)" if "extracted" in f.parts else ""
            raise SpiceError(f"netlist missing: {f}{hint}")
    return "".join(f".include {f}\n" for f in files)


_INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)


def is_flat(cell: str, includes: str) -> bool:
    """Whether the subcircuit `cell`, as the include lines give it, instantiates none of
    the subcircuits defined beside it (an extracted netlist, whose inner nets are named
    x1_n for the schematic's x1.n)."""
    text = ""
    for f in _INCLUDE.findall(includes):
        p = Path(f.strip("'\""))
        if not p.is_file():
            raise SpiceError(f"netlist missing: {p}")
        text += p.read_text() + "\n"
    lines = [ln.strip() for ln in text.splitlines()]
    defined = {ln.split()[1].lower() for ln in lines if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    body, inside = [], False
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == cell.lower():
            inside = True
        elif inside and low.startswith(".ends"):
            break
        elif inside:
            body.append(low)
    if not inside:
        raise SpiceError(f"subcircuit {cell} not found in {includes.strip()}")
    for ln in body:
        if ln.startswith("x"):
            words = [w for w in ln.split() if "=" not in w]
            if words[-1] in defined:
                return False
    return True


def probes(text: str, instance: str, flat: bool) -> str:
    """Rename probes into an instance: instance.a.b.n stays as it is in a hierarchical
    netlist and becomes instance.a_b_n in a flat (extracted) one."""
    if not flat:
        return text
    pat = re.compile(r"(?<![\w.])" + re.escape(instance) + r"\.([A-Za-z_][\w]*(?:\.[A-Za-z_][\w]*)+)")
    return pat.sub(lambda m: f"{instance}.{m.group(1).replace('.', '_')}", text)


def alias(w: dict, instance: str, names: list[str]) -> dict:
    """Vectors read back under the schematic's names: for each hierarchical name that the
    raw file lacks, the flat (extracted) name's vector, when the file has it."""
    out = dict(w)
    for n in names:
        if n not in out:
            flat = probes(n, instance, True)
            if flat in out:
                out[n] = out[flat]
    return out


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
