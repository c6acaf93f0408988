"""Measurements of the PFD and charge pump bench: the width of the PFD's pulses, the level at
which a complementary switch drive crosses, the net charge the pump delivers a reference cycle,
the phase at which that charge is zero, and the sign of the pump's response to a phase error.

Like pllmeas.wave, every function checks its input and raises MeasureError with a message that
names the problem; none returns zero or NaN in place of a failure. Units are the caller's.
"""

from __future__ import annotations

import numpy as np

from .figures import _spans
from .wave import (MeasureError, _positive, _same_length, _scalar, _time_axis, _vector, _window,
                   crossings)

__all__ = ["pulse_widths", "crossing_levels", "charge_per_cycle", "interpolated_zero",
           "charge_sign_ok"]

ROUNDING = 1e-6   # share of a window by which its ends may miss the record's (times rounded)


def pulse_widths(t, v, level, t_from=None, t_to=None, hyst=0.0):
    """Widths of the high pulses of v that lie whole in [t_from, t_to] (default: the record):
    from each rising crossing of `level` to the next falling one (e.g. a PFD's up or dn pulses
    at half the supply). A pulse cut by either end of the window is left out. Returns an array
    of widths in record order.

    Raises MeasureError on bad input or when no whole pulse lies in the window.
    """
    t = _time_axis(t)
    v = _vector(v, "v")
    _same_length(t, v, "t", "v")
    a = t[0] if t_from is None else _scalar(t_from, "t_from")
    b = t[-1] if t_to is None else _scalar(t_to, "t_to")
    if not b > a:
        raise MeasureError(f"pulse_widths: empty window [{a:.6g}, {b:.6g}]")
    rises = crossings(t, v, level, "rise", hyst=hyst, allow_none=True)
    falls = crossings(t, v, level, "fall", hyst=hyst, allow_none=True)
    starts = rises[rises >= a]
    widths = _spans(starts, falls)
    ends = starts[:widths.size] + widths
    widths = widths[ends <= b]
    if not widths.size:
        raise MeasureError(
            f"pulse_widths: no whole pulse above {level:.6g} in [{a:.6g}, {b:.6g}] "
            f"({rises.size} rising and {falls.size} falling crossings in the record)")
    return widths


def crossing_levels(t, a, b, t_from=None, t_to=None):
    """Where two complementary signals cross (a = b) in [t_from, t_to] (default: the record),
    both ways, e.g. the gates of a steering pair, whose current changes over there. Returns
    (times, levels) in record order, each level the mean of a and b interpolated at the time.

    Raises MeasureError on bad input or when a and b do not cross in the window.
    """
    t = _time_axis(t)
    a = _vector(a, "a")
    b = _vector(b, "b")
    _same_length(t, a, "t", "a")
    _same_length(t, b, "t", "b")
    lo = t[0] if t_from is None else _scalar(t_from, "t_from")
    hi = t[-1] if t_to is None else _scalar(t_to, "t_to")
    if not hi > lo:
        raise MeasureError(f"crossing_levels: empty window [{lo:.6g}, {hi:.6g}]")
    d = a - b
    times = np.sort(np.concatenate([crossings(t, d, 0.0, edge, allow_none=True)
                                    for edge in ("rise", "fall")]))
    times = times[(times >= lo) & (times <= hi)]
    if not times.size:
        raise MeasureError(f"crossing_levels: a and b do not cross in [{lo:.6g}, {hi:.6g}]")
    return times, 0.5 * (np.interp(times, t, a) + np.interp(times, t, b))


def charge_per_cycle(t, i, t_from, period, cycles):
    """Net charge a cycle: the integral of the current i (trapezoidal, ends interpolated) over
    `cycles` whole periods from t_from, divided by cycles. The sign is the current's: with i
    the current into a node, positive when the node gains charge.

    A window end that passes the record's end (or start) by no more than ROUNDING of the window
    is taken as that end: rounding, not a run cut short. Raises MeasureError on bad input, a
    period that is not positive, a cycle count that is not a whole number >= 1, or a window
    that the record does not cover (a run cut short).
    """
    t = _time_axis(t)
    i = _vector(i, "i")
    _same_length(t, i, "t", "i")
    period = _positive(period, "period", "charge_per_cycle")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"charge_per_cycle: cycles must be a whole number >= 1, got {cycles!r}")
    a = _scalar(t_from, "t_from")
    b = a + cycles * period
    # the rounding of a + cycles * period and of the record's times is no run cut short
    slack = ROUNDING * (b - a)
    a = t[0] if t[0] - slack <= a < t[0] else a
    b = t[-1] if t[-1] < b <= t[-1] + slack else b
    tw, (iw,) = _window(t, a, b, [i], "charge_per_cycle")
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / cycles)


def interpolated_zero(x, y):
    """The x at which y is zero, by linear interpolation between the closest pair of
    neighbouring points (in x order) whose y values have opposite signs or touch zero (e.g. the
    phase lead at which a pump's net charge a cycle is zero, from runs at several leads). The
    points may come in any order; of two bracketing pairs equally close, the one at lower x.

    Raises MeasureError with fewer than 2 points, unequal lengths, a non-finite value, two
    points at one x, or a y that never changes sign.
    """
    x = _vector(x, "x", 2)
    y = _vector(y, "y", 2)
    _same_length(x, y, "x", "y")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise MeasureError("interpolated_zero: two points at one x")
    bracket = np.flatnonzero(y[:-1] * y[1:] <= 0)
    if not bracket.size:
        raise MeasureError("interpolated_zero: y does not change sign over the points: "
                           + ", ".join(f"{a:.6g}: {b:.6g}" for a, b in zip(x, y)))
    k = bracket[int(np.argmin(x[bracket + 1] - x[bracket]))]
    xa, xb, ya, yb = x[k], x[k + 1], y[k], y[k + 1]
    return float(xa if ya == yb else xa - ya * (xb - xa) / (yb - ya))


def charge_sign_ok(q_lag, q_zero, q_lead):
    """1 when the pump answers a phase error the right way: the net charge with the reference
    leading is positive (up raises vctrl), with it lagging negative, and the in-phase charge lies
    strictly between them; else 0. Raises MeasureError on a value that is not a finite number."""
    q_lag = _scalar(q_lag, "q_lag")
    q_zero = _scalar(q_zero, "q_zero")
    q_lead = _scalar(q_lead, "q_lead")
    return int(q_lead > 0 > q_lag and q_lead > q_zero > q_lag)
