"""Frequency monitor over offsets, start phases and div4 power-up states (tb_monitor)."""
import math

import cocotb
from cocotb.triggers import FallingEdge, Timer

from benches.logic import regmap as rm
from benches.logic.record import record

CASES = 64
OFFSETS = (0.002, -0.002, 0.0005, -0.0005)
WINDOW = 8192
LIMIT_COUNTS = 4 * 10


def offset_of(i):
    return OFFSETS[(i // 16) % 4]


def exact_counts(offset):
    """Feedback edges that a window of 8192 clk_ref4 cycles can hold."""
    x = 4 * WINDOW * (1 + offset)
    return {math.floor(x), math.ceil(x)}


async def write(dut, addr, data):
    await FallingEdge(dut.clk_ref4)
    dut.addr.value = addr
    dut.wdata.value = data
    dut.we.value = 1
    await FallingEdge(dut.clk_ref4)
    dut.we.value = 0


async def read_all(dut, addr):
    await FallingEdge(dut.clk_ref4)
    dut.addr.value = addr
    await FallingEdge(dut.clk_ref4)
    word = int(dut.rdata.value)
    return [(word >> (8 * i)) & 0xff for i in range(CASES)]


@cocotb.test()
async def monitor(dut):
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    await Timer(30, "ns")
    dut.rst_n.value = 1
    await Timer(1, "us")

    await write(dut, rm.CTRL, rm.SEL32 | rm.MON_START)
    busy = await read_all(dut, rm.STATUS)
    await Timer(WINDOW * 8 + 200, "ns")

    status = await read_all(dut, rm.STATUS)
    low = await read_all(dut, rm.MON_LO)
    high = await read_all(dut, rm.MON_HI)

    misses = []
    flagged = {0.002: 0, 0.0005: 0}
    for i in range(CASES):
        eps = offset_of(i)
        count = low[i] | high[i] << 8
        done = bool(status[i] & rm.MON_DONE)
        flag = bool(status[i] & rm.MON_FLAG)
        if busy[i] & rm.MON_DONE:
            misses.append(f"case {i}: mon_done set while counting")
        if not done:
            misses.append(f"case {i}: mon_done not set")
        if count not in exact_counts(eps):
            misses.append(f"case {i} ({eps * 100:+.2f} %): count {count}, exact "
                          f"{sorted(exact_counts(eps))}")
        if flag != (abs(count - 4 * WINDOW) > LIMIT_COUNTS):
            misses.append(f"case {i}: flag {flag} with count {count}")
        if done and flag:
            flagged[abs(eps)] += 1

    per_size = CASES // 2
    record("monitor", misses,
           mon_flag_020_pct=100.0 * flagged[0.002] / per_size,
           mon_flag_005_pct=100.0 * flagged[0.0005] / per_size,
           monitor_cases=CASES)
    assert not misses, "; ".join(misses[:8])
