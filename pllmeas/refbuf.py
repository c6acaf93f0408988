"""Terminal voltages of thin-oxide devices, a static output and an input-to-output delay."""

from __future__ import annotations

import re

import numpy as np

from .spice import _logical_lines
from .wave import MeasureError, _same_length, _scalar, _time_axis, _vector, crossings

__all__ = ["LV_MODELS", "lv_terminals", "max_terminal_voltage", "static_level", "edge_delay"]

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")


def _body(lines, subckt):
    starts = [k for k, ln in enumerate(lines)
              if re.match(rf"^\.subckt\s+{re.escape(subckt)}(\s|$)", ln, re.I)]
    if len(starts) != 1:
        raise MeasureError(
            f"lv_terminals: {len(starts)} definitions of .subckt {subckt}, expected 1")
    head = re.sub(r"\s*=\s*", "=", lines[starts[0]]).split()
    ports = [w.lower() for w in head[2:] if "=" not in w]
    body = []
    for ln in lines[starts[0] + 1:]:
        if re.match(r"^\.ends\b", ln, re.I):
            return ports, body
        if re.match(r"^\.subckt\b", ln, re.I):
            raise MeasureError(f"lv_terminals: .subckt inside {subckt}")
        body.append(ln)
    raise MeasureError(f"lv_terminals: .subckt {subckt} has no .ends")


def lv_terminals(netlist_text, subckt, instance, nets, models=LV_MODELS):
    """Every thin-oxide device of `.subckt subckt`, with the deck's node names of its d, g, s
    and b as placed by `instance` (the deck's instance name, e.g. xrb) on `nets` (the deck's
    nets in the subcircuit's port order).

    A port becomes its net; an internal node n becomes `instance.n`. Ground (0 or gnd) is
    returned as "0". Returns [(device, {terminal: node})] in netlist order.

    Raises MeasureError when the subcircuit is missing, defined twice or open, when the number
    of nets differs from its ports, when a device line of a listed model has other than four
    nodes, or when the subcircuit holds no device of the listed models.
    """
    lines = _logical_lines(netlist_text)
    ports, body = _body(lines, subckt)
    nets = [str(n).lower() for n in nets]
    if len(nets) != len(ports):
        raise MeasureError(f"lv_terminals: {subckt} has {len(ports)} ports, {len(nets)} nets given")
    where = dict(zip(ports, nets))
    models = {m.lower() for m in models}
    inst = instance.lower()
    out = []
    for ln in body:
        words = re.sub(r"\s*=\s*", "=", ln).lower().split()
        hits = [k for k, w in enumerate(words) if w in models]
        if not hits:
            continue
        k = hits[0]
        if not words[0].startswith("x") or k != 5 or any("=" in w for w in words[1:k]):
            raise MeasureError(f"lv_terminals: {subckt}: cannot read device line {ln!r}")
        nodes = []
        for n in words[1:5]:
            n = where.get(n, f"{inst}.{n}")
            nodes.append("0" if n in ("0", "gnd") else n)
        out.append((words[0], dict(zip(TERMINALS, nodes))))
    if not out:
        raise MeasureError(f"lv_terminals: {subckt} holds no {'/'.join(sorted(models))} device")
    return out


def max_terminal_voltage(t, volts, devices):
    """The largest voltage between any two terminals of any device over a record.

    t: the time axis; volts: {node: array} with every node that `devices` names (as
    lv_terminals returns them; node "0" is ground and need not be given).
    Returns (volts, device, (terminal, terminal), time), the terminals ordered so that the first
    is the higher. Raises MeasureError on a missing node, unequal lengths or non-finite values.
    """
    t = _time_axis(t)
    if not devices:
        raise MeasureError("max_terminal_voltage: no devices")
    zero = np.zeros(t.size)
    cache = {}

    def wave(node):
        if node == "0":
            return zero
        if node not in cache:
            if node not in volts:
                raise MeasureError(f"max_terminal_voltage: no record of node {node!r}")
            v = _vector(volts[node], node, 2)
            _same_length(t, v, "t", node)
            cache[node] = v
        return cache[node]

    best = (-1.0, None, None, None)
    for name, terms in devices:
        keys = list(terms)
        for i, a in enumerate(keys):
            for b in keys[i + 1:]:
                diff = wave(terms[a]) - wave(terms[b])
                k = int(np.argmax(np.abs(diff)))
                if abs(diff[k]) > best[0]:
                    pair = (a, b) if diff[k] >= 0 else (b, a)
                    best = (float(abs(diff[k])), name, pair, float(t[k]))
    return best


def static_level(t, v, vdd, t_from, band=0.1):
    """Whether v rests at one rail from t_from to the record's end: it stays within band * vdd
    of 0 or of vdd throughout. Returns (ok, level): ok 1 or 0, level "low", "high" or "none".
    Raises MeasureError with fewer than 2 samples in the window or a bad vdd."""
    t = _time_axis(t)
    v = _vector(v, "v")
    _same_length(t, v, "t", "v")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"static_level: vdd must be positive, got {vdd:.6g}")
    w = v[t >= _scalar(t_from, "t_from")]
    if w.size < 2:
        raise MeasureError(f"static_level: {w.size} samples after {t_from:.6g}")
    if w.max() <= band * vdd:
        return 1, "low"
    if w.min() >= (1 - band) * vdd:
        return 1, "high"
    return 0, "none"


def edge_delay(t, source, source_level, out, out_level, t_from):
    """Median delay from each rising crossing of out (at out_level) after t_from back to the
    latest rising crossing of source (at source_level) before it. Raises MeasureError when
    out has no rising crossing there with a source crossing before it."""
    t = _time_axis(t)
    source = _vector(source, "source")
    out = _vector(out, "out")
    _same_length(t, source, "t", "source")
    _same_length(t, out, "t", "out")
    s = crossings(t, source, source_level, "rise", allow_none=True)
    o = crossings(t, out, out_level, "rise", allow_none=True)
    o = o[o >= _scalar(t_from, "t_from")]
    j = np.searchsorted(s, o, side="left") - 1
    keep = j >= 0
    if not np.any(keep):
        raise MeasureError("edge_delay: no output edge after a source edge in the window")
    return float(np.median(o[keep] - s[j[keep]]))
