"""The logic bench's cases: pll_ctrl in Icarus around the loop model."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from benches.logic import parameters
from benches.logic import regmap as rm
from benches.logic.coldstart import run_cold_start
from benches.logic.cosim import GRAY, OUTPUTS, Harness
from benches.logic.measure import entered
from benches.logic.record import record

LOCK_LIMIT = 12e-6
# landing margin from either end of the pump's window, for drift after calibration
LAND_MARGIN = 0.05
# reference watchdog: 8 clk_fb4 cycles, the synchronisers and the bench's 8 ns sampling
WATCHDOG_LIMIT = 120e-9


def params(ratio):
    """The ratio's loop parameters from the model bench (benches/logic/loop_params.toml). A
    case that changes ratio runs on the parameters of the ratio it starts at."""
    return parameters.read()[ratio]


class Misses(list):
    def check(self, ok, message):
        if not ok:
            self.append(message)
        return ok


def us(t):
    return "none" if t is None else f"{t * 1e6:.3f} us"


async def locked_harness(dut, p, ratio, misses, div4_state=0, vco_phase=0.0):
    h = Harness(dut, p, ratio=32, div4_state=div4_state, vco_phase=vco_phase)
    await h.begin()
    await h.run_for(100e-9)
    r = await run_cold_start(h, ratio)
    misses.check(r["t_lock"] is not None, f"/{ratio}: no lock from cold start")
    return h, r


def first_after(trace, t, predicate):
    for row in trace:
        if row["t"] >= t and predicate(row):
            return row
    return None


def window_counts(samples, first, last, window=64):
    return [samples[k + window] - samples[k] for k in range(first, last - window, window)]


# reset
@cocotb.test()
async def reset(dut):
    """Outputs and read data known from the moment reset is asserted."""
    misses = Misses()
    unknown = 0

    def sample(where):
        nonlocal unknown
        for name in OUTPUTS + ("rdata",):
            if not getattr(dut, name).value.is_resolvable:
                unknown += 1
                misses.append(f"{name} unknown {where}")

    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.clk_ref4.value = 0
    dut.clk_fb4.value, dut.fb4_q.value = GRAY[2]
    await Timer(1, "ns")
    sample("in reset before any clock")

    clock = cocotb.start_soon(Clock(dut.clk_ref4, 8, "ns").start())
    for _ in range(4):
        await FallingEdge(dut.clk_ref4)
        sample("in reset with clk_ref4 running")
    dut.rst_n.value = 1
    for _ in range(8):
        await FallingEdge(dut.clk_ref4)
        sample("after reset, clk_fb4 stopped")

    async def feedback():
        state = 2
        while True:
            await Timer(2, "ns")
            state = (state + 1) % 4
            dut.clk_fb4.value, dut.fb4_q.value = GRAY[state]

    fb = cocotb.start_soon(feedback())
    for addr in range(8):
        dut.addr.value = addr
        await FallingEdge(dut.clk_ref4)
        await FallingEdge(dut.clk_ref4)
        sample(f"reading address {addr}")

    misses.check(int(dut.hold.value) == 1 and int(dut.loop_open.value) == 1,
                 "hold and loop_open low after reset")
    misses.check(int(dut.en.value) == 0, "en high after reset")

    dut.addr.value = rm.CTRL
    dut.wdata.value = rm.EN | rm.SEL32
    dut.we.value = 1
    await FallingEdge(dut.clk_ref4)
    dut.we.value = 0
    for _ in range(100):
        await FallingEdge(dut.clk_ref4)
        sample("starting")

    dut.rst_n.value = 0
    await Timer(1, "ns")
    sample("reset asserted while running")
    misses.check(int(dut.en.value) == 0 and int(dut.hold.value) == 1,
                 "reset asserted: en or hold not at their reset levels at once")
    await FallingEdge(dut.clk_ref4)
    dut.rst_n.value = 1
    fb.cancel()
    clock.cancel()

    record("reset", misses, unknown_outputs=unknown)
    assert not misses, "; ".join(misses[:8])


# cold start
async def cold_case(dut, ratio, div4_state, vco_phase):
    p = params(ratio)
    misses = Misses()
    h, r = await locked_harness(dut, p, ratio, misses, div4_state, vco_phase)
    figures = {}
    if r["t_lock"] is not None:
        band_model, _ = p.lock_point(ratio)
        lock_s = r["lock_s"]
        misses.check(lock_s is not None, f"/{ratio}: the model's phase never settled")
        if lock_s is not None:
            misses.check(lock_s <= LOCK_LIMIT, f"/{ratio}: lock after {us(lock_s)}")
            figures[f"lock_us_{ratio}"] = round(lock_s * 1e6, 3)
        misses.check(r["band"] == band_model,
                     f"/{ratio}: band {r['band']}, the model's lock point is in band {band_model}")
        misses.check(r["cp_code"] == rm.CP_DEFAULT[ratio] == p.cp_default[ratio],
                     f"/{ratio}: pump code {r['cp_code']}, default for the ratio "
                     f"{rm.CP_DEFAULT[ratio]}, the model's {p.cp_default[ratio]}")
        v = r["vctrl_land"]
        misses.check(p.v_lo + LAND_MARGIN <= v <= p.v_hi - LAND_MARGIN,
                     f"/{ratio}: lands at {v:.3f} V, within {LAND_MARGIN} V of the window's end")
        misses.check(r["lock_end"] and not r["relocked"], f"/{ratio}: lock not held")
        misses.check(not r["cal_fail"], f"/{ratio}: cal_fail set")
        status = await h.read(rm.STATUS)
        misses.check(status == (rm.LOCKED << 5 | rm.LOCK), f"/{ratio}: STATUS {status:#04x}")
        misses.check(await h.read(rm.RELOCKS) == 0, f"/{ratio}: RELOCKS not 0")
        band_reg = await h.read(rm.BAND)
        misses.check(band_reg >> 4 == r["band"], f"/{ratio}: BAND reads {band_reg:#04x}")
        cp_reg = await h.read(rm.CP)
        misses.check(cp_reg >> 4 == r["cp_code"], f"/{ratio}: CP reads {cp_reg:#04x}")
        figures[f"band_{ratio}"] = r["band"]
        figures[f"vctrl_land_{ratio}"] = round(v, 4)
    misses.check(h.count_checks >= 4 and not h.count_errors,
                 f"/{ratio}: window counts {h.count_errors[:3]} in {h.count_checks}")
    h.stop()
    return misses, figures


@cocotb.test()
async def cold_start_31(dut):
    misses, figures = await cold_case(dut, 31, 1, 7.3)
    record("cold_start_31", misses, **figures)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def cold_start_32(dut):
    misses, figures = await cold_case(dut, 32, 3, 21.9)
    record("cold_start_32", misses, **figures)
    assert not misses, "; ".join(misses)


# a target beyond the bank
@cocotb.test()
async def cal_fail(dut):
    misses = Misses()
    for ratio, drift, end in ((32, -1.5e9, 7), (31, 1.5e9, 0)):
        h = Harness(dut, params(ratio), ratio=32, div4_state=ratio % 4)
        h.drift = lambda t, d=drift: d
        await h.begin()
        await h.run_for(100e-9)
        t_en = await h.write(rm.CTRL, rm.EN | (rm.SEL32 if ratio == 32 else 0))
        t_fail = await h.until(lambda o: o["state"] == rm.FAIL, 8e-6)
        where = f"/{ratio} with {drift / 1e9:+.1f} GHz"
        if misses.check(t_fail is not None, f"{where}: no cal_fail"):
            await h.run_for(2e-6)
            o = h.last
            misses.check(o["band"] == end, f"{where}: parked on band {o['band']}, not {end}")
            misses.check(o["hold"] == 1 and o["loop_open"] == 1,
                         f"{where}: loop not held open after cal_fail")
            status = await h.read(rm.STATUS)
            misses.check(status == (rm.FAIL << 5 | rm.CAL_FAIL), f"{where}: STATUS {status:#04x}")
            misses.check(entered(h.states, rm.ACQUIRE, t_en) is None, f"{where}: loop closed")
        h.stop()
    record("cal_fail", misses)
    assert not misses, "; ".join(misses)


# loss of lock after a temperature ramp
@cocotb.test()
async def temperature_ramp(dut):
    p = params(32)
    misses = Misses()
    rate, floor = -40e6 / 1e-6, -300e6
    h, r = await locked_harness(dut, p, 32, misses, 0, 11.0)
    figures = {}
    if r["t_lock"] is not None:
        band0 = h.last["band"]
        t_ramp = h.now() + 0.5e-6
        h.drift = lambda t: max(floor, rate * max(0.0, t - t_ramp))
        t_lost = await h.until(lambda o: o["state"] != rm.LOCKED, 15e-6)
        if misses.check(t_lost is not None, "lock held through the ramp"):
            rail = first_after(h.trace, t_ramp, lambda row: row["vctrl"] >= p.v_hi - 2e-3)
            misses.check(rail is not None and rail["t"] <= t_lost,
                         f"lock lost at {us(t_lost)} before vctrl reached {p.v_hi} V")
            t_back = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT)
            if misses.check(t_back is not None, "no lock after the re-search"):
                figures["relock_us_ramp"] = round((t_back - t_lost) * 1e6, 3)
                await h.run_for(1e-6)
                v = h.link.loop.vctrl
                misses.check(h.last["band"] > band0,
                             f"re-search kept band {h.last['band']} (was {band0})")
                misses.check(p.v_lo + LAND_MARGIN <= v <= p.v_hi - LAND_MARGIN,
                             f"relands at {v:.3f} V")
                status = await h.read(rm.STATUS)
                misses.check(status & (rm.LOCK | rm.LOL) == rm.LOCK | rm.LOL,
                             f"STATUS {status:#04x}: lock and sticky lol expected")
                relocks = await h.read(rm.RELOCKS)
                misses.check(relocks == 1, f"RELOCKS {relocks}, not 1")
    misses.check(not h.count_errors, f"window counts {h.count_errors[:3]}")
    h.stop()
    record("temperature_ramp", misses, **figures)
    assert not misses, "; ".join(misses)


# a residual 20 MHz once vctrl rests at the pump's limit
@cocotb.test()
async def residual_offset(dut):
    p = params(32)
    misses = Misses()
    h, r = await locked_harness(dut, p, 32, misses, 2, 4.2)
    figures = {}
    if r["t_lock"] is not None:
        f_rail = p.f_vco(h.last["band"], p.v_hi)
        final = 32 * p.fref - f_rail - 20e6
        t_ramp = h.now() + 0.2e-6
        t_end = t_ramp + 6e-6
        h.drift = lambda t: final * min(1.0, max(0.0, (t - t_ramp) / (t_end - t_ramp)))
        t_lost = await h.until(lambda o: o["state"] != rm.LOCKED, 16e-6)
        if misses.check(t_lost is not None, "lock held with a 20 MHz residual"):
            misses.check(t_lost > t_end, f"lock lost at {us(t_lost)}, before the residual "
                         f"settled at {us(t_end)}")
            figures["residual_lol_us"] = round((t_lost - t_end) * 1e6, 3)
            # every window alone reads 256 +-1, so only the running count can see it
            edges = len([row for row in h.trace if row["t"] < t_end and row["ref_on"]])
            counts = window_counts(h.samples, edges, len(h.samples) - 10)
            misses.check(counts and all(abs(c - 256) <= 1 for c in counts),
                         f"window counts {counts} during the residual")
            t_back = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT)
            misses.check(t_back is not None, "no lock after the re-search")
            relocks = await h.read(rm.RELOCKS)
            misses.check(relocks == 1, f"RELOCKS {relocks}, not 1")
    h.stop()
    record("residual_offset", misses, **figures)
    assert not misses, "; ".join(misses)


# ratio and band written while locked
@cocotb.test()
async def sel32_write(dut):
    p = params(31)
    misses = Misses()
    h, r = await locked_harness(dut, p, 31, misses, 1, 17.5)
    figures = {}
    if r["t_lock"] is not None:
        t_write = await h.write(rm.CTRL, rm.EN | rm.SEL32)
        left = await h.until(lambda o: o["state"] != rm.LOCKED, 100e-9)
        misses.check(left is not None, "the sel32 write left the loop locked")
        await h.run_for(100e-9)
        switch = first_after(h.trace, t_write, lambda row: row["sel32"] == 1)
        held = first_after(h.trace, t_write, lambda row: row["hold"] and row["loop_open"])
        if misses.check(switch is not None and held is not None, "sel32 or hold never changed"):
            misses.check(held["t"] < switch["t"],
                         f"sel32 at {us(switch['t'])}, hold and loop_open at {us(held['t'])}")
            misses.check(held["t"] - t_write <= 2 * 8e-9,
                         f"hold {(held['t'] - t_write) * 1e9:.0f} ns after the write")
        t_back = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT)
        if misses.check(t_back is not None, "no lock at /32 after the write"):
            figures["relock_us_sel32"] = round((t_back - t_write) * 1e6, 3)
            misses.check(h.last["band"] == p.lock_point(32)[0], f"band {h.last['band']} at /32")
            misses.check(h.last["cp_code"] == rm.CP_DEFAULT[32], f"pump code {h.last['cp_code']}")

            # a band write restarts the sequence too
            t_band = await h.write(rm.BAND, 0)
            left = await h.until(lambda o: o["state"] != rm.LOCKED, 100e-9)
            misses.check(left is not None and left - t_band <= 3 * 8e-9,
                         "a BAND write left the loop locked")
            t_back = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT)
            misses.check(t_back is not None, "no lock after the BAND write")
            status = await h.read(rm.STATUS)
            misses.check(status == (rm.LOCKED << 5 | rm.LOCK), f"STATUS {status:#04x}")
            misses.check(await h.read(rm.RELOCKS) == 0, "a written restart counted in RELOCKS")
    misses.check(not h.count_errors, f"window counts {h.count_errors[:3]}")
    h.stop()
    record("sel32_write", misses, **figures)
    assert not misses, "; ".join(misses)


# reference stopped for 1 us
@cocotb.test()
async def reference_off(dut):
    p = params(32)
    misses = Misses()
    h, r = await locked_harness(dut, p, 32, misses, 2, 29.0)
    figures = {}
    if r["t_lock"] is not None:
        t_off = h.now()
        h.set_reference(False)
        await h.run_for(1e-6)
        t_on = h.now()
        h.set_reference(True)
        held = first_after(h.trace, t_off, lambda row: row["hold"] and row["loop_open"])
        if misses.check(held is not None and held["t"] < t_on, "hold never rose"):
            figures["watchdog_ns"] = round((held["t"] - t_off) * 1e9, 1)
            misses.check(held["t"] - t_off <= WATCHDOG_LIMIT,
                         f"hold {(held['t'] - t_off) * 1e9:.0f} ns after the reference stopped")
            late = [row for row in h.trace if held["t"] <= row["t"] < t_on
                    and not (row["hold"] and row["loop_open"])]
            misses.check(not late, "hold or loop_open fell while the reference was off")
        left = await h.until(lambda o: o["state"] != rm.LOCKED, 200e-9)
        misses.check(left is not None, "still locked after the reference returned")
        t_back = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT + 1e-6)
        if misses.check(t_back is not None, "no lock after the reference returned"):
            figures["relock_us_reference"] = round((t_back - t_on) * 1e6, 3)
            misses.check(t_back - t_on <= LOCK_LIMIT, f"relock {us(t_back - t_on)} after return")
            misses.check(entered(h.states, rm.SEARCH, t_on) is not None, "no search on return")
            status = await h.read(rm.STATUS)
            misses.check(status & rm.LOL, f"STATUS {status:#04x} without lol")
            misses.check(await h.read(rm.RELOCKS) == 1, "RELOCKS not 1")
            await h.write(rm.STATUS, rm.LOL)
            status = await h.read(rm.STATUS)
            misses.check(status == (rm.LOCKED << 5 | rm.LOCK), f"lol not cleared: {status:#04x}")
    h.stop()
    record("reference_off", misses, **figures)
    assert not misses, "; ".join(misses)


# register port
@cocotb.test()
async def registers(dut):
    p = params(32)
    misses = Misses()
    h = Harness(dut, p, ratio=32, div4_state=0)
    await h.begin()
    await h.run_for(100e-9)

    async def expect(addr, value, why):
        got = await h.read(addr)
        misses.check(got == value, f"{why}: address {addr} reads {got:#04x}, not {value:#04x}")

    cp_reset = rm.CP_DEFAULT[32] << 4
    reset_values = {rm.CTRL: 0x02, rm.BAND: 0x40, rm.CP: cp_reset, rm.STATUS: 0x00,
                    rm.MON_LO: 0, rm.MON_HI: 0, rm.RELOCKS: 0, rm.ID: rm.ID_VALUE}
    for addr, value in reset_values.items():
        await expect(addr, value, "reset")

    # read-only registers and fields
    for addr in (rm.STATUS, rm.MON_LO, rm.MON_HI, rm.RELOCKS, rm.ID):
        await h.write(addr, 0xff)
    for addr, value in reset_values.items():
        await expect(addr, value, "after writes to read-only registers")

    # reserved bits and strobes read 0; the found band and the code in use are read-only
    await h.write(rm.CTRL, 0xc2 | rm.START | rm.MON_START)
    await expect(rm.CTRL, 0x02, "reserved CTRL bits")
    misses.check(h.last["en"] == 0, "en set by a write without bit 0")
    await h.write(rm.BAND, 0xfd)
    await expect(rm.BAND, 0x45, "BAND with reserved and read-only bits written")
    await h.write(rm.CP, 0xfe)
    await expect(rm.CP, cp_reset | 0x06, "CP with reserved and read-only bits written")

    # overrides: the search is skipped and the loop locks on the written band and code
    t_en = await h.write(rm.CTRL, rm.EN | rm.SEL32 | rm.BAND_OVERRIDE | rm.CP_OVERRIDE)
    t_lock = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT)
    if misses.check(t_lock is not None, "no lock on the override band"):
        misses.check(entered(h.states, rm.SEARCH, t_en) is None, "searched despite the override")
        misses.check(h.last["band"] == 5 and h.last["cp_code"] == 6,
                     f"band {h.last['band']}, code {h.last['cp_code']} under override")
        await expect(rm.BAND, 0x55, "band override in use")
        await expect(rm.CP, 0x66, "pump override in use")
        await expect(rm.CTRL, 0x33, "CTRL with overrides")

    # overrides off: a full search, the default code
    await h.write(rm.CTRL, rm.EN | rm.SEL32)
    left = await h.until(lambda o: o["state"] != rm.LOCKED, 100e-9)
    misses.check(left is not None, "clearing the overrides left the loop locked")
    t_lock = await h.until(lambda o: o["state"] == rm.LOCKED, LOCK_LIMIT)
    if misses.check(t_lock is not None, "no lock after the overrides were cleared"):
        misses.check(h.last["band"] == p.lock_point(32)[0] and h.last["cp_code"] == rm.CP_DEFAULT[32],
                     f"band {h.last['band']}, code {h.last['cp_code']} after the overrides")
        await expect(rm.RELOCKS, 0, "written restarts")

    # en low turns everything off at once
    await h.write(rm.CTRL, rm.SEL32)
    await h.run_for(50e-9)
    misses.check(h.last["state"] == rm.OFF and h.last["hold"] and h.last["loop_open"]
                 and not h.last["en"], "en written low")
    h.stop()
    record("registers", misses)
    assert not misses, "; ".join(misses)


# frequency monitor with the loop locked
@cocotb.test()
async def monitor_locked(dut):
    p = params(32)
    misses = Misses()
    h, r = await locked_harness(dut, p, 32, misses, 1, 3.7)
    if r["t_lock"] is not None:
        await h.write(rm.CTRL, rm.EN | rm.SEL32 | rm.MON_START)
        await h.run_for(8192 * 8e-9 + 100e-9)
        status = await h.read(rm.STATUS)
        count = await h.read(rm.MON_LO) | await h.read(rm.MON_HI) << 8
        misses.check(status & (rm.MON_DONE | rm.MON_FLAG | rm.LOCK) == rm.MON_DONE | rm.LOCK,
                     f"STATUS {status:#04x} after the window")
        misses.check(abs(count - 32768) <= 1, f"count {count} in lock")
        misses.check(entered(h.states, rm.SEARCH, r["t_lock"]) is None,
                     "mon_start disturbed the loop")
    h.stop()
    record("monitor_locked", misses)
    assert not misses, "; ".join(misses)
