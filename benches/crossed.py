#!/usr/bin/env python3
"""Block benches at the crossed corners of benches/crossed_corners.toml (`make crossed`).

    python3 benches/crossed.py [--jobs 2] [--benches sampler,pi] [--corners slow_cold]

Each bench runs once a crossing as its own process, with its run folders under
build/runs/crossed/CROSSING/BENCH.  A bench that exits non-zero, prints a line that is
neither a figure nor a comment, or leaves out a figure that has a bound is a FAIL.
Exit status 1 on any FAIL or miss.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from blams import spice  # noqa: E402

OUT = ROOT / "build" / "runs" / "crossed"


class CrossedError(RuntimeError):
    """Bench output that cannot be read, or a table that cannot be built."""


@dataclass(frozen=True)
class Bound:
    op: str                 # "<=", "<", ">=", ">", "==", "in"
    lo: float
    hi: float | None = None
    source: str = "plan"

    def text(self) -> str:
        if self.op == "in":
            return f"{self.lo:g} .. {self.hi:g} ({self.source})"
        return f"{self.op} {self.lo:g} ({self.source})"

    def met(self, x: float) -> bool:
        if not math.isfinite(x):
            return False
        if self.op == "<=":
            return x <= self.lo
        if self.op == "<":
            return x < self.lo
        if self.op == ">=":
            return x >= self.lo
        if self.op == ">":
            return x > self.lo
        if self.op == "==":
            return x == self.lo
        if self.op == "in":
            return self.lo <= x <= self.hi
        raise CrossedError(f"unknown bound {self.op}")


@dataclass(frozen=True)
class Bench:
    name: str
    script: str
    ngspice: int            # ngspice runs the bench keeps going at once
    bounds: dict[str, Bound] = field(default_factory=dict)


def _ohm(nominal: float) -> Bound:
    return Bound("in", round(0.85 * nominal, 6), round(1.15 * nominal, 6), "plan")


# longest first, so the short benches fill in at the end
BENCHES = [
    Bench("sampler", "benches/sampler_bench.py", 1, {
        "deadzone_ps": Bound("<=", 30, source="spec, at slow"),
        "aperture_skew_ps": Bound("<=", 15, source="spec, at slow"),
        "c2q0_ps": Bound("<=", 250, source="plan, at slow"),
        "data_c2q0_ps": Bound("<=", 250, source="plan, at slow"),
        "c2q0_over_tau": Bound(">=", 14, source="plan, at slow"),
        "data_c2q0_over_tau": Bound(">=", 14, source="plan, at slow"),
        "trim_lsb_mv": Bound("<=", 4),
        "inp_cap_ff": Bound("<=", 40, source="plan, pad budget"),
    }),
    Bench("pi", "benches/pi_bench.py", 2, {
        "codes": Bound("==", 64, source="spec"),
        "nonmonotonic_steps": Bound("==", 0, source="spec"),
        "inl_deg": Bound("<=", 15, source="spec, at slow"),
        "rel_inl_deg": Bound("<=", 4),
        "duty_err_pct": Bound("<=", 1.6),
        "tx_duty_err_pct": Bound("<=", 1.6),
        "pi_swing_mv": Bound(">=", 300),
        "settle_ns": Bound("<", 200),
    }),
    Bench("serdes", "benches/serdes_bench.py", 1, {
        "tx_errors": Bound("==", 0),
        "tx_bits": Bound(">=", 96, source="bench"),
        "rx_errors": Bound("==", 0),
        "rx_bits": Bound(">=", 128, source="bench"),
        "rx_setup_margin_ps": Bound(">=", 200, source="plan, at slow"),
        "rx_hold_margin_ps": Bound(">=", 200, source="plan, at slow"),
        "rx_shift_setup_margin_ps": Bound(">", 0, source="flop timing"),
        "rx_shift_hold_margin_ps": Bound(">", 0, source="flop timing"),
    }),
    Bench("pad", "benches/pad_bench.py", 1, {
        "cap_ff": Bound("<=", 500),
        "pole_ghz": Bound(">=", 5),
        "term_ohm": _ohm(60),
        "term_ohm_min": _ohm(60),
        "term_ohm_max": _ohm(60),
        "term_off_leak_ua": Bound("<", 1),
        "drv_pu_ohm": _ohm(40),
        "drv_pd_ohm": _ohm(40),
        "drv_rise_ps": Bound("in", 60, 150),
        "drv_fall_ps": Bound("in", 60, 150),
        "predrv_skew_ps": Bound("<", 15),
    }),
    Bench("vref", "benches/vref_bench.py", 1, {
        "settle_ns": Bound("<", 200),
    }),
]


# ---- bench output -------------------------------------------------------------------

_FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)$")


def parse_figures(text: str) -> dict[str, float]:
    """`name = number` lines of a bench's stdout; `#` lines and blank lines are skipped.

    Any other line, a value that is not a finite number or a name printed twice raises.
    """
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = _FIGURE.match(s)
        if not m:
            raise CrossedError(f"line {n} is neither a figure nor a comment: {s[:80]!r}")
        name, raw = m.groups()
        try:
            x = float(raw)
        except ValueError:
            raise CrossedError(f"line {n}: {name} is not a number: {raw!r}") from None
        if not math.isfinite(x):
            raise CrossedError(f"line {n}: {name} is not finite")
        if name in out:
            raise CrossedError(f"line {n}: {name} printed twice")
        out[name] = x
    return out


@dataclass
class Outcome:
    bench: str
    corner: str
    status: int | None      # exit status; None: not started
    cpu_s: float
    stdout: str = ""
    stderr: str = ""


_ROOT_CAUSE = re.compile(r"unknown subckt|timestep too small|singular matrix|"
                         r"could not find|invalid choice", re.I)


def failure_cause(o: Outcome) -> str:
    """The bench's own words on a failure: its `# ... failed` line, else the last
    line that names an error, else the last line.

    The bench's line comes first because a SpiceError carries the ngspice log's tail,
    whose last error line is ngspice's follow-on complaint, not the cause.
    """
    lines = [s.strip() for s in (o.stderr + "\n" + o.stdout).splitlines() if s.strip()]
    own = [s for s in lines if s.startswith("#") and "fail" in s.lower()]
    said = [s for s in lines if "fail" in s.lower() or "error" in s.lower()]
    pick = (own or said or lines or ["no output"])[0 if own else -1].lstrip("# ")
    pick = pick.replace(f"{OUT}/", "").replace(f"{ROOT}/", "")
    root = [s for s in lines if _ROOT_CAUSE.search(s)]
    if root and root[0] not in pick:
        pick = f"{pick[:130]} ({root[0][:80]})"
    return pick[:200]


def judge(bench: Bench, o: Outcome) -> list[dict]:
    """Table rows of one bench run: the run itself, then every figure it printed.

    result is pass / miss against a bound, "--" with no bound, FAIL when the run failed,
    its output could not be read or a bounded figure is missing.
    """
    rows = []
    figs: dict[str, float] = {}
    problem = None
    if o.status is None:
        problem = "not run: " + (o.stderr.strip() or "could not start")
    else:
        try:
            figs = parse_figures(o.stdout)
        except CrossedError as e:
            problem = f"unreadable output: {e}"
        if o.status != 0:
            problem = f"exit {o.status}: {failure_cause(o)}"
    run = {"bench": bench.name, "corner": o.corner, "figure": "(run)", "value": None,
           "bound": "exit 0", "result": "ran" if problem is None else "FAIL",
           "cpu_s": o.cpu_s, "note": problem or ""}
    rows.append(run)
    for name, x in figs.items():
        b = bench.bounds.get(name)
        rows.append({"bench": bench.name, "corner": o.corner, "figure": name, "value": x,
                     "bound": b.text() if b else "--",
                     "result": ("pass" if b.met(x) else "miss") if b else "--",
                     "cpu_s": None, "note": ""})
    for name, b in bench.bounds.items():
        if name not in figs:
            rows.append({"bench": bench.name, "corner": o.corner, "figure": name,
                         "value": None, "bound": b.text(), "result": "FAIL",
                         "cpu_s": None, "note": "not printed"})
    return rows


# ---- running ------------------------------------------------------------------------

def bench_env(folder: Path) -> dict[str, str]:
    """The bench's environment: no signoff corner or header, run folders in `folder`.

    blams.spice.run_dir puts every run under $SIGNOFF_DIR when it is set; one tree a
    crossing and bench keeps apart the benches whose folder names omit the corner.
    """
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_bench(bench: Bench, corner: str) -> Outcome:
    """One bench at one corner as a child process; CPU is the child's and its ngspice's."""
    folder = OUT / corner / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    out_p, err_p = folder / "bench.out", folder / "bench.err"
    cmd = [sys.executable, str(ROOT / bench.script), "--corner", corner]
    with open(out_p, "w") as fo, open(err_p, "w") as fe:
        try:
            p = subprocess.Popen(cmd, cwd=ROOT, env=bench_env(folder), stdout=fo, stderr=fe)
        except OSError as e:
            return Outcome(bench.name, corner, None, 0.0, "", f"{cmd[1]}: {e}")
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    return Outcome(bench.name, corner, p.returncode, usage.ru_utime + usage.ru_stime,
                   out_p.read_text(), err_p.read_text())


def schedule(jobs: list[tuple[Bench, str]], slots: int, runner=run_bench,
             done=None) -> list[Outcome]:
    """Run jobs in order, first fit, with at most `slots` ngspice going at once.

    A bench that keeps two ngspice going takes two slots; one wider than `slots` runs
    alone.  Outcomes come back in the jobs' order.
    """
    if slots < 1:
        raise CrossedError("at least one slot is needed")
    pending = list(range(len(jobs)))
    results: list[Outcome | None] = [None] * len(jobs)
    free = [slots]
    cv = threading.Condition()

    def work(i: int, w: int) -> None:
        bench, corner = jobs[i]
        try:
            o = runner(bench, corner)
        except Exception as e:  # noqa: BLE001 - a runner crash is a FAIL line
            o = Outcome(bench.name, corner, None, 0.0, "", f"{type(e).__name__}: {e}")
        with cv:
            results[i] = o
            free[0] += w
            cv.notify_all()
        if done:
            done(o)

    threads = []
    with cv:
        while pending:
            for i in pending:
                w = min(jobs[i][0].ngspice, slots)
                if w <= free[0]:
                    free[0] -= w
                    pending.remove(i)
                    t = threading.Thread(target=work, args=(i, w))
                    t.start()
                    threads.append(t)
                    break
            else:
                cv.wait()
    for t in threads:
        t.join()
    return results


# ---- table --------------------------------------------------------------------------

def table(rows: list[dict]) -> str:
    head = ("bench", "crossing", "figure", "value", "bound", "result")
    body = []
    for r in rows:
        if r["figure"] == "(run)":
            value = f"{r['cpu_s']:.0f} s CPU"
        else:
            value = "--" if r["value"] is None else f"{r['value']:.4g}"
        res = r["result"] + (f": {r['note']}" if r["note"] else "")
        body.append((r["bench"], r["corner"], r["figure"], value, r["bound"], res))
    width = [max(len(x[k]) for x in [head] + body) for k in range(5)]
    lines = ["  ".join(c.ljust(width[k]) if k < 5 else c for k, c in enumerate(x))
             for x in [head] + body]
    return "\n".join(s.rstrip() for s in lines)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    ap.add_argument("--benches", default=",".join(b.name for b in BENCHES))
    ap.add_argument("--corners", default=None, help="crossings (default: the whole table)")
    a = ap.parse_args()
    crossings = spice.project_corners()
    if a.corners:
        want = a.corners.split(",")
        unknown = [c for c in want if c not in crossings]
        if unknown:
            raise CrossedError(f"not crossed corners: {', '.join(unknown)}")
        crossings = want
    by_name = {b.name: b for b in BENCHES}
    names = a.benches.split(",")
    if not names or any(n not in by_name for n in names):
        raise CrossedError(f"benches are {', '.join(by_name)}")
    jobs = [(by_name[n], c) for n in names for c in crossings]

    def done(o: Outcome) -> None:
        state = "exit " + ("-" if o.status is None else str(o.status))
        print(f"# {o.bench} at {o.corner}: {state}, {o.cpu_s:.0f} s CPU", flush=True)

    print(f"# {len(jobs)} bench runs, {a.jobs} ngspice at once, folders under {OUT}",
          flush=True)
    outcomes = schedule(jobs, a.jobs, done=done)
    rows = []
    for (bench, _), o in zip(jobs, outcomes):
        rows += judge(bench, o)
    text = table(rows)
    print(text)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.txt").write_text(text + "\n")
    (OUT / "results.json").write_text(json.dumps(rows, indent=1))
    count = {k: sum(r["result"] == k for r in rows) for k in ("pass", "miss", "FAIL")}
    cpu = sum(o.cpu_s for o in outcomes)
    print(f"# {count['pass']} pass, {count['miss']} miss, {count['FAIL']} FAIL; "
          f"{cpu:.0f} s CPU in all")
    return 1 if count["miss"] or count["FAIL"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, spice.SpiceError) as e:
        print(f"# crossed corners failed: {e}", file=sys.stderr)
        sys.exit(1)
