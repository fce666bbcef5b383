"""Receive FIFO: the recovered word clock at many phases against clk100 (R1)."""
from __future__ import annotations

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import config, write_result

WORD_PS = 10_000


async def writer(dut, phase_ps: int, period_ps: int, words: int):
    """Counter words on the recovered clock, starting phase_ps after a clk100 edge."""
    await RisingEdge(dut.rclk)
    if phase_ps:
        await Timer(phase_ps, unit="ps")
    for n in range(words):
        dut.wdata.value = n & 0xFFFF
        await Timer(period_ps // 2, unit="ps")
        dut.wclk.value = 1
        await Timer(period_ps - period_ps // 2, unit="ps")
        dut.wclk.value = 0


async def reader(dut, words: int) -> dict:
    got = []
    fills = []
    errors = 0
    for _ in range(words):
        await RisingEdge(dut.rclk)
        await ReadOnly()
        errors |= int(dut.error.value)
        if int(dut.rvalid.value):
            got.append(int(dut.rdata.value) & 0xFFFF)
            fills.append((int(dut.wptr.value) - int(dut.rptr.value)) % 16)
    slips = sum(1 for a, b in zip(got, got[1:]) if (b - a) & 0xFFFF != 1)
    return {"words": len(got), "slips": slips, "error_flag": errors,
            "stored_fill": [min(fills, default=-1), max(fills, default=-1)]}


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def fifo_phases(dut):
    cfg = config()
    words = cfg.get("fifo_words", 2000)
    dut.wclk.value = 0
    dut.wdata.value = 0
    dut.rclear.value = 0
    cocotb.start_soon(Clock(dut.rclk, WORD_PS, unit="ps").start())

    # 16 phases a sixteenth of a word apart, off the clk100 edge by an odd amount, then
    # the edge itself and a slow slide through a fifth of a word
    runs = [(k * WORD_PS // 16 + 137, WORD_PS) for k in range(16)]
    runs += [(0, WORD_PS), (4000, WORD_PS + 1)]
    results = []
    for phase_ps, period_ps in runs:
        dut.wrst_n.value = 0
        dut.rrst_n.value = 0
        await Timer(3 * WORD_PS, unit="ps")
        await FallingEdge(dut.rclk)
        dut.wrst_n.value = 1
        dut.rrst_n.value = 1
        write = cocotb.start_soon(writer(dut, phase_ps, period_ps, words + 20))
        result = await reader(dut, words)
        await write
        result.update(phase_ps=phase_ps, period_ps=period_ps)
        results.append(result)
        dut._log.info("phase %d ps period %d ps: %s", phase_ps, period_ps, result)

    write_result({"runs": results})
