"""Known-answer tests of the lane bench's measurements (blams.measure, raw, prbs)."""
import struct

import numpy as np
import pytest

from blams import measure as m
from blams import prbs
from blams.raw import RawError, read_raw


# ---- PRBS-7 --------------------------------------------------------------------

def test_prbs7_seed_and_recurrence():
    b = prbs.prbs7(0x7F, 254)
    assert b[:7] == [1] * 7
    assert b[7] == b[1] ^ b[0] == 0
    for n in range(7, 254):
        assert b[n] == b[n - 6] ^ b[n - 7]
    assert b[:127] == b[127:254]          # period 127
    assert sum(b[:127]) == 64             # maximal length: 64 ones, 63 zeros


def test_prbs7_seed_bit_order():
    b = prbs.prbs7(0x01, 7)
    assert b == [1, 0, 0, 0, 0, 0, 0]     # bit 0 of the seed is the first bit
    with pytest.raises(ValueError):
        prbs.prbs7(0, 10)
    with pytest.raises(ValueError):
        prbs.prbs7(128, 10)


# ---- bit comparison --------------------------------------------------------------

def test_count_errors():
    assert m.count_errors([0, 1, 1, 0], [0, 1, 0, 0]) == 1
    assert m.count_errors([1, 1, 1, 1], [0, 0, 0, 0]) == 4
    with pytest.raises(m.MeasureError):
        m.count_errors([0, 1], [0, 1, 1])
    with pytest.raises(m.MeasureError):
        m.count_errors([0, 1], [0, 2])
    with pytest.raises(m.MeasureError):
        m.count_errors([], [])


def test_align_finds_offset_and_counts_errors():
    sent = prbs.prbs7(0x7F, 64)
    stream = [1, 0, 0] + sent + [0, 1, 1, 0, 1]
    assert m.align(sent, stream, 5) == (3, 0)
    bad = list(stream)
    bad[3 + 10] ^= 1
    assert m.align(sent, bad, 5) == (3, 1)
    with pytest.raises(m.MeasureError):
        m.align(sent, stream[:60], 5)


# ---- energy ----------------------------------------------------------------------

def test_energy_known_answers():
    t = np.linspace(0, 4e-9, 401)
    assert m.energy(t, np.full_like(t, 2e-3), 1e-9, 3e-9) == pytest.approx(4e-12, rel=1e-9)
    # a ramp p = t W/s: integral over [0, 2 ns] is 2e-18
    assert m.energy(t, t, 0.0, 2e-9) == pytest.approx(2e-18, rel=1e-6)
    # window end points between samples are interpolated
    t2 = np.array([0.0, 1.0, 2.0])
    assert m.energy(t2, np.array([0.0, 2.0, 4.0]), 0.5, 1.5) == pytest.approx(2.0)


def test_energy_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(m.MeasureError):
        m.energy(t, t, 0.5, 1.5)              # window outside
    with pytest.raises(m.MeasureError):
        m.energy(t, t[:-1], 0.1, 0.5)         # lengths differ
    with pytest.raises(m.MeasureError):
        m.energy(t[::-1], t, 0.1, 0.5)        # time backwards
    p = t.copy()
    p[3] = np.nan
    with pytest.raises(m.MeasureError):
        m.energy(t, p, 0.1, 0.5)


# ---- crossings, logic levels --------------------------------------------------------

def test_crossings_direction():
    t = np.linspace(0, 2, 20001)
    v = np.sin(2 * np.pi * t)                 # rises through 0 at 0 and 1, falls at 0.5, 1.5
    r = m.crossings(t, v, 0.0, rising=True)
    f = m.crossings(t, v, 0.0, rising=False)
    assert np.allclose(r, [1.0], atol=1e-3)   # t=0 starts on the level: not a crossing
    assert np.allclose(f, [0.5, 1.5], atol=1e-3)
    assert np.allclose(m.crossings(t, v, 0.5, rising=True), [1 / 12, 1 + 1 / 12], atol=1e-3)


def test_logic_at():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.6])
    assert list(m.logic_at(t, v, [0.0, 1.5], 1.2)) == [0, 1]
    with pytest.raises(m.MeasureError):
        m.logic_at(t, v, [3.0], 1.2)          # mid-rail is no logic level
    with pytest.raises(m.MeasureError):
        m.logic_at(t, v, [4.0], 1.2)          # outside the waveform


# ---- eye and receiver ------------------------------------------------------------

def nrz(bits, ui, t_first, lo, hi, edge_frac, n=200):
    """NRZ waveform with linear edges of edge_frac UI centred on the bit boundaries."""
    t = np.linspace(t_first - ui, t_first + (len(bits) + 1) * ui, (len(bits) + 2) * n + 1)
    lv = np.array([lo, hi])[np.array(bits)]
    v = np.empty_like(t)
    for i, x in enumerate(t):
        k = int(np.floor((x - t_first) / ui))
        k = min(max(k, 0), len(bits) - 1)
        frac = (x - t_first) / ui - k
        v[i] = lv[k]
        if frac < edge_frac / 2 and k > 0:      # second half of the edge into bit k
            a = 0.5 + frac / edge_frac
            v[i] = lv[k - 1] + (lv[k] - lv[k - 1]) * a
        elif frac > 1 - edge_frac / 2 and k < len(bits) - 1:
            a = (frac - (1 - edge_frac / 2)) / edge_frac
            v[i] = lv[k] + (lv[k + 1] - lv[k]) * a
    return t, v


def test_eye_known_opening():
    bits = prbs.prbs7(0x7F, 64)
    ui = 625e-12
    t, v = nrz(bits, ui, 1e-9, 0.5, 1.2, 0.2)
    h, w, ph, err = m.eye(t, v, 1e-9, ui, bits, 0.85)
    assert h == pytest.approx(0.7, abs=1e-3)          # full swing at mid-bit
    assert w == pytest.approx(1.0, abs=0.02)          # noiseless: open across the UI at mid-level
    assert abs(ph - 0.5) < 0.1
    assert err == 0
    # off mid-level the 0.2 UI edges close the eye by 2 * 0.3 * 0.2 = 0.12 UI
    h1, w1, _, _ = m.eye(t, v, 1e-9, ui, bits, 1.06)
    assert w1 == pytest.approx(0.88, abs=0.02)
    # the same waveform read with the wrong bits (inverted) has no eye
    h2, w2, _, err2 = m.eye(t, v, 1e-9, ui, [1 - b for b in bits], 0.85)
    assert h2 < 0 and w2 == 0 and err2 == 64


def test_eye_rejects_bad_input():
    with pytest.raises(m.MeasureError):
        m.eye([0, 1], [0, 1], 0, 0.5, [1, 1, 1], 0.5)     # no zeros
    with pytest.raises(m.MeasureError):
        m.eye([0, 1], [0, 1], 0, 0.5, [1, 0, 1], 0.5)     # samples outside the waveform


def test_receiver_samples_bit_centres():
    bits = prbs.prbs7(0x55, 64)
    ui = 625e-12
    t_ref = 2e-9
    shift = 0.3 * ui                                      # boundaries 0.3 UI after t_ref + k UI
    t, v = nrz(bits, ui, t_ref + shift, 0.48, 1.2, 0.25)
    got, ts = m.receive(t, v, 0.84, t_ref, ui, 64, t_ref, t_ref + 64 * ui)
    assert m.count_errors(bits, got) == 0
    assert (ts[0] - t_ref) / ui == pytest.approx(0.8, abs=0.02)
    # a receiver against the wrong side of its threshold reads every bit inverted
    got_inv = 1 - got
    assert m.count_errors(bits, got_inv) == 64


def test_receiver_needs_crossings():
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(m.MeasureError):
        m.receive(t, np.full_like(t, 1.2), 0.84, 0, 625e-12, 8, 0, 1e-8)


# ---- raw files -------------------------------------------------------------------

def write_raw(path, names, data, body_cut=0):
    hdr = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
           f"No. Variables: {len(names)}\nNo. Points: {data.shape[0]}\nVariables:\n")
    for k, n in enumerate(names):
        hdr += f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}\n"
    hdr += "Binary:\n"
    body = data.astype("<f8").tobytes()
    if body_cut:
        body = body[:-body_cut]
    path.write_bytes(hdr.encode() + body)


def test_raw_roundtrip(tmp_path):
    d = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(a)", "V(B)"], d)
    r = read_raw(p)
    assert set(r) == {"time", "v(a)", "v(b)"}
    assert np.allclose(r["v(b)"], -np.arange(5.0))


def test_raw_missing_and_truncated(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
    d = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    p = tmp_path / "b.raw"
    write_raw(p, ["time", "v(a)"], d, body_cut=8)
    with pytest.raises(RawError):
        read_raw(p)
    q = tmp_path / "c.raw"
    q.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(RawError):
        read_raw(q)


# ---- opening at a phase, clock phase ----------------------------------------------

def test_opening_at_known_answer():
    bits = prbs.prbs7(0x7F, 64)
    ui = 625e-12
    t, v = nrz(bits, ui, 1e-9, 0.5, 1.2, 0.4)
    assert m.opening_at(t, v, 1e-9, ui, bits, 0.5) == pytest.approx(0.7, abs=1e-3)
    # 0.1 UI after a boundary a 0.4 UI edge is 0.75 of the way: lowest one
    # 0.5 + 0.75 * 0.7, highest zero 1.2 - 0.75 * 0.7; 0.05 UI after it, 0.625 of the way
    assert m.opening_at(t, v, 1e-9, ui, bits, 0.1) == pytest.approx(0.35, abs=2e-3)
    assert m.opening_at(t, v, 1e-9, ui, bits, 0.05) == pytest.approx(0.175, abs=2e-3)
    assert m.opening_at(t, v, 1e-9, ui, bits, 0.9) == pytest.approx(0.35, abs=2e-3)
    # bit k is sampled after its own boundary, not before it (that reads bit k - 1)
    assert m.opening_at(t, v, 1e-9, ui, bits, 0.3) == pytest.approx(0.7, abs=1e-3)


def test_opening_at_swapped_bits():
    bits = prbs.prbs7(0x7F, 64)
    ui = 625e-12
    t, v = nrz(bits, ui, 1e-9, 0.5, 1.2, 0.2)
    assert m.opening_at(t, v, 1e-9, ui, [1 - b for b in bits], 0.5) == \
        pytest.approx(-0.7, abs=1e-3)
    # a waveform one bit late against its bits: closed
    assert m.opening_at(t, v, 1e-9 - ui, ui, bits[1:] + [0], 0.5) < 0


def test_opening_at_rejects_bad_input():
    t = np.linspace(0, 1e-8, 1001)
    v = np.full_like(t, 1.0)
    with pytest.raises(m.MeasureError):
        m.opening_at(t, v, 0.0, 625e-12, [1, 1, 1], 0.5)          # no zeros
    with pytest.raises(m.MeasureError):
        m.opening_at(t, v, 0.0, 625e-12, [1, 0, 2], 0.5)          # not a bit
    with pytest.raises(m.MeasureError):
        m.opening_at(t, v, 0.0, 625e-12, [1, 0, 1], 1.0)          # phase outside
    with pytest.raises(m.MeasureError):
        m.opening_at(t, v, 0.0, 625e-12, [1, 0] * 20, 0.5)        # beyond the waveform
    with pytest.raises(m.MeasureError):
        m.opening_at(t, v[:-1], 0.0, 625e-12, [1, 0, 1], 0.5)     # lengths differ
    w = v.copy()
    w[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.opening_at(t, w, 0.0, 625e-12, [1, 0, 1], 0.5)


def test_clock_phase_known_answer():
    t = np.linspace(0, 20e-9, 200001)
    period = 1.25e-9
    for delay in (0.3e-9, 1.0e-9):
        v = np.sin(2 * np.pi * (t - delay) / period)        # rises through 0 at delay + k P
        ph = m.clock_phase(t, v, 0.0, 0.0, period, 1e-9, 19e-9)
        assert ph == pytest.approx(delay / period, abs=1e-3)
    # the falling crossings are not taken: a clock inverted reads half a period later
    ph = m.clock_phase(t, -np.sin(2 * np.pi * (t - 0.3e-9) / period), 0.0, 0.0, period,
                       1e-9, 19e-9)
    assert ph == pytest.approx(0.3 / 1.25 + 0.5, abs=1e-3)
    # against half the period (the UI), the same clock
    ph = m.clock_phase(t, np.sin(2 * np.pi * (t - 0.3e-9) / period), 0.0, 0.2e-9,
                       period / 2, 1e-9, 19e-9)
    assert ph == pytest.approx(0.1 / 0.625, abs=1e-3)


def test_clock_phase_rejects_bad_input():
    t = np.linspace(0, 20e-9, 20001)
    with pytest.raises(m.MeasureError):
        m.clock_phase(t, np.zeros_like(t), 0.5, 0.0, 1.25e-9, 0, 20e-9)   # no crossings
    rng = np.random.default_rng(1)
    noise = rng.standard_normal(t.size)
    with pytest.raises(m.MeasureError):
        m.clock_phase(t, noise, 0.0, 0.0, 1.25e-9, 0, 20e-9)              # no clock
    with pytest.raises(m.MeasureError):
        m.clock_phase(t, np.sin(t * 5e9), 0.0, 0.0, 0.0, 0, 20e-9)       # no period


def test_nearest_edges_known_times_and_tolerance():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t % 2e-9) < 1e-9, 0.0, 1.2)          # rising at 1, 3, 5 ... ns
    got = m.nearest_edges(t, v, 0.6, [3.01e-9, 0.98e-9], 50e-12)
    assert got == pytest.approx([3e-9, 1e-9], abs=2e-12)
    with pytest.raises(m.MeasureError):
        m.nearest_edges(t, v, 0.6, [2.0e-9], 50e-12)     # a falling edge is not near
    with pytest.raises(m.MeasureError):
        m.nearest_edges(t, np.zeros_like(t), 0.6, [1e-9], 50e-12)
