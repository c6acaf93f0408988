"""Block figures from the model bench's simulations."""
import numpy as np
from scipy.optimize import least_squares

from pllmeas.wave import MeasureError, crossings

FIT_TOL = 0.01


def filter_from_impedance(f, z, r_bias=np.inf):
    """R, C1 and C2 of the filter from its impedance at vctrl, Y = 1/Z - 1/r_bias =
    s C2 + s C1 / (1 + s R C1). Returns (r, c1, c2, worst relative misfit)."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 6:
        raise MeasureError("filter fit: frequency and impedance must be equal vectors of >= 6")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(f <= 0):
        raise MeasureError("filter fit: non-finite or non-positive samples")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("filter fit: frequencies must rise")
    w = 2 * np.pi * f
    y = 1 / z - 1 / r_bias
    if np.any(y.imag <= 0):
        raise MeasureError("filter fit: the impedance is not capacitive at every frequency")
    c_total = y.imag[0] / w[0]
    c2 = y.imag[-1] / w[-1]
    r = 1 / max(y.real[-1], 1e-12)
    guess = np.log([r, max(c_total - c2, 1e-15), max(c2, 1e-16)])

    def model(x):
        rr, cc1, cc2 = np.exp(x)
        s = 1j * w
        return s * cc2 + s * cc1 / (1 + s * rr * cc1)

    def misfit(x):
        d = (model(x) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    sol = least_squares(misfit, guess, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(model(sol.x) - y) / np.abs(y)))
    r, c1, c2 = np.exp(sol.x)
    if worst > FIT_TOL:
        raise MeasureError(f"filter fit: misfit {worst * 100:.2f}% (R {r:.4g}, C1 {c1:.4g}, "
                           f"C2 {c2:.4g}): the impedance is not a series R-C1 with C2 across")
    return float(r), float(c1), float(c2), worst


def pump_gain(q_late, q_zero, q_early, step):
    """Effective pump current (A) and its up and down sides from the net charge a cycle with
    fb late by `step`, in phase, and early by `step`: late must give charge up (> 0)."""
    for name, q in (("late", q_late), ("zero", q_zero), ("early", q_early)):
        if not np.isfinite(q):
            raise MeasureError(f"pump gain: charge {name} is not a number")
    if step <= 0:
        raise MeasureError("pump gain: the step must be positive")
    if not q_late > q_zero > q_early:
        raise MeasureError(f"pump gain: charges {q_late:.3g} > {q_zero:.3g} > {q_early:.3g} "
                           "do not hold: the pump corrects the wrong way")
    up = (q_late - q_zero) / step
    dn = (q_zero - q_early) / step
    return 0.5 * (up + dn), up, dn


def traced_delay(t_last, stages):
    """Delay from the first stage's edge to the last stage's edge at t_last, following each
    edge back to the last edge of the stage before it. stages: edge-time arrays, first stage
    first, the last stage's own edges left out."""
    tx = t_last
    for edges in reversed(stages):
        before = edges[edges < tx]
        if before.size == 0:
            raise MeasureError("divider delay: an edge with no cause before it")
        tx = before[-1]
    return t_last - tx


def divider_delay(t, tank, o1, o2, clk4, fb, vdd, t_from):
    """Mean delay from the tank's rising zero crossing to the fb edge it causes: fb rises on
    clk4, clk4 on cell 2's falling output, cell 2 on cell 1's rising output, cell 1 on the tank.
    Returns (mean, spread) over the fb edges after t_from."""
    fb_edges = crossings(t, fb, vdd / 2, "rise", hyst=0.1 * vdd)
    fb_edges = fb_edges[fb_edges > t_from]
    if fb_edges.size < 2:
        raise MeasureError(f"divider delay: {fb_edges.size} fb edges after {t_from:.3g} s")
    stages = [crossings(t, tank, 0.0, "rise", hyst=0.05),
              crossings(t, o1, 0.0, "rise", hyst=0.02),
              crossings(t, o2, 0.0, "fall", hyst=0.02),
              crossings(t, clk4, vdd / 2, "rise", hyst=0.1 * vdd)]
    delays = np.array([traced_delay(x, stages) for x in fb_edges])
    return float(np.mean(delays)), float(np.ptp(delays))


def charge_cycles(t, i, t_from, period, cycles):
    """Mean charge a period of the current i over `cycles` periods from t_from."""
    q = []
    for k in range(cycles):
        a, b = t_from + k * period, t_from + (k + 1) * period
        if b > t[-1] * (1 + 1e-9):
            raise MeasureError("charge: the record ends before the last period")
        m = (t >= a) & (t <= b)
        tt = np.concatenate([[a], t[m], [b]])
        ii = np.concatenate([[np.interp(a, t, i)], i[m], [np.interp(b, t, i)]])
        q.append(np.trapezoid(ii, tt))
    return float(np.mean(q))


def search_band(f_tap, target):
    """The band whose frequency at the ladder tap lies nearest the target: where the binary
    search and its neighbour compare end."""
    f_tap = np.asarray(f_tap, dtype=float)
    if f_tap.ndim != 1 or f_tap.size < 2 or not np.all(np.isfinite(f_tap)):
        raise MeasureError("band search: tap frequencies must be a finite vector")
    if np.any(np.diff(f_tap) <= 0):
        raise MeasureError("band search: tap frequencies must rise with the band")
    return int(np.argmin(np.abs(f_tap - target)))


def margin(value, lo=None, hi=None):
    """Distance of value inside its limits (the nearer one); negative outside."""
    d = []
    if lo is not None:
        d.append(value - lo)
    if hi is not None:
        d.append(hi - value)
    if not d:
        raise ValueError("margin: no limit")
    return min(d)
