"""The sampled linear loop at a lock point: open-loop gain, closed-loop transfers, bandwidth and
phase margin."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

F_MIN = 1e3


def tuning_modes(r, c1, c2, tau_tune=0.0, c_tune=0.0):
    """The tuning node's response to a unit charge into vctrl, vt(t) = sum of a exp(mu t), as
    (a, mu) pairs: the filter (R in series with C1, C2 across) and the VCO's tuning port, a lag
    tau_tune that loads vctrl with c_tune. The first pair is the charge's share of the whole
    capacitance (mu = 0)."""
    g = c_tune / tau_tune if tau_tune > 0 else 0.0
    a = [[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -(1 / r + g) / c2]]
    if tau_tune > 0:
        a[0].append(0.0)
        a[1].append(g / c2)
        a.append([0.0, 1 / tau_tune, -1 / tau_tune])
    a = np.array(a)
    mu, vec = np.linalg.eig(a)
    if np.max(np.abs(mu.imag)) > 1e-9 * np.max(np.abs(mu.real)):
        raise ValueError("the filter's modes must be real")
    mu, vec = mu.real, vec.real
    b = np.zeros(len(a))
    b[1] = 1 / c2
    weight = vec[-1] * np.linalg.solve(vec, b)
    order = np.argsort(np.abs(mu))
    mu, weight = mu[order], weight[order]
    mu[0] = 0.0
    weight[0] = 1 / (c1 + c2 + c_tune)
    return list(zip(weight.tolist(), mu.tolist()))


@dataclass
class LinearLoop:
    """Pump charge kicks t_pfd after the reference edges into the filter Z(s) = (1 + s R C1) /
    (s (C1 + C2) (1 + s tp)), tp = R C1 C2 / (C1 + C2), the VCO's tuning port (a lag tau_tune
    that loads vctrl with c_tune), the VCO's Kvco (Hz/V) and the divider. The feedback edge k
    samples the VCO phase t_div before it, so the open loop is the impulse-invariant sum
    L(z) = Icp Kvco / (N fref) sum_k>=1 g(k T - t_div - t_pfd) z^-k, where g is the VCO's phase
    (in reference periods, over N) integrated from a unit charge."""
    icp: float
    kvco: float
    n: int
    r: float
    c1: float
    c2: float
    fref: float
    t_div: float = 0.0
    tau_tune: float = 0.0
    c_tune: float = 0.0
    t_pfd: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1", "c2", "fref"):
            x = getattr(self, name)
            if not np.isfinite(x) or x <= 0:
                raise ValueError(f"{name} must be positive, not {x!r}")
        if not (self.t_div >= 0 and self.t_pfd >= 0 and self.delay < 1 / self.fref):
            raise ValueError("t_div and t_pfd must be >= 0 and lie within one reference period")
        for name in ("tau_tune", "c_tune"):
            x = getattr(self, name)
            if not np.isfinite(x) or x < 0:
                raise ValueError(f"{name} must be a number >= 0, not {x!r}")
        if self.c_tune > 0 and self.tau_tune == 0:
            raise ValueError("c_tune needs tau_tune > 0")
        self.modes = tuning_modes(self.r, self.c1, self.c2, self.tau_tune, self.c_tune)

    @property
    def tref(self):
        return 1.0 / self.fref

    @property
    def delay(self):
        """From the VCO's phase that a feedback edge samples to the charge it sets."""
        return self.t_div + self.t_pfd

    @property
    def tp(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def f_zero(self):
        return 1 / (2 * np.pi * self.r * self.c1)

    @property
    def f_pole(self):
        return 1 / (2 * np.pi * self.tp)

    def kick(self, t):
        """VCO phase, in seconds of the feedback edge, integrated over t after a unit charge
        into the filter (V s / C times Kvco / (N fref) gives seconds per coulomb)."""
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        (a0, _), rest = self.modes[0], self.modes[1:]
        g = a0 * t
        for a, mu in rest:
            g = g + a / mu * np.expm1(mu * t)
        return self.kvco / (self.n * self.fref) * g

    def step_response(self, err0, cycles):
        """Error (fb - ref, s) at each of `cycles` comparisons after a phase step err0, each
        comparison's charge Icp e[k] at its reference edge."""
        lags = self.kick(np.arange(cycles) * self.tref - self.delay)
        e = np.empty(cycles)
        e[0] = err0
        for m in range(1, cycles):
            e[m] = err0 - self.icp * np.dot(e[:m], lags[m:0:-1])
        return e

    def port(self, s):
        """The tuning port's lag, vt / vctrl, and its admittance at vctrl."""
        lag = 1 / (1 + s * self.tau_tune)
        return lag, s * self.c_tune * lag

    def filter_z(self, f):
        """The tuning node's voltage per ampere into vctrl."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        lag, y_port = self.port(s)
        y = s * self.c2 + s * self.c1 / (1 + s * self.r * self.c1) + y_port
        return lag / y

    def continuous(self, f, delay=None):
        """Icp Kvco Z(s) / (N s) e^(-s delay); delay Tref/2 + t_div + t_pfd unless given."""
        delay = self.tref / 2 + self.delay if delay is None else delay
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.filter_z(f) / (self.n * s) * np.exp(-s * delay)

    def open_loop(self, f):
        """L(z) on the unit circle, z = exp(j 2 pi f Tref)."""
        f = np.asarray(f, dtype=float)
        t, td = self.tref, self.delay
        zi = np.exp(-2j * np.pi * f * t)
        ramp = t * zi / (1 - zi) ** 2 - td * zi / (1 - zi)
        step = zi / (1 - zi)
        (a0, _), rest = self.modes[0], self.modes[1:]
        g = a0 * ramp
        for a, mu in rest:
            z_mode = np.exp(mu * t)
            decay = np.exp(-mu * td) * z_mode * zi / (1 - z_mode * zi)
            g = g + a / mu * (decay - step)
        return self.icp * self.kvco / (self.n * self.fref) * g

    def closed_loop(self, f):
        """Reference (or PFD input) phase to feedback phase, L / (1 + L); times N at the VCO."""
        lz = self.open_loop(f)
        return lz / (1 + lz)

    def error_transfer(self, f):
        """VCO phase noise to the output, 1 / (1 + L)."""
        return 1 / (1 + self.open_loop(f))

    def pump_transfer(self, f):
        """VCO phase (rad) per ampere of pump noise current, 2 pi N / Icp x L / (1 + L)."""
        return 2 * np.pi * self.n / self.icp * self.closed_loop(f)

    def resistor_transfer(self, f):
        """VCO phase (rad) per volt of noise in series with R."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        lag, y_port = self.port(s)
        z_shunt = 1 / (s * self.c2 + y_port)
        divider = z_shunt / (self.r + 1 / (s * self.c1) + z_shunt)
        return 2 * np.pi * self.kvco / s * divider * lag * self.error_transfer(f)

    def fc_hz(self):
        """Unity-gain frequency of the open loop."""
        return brentq(lambda f: np.log(abs(self.open_loop(f))), F_MIN, self.fref / 2 * 0.999,
                      xtol=1.0)

    def pm_deg(self):
        fc = self.fc_hz()
        return 180.0 + float(np.degrees(np.angle(self.open_loop(fc))))

    def bw_hz(self):
        """Closed-loop -3 dB bandwidth: the first frequency above the peak where |L/(1+L)|
        falls to 1/sqrt(2)."""
        f = np.geomspace(F_MIN, self.fref / 2 * 0.999, 4000)
        mag = np.abs(self.closed_loop(f))
        below = np.nonzero(mag < 2 ** -0.5)[0]
        if below.size == 0:
            raise ValueError("the closed loop does not fall to -3 dB below fref/2")
        k = below[0]
        if k == 0:
            raise ValueError("the closed loop is below -3 dB at the lowest frequency")
        return brentq(lambda x: abs(self.closed_loop(x)) - 2 ** -0.5, f[k - 1], f[k], xtol=1.0)


def linear_loop(params, ratio, band=None, vctrl=None, cp_code=None):
    """The linear loop of LoopParams at a lock point: the band and vctrl given, or the
    params' lock point of that ratio; the pump at cp_code or the ratio's default, with its
    small-signal gain at the static error."""
    b, v = params.lock_point(ratio, band)
    if vctrl is not None:
        v = float(vctrl)
    code = params.cp_default[ratio] if cp_code is None else cp_code
    return LinearLoop(icp=params.pump_gain(code), kvco=params.kvco(b, v), n=ratio, r=params.r,
                      c1=params.c1, c2=params.c2, fref=params.fref, t_div=params.t_div,
                      t_pfd=params.t_pfd,
                      tau_tune=params.tau_tune, c_tune=params.c_tune)


def bandwidth_mhz(params, ratio, **where):
    return linear_loop(params, ratio, **where).bw_hz() / 1e6


def phase_margin_deg(params, ratio, **where):
    return linear_loop(params, ratio, **where).pm_deg()
