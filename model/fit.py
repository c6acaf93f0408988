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
    delays = divider_delays(t, tank, o1, o2, clk4, fb, vdd, t_from)
    return float(np.mean(delays)), float(np.ptp(delays))


def divider_delays(t, tank, o1, o2, clk4, fb, vdd, t_from):
    """divider_delay's delay of each fb edge after t_from, in order."""
    fb_edges = crossings(t, fb, vdd / 2, "rise", hyst=0.1 * vdd)
    fb_edges = fb_edges[fb_edges > t_from]
    if fb_edges.size < 2:
        raise MeasureError(f"divider delay: {fb_edges.size} fb edges after {t_from:.3g} s")
    stages = [crossings(t, tank, 0.0, "rise", hyst=0.05),
              crossings(t, o1, 0.0, "rise", hyst=0.02),
              crossings(t, o2, 0.0, "fall", hyst=0.02),
              crossings(t, clk4, vdd / 2, "rise", hyst=0.1 * vdd)]
    return np.array([traced_delay(x, stages) for x in fb_edges])


def div4_delays(t, clk, q_i, q_q, vdd, t_from):
    """div4's delay from each rising clock edge to the output edge it causes, over the output
    edges (q_i or q_q, rising or falling) after t_from. An output edge more than half a clock
    period after the last rising clock edge is not that edge's, and fails."""
    level, hyst = vdd / 2, 0.1 * vdd
    rise = crossings(t, clk, level, "rise", hyst=hyst, allow_none=True)
    out = np.sort(np.concatenate([crossings(t, q, level, edge, hyst=hyst, allow_none=True)
                                  for q in (q_i, q_q) for edge in ("rise", "fall")]))
    out = out[out > t_from]
    if out.size < 2 or rise.size < 2:
        raise MeasureError(f"div4 delay: {out.size} output edges after {t_from:.3g} s and "
                           f"{rise.size} clock edges")
    half = 0.5 * float(np.median(np.diff(rise)))
    delays = []
    for x in out:
        before = rise[rise < x]
        if before.size == 0 or x - before[-1] > half:
            raise MeasureError(f"div4 delay: the output edge at {x:.4g} s has no rising clock "
                               "edge within half a period before it")
        delays.append(x - before[-1])
    return np.array(delays)


SETTLE_RATIO_MAX = 0.8


def settled(values, resolution):
    """The value that a figure measured once a period tends to while it settles geometrically,
    from its last three values (Aitken's extrapolation), ringing or not: x3 + d2 r / (1 - r),
    with d1 and d2 the last two steps and r = d2 / d1. A last step within `resolution` counts as settled.
    Returns (value, r)."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 3 or not np.all(np.isfinite(x)):
        raise MeasureError("settling: three or more finite values are needed")
    d1, d2 = x[-2] - x[-3], x[-1] - x[-2]
    if abs(d2) <= resolution:
        return float(x[-1]), 0.0
    r = d2 / d1 if d1 != 0 else np.inf
    if not 0 < abs(r) < SETTLE_RATIO_MAX:
        raise MeasureError(f"settling: steps of {d1:.4g} and then {d2:.4g} do not shrink by a "
                           "steady ratio")
    return float(x[-1] + d2 * r / (1 - r)), float(r)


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


def lagged(t, v, tau):
    """v (linear between samples) through a first-order lag tau, starting settled."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if tau == 0:
        return v.copy()
    out = np.empty_like(v)
    out[0] = v[0]
    h = np.diff(t)
    a = np.exp(-h / tau)
    # the exact response to a ramp over each sample interval
    with np.errstate(invalid="ignore", divide="ignore"):
        ramp = np.where(h > 0, 1 - tau * (1 - a) / np.where(h > 0, h, 1), 0.0)
    for k in range(1, v.size):
        out[k] = a[k - 1] * out[k - 1] + (1 - a[k - 1]) * v[k - 1] + ramp[k - 1] * (v[k] - v[k - 1])
    return out


PORT_MIN_STEP = 5e-3
PORT_MIN_CYCLES = 40
PORT_TAU_MAX = 5e-9
PORT_RMS_MAX = 2e-3


def tuning_port(t, tank, vctrl, i_in, t_from, t_step):
    """The VCO's tuning port from a run whose vctrl steps at t_step: the lag tau (s) between
    vctrl and the frequency, the frequency's slope across the step (Hz/V) and the charge that
    the port takes a volt (F). The tank's phase (its rising zero crossings after t_from) is
    fitted by f0 t + drift t^2 / 2 + K times the integral of vctrl through the lag, for the tau
    with the least misfit. i_in is the current into the vctrl pin.
    Returns (tau, kvco, c_port, rms misfit in cycles)."""
    from scipy.optimize import minimize_scalar

    t = np.asarray(t, dtype=float)
    for name, x in (("tank", tank), ("vctrl", vctrl), ("current", i_in)):
        x = np.asarray(x, dtype=float)
        if x.shape != t.shape or not np.all(np.isfinite(x)):
            raise MeasureError(f"tuning port: {name} must be finite and as long as the time")
    if not (np.all(np.isfinite(t)) and np.all(np.diff(t) >= 0)):
        raise MeasureError("tuning port: time must be finite and rising")
    if not t[0] <= t_from < t_step < t[-1]:
        raise MeasureError("tuning port: the fit must start before the step, inside the record")
    vctrl = np.asarray(vctrl, dtype=float)
    i_in = np.asarray(i_in, dtype=float)
    edges = crossings(t, np.asarray(tank, dtype=float), 0.0, "rise", hyst=0.05)
    edges = edges[edges > t_from]
    if edges.size < PORT_MIN_CYCLES or np.sum(edges < t_step) < PORT_MIN_CYCLES / 4:
        raise MeasureError(f"tuning port: {edges.size} tank cycles after {t_from:.3g} s, too few "
                           "on one side of the step")
    before = np.interp(t_from, t, vctrl)
    dv = vctrl[-1] - before
    if abs(dv) < PORT_MIN_STEP:
        raise MeasureError(f"tuning port: vctrl moved {dv * 1e3:.2f} mV, too small a step")
    cycles = np.arange(edges.size, dtype=float)
    # time in ns and vctrl in V ns keep the columns of the fit alike in size
    x = (edges - edges[0]) * 1e9

    def fitted(tau):
        vt = lagged(t, vctrl - before, tau)
        area = np.concatenate([[0.0], np.cumsum(0.5 * (vt[1:] + vt[:-1]) * np.diff(t))]) * 1e9
        a = np.column_stack([np.ones_like(x), x, 0.5 * x * x, np.interp(edges, t, area)])
        coef, *_ = np.linalg.lstsq(a, cycles, rcond=None)
        return coef, float(np.sqrt(np.mean((cycles - a @ coef) ** 2))), vt

    taus = np.linspace(0.0, PORT_TAU_MAX, 51)
    misfits = [fitted(x0)[1] for x0 in taus]
    k = int(np.argmin(misfits))
    if k == taus.size - 1:
        raise MeasureError(f"tuning port: no lag up to {PORT_TAU_MAX * 1e9:.1f} ns fits")
    lo, hi = taus[max(k - 1, 0)], taus[k + 1]
    tau = float(minimize_scalar(lambda x0: fitted(x0)[1], bounds=(lo, hi), method="bounded",
                                options=dict(xatol=1e-13)).x)
    coef, rms, vt = fitted(tau)
    if rms > PORT_RMS_MAX:
        raise MeasureError(f"tuning port: the tank's phase misses the fit by {rms:.2g} cycles rms")
    kvco = float(coef[3]) * 1e9
    if kvco <= 0:
        raise MeasureError("tuning port: the frequency does not rise with vctrl")
    m = t >= t_from
    charge = np.trapezoid(i_in[m], t[m])
    c_port = float(charge / (vt[-1] - vt[m][0]))
    if c_port < 0:
        raise MeasureError("tuning port: the pin gives charge back as vctrl rises")
    return tau, kvco, c_port, rms


def pfd_delay(t, ref, fb, upb, dn, vdd, t_from, t_to):
    """Mean delays from the PFD's inputs to its pump switches between t_from and t_to: ref
    rising to upb falling, and fb rising to dn rising, each to the first such edge after it.
    Returns (up delay, dn delay)."""
    level, hyst = vdd / 2, 0.1 * vdd
    out = []
    for name_in, x_in, name_out, x_out, edge in (("ref", ref, "upb", upb, "fall"),
                                                 ("fb", fb, "dn", dn, "rise")):
        inputs = crossings(t, x_in, level, "rise", hyst=hyst)
        outputs = crossings(t, x_out, level, edge, hyst=hyst)
        inputs = inputs[(inputs >= t_from) & (inputs < t_to)]
        if inputs.size == 0:
            raise MeasureError(f"pfd delay: no {name_in} edge between {t_from:.3g} and "
                               f"{t_to:.3g} s")
        delays = []
        for x in inputs:
            after = outputs[outputs > x]
            if after.size == 0:
                raise MeasureError(f"pfd delay: no {name_out} edge after the {name_in} edge at "
                                   f"{x:.4g} s")
            delays.append(after[0] - x)
        out.append(float(np.mean(delays)))
    return tuple(out)
