"""Measurements of the loop bench.

Like pllmeas.wave, every function checks its input and raises MeasureError with a message that
names the problem; none returns zero or NaN in place of a failure.
"""

from __future__ import annotations

import numpy as np

from .pump import pulse_widths
from .wave import MeasureError, _scalar, _vector, crossings, edge_pairs_error

__all__ = ["lock_vctrl", "errors_from_first_pair", "cycles_between", "cycles_per_period",
           "correction_from_pair",
           "first_comparison", "release_edge", "reference_delay", "source_moves", "next_edge",
           "corrections", "settled"]


def lock_vctrl(coef, f_target, vmin, vmax):
    """The vctrl in [vmin, vmax] where the quadratic f(v) = c2 v^2 + c1 v + c0 (coef = (c2, c1, c0),
    numpy.polyfit's order) meets f_target; of two roots, the one nearest the window's centre.
    Raises MeasureError when no root lies in the window."""
    c = _vector(coef, "coef", 3)
    if c.size != 3:
        raise MeasureError(f"coef: 3 coefficients expected, got {c.size}")
    f_target = _scalar(f_target, "f_target")
    vmin, vmax = _scalar(vmin, "vmin"), _scalar(vmax, "vmax")
    if not vmax > vmin:
        raise MeasureError(f"empty window [{vmin}, {vmax}]")
    roots = np.roots([c[0], c[1], c[2] - f_target])
    real = [float(x.real) for x in roots if abs(x.imag) <= 1e-9 * max(1.0, abs(x.real))]
    inside = [x for x in real if vmin <= x <= vmax]
    if not inside:
        raise MeasureError(f"f(v) does not reach {f_target:.6g} within [{vmin}, {vmax}]")
    mid = 0.5 * (vmin + vmax)
    return min(inside, key=lambda x: abs(x - mid))


def errors_from_first_pair(ref_edges, fb_edges, t_end=None):
    """edge_pairs_error from the first reference edge that has a feedback edge within half a
    reference period (start-up edges before it are left out); every later reference edge must have
    one, except those within half a period of the record's end t_end whose partner would lie past
    it. Returns (t_ref, err), err = t_fb - t_ref."""
    ref = _vector(ref_edges, "ref_edges", 2)
    fb = _vector(fb_edges, "fb_edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))
    first = next((k for k, tr in enumerate(ref) if np.min(np.abs(fb - tr)) < half), None)
    if first is None or ref.size - first < 2:
        raise MeasureError("fewer than two reference edges paired with feedback edges")
    ref = ref[first:]
    if t_end is not None:
        t_end = _scalar(t_end, "t_end")
        while ref.size and ref[-1] > t_end - half and not np.any(np.abs(fb - ref[-1]) < half):
            ref = ref[:-1]
        if ref.size < 2:
            raise MeasureError("fewer than two reference edges paired with feedback edges")
    return edge_pairs_error(ref, fb)


def _crossings_over(t, v, edges, level, hyst):
    """(edges, rising crossings of v) once the edges are checked against the record."""
    e = _vector(edges, "edges", 2)
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edges: not strictly increasing")
    t = _vector(t, "t", 2)
    if e[0] < t[0] or e[-1] > t[-1]:
        raise MeasureError("edges outside the record")
    return e, crossings(t, v, level, "rise", hyst=hyst)


def _counts(cr, e):
    return np.array([np.count_nonzero((cr >= a) & (cr < b)) for a, b in zip(e[:-1], e[1:])])


def cycles_between(t, v, edges, level=0.0, hyst=0.0):
    """Rising crossings of `level` by v in each interval [edges[k], edges[k+1]): e.g. VCO cycles
    (of tank_p - tank_n) a feedback period. Raises MeasureError with fewer than two edges or
    when the record does not cover them."""
    e, cr = _crossings_over(t, v, edges, level, hyst)
    return _counts(cr, e)


def cycles_per_period(t, v, edges, level=0.0, hyst=0.0):
    """cycles_between with every edge moved back by one shift, so that the edges sit half a
    cycle from v's rising crossings on average. A feedback edge that lands on a crossing (the
    divider's delay a whole number of VCO cycles) would otherwise count that cycle in one period
    or the next by a few fs of jitter; a swallowed or extra cycle still moves one period's count.
    The edges' mean phase comes from those with a crossing on either side. Raises MeasureError as
    cycles_between does, and when fewer than two edges have crossings on both sides."""
    e, cr = _crossings_over(t, v, edges, level, hyst)
    k = np.searchsorted(cr, e, side="right")
    inside = (k >= 1) & (k < cr.size)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two edges have a crossing before and after them")
    k = k[inside]
    frac = (e[inside] - cr[k - 1]) / (cr[k] - cr[k - 1])
    phase = np.angle(np.mean(np.exp(2j * np.pi * frac))) / (2 * np.pi)
    period = float(np.median(np.diff(cr)))
    return _counts(cr, e - ((phase - 0.5) % 1.0) * period)


def correction_from_pair(err_lag, q_lag, err_lead, q_lead):
    """True when two runs from opposite errors correct the right way: the run whose feedback lags
    (err = fb - ref > 0) puts more charge into the filter than the run whose feedback leads.
    Judging the difference cancels whatever charge both runs share (a preset off its lock point).
    Raises MeasureError unless err_lag > 0 > err_lead, or when the charges are equal."""
    e1, e2 = _scalar(err_lag, "err_lag"), _scalar(err_lead, "err_lead")
    q1, q2 = _scalar(q_lag, "q_lag"), _scalar(q_lead, "q_lead")
    if not e1 > 0 > e2:
        raise MeasureError(f"correction_from_pair: errors {e1:.4g} and {e2:.4g} are not a lag "
                           "and a lead")
    if q1 == q2:
        raise MeasureError("correction_from_pair: equal charges decide nothing")
    return bool(q1 > q2)


def first_comparison(t, up, dn, level, t_from, span, hyst=0.0):
    """Widths (up, dn) of the first comparison at or after t_from: the first whole pulse of each,
    whose rising edges must lie within `span` of each other (one comparison, e.g. half a
    reference period). Their difference up - dn is the comparison's phase error fb - ref.
    Raises MeasureError when either pulse is missing or they belong to different comparisons."""
    span = _scalar(span, "span")
    if span <= 0:
        raise MeasureError(f"first_comparison: span must be > 0, got {span}")
    starts, widths = [], []
    for name, v in (("up", up), ("dn", dn)):
        try:
            w = pulse_widths(t, v, level, t_from=t_from, hyst=hyst)[0]
        except MeasureError as exc:
            raise MeasureError(f"first_comparison: no {name} pulse ({exc})") from None
        rises = crossings(t, v, level, "rise", hyst=hyst)
        starts.append(rises[rises >= t_from][0])
        widths.append(float(w))
    if abs(starts[0] - starts[1]) > span:
        raise MeasureError(f"first_comparison: up starts at {starts[0]:.6g} and dn at "
                           f"{starts[1]:.6g}, more than {span:.3g} apart")
    return widths[0], widths[1]


def release_edge(fb_edges, counts, n, t_min, settled=2):
    """Index k of the feedback edge that the first comparison after a release may use: the first
    edge at or after t_min whose `settled` feedback periods just before it each count n cycles.
    counts[j] is the count of the period from fb_edges[j] to fb_edges[j + 1]. Raises MeasureError
    when no edge qualifies (the divider never counts n over `settled` periods in a row)."""
    e = _vector(fb_edges, "fb_edges", 2)
    c = np.asarray(counts)
    if c.ndim != 1 or c.size != e.size - 1:
        raise MeasureError(f"release_edge: {c.size} counts for {e.size} edges")
    t_min = _scalar(t_min, "t_min")
    if isinstance(settled, bool) or int(settled) != settled or settled < 1:
        raise MeasureError(f"release_edge: settled must be a positive whole number, got {settled!r}")
    for k in range(int(settled), e.size):
        if e[k] >= t_min and np.all(c[k - int(settled):k] == n):
            return k
    raise MeasureError(f"release_edge: no feedback edge after {t_min:.6g} follows {settled} "
                       f"periods of {n} cycles (counts {c.tolist()})")


def reference_delay(source_first, period, ref_edges, t_from):
    """Delay from the reference source's edges (source_first + k period) to the reference edges
    at the PFD, as the median over the edges at or after t_from (start-up edges left out).
    Raises MeasureError with no edge there or a delay over one period."""
    t0, per = _scalar(source_first, "source_first"), _scalar(period, "period")
    r = _vector(ref_edges, "ref_edges", 1)
    r = r[r >= _scalar(t_from, "t_from")]
    if r.size == 0:
        raise MeasureError("reference_delay: no reference edge in the window")
    k = np.floor((r - t0) / per)
    d = float(np.median(r - (t0 + k * per)))
    if not 0 <= d < per:
        raise MeasureError(f"reference_delay: {d:.4g} is not within one period")
    return d


def _low(t, td, period, high):
    return (t - td) % period > high


def source_moves(td_old, td_new, period, t0, high, guard=20e-12, most=None):
    """Steps [(t, td), ...] that move a pulse source's delay from td_old to td_new (mod period)
    after t0 without a jump in its level: each step comes at a time when the source is low both
    before and after it (low once its phase (t - td) mod period exceeds `high`, the rise, width
    and fall), at least `guard` inside either low phase, and moves the delay by at most `most`
    (a quarter period unless given). Returns [] when the delays already agree."""
    per = _scalar(period, "period")
    high, guard = _scalar(high, "high"), _scalar(guard, "guard")
    if not 0 < high < per or guard < 0 or high + 2 * guard >= per:
        raise MeasureError(f"source_moves: a high time of {high:.4g} and guard {guard:.4g} leave "
                           f"no low phase in a period of {per:.4g}")
    most = per / 4 if most is None else _scalar(most, "most")
    low = per - high - 2 * guard
    if not 0 < most < low:
        raise MeasureError(f"source_moves: a step of {most:.4g} does not fit a low phase of "
                           f"{low:.4g}")
    td, t = _scalar(td_old, "td_old"), _scalar(t0, "t0")
    shift = (_scalar(td_new, "td_new") - td + per / 2) % per - per / 2
    steps = int(np.ceil(abs(shift) / most - 1e-12))
    moves = []
    for k in range(steps):
        nxt = td + shift / steps
        # the next time at least guard into both low phases
        grid = t + np.arange(0.0, 2 * per, per / 2000)
        ok = [x for x in grid
              if _low(x - guard, td, per, high) and _low(x + guard, td, per, high)
              and _low(x - guard, nxt, per, high) and _low(x + guard, nxt, per, high)]
        if not ok:
            raise MeasureError(f"source_moves: no common low phase for delays {td:.6g} and "
                               f"{nxt:.6g}")
        t, td = ok[0], nxt
        moves.append((float(t), float(td)))
    return moves


def next_edge(edges, t_min, settled=3, regular=0.01):
    """The first edge at or after t_min that continues a run of edges at the mean spacing of the
    last `settled` periods. Returns (time, spacing). Raises MeasureError with fewer edges, or
    when those periods differ by more than the share `regular` of their mean."""
    e = _vector(edges, "edges", int(settled) + 1)
    last = np.diff(e[-int(settled) - 1:])
    spacing = float(np.mean(last))
    if spacing <= 0 or np.ptp(last) > regular * spacing:
        raise MeasureError(f"next_edge: the last periods {last.tolist()} are not regular")
    t_min = _scalar(t_min, "t_min")
    k = max(0, int(np.ceil((t_min - e[-1]) / spacing - 1e-9)))
    return float(e[-1] + k * spacing), spacing


def corrections(q_lag, q_lead):
    """(lag right, lead right, difference right) for the net pump charges of a run started with
    the feedback late (it must charge the filter up) and one started with it early (down)."""
    q1, q2 = _scalar(q_lag, "q_lag"), _scalar(q_lead, "q_lead")
    return bool(q1 > 0), bool(q2 < 0), bool(q1 > q2)


def settled(t_ref, err, last_n, back, spread, move):
    """True when a phase error has settled: its last last_n values span at most `spread`, and
    their mean lies within `move` of the mean of the last_n values that ended `back` (s)
    earlier. The second test keeps the flat top of an overshoot from reading as settled.
    Raises MeasureError when the record is too short to tell."""
    t = _vector(t_ref, "t_ref", 2)
    e = _vector(err, "err", 2)
    if t.size != e.size:
        raise MeasureError("settled: times and errors differ in length")
    n = int(last_n)
    back, spread, move = _scalar(back, "back"), _scalar(spread, "spread"), _scalar(move, "move")
    earlier = np.flatnonzero(t <= t[-1] - back)
    if n < 2 or e.size < n or earlier.size < n:
        raise MeasureError(f"settled: {e.size} errors do not hold {n} now and {n} from "
                           f"{back:.3g} s before")
    now = e[-n:]
    before = e[earlier[-1] - n + 1:earlier[-1] + 1]
    return bool(np.ptp(now) <= spread and abs(np.mean(now) - np.mean(before)) <= move)
