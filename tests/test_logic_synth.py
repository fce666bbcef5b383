"""Synthesis of the logic with yosys (slang frontend): no error, no latch."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def synthesise(folder: Path) -> subprocess.CompletedProcess:
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the synthesis check cannot run")
    return subprocess.run(["yosys", "-q", "-s", "rtl/synth.ys"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, TMPDIR="/tmp"), timeout=600)


def small_design(tmp_path: Path, body: str) -> Path:
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "synth.ys", tmp_path / "rtl")
    (tmp_path / "rtl" / "blams_top.sv").write_text(
        "module blams_top(input logic clk, en, d, output logic q);\n" + body + "\nendmodule\n")
    (tmp_path / "rtl" / "sources.f").write_text("blams_top.sv\n")
    return tmp_path


def test_logic_synthesises_without_latch():
    result = synthesise(ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_flop_design_passes(tmp_path):
    result = synthesise(small_design(tmp_path, "always_ff @(posedge clk) if (en) q <= d;"))
    assert result.returncode == 0, result.stdout + result.stderr


def test_latch_fails(tmp_path):
    result = synthesise(small_design(tmp_path, "always_latch if (en) q = d;"))
    assert result.returncode != 0
    assert "selection is not empty" in result.stdout + result.stderr


def test_incomplete_comb_fails(tmp_path):
    result = synthesise(small_design(tmp_path, "always_comb if (en) q = d;"))
    assert result.returncode != 0


def test_syntax_error_fails(tmp_path):
    result = synthesise(small_design(tmp_path, "always_ff @(posedge clk) q <= d"))
    assert result.returncode != 0


def test_missing_source_fails(tmp_path):
    folder = small_design(tmp_path, "assign q = d;")
    (folder / "rtl" / "sources.f").write_text("blams_top.sv\nblams_missing.sv\n")
    assert synthesise(folder).returncode != 0
