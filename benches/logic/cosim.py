"""pll_ctrl in Icarus with its loops closed around the sampled loop model."""
import random

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from model.timeloop import Loop

T_REF4 = 8e-9
STEP = 1e-12
GRAY = ((0, 0), (0, 1), (1, 1), (1, 0))
OUTPUTS = ("band", "cp_code", "sel32", "loop_open", "hold", "en")

# search internals that the count check reads
SEARCH_COUNT_PHASE = 2
SEARCH_WINDOW = 128
# edges from a sample of the pair to the search's count
COUNT_LATENCY = 3


class UnknownOutput(Exception):
    pass


class ModelLink:
    """The loop model on the bench's time axis. The model has one ratio, so a change of sel32
    starts a new one at the switch from the old one's vctrl, controls, drift and reference.
    The logic changes sel32 only while it holds the loop open, with vctrl at the tap."""

    def __init__(self, params, ratio, band, vco_phase):
        self.params = params
        self.offset = 0.0
        self.drift = 0.0
        self.ref_on = True
        self.ratio = ratio
        self.controls = dict(band=band, cp_code=params.cp_default[ratio], loop_open=True,
                             hold=True)
        self.loop = Loop(params, ratio, t_ref0=0.0, vco_phase=vco_phase, **self.controls)

    def switch(self, ratio, t):
        t_ref0 = (-t) % self.params.tref
        self.loop = Loop(self.params, ratio, vctrl=self.loop.vctrl, t_ref0=t_ref0, **self.controls)
        self.ratio = ratio
        self.loop.set_drift_hz(self.drift)
        self.loop.set_reference(self.ref_on)
        self.offset = t

    def set_controls(self, band, cp_code, loop_open, hold):
        self.controls = dict(band=band, cp_code=cp_code, loop_open=loop_open, hold=hold)
        self.loop.set_controls(band, cp_code, loop_open, hold)

    def set_drift_hz(self, df):
        self.drift = df
        self.loop.set_drift_hz(df)

    def set_reference(self, on):
        self.ref_on = on
        self.loop.set_reference(on)

    def advance_to(self, t):
        return [e + self.offset for e in self.loop.advance_to(t - self.offset)]


class Harness:
    def __init__(self, dut, params, ratio=32, div4_state=0, vco_phase=0.0):
        self.dut = dut
        self.params = params
        # one delay for the reference and the feedback div4, so that in lock the feedback pair
        # changes at the clk_ref4 edge, the hardest case for the coherent read
        if params.t_div4 is None:
            raise ValueError("the loop parameters give no div4 delay (t_div4)")
        self.div4_delay = params.t_div4
        self.link = ModelLink(params, ratio, 4, vco_phase)
        self.div4 = div4_state
        self.fb_count = 0
        self.ref_on = True
        self.ref_wanted = True
        self.drift = lambda t: 0.0
        self.drift_now = 0.0
        self.t0 = None
        self.samples = []
        self.trace = []
        self.states = []
        self.count_checks = 0
        self.count_errors = []
        self.pending_window = None
        self.last = {}
        self.failure = None
        self.ties = random.Random(1)
        self.tie_count = 0

    # time
    def now(self):
        return (get_sim_time("fs") - self.t0) * 1e-15

    def fs(self, t):
        return self.t0 + round(t * 1e15)

    async def wait_to(self, t):
        delta = self.fs(t) - get_sim_time("fs")
        if delta > 0:
            await Timer(delta, "fs")

    # start
    async def begin(self, reset_ns=50):
        d = self.dut
        d.rst_n.value = 0
        d.we.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.clk_ref4.value = 0
        d.clk_fb4.value, d.fb4_q.value = GRAY[self.div4]
        await Timer(1, "ns")
        self.t0 = get_sim_time("fs")
        self.task = cocotb.start_soon(self.drive())
        await self.wait_to(reset_ns * 1e-9)
        d.rst_n.value = 1

    def stop(self):
        self.task.cancel()

    # drive
    def read_outputs(self):
        values = {}
        for name in OUTPUTS:
            v = getattr(self.dut, name).value
            if not v.is_resolvable:
                raise UnknownOutput(f"{name} = {v} at {self.now() * 1e6:.3f} us")
            values[name] = int(v)
        values["state"] = int(self.dut.u_seq.state.value)
        return values

    def check_count(self, rise):
        """The search's window count against the fb edges that the bench itself applied."""
        s = self.dut.u_search
        phase, timer = int(s.phase.value), int(s.timer.value)
        if self.pending_window is not None and self.pending_window == rise:
            first = rise - COUNT_LATENCY - SEARCH_WINDOW
            last = rise - COUNT_LATENCY
            if first >= 0:
                exact = self.samples[last] - self.samples[first]
                measured = int(s.last_count.value)
                self.count_checks += 1
                if measured != exact:
                    self.count_errors.append((self.now(), measured, exact))
            self.pending_window = None
        if phase == SEARCH_COUNT_PHASE and timer == SEARCH_WINDOW - 1 \
                and not int(self.dut.u_seq.search_start.value):
            self.pending_window = rise + 1

    async def drive(self):
        d = self.dut
        pending = []
        period = -1
        clk = 0
        t_step = 0.0
        try:
            while True:
                out = self.read_outputs()
                if self.samples:
                    self.check_count(len(self.samples) - 1)
                if out["state"] != self.last.get("state"):
                    self.states.append((t_step, out["state"]))
                self.last = out

                ratio = 32 if out["sel32"] else 31
                if ratio != self.link.ratio:
                    self.link.switch(ratio, t_step)
                self.link.set_controls(out["band"], out["cp_code"], out["loop_open"], out["hold"])
                if self.ref_wanted != self.ref_on:
                    self.ref_on = self.ref_wanted
                    self.link.set_reference(self.ref_on)
                drift = self.drift(t_step)
                if drift != self.drift_now:
                    self.drift_now = drift
                    self.link.set_drift_hz(drift)

                t_rise = (period + 1) * T_REF4 + self.div4_delay
                t_next = t_rise + STEP
                pending += [e + self.div4_delay for e in self.link.advance_to(t_next)]
                loop = self.link.loop
                self.trace.append(dict(out, t=t_step, vctrl=loop.vctrl, f_vco=loop.f_vco,
                                       phase_err=loop.phase_err_s, ref_on=self.ref_on))

                events = []
                if clk:
                    events.append((period * T_REF4 + self.div4_delay + T_REF4 / 2, 0))
                if self.ref_on:
                    events.append((t_rise, 1))
                while pending and pending[0] <= t_next:
                    t = pending.pop(0)
                    # a feedback edge on the clk_ref4 edge itself moves a femtosecond either way
                    # at random, as a synchroniser would resolve it
                    if self.ref_on and self.fs(t) == self.fs(t_rise):
                        t = t_rise + self.ties.choice((-1e-15, 1e-15))
                        self.tie_count += 1
                    events.append((t, 2))
                events.sort()
                for t, kind in events:
                    await self.wait_to(t)
                    if kind == 0:
                        d.clk_ref4.value = clk = 0
                    elif kind == 1:
                        d.clk_ref4.value = clk = 1
                        self.samples.append(self.fb_count)
                    else:
                        self.div4 = (self.div4 + 1) % 4
                        d.clk_fb4.value, d.fb4_q.value = GRAY[self.div4]
                        self.fb_count += 1
                period += 1
                await self.wait_to(t_next)
                t_step = t_next
        except Exception as err:
            self.failure = err
            raise

    # register port
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_ref4)
        d.addr.value = addr
        d.wdata.value = data
        d.we.value = 1
        await FallingEdge(d.clk_ref4)
        d.we.value = 0
        return self.now() - T_REF4 / 2

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk_ref4)
        d.addr.value = addr
        await FallingEdge(d.clk_ref4)
        return int(d.rdata.value)

    # waiting
    async def run_for(self, t):
        await self.wait_to(self.now() + t)
        self.raise_failure()

    async def until(self, predicate, timeout):
        t_end = self.now() + timeout
        while self.now() < t_end:
            self.raise_failure()
            if predicate(self.last):
                return self.now()
            await Timer(8, "ns")
        return None

    def raise_failure(self):
        if self.failure is not None:
            raise self.failure

    def set_reference(self, on):
        self.ref_wanted = bool(on)
