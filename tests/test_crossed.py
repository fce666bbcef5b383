"""Tests of the crossed-corner table (blams.spice) and of benches/crossed.py."""
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossed as cr  # noqa: E402
from blams import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---- corner tables ----------------------------------------------------------------

@pytest.fixture
def table(monkeypatch):
    def use(name):
        monkeypatch.setattr(spice, "PROJECT_CORNERS", CASES / name)
    for k in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(k, raising=False)
    return use


def test_locked_corners_first_and_unchanged(table):
    table("crossed_two.toml")
    names = list(spice.corners())
    assert names[:3] == ["tt", "slow", "fast"]
    assert names[3:] == ["cold_ss_wcs", "hot_ff_bcs"]
    assert spice.corner_values("slow") == {"name": "slow", "vdd": 1.14, "vddq": 1.14,
                                           "temp": 125.0}
    assert "mos_ff" in spice.header("fast") and ".temp -40" in spice.header("fast")


def test_crossed_corner_header_and_values(table):
    table("crossed_two.toml")
    assert spice.project_corners() == ["cold_ss_wcs", "hot_ff_bcs"]
    h = spice.header("cold_ss_wcs")
    assert "cornerMOSlv.lib mos_ss" in h and "cornerDIO.lib dio_ss" in h
    assert "res_wcs" in h and "cap_wcs" in h and ".temp -40\n" in h
    assert ".param vdd=1.14\n" in h
    h = spice.header("hot_ff_bcs")
    assert "cornerMOSlv.lib mos_ff" in h and "res_bcs" in h and "cap_typ" in h
    assert ".temp 125\n" in h and ".param vdd=1.26\n" in h and ".param vddq=1.2\n" in h
    assert spice.corner_values("hot_ff_bcs") == {"name": "hot_ff_bcs", "vdd": 1.26,
                                                 "vddq": 1.2, "temp": 125.0}


def test_project_table_of_record():
    names = spice.project_corners()
    assert names == ["slow_cold", "fast_hot_lowv", "ss_bcs", "ff_wcs"]
    want = {"slow_cold": ("ss", "wcs", 1.14, -40), "fast_hot_lowv": ("ff", "bcs", 1.14, 125),
            "ss_bcs": ("ss", "bcs", 1.14, 125), "ff_wcs": ("ff", "wcs", 1.26, -40)}
    for n, (proc, spread, vdd, temp) in want.items():
        c = spice.corner(n)
        assert (c["process"], c["res"], c["cap"], c["vdd"], c["temp"]) == \
            (proc, spread, spread, vdd, temp)
        assert c["params"]["vddq"] == vdd


def test_shadowing_a_locked_name_fails(table):
    table("crossed_shadow.toml")
    assert spice.corner("slow")["temp"] == 125          # locked name still served
    with pytest.raises(spice.SpiceError, match="already defined"):
        spice.corners()
    with pytest.raises(spice.SpiceError):
        spice.project_corners()


def test_garbled_or_missing_table_fails(table):
    table("crossed_garbled.toml")
    with pytest.raises(spice.SpiceError, match="res"):
        spice.header("bad_res")
    table("no_such_table.toml")
    assert spice.corner_values("tt")["vdd"] == 1.2       # locked corners need no table
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.project_corners()
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.header("slow_cold")


# ---- bench output -------------------------------------------------------------------

def test_parse_figures_known():
    text = "# pad bench\n\ncap_ff = 474.7\nterm_ohm=59.01\n  codes = 64\n"
    assert cr.parse_figures(text) == {"cap_ff": 474.7, "term_ohm": 59.01, "codes": 64.0}


@pytest.mark.parametrize("text", ["cap_ff = 474.7\nTraceback (most recent call last):",
                                  "cap_ff = nan", "cap_ff = inf", "cap_ff = 4o7",
                                  "cap_ff = 1\ncap_ff = 2", "cap_ff 474.7"])
def test_parse_figures_garbled(text):
    with pytest.raises(cr.CrossedError):
        cr.parse_figures(text)


def test_bounds_both_sides():
    le = cr.Bound("<=", 30)
    assert le.met(30.0) and le.met(29.9) and not le.met(60.0)     # factor 2 misses
    ge = cr.Bound(">=", 14)
    assert ge.met(14.0) and not ge.met(7.0) and not ge.met(float("nan"))
    band = cr._ohm(60)
    assert (band.lo, band.hi) == (51.0, 69.0)
    assert band.met(51.0) and band.met(69.0)
    assert not band.met(50.9) and not band.met(69.1) and not band.met(120.0)
    assert cr.Bound("==", 0).met(0) and not cr.Bound("==", 0).met(1)
    assert cr.Bound("<", 15).met(14.9) and not cr.Bound("<", 15).met(15.0)
    assert cr.Bound(">", 0).met(0.1) and not cr.Bound(">", 0).met(-0.1)
    with pytest.raises(cr.CrossedError):
        cr.Bound("~", 1).met(1)


BENCH = cr.Bench("fake", "tests/cases/crossed_fake_bench.py", 1, {
    "deadzone_ps": cr.Bound("<=", 30), "skew_ps": cr.Bound("<=", 15)})


def rows_by_figure(rows):
    return {r["figure"]: r for r in rows}


def test_judge_pass_miss_missing():
    o = cr.Outcome("fake", "ss_bcs", 0, 12.0, "# x\ndeadzone_ps = 45\nextra_mv = 3\n", "")
    r = rows_by_figure(cr.judge(BENCH, o))
    assert r["(run)"]["result"] == "ran" and r["(run)"]["cpu_s"] == 12.0
    assert r["deadzone_ps"]["result"] == "miss"
    assert r["extra_mv"]["result"] == "--"
    assert r["skew_ps"]["result"] == "FAIL" and r["skew_ps"]["note"] == "not printed"
    o = cr.Outcome("fake", "ss_bcs", 0, 1.0, "deadzone_ps = 15\nskew_ps = 14.9\n", "")
    assert {x["result"] for x in cr.judge(BENCH, o)} == {"ran", "pass"}


def test_judge_failed_runs():
    o = cr.Outcome("fake", "ff_wcs", 1, 3.0, "codes = 40\n# not every code\n",
                   "# pi bench failed: edge missing\n")
    r = rows_by_figure(cr.judge(BENCH, o))
    assert r["(run)"]["result"] == "FAIL" and "edge missing" in r["(run)"]["note"]
    assert r["codes"]["value"] == 40 and r["deadzone_ps"]["result"] == "FAIL"
    o = cr.Outcome("fake", "ff_wcs", 0, 3.0, "deadzone_ps = 1\nskew_ps = 2\nboom\n", "")
    assert rows_by_figure(cr.judge(BENCH, o))["(run)"]["result"] == "FAIL"
    o = cr.Outcome("fake", "ff_wcs", None, 0.0, "", "OSError: no such file")
    rows = cr.judge(BENCH, o)
    assert rows[0]["result"] == "FAIL" and "no such file" in rows[0]["note"]
    assert [x["result"] for x in rows[1:]] == ["FAIL", "FAIL"]


def test_failure_cause_prefers_the_bench_line():
    err = ("# serdes bench failed: SpiceError: ngspice exited 1 on tx.sp\n"
           "Error: Transient op failed, timestep too small\n"
           "Error: incomplete or empty netlist\n")
    cause = cr.failure_cause(cr.Outcome("serdes", "slow_cold", 1, 0.0, "", err))
    assert cause.startswith("serdes bench failed") and "timestep too small" in cause
    cause = cr.failure_cause(cr.Outcome("x", "y", 1, 0.0, "a = 1\n", "Error: one\nlast\n"))
    assert cause == "Error: one"
    assert cr.failure_cause(cr.Outcome("x", "y", 1, 0.0, "", "")) == "no output"


def test_run_bench_child_process(monkeypatch, tmp_path):
    monkeypatch.setattr(cr, "OUT", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")          # must not reach the bench
    o = cr.run_bench(BENCH, "slow_cold")
    assert o.status == 0 and o.cpu_s > 0
    assert cr.parse_figures(o.stdout) == {"deadzone_ps": 12.5, "extra_mv": 3.0}
    assert (tmp_path / "slow_cold" / "fake" / "bench.out").is_file()
    env = cr.bench_env(tmp_path / "x")
    assert env["SIGNOFF_DIR"] == str(tmp_path / "x") and "SIGNOFF_CORNER" not in env
    o = cr.run_bench(BENCH, "crash")
    assert o.status == 1 and "no waveform" in cr.failure_cause(o)


# ---- scheduling ---------------------------------------------------------------------

def test_schedule_respects_slots_and_order():
    wide = cr.Bench("wide", "-", 2)
    narrow = cr.Bench("narrow", "-", 1)
    jobs = [(wide, "a"), (narrow, "a"), (narrow, "b"), (wide, "b"), (narrow, "c")]
    lock = threading.Lock()
    busy, peak, wide_with = [0], [0], []

    def runner(bench, corner):
        with lock:
            busy[0] += bench.ngspice
            peak[0] = max(peak[0], busy[0])
            if bench.name == "wide":
                wide_with.append(busy[0])
        time.sleep(0.05)
        with lock:
            busy[0] -= bench.ngspice
        if corner == "c":
            raise RuntimeError("runner crashed")
        return cr.Outcome(bench.name, corner, 0, 1.0)

    out = cr.schedule(jobs, 2, runner)
    assert peak[0] == 2 and wide_with == [2, 2]
    assert [(o.bench, o.corner) for o in out] == [(b.name, c) for b, c in jobs]
    assert out[-1].status is None and "crashed" in out[-1].stderr
    out = cr.schedule([(wide, "a"), (wide, "b")], 1, runner)   # wider than the slots
    assert [o.status for o in out] == [0, 0]
    with pytest.raises(cr.CrossedError):
        cr.schedule(jobs, 0, runner)
