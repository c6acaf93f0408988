"""Event-driven time model of the loop: PFD, pump, filter, VCO and divider."""
import math

from .params import RATIOS

H_MAX = 0.4e-9
NEWTON_STEPS = 4


def phi1(z):
    if abs(z) < 1e-5:
        return 1.0 + z / 2 + z * z / 6
    return math.expm1(z) / z


class Filter:
    """Series R-C1 with C2 across it, optionally pulled to the ladder tap, in the eigenbasis
    of its state matrix. The state is (v1, v2): v1 across C1, v2 = vctrl."""

    def __init__(self, r, c1, c2, g_tap):
        a1 = 1.0 / (r * c1)
        a2 = 1.0 / (r * c2)
        a = [[-a1, a1], [a2, -a2 - g_tap / c2]]
        tr = a[0][0] + a[1][1]
        det = a[0][0] * a[1][1] - a[0][1] * a[1][0]
        root = math.sqrt(tr * tr / 4 - det)
        self.mu = (tr / 2 + root, tr / 2 - root)
        # eigenvectors (a12, mu - a11)
        vec = [(a[0][1], m - a[0][0]) for m in self.mu]
        self.v = [[vec[0][0], vec[1][0]], [vec[0][1], vec[1][1]]]
        d = self.v[0][0] * self.v[1][1] - self.v[0][1] * self.v[1][0]
        self.vi = [[self.v[1][1] / d, -self.v[0][1] / d], [-self.v[1][0] / d, self.v[0][0] / d]]
        self.c2 = c2
        self.g_tap = g_tap

    def to_modes(self, x1, x2):
        vi = self.vi
        return vi[0][0] * x1 + vi[0][1] * x2, vi[1][0] * x1 + vi[1][1] * x2

    def flow(self, v1, v2, i, v_tap, t):
        """(v1, v2) after t with the constant current i into vctrl."""
        y1, y2 = self.to_modes(v1, v2)
        c1, c2 = self.to_modes(0.0, (i + self.g_tap * v_tap) / self.c2)
        m1, m2 = self.mu
        y1 = math.exp(m1 * t) * y1 + t * phi1(m1 * t) * c1
        y2 = math.exp(m2 * t) * y2 + t * phi1(m2 * t) * c2
        v = self.v
        return v[0][0] * y1 + v[0][1] * y2, v[1][0] * y1 + v[1][1] * y2


class Loop:
    """The loop at one ratio, stepped by advance_to(t). Reference edges fall at
    t_ref0 + k Tref after t = 0 while the reference is on."""

    def __init__(self, params, ratio, band=3, vctrl=None, cp_code=None, loop_open=True,
                 hold=True, t_ref0=0.0, vco_phase=0.0):
        if ratio not in RATIOS:
            raise ValueError(f"ratio must be one of {RATIOS}, not {ratio}")
        self.p = params
        self.n = ratio
        self.tref = params.tref
        self.t = 0.0
        v0 = params.v_tap if vctrl is None else float(vctrl)
        self.v1 = v0
        self.v2 = v0
        self.phi = float(vco_phase) % ratio
        self.drift = 0.0
        self.ref_on = True
        self.t_ref0 = float(t_ref0)
        self.next_ref = self.t_ref0 + (math.floor(-self.t_ref0 / self.tref) + 1) * self.tref
        self.up = False
        self.dn = False
        self.t_up = self.t_dn = 0.0
        self.t_rst = None
        self.pending = []
        self.clamp = 0
        self.last_fb = None
        self.last_ref = None
        self.phase_err_s = None
        self.filters = {False: Filter(params.r, params.c1, params.c2, 0.0),
                        True: Filter(params.r, params.c1, params.c2, 1.0 / params.r_tap)}
        self.i_up = [i * (1 + params.mismatch / 2) for i in params.icp]
        self.i_dn = [i * (1 - params.mismatch / 2) for i in params.icp]
        self.band = None
        self.cp_code = None
        self.loop_open = None
        self.hold = None
        self.set_controls(band, params.cp_default[ratio] if cp_code is None else cp_code,
                          loop_open, hold)

    @classmethod
    def locked(cls, params, ratio, err_s, band=None, vctrl=None, cp_code=None):
        """The loop closed at its lock point, the divider placed so that the first feedback
        edge comes err_s after the first reference edge (at Tref); vctrl and C1 preset."""
        b, v = params.lock_point(ratio, band)
        if vctrl is not None:
            v = float(vctrl)
        f = params.tuning(b).f(v)
        t_cross = params.tref + err_s - params.t_div
        if not 0 < t_cross < ratio / f:
            raise ValueError(f"start error {err_s * 1e12:.1f} ps does not fit one period")
        phase = ratio - f * t_cross
        return cls(params, ratio, band=b, vctrl=v, cp_code=cp_code, loop_open=False,
                   hold=False, vco_phase=phase)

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
    def f_vco(self):
        return self.tuning.f(self.v2) + self.drift

    def ref_edge_near(self, t):
        return self.t_ref0 + round((t - self.t_ref0) / self.tref) * self.tref

    # stepping
    def advance_to(self, t_s):
        """Runs to t_s; returns the feedback rising edges in (t_last, t_s]."""
        edges = []
        while True:
            t_ev = t_s
            kind = "end"
            if self.t_rst is not None and self.t_rst <= t_ev:
                t_ev, kind = self.t_rst, "reset"
            if self.ref_on and self.next_ref < t_ev or (self.ref_on and self.next_ref == t_ev
                                                         and kind == "end"):
                t_ev, kind = self.next_ref, "ref"
            if self.pending and (self.pending[0] < t_ev or (self.pending[0] == t_ev
                                                            and kind == "end")):
                t_ev, kind = self.pending[0], "fb"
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
                if not self.hold and self.t_rst is None and not self.up:
                    self.up = True
                    self.t_up = t_ev
                    if self.dn:
                        self.t_rst = t_ev + self.p.t_reset
            else:
                self.pending.pop(0)
                edges.append(t_ev)
                self.last_fb = t_ev
                self.phase_err_s = t_ev - self.ref_edge_near(t_ev)
                if not self.hold and self.t_rst is None and not self.dn:
                    self.dn = True
                    self.t_dn = t_ev
                    if self.up:
                        self.t_rst = t_ev + self.p.t_reset
            if self.clamp * self.pump_current() <= 0:
                self.clamp = 0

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
            clamp = self.clamp
            if clamp == 0 and i != 0:
                lim = p.v_hi if i > 0 else p.v_lo
                v2 = flt.flow(self.v1, self.v2, i, p.v_tap, h)[1]
                if (v2 - lim) * i > 0:
                    h = self.time_to_level(flt, i, lim, h)
                    clamp = 1 if i > 0 else -1
            if self.clamp == 0:
                def gain(s):
                    return self.phase_gain(flt, i, s)

                def vctrl_at(s):
                    return flt.flow(self.v1, self.v2, i, p.v_tap, s)[1]
            else:
                f_clamped = self.tuning.f(self.v2) + self.drift

                def gain(s):
                    return f_clamped * s

                def vctrl_at(s):
                    return self.v2
            dphi = gain(h)
            if self.phi + dphi >= self.n:
                s = self.crossing(self.n - self.phi, h, gain, vctrl_at)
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
                v1, v2 = flt.flow(self.v1, self.v2, i, p.v_tap, h)
                if clamp != 0:
                    v2 = p.v_hi if clamp > 0 else p.v_lo
            else:
                v2 = self.v2
                v1 = v2 + (self.v1 - v2) * math.exp(-h / (p.r * p.c1))
            self.v1, self.v2, self.clamp = v1, v2, clamp
            self.t += h

    def phase_gain(self, flt, i, s):
        """VCO cycles over s from the present state (Simpson's rule on f(vctrl))."""
        if s <= 0:
            return 0.0
        vm = flt.flow(self.v1, self.v2, i, self.p.v_tap, s / 2)[1]
        ve = flt.flow(self.v1, self.v2, i, self.p.v_tap, s)[1]
        f = self.tuning.f
        return (f(self.v2) + 4 * f(vm) + f(ve)) * s / 6 + self.drift * s

    def crossing(self, need, h, gain, vctrl_at):
        """Time within h at which the VCO completes `need` more cycles (Newton's method)."""
        s = min(h, need / max(self.tuning.f(self.v2) + self.drift, 1.0))
        for _ in range(NEWTON_STEPS):
            f = self.tuning.f(vctrl_at(s)) + self.drift
            s = min(h, max(0.0, s + (need - gain(s)) / f))
        return s

    def time_to_level(self, flt, i, level, h):
        lo, hi = 0.0, h
        rising = i > 0
        for _ in range(50):
            mid = 0.5 * (lo + hi)
            v2 = flt.flow(self.v1, self.v2, i, self.p.v_tap, mid)[1]
            if (v2 > level) == rising:
                hi = mid
            else:
                lo = mid
        return lo
