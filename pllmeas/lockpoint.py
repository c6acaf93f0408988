"""A VCO's lock point from a few runs: the band by its frequency at one vctrl, then vctrl by
secant."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .wave import MeasureError

__all__ = ["band_line", "next_vctrl", "LockPoint", "lock_search"]


def band_line(bands, freqs, count):
    """Every band's frequency (bands 0 to count - 1) at one vctrl, from runs in two or more of
    them. The bank adds equal steps of capacitance to one tank, so 1/f^2 is taken as a line in
    the band index; the probed bands keep their measured frequencies."""
    b = np.asarray(bands, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if b.ndim != 1 or f.ndim != 1 or b.size != f.size or b.size < 2:
        raise MeasureError("band_line: two or more bands, each with one frequency, are needed")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("band_line: frequencies must be finite and positive")
    whole = np.all(b == np.round(b)) and np.all((b >= 0) & (b < count))
    if not whole or np.unique(b).size != b.size:
        raise MeasureError(f"band_line: bands must be distinct whole numbers from 0 to {count - 1}")
    slope, offset = np.polyfit(b, 1 / f**2, 1)
    if slope >= 0:
        raise MeasureError("band_line: the frequency does not rise with the band")
    y = offset + slope * np.arange(count)
    if np.any(y <= 0):
        raise MeasureError("band_line: the line through the probes leaves the bands' range")
    line = 1 / np.sqrt(y)
    line[b.astype(int)] = f
    return line


def next_vctrl(points, target, slope, window):
    """The next vctrl toward target from the runs so far (points, (vctrl, f) in order): on the
    chord of the last two, or from a lone point along slope (Hz/V); held inside window."""
    if len(points) < 1:
        raise MeasureError("next_vctrl: no run to start from")
    v1, f1 = points[-1]
    if len(points) > 1:
        v0, f0 = points[-2]
        if v1 == v0:
            raise MeasureError(f"next_vctrl: two runs at {v1:.4f} V")
        slope = (f1 - f0) / (v1 - v0)
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError(f"next_vctrl: tuning slope {slope / 1e9:.4g} GHz/V, the frequency must "
                           "rise with vctrl")
    lo, hi = window
    return float(min(max(v1 + (target - f1) / slope, lo), hi))


@dataclass
class LockPoint:
    """One target's band and its runs in that band, (vctrl, f) in order; the last is the lock
    point."""

    target: float
    band: int
    f_probe: float
    runs: list = field(default_factory=list)

    @property
    def vctrl(self):
        return self.runs[-1][0]

    @property
    def freq(self):
        return self.runs[-1][1]

    @property
    def error(self):
        return self.freq - self.target


def lock_search(measure, targets, v_probe, probes, count, choose, slope, window, tolerance,
                runs, doubt=0.0):
    """Each target frequency's lock point, every band's frequency at v_probe, and the bands
    measured there.

    measure([(band, vctrl), ...]) runs the VCO at each and returns the frequencies, in order.
    The probe bands run at v_probe first, and choose(f_probe, target) picks each target's band
    from the line through them (band_line). Where the target lies within doubt (Hz) of the
    line's midpoint between that band and its neighbour, both run at v_probe too and the choice
    is made again on what they measured. vctrl then follows next_vctrl from the band's frequency
    at v_probe, along slope and then on the chord of its own runs, until a run is within
    tolerance of the target. MeasureError when a target is not met within `runs` runs in its
    band, or when it lies beyond the window."""
    lo, hi = window
    if not lo <= v_probe <= hi:
        raise MeasureError(f"lock_search: the probes' {v_probe:.4f} V lies outside {lo:.3f} to "
                           f"{hi:.3f} V")
    if tolerance <= 0 or runs < 1 or doubt < 0:
        raise MeasureError("lock_search: tolerance and runs must be positive, doubt not negative")
    measured = dict(zip(probes, checked(measure, [(b, v_probe) for b in probes])))
    line = band_line(list(measured), list(measured.values()), count)

    # neighbour compare, beside the first runs of the targets in no doubt
    points, compare = {}, []
    for x in targets:
        b = choose(line, x)
        n = b + 1 if x > line[b] else b - 1
        if 0 <= n < count and abs(x - 0.5 * (line[b] + line[n])) < doubt:
            compare += [k for k in (b, n) if k not in measured and k not in compare]
            points[x] = None
        else:
            points[x] = LockPoint(x, b, float(line[b]))
    first = [x for x in targets if points[x] is not None]
    asks = [(k, v_probe) for k in compare]
    asks += [step(points[x], v_probe, slope, window, runs, tolerance) for x in first]
    got = checked(measure, asks) if asks else []
    measured.update(zip(compare, got))
    for x, (_, v), f in zip(first, asks[len(compare):], got[len(compare):]):
        points[x].runs.append((v, f))
    f_probe = line.copy()
    for k, f in measured.items():
        f_probe[k] = f
    for x in targets:
        if points[x] is None:
            band = choose(f_probe, x)
            points[x] = LockPoint(x, band, float(f_probe[band]))

    # secant
    pending = [x for x in targets if not points[x].runs or abs(points[x].error) > tolerance]
    while pending:
        asks = [step(points[x], v_probe, slope, window, runs, tolerance) for x in pending]
        for x, (_, v), f in zip(pending, asks, checked(measure, asks)):
            points[x].runs.append((v, f))
        pending = [x for x in pending if abs(points[x].error) > tolerance]
    return points, f_probe, sorted(measured)


def step(p, v_probe, slope, window, runs, tolerance):
    """The next run (band, vctrl) of one target's search."""
    x = p.target
    if len(p.runs) >= runs:
        raise MeasureError(f"lock_search: {x / 1e9:.4f} GHz not within {tolerance / 1e6:g} MHz "
                           f"after {runs} runs in band {p.band}, last {p.freq / 1e9:.4f} GHz at "
                           f"{p.vctrl:.4f} V")
    v = next_vctrl(p.runs or [(v_probe, p.f_probe)], x, slope, window)
    if p.runs and v == p.vctrl:
        raise MeasureError(f"lock_search: {x / 1e9:.4f} GHz lies beyond band {p.band} at "
                           f"{v:.3f} V, the window's end")
    return p.band, v


def checked(measure, asks):
    got = [float(f) for f in measure(asks)]
    if len(got) != len(asks) or not all(np.isfinite(f) and f > 0 for f in got):
        raise MeasureError(f"lock_search: {len(asks)} runs gave {got}")
    return got
