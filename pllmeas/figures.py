"""Block figures built on the waveform measurements: peaks, edge times, spreads, the pump's
currents and the div4 quadrature check.

Like pllmeas.wave, every function checks its input and raises MeasureError with a message that
names the problem; none returns zero or NaN in place of a failure. Units are the caller's.
"""

from __future__ import annotations

import numpy as np

from .wave import (
    MeasureError,
    _positive,
    _same_length,
    _scalar,
    _time_axis,
    _vector,
    crossings,
    duty_cycle,
    frequency,
)

__all__ = [
    "frequency_fit",
    "least_peak",
    "edge_times",
    "spread_pct",
    "farthest",
    "up_down_mean",
    "mismatch_pct",
    "div4_check",
    "edge_charge",
]


def frequency_fit(t, v, level, t_from=None, hyst=0.0):
    """Frequency from the rising crossings of `level` at or after t_from: the inverse of the
    least-squares slope of crossing time against crossing count. Over a steady record it
    agrees with frequency() (count over span); it weighs every crossing, not the two end ones,
    so the interpolation error of single crossings averages down. Raises MeasureError with
    fewer than 3 crossings."""
    r = crossings(t, v, level, "rise", hyst=hyst, allow_none=True)
    if t_from is not None:
        r = r[r >= _scalar(t_from, "t_from")]
    if r.size < 3:
        raise MeasureError(f"frequency_fit: {r.size} rising crossings of {level:.6g}, at least 3 needed")
    n = np.arange(r.size) - 0.5 * (r.size - 1)
    period = float(np.sum(n * (r - r.mean())) / np.sum(n * n))
    return 1.0 / period


def least_peak(t, v, period, t_from=None):
    """Least single-ended peak of v over the whole periods at the end of the record.

    The window is the largest whole number of periods that ends at the last sample and starts
    at or after t_from (default: the first sample). Its mean is the time average of v over the
    window (trapezoidal, ends interpolated). In each period the peak above the mean is
    max(v) - mean and the peak below it is mean - min(v), taken over the samples inside the
    period and the interpolated values at its ends. Returns the least of all these peaks: a
    clipped side, an asymmetric swing or one weak period all show.

    Raises MeasureError on bad input, a period that is not positive, or a window shorter than
    one period.
    """
    t = _time_axis(t)
    v = _vector(v, "v")
    _same_length(t, v, "t", "v")
    period = _positive(period, "period", "least_peak")
    start = t[0] if t_from is None else _scalar(t_from, "t_from")
    start = max(start, t[0])
    t_end = t[-1]
    n = int(np.floor((t_end - start) / period * (1 + 1e-9)))
    if n < 1:
        raise MeasureError(
            f"least_peak: window {t_end - start:.6g} is shorter than one period {period:.6g}")
    edges = t_end - period * np.arange(n, -1, -1)
    edges[0] = max(edges[0], t[0])  # rounding: never before the record
    inside = (t > edges[0]) & (t < t_end)
    tw = np.concatenate(([edges[0]], t[inside], [t_end]))
    vw = np.concatenate(([np.interp(edges[0], t, v)], v[inside], [v[-1]]))
    mean = float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t_end - edges[0]))
    least = np.inf
    for a, b in zip(edges[:-1], edges[1:]):
        seg = np.concatenate(([np.interp(a, t, v)], v[(t > a) & (t < b)], [np.interp(b, t, v)]))
        least = min(least, seg.max() - mean, mean - seg.min())
    return float(least)


def edge_times(t, v, lo, hi, edge, hyst=0.0):
    """Transition times between the levels lo and hi (lo < hi) of every complete edge of one
    direction: for 'rise', from a rising crossing of lo to the next rising crossing of hi; for
    'fall', from a falling crossing of hi to the next falling crossing of lo (e.g. 20-80 %
    times with lo, hi = 0.2 and 0.8 of the swing).

    An edge is complete when the end level is crossed before the start level is crossed again
    the same way: an edge cut by either end of the record, or one that turns back between the
    levels, is left out. Returns an array of durations in record order.

    Raises MeasureError on bad input, lo >= hi, or no complete edge.
    """
    lo = _scalar(lo, "lo")
    hi = _scalar(hi, "hi")
    if not lo < hi:
        raise MeasureError(f"edge_times: lo {lo:.6g} must be below hi {hi:.6g}")
    if edge == "rise":
        first, last = lo, hi
    elif edge == "fall":
        first, last = hi, lo
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    a = crossings(t, v, first, edge, hyst=hyst, allow_none=True)
    b = crossings(t, v, last, edge, hyst=hyst, allow_none=True)
    out = _spans(a, b)
    if not out.size:
        raise MeasureError(
            f"edge_times: no complete {edge} edge from {first:.6g} to {last:.6g} "
            f"({a.size} start and {b.size} end crossings)")
    return out


def _spans(starts, ends):
    """Durations from each start to the first end after it, for the starts whose end comes
    before the next start (both arrays sorted); a start with no such end is left out."""
    out = []
    for k, ta in enumerate(starts):
        j = np.searchsorted(ends, ta, side="right")
        if j < ends.size and (k + 1 == starts.size or ends[j] < starts[k + 1]):
            out.append(ends[j] - ta)
    return np.array(out)


def spread_pct(values, nominal):
    """Spread of two or more values, (max - min) / nominal, in %. nominal must be > 0."""
    x = _vector(values, "values", 2)
    nominal = _positive(nominal, "nominal", "spread_pct")
    return float(100.0 * (x.max() - x.min()) / nominal)


def farthest(values, centre):
    """The value farthest from centre (e.g. the worst duty cycle against 0.5), with its sign
    kept; on a tie, the first. Raises MeasureError on no values or a non-finite one."""
    x = _vector(values, "values", 1)
    centre = _scalar(centre, "centre")
    return float(x[int(np.argmax(np.abs(x - centre)))])


def up_down_mean(i_up, i_dn):
    """Mean magnitude of a pump's up and down currents, each measured as the current into the
    node it drives: up must be positive (it charges the node) and down negative.
    Raises MeasureError on a current of the wrong sign (a swapped pump or probe)."""
    i_up = _scalar(i_up, "i_up")
    i_dn = _scalar(i_dn, "i_dn")
    if not (i_up > 0 and i_dn < 0):
        raise MeasureError(
            f"up_down_mean: up must charge (> 0) and down discharge (< 0); got {i_up:.6g}, {i_dn:.6g}")
    return 0.5 * (i_up - i_dn)


def mismatch_pct(i_up, i_dn):
    """Signed mismatch of the up and down current magnitudes, 200 (up - dn) / (up + dn), in %:
    positive when up is the larger. Raises MeasureError unless both are > 0."""
    i_up = _scalar(i_up, "i_up")
    i_dn = _scalar(i_dn, "i_dn")
    if not (i_up > 0 and i_dn > 0):
        raise MeasureError(f"mismatch_pct: magnitudes must be > 0; got {i_up:.6g}, {i_dn:.6g}")
    return 200.0 * (i_up - i_dn) / (i_up + i_dn)


DIV4_PERIOD_TOL = 0.01   # each output's period within 1 % of 4 input periods
DIV4_DUTY = (0.4, 0.6)   # each output's duty cycle strictly inside this range
DIV4_LAG_TOL = 0.05      # q_q's lag within 1/20 of a period of a quarter period


def div4_check(t, q_i, q_q, level, t_in):
    """Whether a divide-by-4 quadrature pair works: q_i and q_q each have a period of 4 t_in
    (within DIV4_PERIOD_TOL), a duty cycle inside DIV4_DUTY, and q_q's rising edges lag q_i's
    by a quarter of q_i's period (the mean lag, within DIV4_LAG_TOL of a period). A q_q that
    leads by a quarter lags by three quarters and fails.

    Returns (ok, note): ok is 1 or 0, note states the measured values; an output with fewer
    than 3 rising crossings of level gives (0, note), since a stopped divider is a result.
    Raises MeasureError on bad input (unequal lengths, non-finite values, t_in not positive).
    """
    t = _time_axis(t)
    q_i = _vector(q_i, "q_i")
    q_q = _vector(q_q, "q_q")
    _same_length(t, q_i, "t", "q_i")
    _same_length(t, q_q, "t", "q_q")
    t_in = _positive(t_in, "t_in", "div4_check")
    ui = crossings(t, q_i, level, "rise", allow_none=True)
    uq = crossings(t, q_q, level, "rise", allow_none=True)
    if ui.size < 3 or uq.size < 3:
        return 0, f"too few output edges ({ui.size} on q_i, {uq.size} on q_q)"
    pi = 1.0 / frequency(t, q_i, level)
    pq = 1.0 / frequency(t, q_q, level)
    di = duty_cycle(t, q_i, level)
    dq = duty_cycle(t, q_q, level)
    j = np.searchsorted(uq, ui, side="right")
    has_next = j < uq.size
    lag = float(np.mean(uq[j[has_next]] - ui[has_next])) / pi
    ok = (abs(pi / (4 * t_in) - 1) < DIV4_PERIOD_TOL and abs(pq / (4 * t_in) - 1) < DIV4_PERIOD_TOL
          and DIV4_DUTY[0] < di < DIV4_DUTY[1] and DIV4_DUTY[0] < dq < DIV4_DUTY[1]
          and abs(lag - 0.25) < DIV4_LAG_TOL)
    return int(ok), (f"period {pi * 1e9:.3f}/{pq * 1e9:.3f} ns, duty {di * 100:.1f}/{dq * 100:.1f} %, "
                     f"lag {lag:.3f} of a period")


def edge_charge(t, i, edges, span):
    """Mean charge of the current i over [edge, edge + span] for each edge time in edges (e.g.
    what a driver gives a load's input on each rising edge; divided by the swing, the load's
    capacitance). Raises MeasureError on bad input or an edge whose window leaves the record."""
    t = _time_axis(t)
    i = _vector(i, "i", 2)
    _same_length(t, i, "t", "i")
    e = _vector(edges, "edges", 1)
    span = _positive(span, "span", "edge_charge")
    q = []
    for a in e:
        b = a + span
        if a < t[0] or b > t[-1]:
            raise MeasureError(f"edge_charge: the window from {a:.6g} s leaves the record")
        m = (t > a) & (t < b)
        tt = np.concatenate([[a], t[m], [b]])
        ii = np.concatenate([[np.interp(a, t, i)], i[m], [np.interp(b, t, i)]])
        q.append(np.trapezoid(ii, tt))
    return float(np.mean(q))
