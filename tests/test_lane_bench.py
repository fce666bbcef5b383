"""Tests of the lane bench's own helpers: code pins, trim bits, schedules, analysis
input checks."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane_bench as lb  # noqa: E402
from blams import measure as ms  # noqa: E402
from blams import picode, prbs  # noqa: E402


def n_on_q(code):
    p = picode.pins(code)
    return sum(p[f"th{j}"] for j in range(16)), p["sgn_i"], p["sgn_q"]


def test_picode_quadrants():
    assert n_on_q(0) == (0, 0, 0)        # +I
    assert n_on_q(5) == (5, 0, 0)
    assert n_on_q(16) == (16, 1, 0)      # +Q, I inverted but unweighted
    assert n_on_q(17) == (15, 1, 0)      # one cell moves to -I
    assert n_on_q(32) == (0, 1, 1)       # -I
    assert n_on_q(48) == (16, 0, 1)      # -Q
    assert n_on_q(63) == (1, 0, 1)       # one cell left on -Q, 15 on +I
    p = picode.pins(3)
    assert [p[f"th{j}"] for j in range(4)] == [1, 1, 1, 0]   # th0 switches first
    assert picode.edge_code(50) == 2 and picode.edge_code(8) == 24
    with pytest.raises(ValueError):
        picode.pins(64)
    with pytest.raises(ValueError):
        picode.pins(-1)


def test_trim_bits_sign_magnitude():
    assert lb.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert lb.trim_bits(5) == [1, 0, 1, 0, 0, 1]      # sign 1 raises the trip point
    assert lb.trim_bits(-5) == [1, 0, 1, 0, 0, 0]
    assert lb.trim_bits(31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        lb.trim_bits(32)
    with pytest.raises(ValueError):
        lb.trim_bits(-32)


def test_write_schedule():
    launches, bytes_, wbits = lb.write_schedule()
    assert wbits == prbs.prbs7(prbs.SEED_WRITE, 64)
    assert [b for byte in bytes_[:8] for b in byte] == wbits      # bit 0 of byte 0 first
    assert bytes_[8] == [1] * 8
    assert np.allclose(np.diff(launches), 5e-9)
    # the serialiser takes the first byte at clk200 falling, after the read has left
    edge = launches[0] - lb.LOGIC_TCQ
    assert edge + 2.5e-9 >= lb.READ_END - 1e-12
    assert ((edge - lb.TX_CLK200_EDGE) / 5e-9) == pytest.approx(round((edge - lb.TX_CLK200_EDGE) / 5e-9))


def test_mid_zero_run():
    ui = lb.UI
    bits = [1, 0, 0, 0, 1, 0, 1]      # longest run of zeros: bits 1..3, middle of bit 2
    assert lb._mid_zero_run(bits, 0.0) == pytest.approx(2.5 * ui)
    assert lb._mid_zero_run([0, 1, 0, 0, 1], 1e-9) == pytest.approx(1e-9 + 3.0 * ui)


def test_analyse_rejects_missing_waveforms():
    t = np.linspace(0, 1e-7, 1001)
    with pytest.raises(ms.MeasureError):
        lb.analyse({"time": t, "v(pad)": t}, "tt", 8, 1e-7)


def test_analyse_rejects_dead_clock():
    t = np.linspace(0, 1e-7, 1001)
    r = {n: np.zeros_like(t) for n in ("v(pad)", "v(pad_dr)", "v(rck100)", "v(clk200)")}
    r["time"] = t
    with pytest.raises(ms.MeasureError):
        lb.analyse(r, "tt", 8, 1e-7)


def test_standin_subset_picks_blocks(tmp_path):
    f = tmp_path / "s.sp"
    f.write_text(".model m sw\n.subckt sb_x a\n.ends sb_x\n.subckt foo a b\nr1 a b 1\n.ends foo\n"
                 ".subckt bar a\n.ends bar\n")
    out = lb.bp_standin_subset(f, ["foo"])
    assert ".subckt foo" in out and ".subckt sb_x" in out and ".model m sw" in out
    assert ".subckt bar" not in out
    with pytest.raises(Exception):
        lb.bp_standin_subset(f, ["nokit_cell"])


def test_trims_from_outside():
    assert lb.parse_trims("0,0,0,0") == {"t0d": 0, "t0e": 0, "t1d": 0, "t1e": 0}
    assert lb.parse_trims("-5, 31,-31,1") == {"t0d": -5, "t0e": 31, "t1d": -31, "t1e": 1}
    for bad in ("0,0,0", "0,0,0,0,0", "0,x,0,0", "0,,0,0", "0,32,0,0", "1.5,0,0,0"):
        with pytest.raises(ValueError):
            lb.parse_trims(bad)
    with pytest.raises(ValueError):
        lb.check_trims({"t0d": 0, "t0e": 0, "t1d": 0})
    with pytest.raises(ValueError):
        lb.check_trims({"t0d": 0, "t0e": 0, "t1d": 0, "t1e": 0.5})


def test_deck_carries_codes_and_trims():
    deck = lb.build_deck("tt", 7, [], 1e-7, trims={"t0d": -5, "t0e": 0, "t1d": 0, "t1e": 2})
    level = {}
    for line in deck.splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[0].startswith("v") and parts[3] == "dc":
            level[parts[1][:-4]] = parts[4] != "0"
    assert [level[f"t0d{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 0]     # -5: sign 0 lowers the trip point
    assert [level[f"t1e{i}"] for i in range(6)] == [0, 1, 0, 0, 0, 1]     # +2
    assert not any(level[f"t0e{i}"] for i in range(6))
    pins = picode.pins(7)
    assert all(level[f"pd_{k}"] == bool(v) for k, v in pins.items())
    pins_e = picode.pins(picode.edge_code(7))
    assert all(level[f"pe_{k}"] == bool(v) for k, v in pins_e.items())
    with pytest.raises(ValueError):
        lb.build_deck("tt", 64, [], 1e-7)


def test_slicer_eye_takes_its_own_bits():
    ui = lb.UI
    bits = prbs.prbs7(0x7F, 64)
    # odd bits are sent inverted: only the slicer on the even bits sees an open eye
    sent = [b if k % 2 == 0 else 1 - b for k, b in enumerate(bits)]
    t = np.linspace(0, 70 * ui, 70 * 100 + 1)
    k = np.clip(np.floor(t / ui - 2).astype(int), 0, 63)
    v = np.array([0.5, 1.2])[np.array(sent)[k]]
    assert lb.slicer_eye(t, v, 2 * ui, 0.5 * ui, bits) == pytest.approx(0.7)
    assert lb.slicer_eye(t, v, 2 * ui, 1.5 * ui, bits) == pytest.approx(-0.7)
    with pytest.raises(ms.MeasureError):
        lb.slicer_eye(t, v, 2 * ui, 2.0 * ui, bits)


def test_op_fallback_read_from_log():
    assert lb.op_fallback("Note: Starting source stepping\nNote: Source stepping completed\n") == 0
    assert lb.op_fallback("Warning: source stepping failed\nNote: Transient op started\n"
                          "Note: Transient op finished successfully\n") == 1
    with pytest.raises(Exception):
        lb.op_fallback("Warning : IC on non-existent node - xlane.nokit.cp, ignored\n"
                       "Note: Source stepping completed\n")
    with pytest.raises(Exception):
        lb.op_fallback("")


def test_deck_start_state():
    deck = lb.build_deck("fast", 24, [], 1e-7)
    assert lb.OP_START in deck and "pivrel=1e-6" in deck
    assert "optran 0 0 1" in deck
    # a stand-in converter has no keeper node to hold
    assert lb.OP_START not in lb.build_deck("fast", 24, ["cml2cmos"], 1e-7)
    assert ".option method=gear" in lb.build_deck("fast", 24, [], 1e-7, method="gear")
    with pytest.raises(ValueError):
        lb.build_deck("fast", 24, [], 1e-7, method="euler")


# ---- energy by block group ----------------------------------------------------------

VDD, VDDQ = 1.2, 1.1        # unequal, so a group on the wrong supply shows


def constant_currents(t_ch):
    """Supply currents (ngspice's sign: negative when delivering) constant in each
    stretch: clocks still, read, write; each group and stretch its own value (A)."""
    t = np.linspace(0.0, 110e-9, 110001)
    r = {"time": t}
    split = lb.read_window(t_ch)[1] + 0.2e-9        # between the bursts
    levels = {}
    for k, g in enumerate(lb.GROUPS + ["vddq_dram"]):
        still, read, write = 1e-6 * (k + 1), 1e-3 * (k + 1), 0.5e-3 * (k + 3)
        levels[g] = (still, read, write)
        i = np.where(t < lb.T_STILL[1] + 0.05e-9, still, np.where(t < split, read, write))
        r[f"i(v{g})"] = -i
    return r, levels


def test_write_window_from_schedule():
    launches, _, _ = lb.write_schedule()
    t0, t1 = lb.write_window(0.6e-9, 14, 0.25)
    assert t0 == pytest.approx(launches[0] + 14.25 * lb.UI - 0.6e-9, abs=1e-15)
    assert t1 - t0 == pytest.approx(64 * lb.UI, abs=1e-15)
    assert t0 > lb.read_window(0.6e-9)[1] and t0 > lb.T_TA
    r0, r1 = lb.read_window(0.6e-9)
    assert (r0, r1) == pytest.approx((lb.T_READ0 + 0.6e-9, lb.T_READ0 + 0.6e-9 + 64 * lb.UI))
    with pytest.raises(ms.MeasureError):        # back into the turnaround
        lb.write_window(3e-9, 0, 0.0)
    for bad in ((0.6e-9, 14, 1.0), (0.6e-9, 14, -0.1), (0.6e-9, -1, 0.5)):
        with pytest.raises(ms.MeasureError):
            lb.write_window(*bad)


def test_write_energy_known_answer():
    t_ch = 0.65e-9
    r, lv = constant_currents(t_ch)
    fig = lb.write_energy_figures(r, VDD, VDDQ, t_ch, 14, 0.3)
    tot = 0.0
    for g in lb.GROUPS:
        v = VDD if g in lb.GROUPS_VDD else VDDQ
        e_bit = v * lv[g][2] * lb.UI                 # constant power over one UI
        assert fig[f"write_energy_{g}_pj_per_bit"] == pytest.approx(e_bit * 1e12, rel=1e-9)
        assert fig[f"write_power_{g}_mw"] == pytest.approx(v * lv[g][2] * 1e3, rel=1e-9)
        tot += e_bit
    assert fig["write_energy_pj_per_bit"] == pytest.approx(tot * 1e12, rel=1e-9)
    assert fig["write_power_mw"] == pytest.approx(tot / lb.UI * 1e3, rel=1e-9)
    assert fig["write_energy_dram_odt_pj_per_bit"] == \
        pytest.approx(VDDQ * lv["vddq_dram"][2] * lb.UI * 1e12, rel=1e-9)
    # the DRAM's termination is a bench part: in no total
    assert not any(k.startswith("write_energy_vddq_dram") for k in fig)


def test_read_energy_known_answer():
    t_ch = 0.65e-9
    r, lv = constant_currents(t_ch)
    fig = lb.read_energy_figures(r, VDD, VDDQ, t_ch)
    for g in lb.GROUPS:
        v = VDD if g in lb.GROUPS_VDD else VDDQ
        assert fig[f"read_energy_{g}_pj_per_bit"] == pytest.approx(v * lv[g][1] * lb.UI * 1e12,
                                                                   rel=1e-9)
    assert fig["still_power_vdd_des_mw"] == pytest.approx(VDD * lv["vdd_des"][0] * 1e3, rel=1e-9)
    assert "write_energy_pj_per_bit" not in fig


def test_energy_missing_current_fails():
    t_ch = 0.65e-9
    for name in ("i(vvdd_des)", "i(vvddq_term)"):
        r, _ = constant_currents(t_ch)
        del r[name]
        with pytest.raises(ms.MeasureError):
            lb.write_energy_figures(r, VDD, VDDQ, t_ch, 14, 0.3)
        with pytest.raises(ms.MeasureError):
            lb.read_energy_figures(r, VDD, VDDQ, t_ch)
    r, _ = constant_currents(t_ch)
    del r["i(vvddq_dram)"]
    with pytest.raises(ms.MeasureError):
        lb.write_energy_figures(r, VDD, VDDQ, t_ch, 14, 0.3)
    r, _ = constant_currents(t_ch)
    with pytest.raises(ms.MeasureError):            # a window that holds no 64 bits
        lb.burst_energy(r, VDD, VDDQ, 60e-9, 90e-9, "write")
    r["time"] = r["time"][:50000]                   # the run ends inside the write
    with pytest.raises(ms.MeasureError):
        lb.write_energy_figures(r, VDD, VDDQ, t_ch, 14, 0.3)


def idle_params():
    return {"corner": "slow", "vdd": VDD, "vddq": VDDQ,
            "idle_ua": {"vdd_pi": 10.0, "vdd_ck": 0.5, "vdd_samp": 2.0, "vddq_term": 0.1,
                        "vddq_drv": 0.2, "vddq_vref": 0.001},
            "active_ua": {"vdd_pi": 2000.0, "vdd_ck": 300.0, "vdd_samp": 1000.0,
                          "vddq_term": 12000.0, "vddq_drv": 0.01, "vddq_vref": 100.0}}


def test_idle_power_known_answer():
    lane = {"read_power_vdd_tx_mw": 0.5, "still_power_vdd_des_mw": 0.002,
            "write_power_vdd_tx_mw": 1.1}
    out = lb.idle_power(idle_params(), lane, "slow")
    assert out["idle_power_vdd_pi_mw"] == pytest.approx(0.012)      # 10 uA at 1.2 V
    assert out["idle_power_vddq_term_mw"] == pytest.approx(0.11e-3)  # 0.1 uA at 1.1 V
    assert out["idle_power_vddq_vref_mw"] == pytest.approx(0.11)     # VREF stays on
    assert out["idle_power_vdd_tx_mw"] == 0.5                        # the read's, not the write's
    assert out["idle_power_vdd_des_mw"] == 0.002
    parts = [v for k, v in out.items() if k != "idle_power_mw"]
    assert len(parts) == len(lb.GROUPS)
    assert out["idle_power_mw"] == pytest.approx(sum(parts))
    assert out["idle_power_mw"] == pytest.approx(0.012 + 0.6e-3 + 2.4e-3 + 0.11e-3 + 0.22e-3
                                                 + 0.11 + 0.5 + 0.002)


def test_idle_power_rejects_missing_or_other_corner():
    lane = {"read_power_vdd_tx_mw": 0.5, "still_power_vdd_des_mw": 0.002}
    with pytest.raises(ms.MeasureError):
        lb.idle_power(idle_params(), lane, "tt")
    p = idle_params()
    del p["active_ua"]["vddq_vref"]
    with pytest.raises(ms.MeasureError):
        lb.idle_power(p, lane, "slow")
    p = idle_params()
    del p["vddq"]
    with pytest.raises(ms.MeasureError):
        lb.idle_power(p, lane, "slow")
    with pytest.raises(ms.MeasureError):
        lb.idle_power(idle_params(), {"read_power_vdd_tx_mw": 0.5}, "slow")


def test_deck_facts():
    f = lb.deck_facts(lb.build_deck("slow", 24, [], 1.066e-7))
    assert (f["corner"], f["vdd"], f["vddq"], f["t_end"]) == ("slow", 1.14, 1.14, 1.066e-7)
    assert f["of_record"]
    assert not lb.deck_facts(lb.build_deck("tt", 24, ["cml2cmos"], 1e-7))["of_record"]
    assert not lb.deck_facts(lb.build_deck("tt", 24, ["rxclk"], 1e-7))["of_record"]
    with pytest.raises(lb.spice.SpiceError):
        lb.deck_facts("* some other deck\n.param vdd=1.2\n")


def test_analyse_run_needs_its_files(tmp_path):
    with pytest.raises(lb.spice.SpiceError):
        lb.analyse_run(tmp_path)
    (tmp_path / "lane.sp").write_text(lb.build_deck("tt", 24, [], 1e-7))
    (tmp_path / "lane.log").write_text("Note: Source stepping completed\n")
    with pytest.raises(lb.spice.SpiceError):        # no lane.raw
        lb.analyse_run(tmp_path)
    (tmp_path / "lane.raw").write_bytes(b"Title: garbled\n")
    with pytest.raises(Exception):
        lb.analyse_run(tmp_path)
