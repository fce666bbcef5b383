"""Reader for ngspice raw files (binary or ascii, real or complex, one plot).

A missing file, a truncated body or a header that cannot be read raises RawError:
an absent waveform is never read as zeros.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def read_raw(path) -> dict[str, np.ndarray]:
    """Vectors of the first plot in an ngspice raw file, by lower-case name."""
    p = Path(path)
    if not p.is_file():
        raise RawError(f"raw file missing: {p}")
    data = p.read_bytes()
    pos = 0
    meta: dict[str, str] = {}
    names: list[str] = []
    binary = None
    while True:
        nl = data.find(b"\n", pos)
        if nl < 0:
            raise RawError(f"{p}: header ends without a data section")
        line = data[pos:nl].decode("latin-1")
        pos = nl + 1
        if line.startswith("Variables:"):
            nvar = int(meta.get("No. Variables", "0"))
            if nvar <= 0:
                raise RawError(f"{p}: no variables")
            for _ in range(nvar):
                nl = data.find(b"\n", pos)
                if nl < 0:
                    raise RawError(f"{p}: variable list cut short")
                parts = data[pos:nl].decode("latin-1").split()
                pos = nl + 1
                if len(parts) < 3:
                    raise RawError(f"{p}: garbled variable line {parts}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:"):
            binary = True
            break
        if line.startswith("Values:"):
            binary = False
            break
        if ":" in line:
            k, v = line.split(":", 1)
            meta[k.strip()] = v.strip()
    if not names:
        raise RawError(f"{p}: no variable names")
    try:
        npts = int(meta["No. Points"])
    except (KeyError, ValueError) as e:
        raise RawError(f"{p}: no point count") from e
    cplx = "complex" in meta.get("Flags", "").lower()
    nvar = len(names)
    if binary:
        dt = np.complex128 if cplx else np.float64
        need = npts * nvar * np.dtype(dt).itemsize
        body = data[pos:pos + need]
        if len(body) < need:
            raise RawError(f"{p}: body holds {len(body)} of {need} bytes")
        arr = np.frombuffer(body, dtype=dt).reshape(npts, nvar)
    else:
        toks = data[pos:].decode("latin-1").split()
        vals = []
        i = 0
        try:
            for _ in range(npts):
                i += 1  # point index
                row = []
                for _ in range(nvar):
                    t = toks[i]
                    i += 1
                    if cplx:
                        re_, im_ = t.split(",")
                        row.append(complex(float(re_), float(im_)))
                    else:
                        row.append(float(t))
                vals.append(row)
        except (IndexError, ValueError) as e:
            raise RawError(f"{p}: ascii body cut short or garbled") from e
        arr = np.array(vals)
    if not np.all(np.isfinite(arr)):
        raise RawError(f"{p}: non-finite values")
    out = {n: arr[:, k].copy() for k, n in enumerate(names)}
    if "time" in out and npts > 1 and np.any(np.diff(out["time"].real) < 0):
        raise RawError(f"{p}: time is not monotonic")
    return out
