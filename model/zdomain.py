"""The sampled linear loop at a lock point: open-loop gain, closed-loop transfers, bandwidth and
phase margin."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

F_MIN = 1e3


@dataclass
class LinearLoop:
    """Pump charge kicks at the reference edges into the filter Z(s) = (1 + s R C1) /
    (s (C1 + C2) (1 + s tp)), tp = R C1 C2 / (C1 + C2), the VCO's Kvco (Hz/V) and the divider.
    The feedback edge k samples the VCO phase t_div before it, so the open loop is the
    impulse-invariant sum L(z) = Icp Kvco / (N fref) sum_k>=1 g(k T - t_div) z^-k, where g is the
    VCO's phase (in reference periods, over N) integrated from a unit charge."""
    icp: float
    kvco: float
    n: int
    r: float
    c1: float
    c2: float
    fref: float
    t_div: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1", "c2", "fref"):
            x = getattr(self, name)
            if not np.isfinite(x) or x <= 0:
                raise ValueError(f"{name} must be positive, not {x!r}")
        if not 0 <= self.t_div < 1 / self.fref:
            raise ValueError("t_div must lie within one reference period")

    @property
    def tref(self):
        return 1.0 / self.fref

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
        ct = self.c1 + self.c2
        g = t / ct + self.c1 * self.tp / (self.c2 * ct) * (-np.expm1(-t / self.tp))
        return self.kvco / (self.n * self.fref) * g

    def step_response(self, err0, cycles):
        """Error (fb - ref, s) at each of `cycles` comparisons after a phase step err0, each
        comparison's charge Icp e[k] at its reference edge."""
        lags = self.kick(np.arange(cycles) * self.tref - self.t_div)
        e = np.empty(cycles)
        e[0] = err0
        for m in range(1, cycles):
            e[m] = err0 - self.icp * np.dot(e[:m], lags[m:0:-1])
        return e

    def filter_z(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.tp))

    def continuous(self, f, delay=None):
        """Icp Kvco Z(s) / (N s) e^(-s delay); delay Tref/2 + t_div unless given."""
        delay = self.tref / 2 + self.t_div if delay is None else delay
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.filter_z(f) / (self.n * s) * np.exp(-s * delay)

    def open_loop(self, f):
        """L(z) on the unit circle, z = exp(j 2 pi f Tref)."""
        f = np.asarray(f, dtype=float)
        ct, c = self.c1 + self.c2, self.c1
        t, td, tp = self.tref, self.t_div, self.tp
        zi = np.exp(-2j * np.pi * f * t)
        ramp = t * zi / (1 - zi) ** 2 - td * zi / (1 - zi)
        step = zi / (1 - zi)
        a = np.exp(-t / tp)
        decay = np.exp(td / tp) * a * zi / (1 - a * zi)
        g = ramp / ct + c * tp / (self.c2 * ct) * (step - decay)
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
        zc1, zc2 = 1 / (s * self.c1), 1 / (s * self.c2)
        divider = zc2 / (self.r + zc1 + zc2)
        return 2 * np.pi * self.kvco / s * divider * self.error_transfer(f)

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
                      c1=params.c1, c2=params.c2, fref=params.fref, t_div=params.t_div)


def bandwidth_mhz(params, ratio, **where):
    return linear_loop(params, ratio, **where).bw_hz() / 1e6


def phase_margin_deg(params, ratio, **where):
    return linear_loop(params, ratio, **where).pm_deg()
