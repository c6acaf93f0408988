"""Measurements of the pump bench. Each raises MeasureError on bad input."""

from __future__ import annotations

import re

import numpy as np

from .pump import charge_per_cycle
from .wave import MeasureError, _positive, _same_length, _scalar, _time_axis, _vector, crossings

__all__ = ["cycle_windows", "edge_offsets", "cycle_charges", "ripple_amplitude", "spur_dbc",
           "linear_zero", "network_from"]


def cycle_windows(starts, period):
    """The windows [s, s + period) as a checked array of starts: strictly increasing, none
    overlapping the next."""
    s = _vector(starts, "starts")
    period = _positive(period, "period", "cycle_windows")
    if s.size > 1 and np.any(np.diff(s) < period * (1 - 1e-9)):
        raise MeasureError("cycle_windows: windows overlap or are out of order")
    return s, period


def edge_offsets(t, ref, fb, level, starts, period):
    """fb's rising crossing of `level` minus ref's, in each window [s, s + period). Each window
    must hold exactly one rising crossing of each signal. Positive when fb lags ref."""
    t = _time_axis(t)
    ref = _vector(ref, "ref")
    fb = _vector(fb, "fb")
    _same_length(t, ref, "t", "ref")
    _same_length(t, fb, "t", "fb")
    s, period = cycle_windows(starts, period)
    if s[0] < t[0] or s[-1] + period > t[-1]:
        raise MeasureError(f"edge_offsets: windows [{s[0]:.6g}, {s[-1] + period:.6g}] outside "
                           f"the record [{t[0]:.6g}, {t[-1]:.6g}]")
    level = _scalar(level, "level")
    out = []
    edges = {n: crossings(t, v, level, "rise", allow_none=True) for n, v in (("ref", ref), ("fb", fb))}
    for a in s:
        got = {}
        for n, e in edges.items():
            inside = e[(e >= a) & (e < a + period)]
            if inside.size != 1:
                raise MeasureError(f"edge_offsets: {inside.size} rising edges of {n} in the "
                                   f"window from {a:.6g}")
            got[n] = inside[0]
        out.append(got["fb"] - got["ref"])
    return np.array(out)


def cycle_charges(t, i, starts, period):
    """Net charge of the current i over each window [s, s + period): positive when i, the
    current into a node, adds charge to it."""
    s, period = cycle_windows(starts, period)
    return np.array([charge_per_cycle(t, i, a, period, 1) for a in s])


def linear_zero(x, y):
    """Where the least-squares line through the points (x, y) crosses zero, and the largest
    distance of a point from that line as a share of the span of y. Needs 2 points or more with
    distinct x and a slope that is not zero."""
    x = _vector(x, "x", 2)
    y = _vector(y, "y", 2)
    _same_length(x, y, "x", "y")
    if np.ptp(x) == 0:
        raise MeasureError("linear_zero: all x are equal")
    slope, icpt = np.polyfit(x, y, 1)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise MeasureError("linear_zero: the line is flat")
    span = np.ptp(y)
    resid = np.max(np.abs(y - (slope * x + icpt))) / span if span > 0 else 0.0
    return float(-icpt / slope), float(resid)


def ripple_amplitude(t, v, freq, t_from, cycles, points=256):
    """Amplitude of the component of v at freq over `cycles` whole periods from t_from, with
    an offset and a straight-line drift fitted alongside (v resampled at `points` a period)."""
    t = _time_axis(t)
    v = _vector(v, "v")
    _same_length(t, v, "t", "v")
    freq = _positive(freq, "freq", "ripple_amplitude")
    a = _scalar(t_from, "t_from")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"ripple_amplitude: cycles must be a whole number >= 1, got {cycles!r}")
    b = a + int(cycles) / freq
    if a < t[0] or b > t[-1] * (1 + 1e-9):
        raise MeasureError(f"ripple_amplitude: window [{a:.6g}, {b:.6g}] outside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}]")
    n = int(cycles) * int(points)
    tu = a + (b - a) * np.arange(n) / n
    vu = np.interp(tu, t, v)
    w = 2 * np.pi * freq * (tu - a)
    basis = np.column_stack([np.ones(n), (tu - a) / (b - a), np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(basis, vu, rcond=None)
    return float(np.hypot(coef[2], coef[3]))


def spur_dbc(kvco_hz_per_v, v1, fref):
    """Reference spur in dBc from a control ripple of amplitude v1 at fref:
    20 log10(Kvco v1 / (2 fref)), the narrow-band FM sideband."""
    kvco = _positive(kvco_hz_per_v, "kvco", "spur_dbc")
    v1 = _positive(v1, "v1", "spur_dbc")
    fref = _positive(fref, "fref", "spur_dbc")
    return float(20 * np.log10(kvco * v1 / (2 * fref)))


def _instance_nodes(words):
    """Nodes of one netlist instance line split into words (comments gone, continuations
    joined): x lines up to their cell name, before the first key=value word; r, c and l lines
    their two nodes."""
    kind = words[0][0].lower()
    if kind == "x":
        k = next((n for n, w in enumerate(words) if "=" in w), len(words))
        if k < 3:
            raise MeasureError(f"netlist: instance {words[0]} has no nodes")
        return words[1:k - 1]
    if kind in "rcl":
        if len(words) < 4:
            raise MeasureError(f"netlist: {words[0]} is not a two-node element")
        return words[1:3]
    raise MeasureError(f"netlist: cannot read the nodes of {words[0]}")


def network_from(netlist_text, subckt, start, stop):
    """The instance lines of `.subckt subckt` that connect to node `start` through nodes other
    than those in `stop` (rails and nodes that the caller ties down): the passive network that
    a pin sees, e.g. a VCO's varactors and their feeds behind vctrl. Returns (ports, lines),
    ports being the subcircuit's port list."""
    from .spice import _logical_lines
    lines = _logical_lines(netlist_text)
    heads = [k for k, ln in enumerate(lines)
             if re.match(rf"^\.subckt\s+{re.escape(subckt)}(\s|$)", ln, re.I)]
    if len(heads) != 1:
        raise MeasureError(f"network_from: {len(heads)} definitions of .subckt {subckt}, expected 1")
    ports = [w for w in lines[heads[0]].split()[2:] if "=" not in w]
    body = []
    for ln in lines[heads[0] + 1:]:
        if re.match(r"^\.ends\b", ln, re.I):
            break
        if ln.startswith("."):
            raise MeasureError(f"network_from: {subckt} holds a control line: {ln}")
        body.append(ln)
    else:
        raise MeasureError(f"network_from: .subckt {subckt} has no .ends")
    if start not in ports:
        raise MeasureError(f"network_from: {start} is no port of {subckt}")
    stop = set(stop)
    nodes = [(ln, set(_instance_nodes(re.sub(r"\s*=\s*", "=", ln).split()))) for ln in body]
    reached, todo, kept = {start}, [start], set()
    while todo:
        node = todo.pop()
        for k, (ln, ns) in enumerate(nodes):
            if k in kept or node not in ns:
                continue
            kept.add(k)
            for n in ns - reached - stop:
                reached.add(n)
                todo.append(n)
    if not kept:
        raise MeasureError(f"network_from: nothing in {subckt} connects to {start}")
    return ports, [nodes[k][0] for k in sorted(kept)]
