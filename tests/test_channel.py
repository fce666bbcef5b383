"""Tests of the bench channel: its measurement code, its exact model and its checks.

The last test runs channel/checks.py in full (two ngspice runs, about 45 CPU seconds).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))

import build_channel as bc  # noqa: E402
import checks as ck  # noqa: E402
import pulse  # noqa: E402
from blams import raw  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def params():
    return bc.solve(bc.Params())


# ---------------------------------------------------------------- FFT pulse response

def test_fft_pure_delay_gives_the_shifted_pulse():
    f = pulse.fft_bins()
    tau = 400e-12
    t, y = pulse.fft_response(np.exp(-2j * np.pi * f * tau), f)
    want = pulse.trapezoid(t - tau)
    assert np.max(np.abs(y - want)) < 0.01           # 1 % of the unit peak
    assert abs(np.max(y) - 1.0) < 0.01               # a factor 2 fails
    i = int(np.argmax(y > 0.5))                      # first 50 % crossing: rising edge
    assert abs(t[i] - (pulse.T_CENTRE - pulse.UI / 2 + tau)) <= pulse.DT


def test_fft_single_pole_rc_matches_the_analytic_response():
    tau = 150e-12
    f = pulse.fft_bins()
    t, y = pulse.fft_response(1 / (1 + 2j * np.pi * f * tau), f)

    def ramp_int(x):           # integral of the RC step response 1 - exp(-x/tau)
        x = np.maximum(x, 0)
        return x - tau * (1 - np.exp(-x / tau))

    e, w = pulse.EDGE, pulse.UI
    t1 = pulse.T_CENTRE - w / 2 - e / 2
    want = (ramp_int(t - t1) - ramp_int(t - t1 - e) - ramp_int(t - t1 - w)
            + ramp_int(t - t1 - w - e)) / e
    peak = np.max(want)
    assert 0.9 < peak < 1.0
    assert np.max(np.abs(y - want)) < 0.005 * peak


def test_fft_rejects_bad_transfer_functions():
    f = pulse.fft_bins()
    with pytest.raises(pulse.PulseError):
        pulse.fft_response(np.ones(len(f) - 1), f)           # lengths differ
    with pytest.raises(pulse.PulseError):
        pulse.fft_response(np.ones(len(f)), f * 1.01)        # not on the FFT bins
    h = np.ones(len(f), complex)
    h[5] = np.nan
    with pytest.raises(pulse.PulseError):
        pulse.fft_response(h, f)
    with pytest.raises(pulse.PulseError):
        pulse.trapezoid_spectrum(f, width=100e-12, edge=200e-12)


# ---------------------------------------------------------------- comparison code

def test_pulse_error_is_relative_to_the_reference_peak_in_both_orders():
    ref = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    a = ref + np.array([0, 0.1, 0, 0.02, 0])
    b = ref + np.array([0, 0.02, 0, -0.1, 0])
    assert ck.pulse_error_pct(a, ref) == pytest.approx(5.0)
    assert ck.pulse_error_pct(b, ref) == pytest.approx(5.0)
    assert ck.pulse_error_pct(ref * 2, ref) == pytest.approx(100.0)
    for bad in (ref[:-1], np.array([0, np.nan, 0, 0, 0])):
        with pytest.raises(ck.CheckError):
            ck.pulse_error_pct(bad, ref)
    with pytest.raises(ck.CheckError):
        ck.pulse_error_pct(ref, np.zeros(5))


def test_db_errors_finds_the_worst_frequency_and_needs_the_band():
    f = np.geomspace(10e6, 3.2e9, 5)
    ref = np.ones(5)
    one_db = 10 ** (1 / 20)
    assert ck.db_errors(f, np.array([1, 1, one_db, 1, 1]), ref) == pytest.approx(1.0)
    assert ck.db_errors(f, np.array([1, 1, 1, 1, 1 / one_db]), ref) == pytest.approx(1.0)
    assert ck.db_errors(f, 2 * ref, ref) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ck.CheckError):
        ck.db_errors(f[:-1], ref[:-1], ref[:-1])             # sweep stops short
    with pytest.raises(ck.CheckError):
        ck.db_errors(f, np.array([1, 0, 1, 1, 1]), ref)     # zero response


def test_worst_in_both_orders_and_rejects_nan():
    assert ck.worst({"a": 0.1, "b": 0.2}) == ("b", 0.2)
    assert ck.worst({"a": 0.2, "b": 0.1}) == ("a", 0.2)
    with pytest.raises(ck.CheckError):
        ck.worst({"a": float("nan"), "b": 0.1})
    with pytest.raises(ck.CheckError):
        ck.worst({})


def test_resample_needs_the_whole_window():
    t = np.linspace(0, 1e-9, 11)
    y = t * 1e9
    assert ck.resample(t, y, np.array([0.25e-9]))[0] == pytest.approx(0.25)
    with pytest.raises(ck.CheckError):
        ck.resample(t, y, np.array([0, 2e-9]))
    with pytest.raises(ck.CheckError):
        ck.resample(t[::-1], y, np.array([0.5e-9]))


def test_r_dc_from_level():
    v = 1.2 * (40 + 1.5) / (100 + 1.5)
    assert ck.r_dc_from_level(v) == pytest.approx(1.5)
    assert ck.r_dc_from_level(1.2 * 40 / 100) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ck.CheckError):
        ck.r_dc_from_level(1.3)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "absent.raw")
    with pytest.raises(raw.RawError):
        raw.read_raw(CASES / "channel_garbled_raw.txt")
    with pytest.raises(ck.CheckError):
        ck._vec({"time": np.zeros(3)}, "v(n1vnear)")


# ---------------------------------------------------------------- the exact model

def test_modal_solution_equals_a_fine_ladder(params):
    """The chain matrix from the eigen-decomposition against 4000 lumped sections."""
    p = params
    for f in (100e6, 3.2e9):
        z, y = bc.zy(f, p)
        n = 4000
        dx = p.length / n
        eye, zero = np.eye(3), np.zeros((3, 3))
        sec = np.block([[eye, -z * dx], [zero, eye]]) @ np.block([[eye, zero], [-y * dx / 2, eye]])
        sec = np.block([[eye, zero], [-y * dx / 2, eye]]) @ sec
        phi = np.linalg.matrix_power(sec, n)
        yl = bc.chain_to_y(phi[:3, :3], phi[:3, 3:], phi[3:, :3], phi[3:, 3:])
        ye = bc.line_y(f, p)
        s_l, s_e = bc.s_from_y([f], yl[None]), bc.s_from_y([f], ye[None])
        for i, j in ((4, 1), (1, 3), (1, 0)):
            assert abs(20 * math.log10(abs(s_l[0, i, j] / s_e[0, i, j]))) < 0.01
        assert np.allclose(ye, ye.T, rtol=1e-9, atol=1e-12)     # reciprocal


def test_dc_limit_is_the_line_resistance(params):
    ydc = bc.line_y(0.0, params)
    assert ydc[1, 4] == pytest.approx(-1 / params.r0_total, rel=1e-9)


def test_end_caps_by_scikit_rf_equal_admittance_added(params):
    f = np.array([50e6, 800e6, 3e9])
    ys = np.array([bc.line_y(x, params) for x in f])
    ntw = bc.with_end_caps(bc.network_from_y(f, ys, "t"))
    assert np.allclose(ntw.s, bc.s_from_y(f, ys), atol=1e-9)
    # the caps change the answer (a port order mix-up or a missing cap would show)
    assert not np.allclose(ntw.s, bc.s_from_y(f, ys, c_end=0.0), atol=1e-3)


def test_transfer_with_50_ohm_is_half_s(params):
    f = np.array([800e6])
    ntw = bc.reference_network(f, params)
    h = bc.transfer(ntw, 4, 1, [50] * 6)
    assert h[0] == pytest.approx(ntw.s[0, 1, 4] / 2)
    with pytest.raises(ValueError):
        bc.transfer(ntw, 4, 1, [50] * 5)


def test_reference_meets_the_spec_numbers(params):
    m = bc.spec_numbers(bc.reference_network([bc.F_SPEC], params))
    assert m["loss_db"] == pytest.approx(-6.0, abs=0.2)
    assert m["fext_a_db"] == pytest.approx(-30.0, abs=1.0)
    assert m["fext_b_db"] == pytest.approx(-30.0, abs=1.0)


def test_subckt_header_ports_and_count():
    text = bc.SUBCKT.read_text()
    first = text.splitlines()[0]
    assert first.startswith("* Generated by channel/build_channel.py")
    assert ".subckt channel3 a_near v_near b_near a_far v_far b_far" in text
    cnt = bc.element_count(text)
    assert f"* Elements: {cnt['total']} " in text
    body = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", "."))]
    assert all(ln[0].lower() in "rlck" for ln in body)      # no LTRA, TXL or CPL


# ---------------------------------------------------------------- the checks, in full

def test_same_netlist_allows_one_unit_of_the_sixth_digit_only():
    a = "rs2a1 a1_s1 a1_s2 2.79667\nls4a1 a1_s3 a1_s4 4.37652e-10\n"
    assert ck.same_netlist(a, a.replace("2.79667", "2.79666")) is None
    assert ck.same_netlist(a, a.replace("4.37652e-10", "4.37653e-10")) is None
    # two units, a factor of 10, a sign, a node and a line count all differ
    assert "2.79665" in ck.same_netlist(a, a.replace("2.79667", "2.79665"))
    assert ck.same_netlist(a, a.replace("4.37652e-10", "4.37652e-09")) is not None
    assert ck.same_netlist(a, a.replace("2.79667", "-2.79667")) is not None
    assert "a1_s9" in ck.same_netlist(a, a.replace("a1_s2 2", "a1_s9 2"))
    assert ck.same_netlist(a, a + "c1 a 0 1f\n") is not None
    assert ck.same_netlist(a, a.replace(" 2.79667", "")) is not None


def test_checks_pass():
    assert ck.main() == 0
