"""Measurements of the loop bench: the lock vctrl from a fitted tuning curve, the errors from the
first paired reference edge on, cycles counted between feedback edges, and the sign of the pump's
correction.

Like pllmeas.wave, every function checks its input and raises MeasureError with a message that
names the problem; none returns zero or NaN in place of a failure.
"""

from __future__ import annotations

import numpy as np

from .wave import MeasureError, _scalar, _vector, crossings, edge_pairs_error

__all__ = ["lock_vctrl", "errors_from_first_pair", "cycles_between", "correction_ok"]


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


def errors_from_first_pair(ref_edges, fb_edges):
    """edge_pairs_error from the first reference edge that has a feedback edge within half a
    reference period (start-up edges before it are left out); every later reference edge must have
    one. Returns (t_ref, err), err = t_fb - t_ref."""
    ref = _vector(ref_edges, "ref_edges", 2)
    fb = _vector(fb_edges, "fb_edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))
    first = next((k for k, tr in enumerate(ref) if np.min(np.abs(fb - tr)) < half), None)
    if first is None or ref.size - first < 2:
        raise MeasureError("fewer than two reference edges paired with feedback edges")
    return edge_pairs_error(ref[first:], fb)


def cycles_between(t, v, edges, level=0.0, hyst=0.0):
    """Rising crossings of `level` by v in each interval [edges[k], edges[k+1]): e.g. VCO cycles
    (of tank_p - tank_n) a feedback period. Raises MeasureError with fewer than two edges or
    when the record does not cover them."""
    e = _vector(edges, "edges", 2)
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edges: not strictly increasing")
    t = _vector(t, "t", 2)
    if e[0] < t[0] or e[-1] > t[-1]:
        raise MeasureError("edges outside the record")
    cr = crossings(t, v, level, "rise", hyst=hyst)
    return np.array([np.count_nonzero((cr >= a) & (cr < b)) for a, b in zip(e[:-1], e[1:])])


def correction_ok(mean_err, dv_integrator):
    """True when the pump's integrating node moved the way that reduces the phase error: up
    (dv > 0) when the feedback lags (mean err = fb - ref > 0), down when it leads. A zero error or
    a node that did not move decides nothing and raises MeasureError."""
    e = _scalar(mean_err, "mean_err")
    d = _scalar(dv_integrator, "dv_integrator")
    if e == 0 or d == 0:
        raise MeasureError(f"correction sign undecided (mean error {e}, node moved {d})")
    return bool(np.sign(e) == np.sign(d))
