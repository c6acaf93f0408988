"""Event-driven time model of the loop: PFD, pump, filter, VCO and divider."""
import math

import numpy as np

from .params import RATIOS

H_MAX = 0.4e-9
NEWTON_STEPS = 4


def phi1(z):
    if abs(z) < 1e-5:
        return 1.0 + z / 2 + z * z / 6
    return math.expm1(z) / z


class Filter:
    """Series R-C1 with C2 across it, optionally pulled to the ladder tap, and the VCO's tuning
    port: its node vt follows vctrl through a first-order lag tau_tune and loads vctrl with c_tune
    through tau_tune / c_tune. The state is (v1, v2, vt), v1 across C1 and v2 = vctrl; it is
    solved exactly in the eigenbasis of its state matrix."""

    def __init__(self, r, c1, c2, g_tap, tau_tune=0.0, c_tune=0.0):
        g_tune = c_tune / tau_tune if tau_tune > 0 else 0.0
        a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                      [1 / (r * c2), -(1 / r + g_tap + g_tune) / c2, g_tune / c2],
                      [0.0, 0.0, 0.0]])
        if tau_tune > 0:
            a[2, 1], a[2, 2] = 1 / tau_tune, -1 / tau_tune
            size = 3
        else:
            size = 2
        a = a[:size, :size]
        mu, vec = np.linalg.eig(a)
        if np.max(np.abs(mu.imag)) > 1e-9 * np.max(np.abs(mu.real)):
            raise ValueError("filter: the network's modes must be real")
        order = np.argsort(mu.real)
        self.mu = [float(m) for m in mu.real[order]]
        self.v = vec.real[:, order]
        self.vi = np.linalg.inv(self.v)
        # a unit current into vctrl, in modes
        self.b = [float(x) / c2 for x in self.vi[:, 1]]
        # a 2-state filter runs as three with a dead mode, vt being vctrl itself
        vi = self.vi.tolist()
        cols = self.v.tolist()
        if size == 2:
            vi = [row + [0.0] for row in vi] + [[0.0, 0.0, 0.0]]
            cols = [row + [0.0] for row in cols]
            cols.append(list(cols[1]))
            self.mu.append(0.0)
            self.b.append(0.0)
        self.cols = cols
        self.rows = list(zip(self.mu, vi, self.b))
        self.g_tap = g_tap

    def flow(self, state, i, v_tap):
        """The network from state with the constant current i into vctrl."""
        return Flow(self, state, i + self.g_tap * v_tap)


class Flow:
    """The filter's state s after the start of a step with a constant drive."""

    def __init__(self, flt, state, drive):
        self.terms = [(m, row[0] * state[0] + row[1] * state[1] + row[2] * state[2], b * drive)
                      for m, row, b in flt.rows]
        self.cols = flt.cols

    def modes(self, s):
        return [math.exp(m * s) * y + s * phi1(m * s) * d for m, y, d in self.terms]

    def state(self, s):
        ys = self.modes(s)
        return [col[0] * ys[0] + col[1] * ys[1] + col[2] * ys[2] for col in self.cols]

    def node(self, j, s):
        col = self.cols[j]
        ys = self.modes(s)
        return col[0] * ys[0] + col[1] * ys[1] + col[2] * ys[2]


class Loop:
    """The loop at one ratio, stepped by advance_to(t). Reference edges fall at
    t_ref0 + k Tref after t = 0 while the reference is on, each moved by ref_shift(t) of its
    grid time t when ref_shift is given (a callable returning seconds, which must leave the
    edges in order)."""

    def __init__(self, params, ratio, band=3, vctrl=None, cp_code=None, loop_open=True,
                 hold=True, t_ref0=0.0, vco_phase=0.0, ref_shift=None):
        if ratio not in RATIOS:
            raise ValueError(f"ratio must be one of {RATIOS}, not {ratio}")
        self.p = params
        self.n = ratio
        self.tref = params.tref
        self.t = 0.0
        v0 = params.v_tap if vctrl is None else float(vctrl)
        self.v1 = v0
        self.v2 = v0
        self.vt = v0
        self.phi = float(vco_phase) % ratio
        self.drift = 0.0
        self.ref_on = True
        self.ref_shift = ref_shift
        self.t_ref0 = float(t_ref0)
        self.next_ref = self.t_ref0 + (math.floor(-self.t_ref0 / self.tref) + 1) * self.tref
        self.up = False
        self.dn = False
        self.t_up = self.t_dn = 0.0
        self.t_rst = None
        self.pending = []
        self.arrivals = []
        self.clamp = 0
        self.last_fb = None
        self.last_ref = None
        self.phase_err_s = None
        port = (params.tau_tune, params.c_tune)
        self.filters = {False: Filter(params.r, params.c1, params.c2, 0.0, *port),
                        True: Filter(params.r, params.c1, params.c2, 1.0 / params.r_tap, *port)}
        self.i_up = [i * (1 + params.mismatch / 2) for i in params.icp]
        self.i_dn = [i * (1 - params.mismatch / 2) for i in params.icp]
        self.band = None
        self.cp_code = None
        self.loop_open = None
        self.hold = None
        self.set_controls(band, params.cp_default[ratio] if cp_code is None else cp_code,
                          loop_open, hold)

    @classmethod
    def locked(cls, params, ratio, err_s, band=None, vctrl=None, cp_code=None, ref_shift=None):
        """The loop closed at its lock point, the divider placed so that the first feedback
        edge comes err_s after the first reference edge (at Tref, which ref_shift must leave
        where it is); vctrl and C1 preset."""
        b, v = params.lock_point(ratio, band)
        if vctrl is not None:
            v = float(vctrl)
        f = params.tuning(b).f(v)
        t_cross = params.tref + err_s - params.t_div
        if not 0 < t_cross < ratio / f:
            raise ValueError(f"start error {err_s * 1e12:.1f} ps does not fit one period")
        phase = ratio - f * t_cross
        if ref_shift is not None and ref_shift(params.tref) != 0:
            raise ValueError("the first reference edge must stay at Tref")
        return cls(params, ratio, band=b, vctrl=v, cp_code=cp_code, loop_open=False,
                   hold=False, vco_phase=phase, ref_shift=ref_shift)

    # controls
    def set_controls(self, band, cp_code, loop_open, hold):
        if not 0 <= int(band) < len(self.p.tune_f):
            raise ValueError(f"band {band} out of range")
        if not 0 <= int(cp_code) < len(self.p.icp):
            raise ValueError(f"cp_code {cp_code} out of range")
        if int(band) != self.band:
            self.band = int(band)
            self.tuning = self.p.tuning(self.band)
        self.cp_code = int(cp_code)
        self.loop_open = bool(loop_open)
        self.hold = bool(hold)
        if self.hold:
            self.up = self.dn = False
            self.t_rst = None
        self.clamp = 0

    def set_drift_hz(self, df):
        self.drift = float(df)

    def set_reference(self, on):
        on = bool(on)
        if on and not self.ref_on:
            k = math.floor((self.t - self.t_ref0) / self.tref) + 1
            self.next_ref = self.t_ref0 + k * self.tref
        self.ref_on = on

    # observed
    @property
    def vctrl(self):
        return self.v2

    @property
    def v_tune(self):
        return self.vt

    @property
    def f_vco(self):
        return self.tuning.f(self.vt) + self.drift

    def ref_time(self, grid):
        """The reference edge of grid time `grid`."""
        return grid if self.ref_shift is None else grid + self.ref_shift(grid)

    def ref_edge_near(self, t):
        return self.ref_time(self.t_ref0 + round((t - self.t_ref0) / self.tref) * self.tref)

    # stepping
    def advance_to(self, t_s):
        """Runs to t_s; returns the feedback rising edges in (t_last, t_s]."""
        edges = []
        while True:
            t_ev = t_s
            kind = "end"
            if self.t_rst is not None and self.t_rst <= t_ev:
                t_ev, kind = self.t_rst, "reset"
            t_ref = self.ref_time(self.next_ref)
            if self.ref_on and t_ref < t_ev or (self.ref_on and t_ref == t_ev
                                                and kind == "end"):
                t_ev, kind = t_ref, "ref"
            if self.pending and (self.pending[0] < t_ev or (self.pending[0] == t_ev
                                                            and kind == "end")):
                t_ev, kind = self.pending[0], "fb"
            if self.arrivals and (self.arrivals[0][0] < t_ev or (self.arrivals[0][0] == t_ev
                                                                 and kind == "end")):
                t_ev, kind = self.arrivals[0][0], "pfd"
            if t_ev > self.t:
                self.run_to(t_ev)
                if self.pending and self.pending[0] < t_ev:
                    continue
            if kind == "end":
                return edges
            if kind == "reset":
                self.settle_charge(t_ev)
                self.up = self.dn = False
                self.t_rst = None
            elif kind == "ref":
                self.next_ref += self.tref
                self.last_ref = t_ev
                self.arrivals.append((t_ev + self.p.t_pfd, "up"))
            elif kind == "fb":
                self.pending.pop(0)
                edges.append(t_ev)
                self.last_fb = t_ev
                self.phase_err_s = t_ev - self.ref_edge_near(t_ev)
                self.arrivals.append((t_ev + self.p.t_pfd, "dn"))
                self.arrivals.sort()
            else:
                self.pfd_edge(t_ev, self.arrivals.pop(0)[1])
            if self.clamp * self.pump_current() <= 0:
                self.clamp = 0

    def pfd_edge(self, t, side):
        """An edge reaching the PFD's flip-flops and the pump, t_pfd after its input."""
        if self.hold or self.t_rst is not None:
            return
        if side == "up" and not self.up:
            self.up = True
            self.t_up = t
            if self.dn:
                self.t_rst = t + self.p.t_reset
        elif side == "dn" and not self.dn:
            self.dn = True
            self.t_dn = t
            if self.up:
                self.t_rst = t + self.p.t_reset

    def settle_charge(self, t):
        """Tops up the comparison's charge to the measured curve: the pulses gave the pump's
        current for their widths, the rest goes into C2 as the PFD clears."""
        if self.p.charge_e is None:
            return
        code = self.cp_code
        given = self.i_up[code] * (t - self.t_up) - self.i_dn[code] * (t - self.t_dn)
        extra = self.p.pump_charge(self.t_dn - self.t_up, code) - given
        self.v2 += extra / self.p.c2
        self.clamp = 0

    def pump_current(self):
        i = 0.0
        if self.up:
            i += self.i_up[self.cp_code]
        if self.dn:
            i -= self.i_dn[self.cp_code]
        return i

    def run_to(self, t_end):
        """Integrates to t_end with the pump's present state, stopping early at a feedback
        edge that a divider count inside the interval puts before t_end."""
        i = self.pump_current()
        flt = self.filters[self.loop_open]
        p = self.p
        while self.t < t_end:
            h = min(H_MAX, t_end - self.t)
            if self.pending:
                h = min(h, self.pending[0] - self.t)
            if h <= 0:
                return
            flow = flt.flow((self.v1, self.v2, self.vt), i, p.v_tap)
            clamp = self.clamp
            if clamp == 0 and i != 0:
                lim = p.v_hi if i > 0 else p.v_lo
                if (flow.node(1, h) - lim) * i > 0:
                    h = self.time_to_level(flow, i, lim, h)
                    clamp = 1 if i > 0 else -1
            if self.clamp == 0:
                def tune_at(s):
                    return flow.node(2, s)
            else:
                def tune_at(s):
                    return self.clamped(s)[2]

            def gain(s):
                return self.phase_gain(tune_at, s)

            dphi = gain(h)
            if self.phi + dphi >= self.n:
                s = self.crossing(self.n - self.phi, h, gain, tune_at)
                t_fb = self.t + s + p.t_div
                if t_fb < self.t + h:
                    h = t_fb - self.t
                    clamp = self.clamp
                    dphi = gain(h)
                self.pending.append(t_fb)
                self.pending.sort()
                self.phi += dphi - self.n
            else:
                self.phi += dphi
            if self.clamp == 0:
                v1, v2, vt = flow.state(h)
                if clamp != 0:
                    v2 = p.v_hi if clamp > 0 else p.v_lo
            else:
                v1, v2, vt = self.clamped(h)
            self.v1, self.v2, self.vt, self.clamp = v1, v2, vt, clamp
            self.t += h

    def clamped(self, s):
        """The state after s with vctrl held at the pump's limit: C1 and the tuning node
        follow it."""
        p = self.p
        v2 = self.v2
        v1 = v2 + (self.v1 - v2) * math.exp(-s / (p.r * p.c1))
        vt = v2 if p.tau_tune == 0 else v2 + (self.vt - v2) * math.exp(-s / p.tau_tune)
        return v1, v2, vt

    def phase_gain(self, tune_at, s):
        """VCO cycles over s from the present state (Simpson's rule on f(vt))."""
        if s <= 0:
            return 0.0
        f = self.tuning.f
        return (f(self.vt) + 4 * f(tune_at(s / 2)) + f(tune_at(s))) * s / 6 + self.drift * s

    def crossing(self, need, h, gain, tune_at):
        """Time within h at which the VCO completes `need` more cycles (Newton's method)."""
        s = min(h, need / max(self.tuning.f(self.vt) + self.drift, 1.0))
        for _ in range(NEWTON_STEPS):
            f = self.tuning.f(tune_at(s)) + self.drift
            s = min(h, max(0.0, s + (need - gain(s)) / f))
        return s

    def time_to_level(self, flow, i, level, h):
        lo, hi = 0.0, h
        rising = i > 0
        for _ in range(50):
            mid = 0.5 * (lo + hi)
            v2 = flow.node(1, mid)
            if (v2 > level) == rising:
                hi = mid
            else:
                lo = mid
        return lo
