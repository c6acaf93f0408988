"""Block figures of the loop at one corner."""
import json
import math
from bisect import bisect_right
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

RATIOS = (31, 32)
REQUIRED = ("corner", "source", "fref", "vdd", "tune_v", "tune_f", "v_tap", "r_tap", "icp", "r",
            "c1", "c2", "t_reset", "t_div")
BANDS = 8
CODES = 8


def dac_scale(code):
    return (12 + code) / 16


@dataclass
class LoopParams:
    corner: str
    source: str
    fref: float
    vdd: float
    tune_v: list
    tune_f: list
    v_tap: float
    r_tap: float
    icp: list
    r: float
    c1: float
    c2: float
    t_reset: float
    t_div: float
    mismatch: float = 0.0
    compliance: float = 0.3
    cp_default: dict = field(default_factory=lambda: {31: 2, 32: 2})
    charge_e: list = None
    charge_q: list = None
    charge_code: int = None
    tau_tune: float = 0.0
    c_tune: float = 0.0
    t_pfd: float = 0.0
    t_div4: float = None

    def __post_init__(self):
        self.cp_default = {int(k): int(v) for k, v in self.cp_default.items()}
        self.check()
        self._splines = None

    # checks
    def check(self):
        v = np.asarray(self.tune_v, dtype=float)
        f = np.asarray(self.tune_f, dtype=float)
        if v.ndim != 1 or v.size < 4 or np.any(np.diff(v) <= 0):
            raise ValueError("tune_v must be at least 4 rising vctrl points")
        if f.shape != (BANDS, v.size):
            raise ValueError(f"tune_f must be {BANDS} bands of {v.size} points, not {f.shape}")
        if not np.all(np.isfinite(f)) or np.any(f < 1e9) or np.any(np.diff(f, axis=1) <= 0):
            raise ValueError("tune_f must be finite frequencies in Hz, rising with vctrl")
        if len(self.icp) != CODES:
            raise ValueError(f"icp must hold {CODES} pump currents, one a code")
        scalars = dict(fref=self.fref, vdd=self.vdd, v_tap=self.v_tap, r_tap=self.r_tap,
                       r=self.r, c1=self.c1, c2=self.c2, t_reset=self.t_reset)
        for name, x in list(scalars.items()) + [(f"icp[{k}]", i) for k, i in enumerate(self.icp)]:
            if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
                raise ValueError(f"{name} must be a positive number, not {x!r}")
        if not isinstance(self.t_div, (int, float)) or not math.isfinite(self.t_div) or self.t_div < 0:
            raise ValueError(f"t_div must be a delay >= 0, not {self.t_div!r}")
        for name in ("tau_tune", "c_tune", "t_pfd"):
            x = getattr(self, name)
            if not isinstance(x, (int, float)) or not math.isfinite(x) or x < 0:
                raise ValueError(f"{name} must be a number >= 0, not {x!r}")
        if self.t_div4 is not None and (not isinstance(self.t_div4, (int, float))
                                        or not 0 < self.t_div4 < self.tref):
            raise ValueError(f"t_div4 must be a delay inside a reference period, not "
                             f"{self.t_div4!r}")
        if self.t_div + self.t_pfd >= self.tref:
            raise ValueError("t_div and t_pfd together must stay within a reference period")
        if self.c_tune > 0 and self.tau_tune == 0:
            raise ValueError("c_tune loads vctrl through the tuning port: it needs tau_tune > 0")
        if not 0 < self.compliance < self.vdd / 2:
            raise ValueError("compliance must lie inside half the supply")
        if abs(self.mismatch) >= 1:
            raise ValueError("mismatch is a fraction of Icp")
        if (self.charge_e is None) != (self.charge_q is None) or (
                (self.charge_e is None) != (self.charge_code is None)):
            raise ValueError("charge_e, charge_q and charge_code go together")
        if self.charge_e is not None:
            e = np.asarray(self.charge_e, dtype=float)
            q = np.asarray(self.charge_q, dtype=float)
            if e.ndim != 1 or e.shape != q.shape or e.size < 3:
                raise ValueError("charge_e and charge_q must be vectors of one length >= 3")
            if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
                raise ValueError("charge curve: non-finite values")
            if np.any(np.diff(e) <= 0) or np.any(np.diff(q) <= 0):
                raise ValueError("charge curve: error and charge must both rise")
            if not q[0] < 0 < q[-1]:
                raise ValueError("charge curve: no zero inside the measured errors")
            if self.charge_code not in range(CODES):
                raise ValueError(f"charge_code {self.charge_code!r} is not a pump code")
        for n, code in self.cp_default.items():
            if n not in RATIOS or not 0 <= code < CODES:
                raise ValueError(f"cp_default {n}: {code} is not a ratio and a code")

    @property
    def tref(self):
        return 1.0 / self.fref

    @property
    def v_lo(self):
        return self.compliance

    @property
    def v_hi(self):
        return self.vdd - self.compliance

    # tuning
    def splines(self):
        if self._splines is None:
            v = np.asarray(self.tune_v, dtype=float)
            self._splines = [CubicSpline(v, np.asarray(fb, dtype=float), bc_type="not-a-knot")
                             for fb in self.tune_f]
        return self._splines

    def tuning(self, band):
        """A fast scalar f(v), Kvco(v) of one band: the cubic spline, linear past its ends."""
        return Tuning(self.splines()[band], self.tune_v)

    def f_vco(self, band, v):
        return self.tuning(band).f(v)

    def kvco(self, band, v):
        return self.tuning(band).k(v)

    def lock_point(self, ratio, band=None):
        """(band, vctrl) where the VCO gives ratio x fref: the given band, or the band whose
        lock vctrl lies nearest the middle of the window."""
        target = ratio * self.fref
        bands = range(BANDS) if band is None else [band]
        best = None
        mid = 0.5 * (self.v_lo + self.v_hi)
        for b in bands:
            v = self.tuning(b).solve(target)
            if v is None:
                continue
            if best is None or abs(v - mid) < abs(best[1] - mid):
                best = (b, v)
        if best is None:
            raise ValueError(f"no band reaches {target / 1e9:.3f} GHz")
        return best

    # pump and PFD charge a comparison
    def pump_charge(self, err, code):
        """Net charge (C) a comparison with fb late by err, from the measured curve scaled to
        the code; past the curve's ends it goes on at the code's current."""
        if self.charge_e is None:
            return self.icp[code] * err
        scale = self.icp[code] / self.icp[self.charge_code]
        e, q = self.charge_e, self.charge_q
        if err <= e[0]:
            return scale * q[0] + self.icp[code] * (err - e[0])
        if err >= e[-1]:
            return scale * q[-1] + self.icp[code] * (err - e[-1])
        return scale * float(np.interp(err, e, q))

    def static_error(self):
        """fb lateness at which the net charge is zero."""
        if self.charge_e is None:
            return 0.0
        return float(np.interp(0.0, self.charge_q, self.charge_e))

    def pump_gain(self, code):
        """Small-signal charge a comparison per second of error at the static error."""
        if self.charge_e is None:
            return self.icp[code]
        e, q = np.asarray(self.charge_e), np.asarray(self.charge_q)
        k = int(np.searchsorted(q, 0.0))
        slope = (q[k] - q[k - 1]) / (e[k] - e[k - 1])
        return float(slope * self.icp[code] / self.icp[self.charge_code])

    # files
    def to_dict(self):
        d = asdict(self)
        d["cp_default"] = {str(k): v for k, v in self.cp_default.items()}
        return d

    def to_json(self, path):
        with open(path, "w") as fh:
            json.dump(self.to_dict(), fh, indent=1)

    @classmethod
    def from_dict(cls, d):
        unknown = set(d) - set(cls.__dataclass_fields__)
        if unknown:
            raise ValueError(f"unknown block figures: {sorted(unknown)}")
        missing = [k for k in REQUIRED if k not in d]
        if missing:
            raise ValueError(f"missing block figures: {missing}")
        return cls(**d)

    @classmethod
    def from_json(cls, path):
        with open(path) as fh:
            return cls.from_dict(json.load(fh))

    @classmethod
    def typical(cls):
        """Typical schematic figures: tuning from the vco bench (build/tuning/spec/vco/typ); the
        filter, the pump's DC currents, its charge curve at code 4 and the /32 lock point, the
        reset pulse, the divider delay, the PFD's delay and the tuning port at the /31 lock point
        from the model bench at typ; div4's clock to output delay from the refbuf bench at typ."""
        icp4 = 136.25e-6
        return cls(
            corner="typ",
            source="schematic: vco bench and model bench at typ",
            fref=500e6,
            vdd=1.2,
            tune_v=[0.3, 0.375, 0.45, 0.525, 0.6, 0.675, 0.75, 0.825, 0.9],
            tune_f=[[x * 1e6 for x in row] for row in TYP_TUNING_MHZ],
            v_tap=0.6075,
            r_tap=3432.0,
            icp=[icp4 * dac_scale(c) / dac_scale(4) for c in range(CODES)],
            r=2254.0,
            c1=90.92e-12,
            c2=5.521e-12,
            t_reset=144.2e-12,
            t_div=259.3e-12,
            charge_e=[x * 1e-12 for x in TYP_CHARGE_PS],
            charge_q=[x * 1e-15 for x in TYP_CHARGE_FC],
            charge_code=4,
            tau_tune=0.948e-9,
            c_tune=0.388e-12,
            t_pfd=211.8e-12,
            t_div4=264e-12,
        )


class Tuning:
    """f(v) and Kvco(v) of one band as plain Python, for the time loop's inner steps."""

    def __init__(self, spline, v):
        self.x = [float(a) for a in v]
        self.c = [[float(spline.c[j, i]) for j in range(4)] for i in range(len(self.x) - 1)]
        self.f_lo = float(spline(self.x[0]))
        self.f_hi = float(spline(self.x[-1]))
        self.k_lo = float(spline(self.x[0], 1))
        self.k_hi = float(spline(self.x[-1], 1))

    def f(self, v):
        x = self.x
        if v <= x[0]:
            return self.f_lo + self.k_lo * (v - x[0])
        if v >= x[-1]:
            return self.f_hi + self.k_hi * (v - x[-1])
        i = bisect_right(x, v) - 1
        a, b, c, d = self.c[i]
        h = v - x[i]
        return ((a * h + b) * h + c) * h + d

    def k(self, v):
        x = self.x
        if v <= x[0]:
            return self.k_lo
        if v >= x[-1]:
            return self.k_hi
        i = bisect_right(x, v) - 1
        a, b, c, _ = self.c[i]
        h = v - x[i]
        return (3 * a * h + 2 * b) * h + c

    def solve(self, f_target):
        """vctrl inside the table where f = f_target, or None."""
        if not self.f_lo <= f_target <= self.f_hi:
            return None
        lo, hi = self.x[0], self.x[-1]
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self.f(mid) < f_target:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


# vco bench at typ, MHz; rows are bands 0..7 at vctrl 0.3..0.9 V in 75 mV steps
TYP_TUNING_MHZ = [
    [14550.31, 14592.78, 14646.96, 14709.28, 14777.34, 14847.32, 14913.02, 14961.64, 14991.18],
    [14791.70, 14836.26, 14893.02, 14958.51, 15029.96, 15103.50, 15171.82, 15222.50, 15253.96],
    [15043.90, 15090.74, 15150.29, 15219.17, 15294.30, 15371.61, 15442.78, 15495.72, 15529.27],
    [15310.62, 15360.00, 15422.47, 15494.99, 15574.03, 15655.34, 15729.18, 15784.31, 15820.19],
    [15597.73, 15649.95, 15715.74, 15792.32, 15875.78, 15961.49, 16038.47, 16096.28, 16134.74],
    [15894.80, 15950.13, 16019.26, 16100.05, 16187.99, 16277.87, 16357.39, 16417.62, 16458.89],
    [16207.46, 16266.20, 16339.02, 16424.24, 16517.08, 16611.15, 16693.40, 16756.31, 16800.61],
    [16539.68, 16602.12, 16678.87, 16768.53, 16866.31, 16963.80, 17047.93, 17113.35, 17160.87],
]

# net charge a comparison against fb lateness, code 4 at vctrl 0.711 V
TYP_CHARGE_PS = [-170, -60, -15, 0, 15, 60, 170]
TYP_CHARGE_FC = [-23.79, -11.53, -3.20, 0.85, 4.60, 12.73, 27.16]
