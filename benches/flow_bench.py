#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, then timed at slow and fast."""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "blams"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
           "tt": "sg13g2_stdcell_typ_1p20V_25C.lib"}
TIMED_CORNERS = ("slow", "fast")
# physical-only cells, not counted as standard cells of the design
PHYSICAL_TYPES = ("Fill cell", "Tap cell", "Endcap cell")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def cpu_s() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# ---- report parsing ----------------------------------------------------------------

def drc_violations(route_log: str, drc_report: str) -> int:
    """Detailed routing's last violation count, checked against the final DRC report."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", route_log)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line (detailed routing did not finish)")
    if not re.search(r"Complete detail routing", route_log):
        raise FlowError("route log: detailed routing did not complete")
    last = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    # each entry: a 'violation type:' line, then indented lines (sources, box)
    stray = [line for line in drc_report.splitlines()
             if line.strip() and not line[0].isspace() and not line.startswith("violation type:")]
    if stray:
        raise FlowError(f"route DRC report: unparsed line {stray[0]!r}")
    if listed != last:
        raise FlowError(f"route DRC report lists {listed} violations, the route log {last}")
    return last


def worst_slacks(sta_log: str) -> dict:
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side}\s+({NUMBER})\s*$", sta_log, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"STA log: {len(values)} 'worst slack {side}' lines, one expected")
        found["setup" if side == "max" else "hold"] = float(values[0])
    if re.search(r"^\s*Error:|^\[ERROR", sta_log, re.MULTILINE):
        raise FlowError("STA log holds an error")
    return found


def unannotated(sta_log: str) -> int:
    """Drivers with loads that the SPEF left without parasitics (sta.tcl's count)."""
    found = re.findall(r"^Unannotated drivers with loads: (\d+)", sta_log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("STA log: no count of unannotated drivers")
    return int(found[0])


def worst_over_corners(results: dict) -> dict:
    """The worse (smaller) setup and hold slack over the corners."""
    if not results:
        raise FlowError("no corner was timed")
    return {kind: min(r[kind] for r in results.values()) for kind in ("setup", "hold")}


def derate_pct(sdc: str) -> float:
    """The smallest early or late derate, in percent, of the constraints as read."""
    early, late = [], []
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        value = re.fullmatch(NUMBER, words[-1])
        if value is None:
            raise FlowError(f"derate: unparsed line {line!r} (an instance or cell derate?)")
        factor = float(words[-1])
        if "-early" in words:
            early.append(100.0 * (1.0 - factor))
        elif "-late" in words:
            late.append(100.0 * (factor - 1.0))
        else:
            raise FlowError(f"derate: neither early nor late in {line!r}")
    if not early or not late:
        raise FlowError("derate: the constraints set no early and late derate")
    return round(min(early + late), 4)


def total_power_w(sta_log: str) -> float:
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%",
                      sta_log, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError("power report: no single Total row")
    internal, switching, leakage, total = map(float, rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
        raise FlowError("power report: Total is not the sum of its columns")
    return total


def cells_and_area(sta_log: str) -> tuple[int, float]:
    """Standard cells and their area from report_cell_usage, fillers left out."""
    start = sta_log.find("Cell type report")
    if start < 0:
        raise FlowError("no cell type report")
    rows = {}
    for line in sta_log[start:].splitlines()[1:]:
        m = re.match(rf"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not m:
            break
        rows[m.group(1)] = (int(m.group(2)), float(m.group(3)))
    if "Total" not in rows:
        raise FlowError("cell type report: no Total row")
    total_count, total_area = rows.pop("Total")
    if sum(c for c, _ in rows.values()) != total_count:
        raise FlowError("cell type report: the rows do not add up to Total")
    physical = [rows.get(k, (0, 0.0)) for k in PHYSICAL_TYPES]
    return (total_count - sum(c for c, _ in physical),
            round(total_area - sum(a for _, a in physical), 2))


def core_area(sta_log: str) -> float:
    found = re.findall(rf"^Core area ({NUMBER}) um\^2", sta_log, re.MULTILINE)
    if len(found) != 1 or float(found[0]) <= 0:
        raise FlowError("no single positive 'Core area' line")
    return float(found[0])


# ---- the bench ---------------------------------------------------------------------

def run_flow(work: Path) -> float:
    log = work / "flow.log"
    cpu0 = cpu_s()
    with log.open("w") as out:
        done = subprocess.run([str(FLOW / "run.sh"), str(work)], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT)
    cpu = cpu_s() - cpu0
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow/run.sh exited {done.returncode} (log {log}):\n  " + "\n  ".join(tail))
    return cpu


def run_sta(work: Path, corner: str, results: Path) -> str:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    lib = Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    out = work / f"sta_{corner}"
    env = dict(os.environ, BLAMS_LIB=str(lib), BLAMS_ODB=str(results / "6_final.odb"),
               BLAMS_SPEF=str(results / "6_final.spef"), BLAMS_SDC=str(FLOW / "constraint.sdc"),
               BLAMS_STA_OUT=str(out))
    for key in ("BLAMS_LIB", "BLAMS_ODB", "BLAMS_SPEF"):
        read(Path(env[key]))
    if corner == "tt":
        env["BLAMS_POWER"] = "1"
    log = out.with_suffix(".log")
    with log.open("w") as stream:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(FLOW / "sta.tcl")], cwd=work, env=env, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FlowError(f"STA at {corner} exited {done.returncode} (log {log}):\n  "
                        + "\n  ".join(text.splitlines()[-15:]))
    return text


def run_bench(work: Path, reuse: bool) -> int:
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    flow_cpu = None if reuse else run_flow(work)
    results = work / "results" / PLATFORM / NICKNAME / "base"
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    logs = work / "logs" / PLATFORM / NICKNAME / "base"

    drc = drc_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    cpu0 = cpu_s()
    timed, derates = {}, []
    for corner in TIMED_CORNERS:
        text = run_sta(work, corner, results)
        missing = unannotated(text)
        if missing:
            raise FlowError(f"STA at {corner}: {missing} drivers without parasitics")
        timed[corner] = worst_slacks(text)
        derates.append(derate_pct(read(work / f"sta_{corner}.sdc")))
        print(f"setup_slack_{corner}_ns = {timed[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {timed[corner]['hold']:.3f}")
    typical = run_sta(work, "tt", results)
    sta_cpu = cpu_s() - cpu0
    worst = worst_over_corners(timed)
    cells, area = cells_and_area(typical)

    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"derate_pct = {min(derates):g}")
    print(f"corners = {len(timed)}")
    print(f"area_um2 = {area:.0f}")
    print(f"cells = {cells}")
    print(f"utilisation_pct = {100.0 * area / core_area(typical):.1f}")
    print(f"power_tt_mw = {1e3 * total_power_w(typical):.3f}")
    print(f"power at tt ({LIBERTY['tt']}), vectorless: OpenSTA's default input activity")
    if flow_cpu is not None:
        print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"sta_cpu_s = {sta_cpu:.0f}")
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="the flow's WORK_HOME")
    parser.add_argument("--reuse", action="store_true", help="time the routed design already in --work")
    args = parser.parse_args()
    try:
        return run_bench(args.work.resolve(), args.reuse)
    except FlowError as e:
        print(f"flow bench cannot finish: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
