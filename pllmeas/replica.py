"""The charge pump's replica amplifier in benches: the pump cell with the amplifier's feedback
input and supply brought out, the margins of its loop gain, and the settling of vrep after the
pump's edges.
"""

from __future__ import annotations

import re

import numpy as np

from .wave import MeasureError, _positive, _same_length, _time_axis, _vector

__all__ = ["OPEN_PORTS", "open_replica", "loop_margins", "settling"]

OPEN_PORTS = ["vrep", "vfb", "vddr"]
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)


def _device(line):
    """(words, index of the model word) of an instance line, or None for other lines."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if not words or not words[0].lower().startswith("x"):
        return None
    k = next((n for n, w in enumerate(words) if "=" in w), len(words))
    return words, k - 1


def open_replica(netlist_text, cell="cp", name="cp_open"):
    """`.subckt cell` of the netlist as `.subckt name`, with OPEN_PORTS added to its ports: vrep
    itself; vfb, which takes every MOS gate that sat on vrep (the amplifier's feedback input);
    and vddr, which takes vdd in the replica group (from the comment line that starts
    `* replica` to the next blank line), so that the amplifier's own supply current can be read.

    Raises MeasureError when the cell is missing, defined twice or without .ends, holds a
    continuation line, has no MOS gate on vrep, no replica group, or no vdd in that group.
    """
    lines = netlist_text.splitlines()
    heads = [k for k, ln in enumerate(lines)
             if re.match(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", ln, re.I)]
    if len(heads) != 1:
        raise MeasureError(f"open_replica: {len(heads)} definitions of .subckt {cell}, expected 1")
    start = heads[0]
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"^\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise MeasureError(f"open_replica: .subckt {cell} has no .ends")
    body = lines[start + 1:end]
    if any(ln.lstrip().startswith("+") for ln in body):
        raise MeasureError(f"open_replica: .subckt {cell} has continuation lines, not read here")
    ports = lines[start].split()[2:]
    if any(p.lower() in OPEN_PORTS for p in ports):
        raise MeasureError(f"open_replica: {cell} already has a port named like {OPEN_PORTS}")

    first = next((k for k, ln in enumerate(body) if re.match(r"^\s*\*\s*replica", ln, re.I)), None)
    if first is None:
        raise MeasureError(f"open_replica: {cell} has no group headed '* replica'")
    last = next((k for k in range(first, len(body)) if not body[k].strip()), len(body))

    out, gates, supplies = [], 0, 0
    for k, ln in enumerate(body):
        dev = _device(ln.split("$")[0]) if not ln.lstrip().startswith("*") else None
        if dev is None:
            out.append(ln)
            continue
        words, model = dev
        nodes = words[1:model]
        if MOS.match(words[model]) and len(nodes) == 4 and nodes[1].lower() == "vrep":
            nodes[1] = "vfb"
            gates += 1
        if first <= k < last:
            supplies += sum(n.lower() == "vdd" for n in nodes)
            nodes = ["vddr" if n.lower() == "vdd" else n for n in nodes]
        out.append(" ".join([words[0], *nodes, *words[model:]]))
    if not gates:
        raise MeasureError(f"open_replica: no MOS gate of {cell} sits on vrep")
    if not supplies:
        raise MeasureError(f"open_replica: the replica group of {cell} has no device on vdd")
    return "\n".join([f".subckt {name} {' '.join(ports + OPEN_PORTS)}", *out, f".ends {name}", ""])


def loop_margins(f, loop):
    """(gain in dB at the lowest frequency, unity-gain frequency, phase margin in degrees) of a
    loop gain sampled at increasing frequencies f (Hz). loop is complex and written as the
    return ratio of a negative feedback loop, so it is near a positive real number at low
    frequency. The unity-gain frequency is the first fall of |loop| through 1 (interpolated in
    log f and dB); the margin is 180 degrees plus loop's phase there, unwrapped from the lowest
    frequency.

    Raises MeasureError on bad input, a loop whose lowest-frequency gain is not above 1 or
    whose phase there is over 45 degrees from 0 (positive feedback, or a sign swapped), or one
    that never falls through 1.
    """
    f = _time_axis(f, "f", min_len=3)
    if f[0] <= 0:
        raise MeasureError(f"loop_margins: frequencies must be > 0, the first is {f[0]:.6g}")
    loop = np.asarray(loop, dtype=complex)
    if loop.ndim != 1 or not np.all(np.isfinite(loop)):
        raise MeasureError("loop_margins: loop must be a 1-D sequence of finite values")
    _same_length(f, loop, "f", "loop")
    mag = np.abs(loop)
    if np.any(mag == 0):
        raise MeasureError("loop_margins: loop is zero at some frequency")
    db = 20 * np.log10(mag)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if db[0] <= 0:
        raise MeasureError(f"loop_margins: {db[0]:.2f} dB at {f[0]:.4g} Hz, no gain to lose")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop_margins: phase {phase[0]:.1f} deg at {f[0]:.4g} Hz: positive "
                           "feedback or a swapped sign")
    below = np.flatnonzero(db <= 0)
    if not below.size:
        raise MeasureError(f"loop_margins: the loop gain never falls to 1 (last "
                           f"{db[-1]:.2f} dB at {f[-1]:.4g} Hz)")
    k = below[0]
    x = db[k - 1] / (db[k - 1] - db[k])
    lf = np.log10(f[k - 1]) + x * (np.log10(f[k]) - np.log10(f[k - 1]))
    ugf = 10 ** lf
    margin = 180.0 + phase[k - 1] + x * (phase[k] - phase[k - 1])
    return float(db[0]), float(ugf), float(margin)


def settling(t, err, bounds, band):
    """(settling times, steps) of err in each window between consecutive times of `bounds`
    (e.g. the measured reference edges and the end of the last cycle). In each window err
    settles to its value at the window's end: the step is err's largest departure from that
    value, and the settling time runs from the window's start to the last time err is more
    than band from it (0 when it never is). Returns two arrays, one value a window.

    Raises MeasureError on bad input, a band that is not positive, fewer than two bounds,
    bounds that do not increase, or a window outside the record by more than a millionth of
    the span of bounds.
    """
    t = _time_axis(t)
    err = _vector(err, "err")
    _same_length(t, err, "t", "err")
    band = _positive(band, "band", "settling")
    bounds = _vector(bounds, "bounds", min_len=2)
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("settling: bounds must increase")
    # an end that misses the record by rounding alone is the record's end
    slack = 1e-6 * (bounds[-1] - bounds[0])
    if bounds[0] < t[0] - slack or bounds[-1] > t[-1] + slack:
        raise MeasureError(f"settling: bounds [{bounds[0]:.6g}, {bounds[-1]:.6g}] outside the "
                           f"record [{t[0]:.6g}, {t[-1]:.6g}]")
    times, steps = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        inside = (t >= a) & (t < b)
        tw, ew = t[inside], err[inside]
        if tw.size < 2:
            raise MeasureError(f"settling: fewer than two samples in [{a:.6g}, {b:.6g})")
        final = ew[-1]
        off = np.abs(ew - final)
        steps.append(off.max())
        out = np.flatnonzero(off > band)
        if not out.size:
            times.append(0.0)
            continue
        j = out[-1]
        # the crossing back into the band, between the last sample outside and the next
        t_in = tw[j] if j + 1 == tw.size else np.interp(
            band, [off[j + 1], off[j]], [tw[j + 1], tw[j]])
        times.append(t_in - a)
    return np.array(times), np.array(steps)
