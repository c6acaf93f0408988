"""Waveform measurements for newtxpll benches. Each raises MeasureError on bad input."""

from __future__ import annotations

import io
import os

import numpy as np

__all__ = [
    "MeasureError",
    "read_wrdata",
    "crossings",
    "frequency",
    "edge_pairs_error",
    "phase_error_stats",
    "band_overlap_pct",
    "mean_power",
    "kvco",
    "duty_cycle",
]


class MeasureError(ValueError):
    """A measurement could not be made from the given input."""


# input checks


def _vector(x, what, min_len=1):
    """1-D finite float array with at least min_len samples."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{what}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{what}: {a.size} values, at least {min_len} needed")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise MeasureError(f"{what}: non-finite value {a[bad[0]]} at index {bad[0]}")
    return a


def _time_axis(t, what="t", min_len=2):
    """Non-decreasing time axis (equal consecutive times allowed, as ngspice writes them)."""
    t = _vector(t, what, min_len)
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        k = back[0]
        raise MeasureError(f"{what}: time goes back at index {k + 1} ({t[k]:.6g} -> {t[k + 1]:.6g})")
    if t[-1] <= t[0]:
        raise MeasureError(f"{what}: zero time span")
    return t


def _same_length(a, b, what_a, what_b):
    if a.size != b.size:
        raise MeasureError(f"{what_a} has {a.size} values but {what_b} has {b.size}")


def _scalar(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number ({x!r})") from None
    if not np.isfinite(x):
        raise MeasureError(f"{what}: not finite ({x})")
    return x


def _positive(x, what, func):
    """x as a float; MeasureError (naming func) unless it is a finite number > 0."""
    x = _scalar(x, what)
    if x <= 0:
        raise MeasureError(f"{func}: {what} must be > 0, got {x:.6g}")
    return x


def _window(t, t_from, t_to, ys, what):
    """The samples of each y in ys inside [t_from, t_to] (None: the record's end), with the
    values at both ends interpolated: (tw, [yw, ...]). Raises MeasureError, naming `what`, on an
    empty window or one outside the record."""
    a = t[0] if t_from is None else _scalar(t_from, "t_from")
    b = t[-1] if t_to is None else _scalar(t_to, "t_to")
    if not b > a:
        raise MeasureError(f"{what}: empty window [{a:.6g}, {b:.6g}]")
    if a < t[0] or b > t[-1]:
        raise MeasureError(
            f"{what}: window [{a:.6g}, {b:.6g}] outside record [{t[0]:.6g}, {t[-1]:.6g}]")
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    return tw, [np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)])) for y in ys]


# reading ngspice output


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    The file holds one header line of vector names and then whitespace-separated columns, the
    scale (time) first and then one column per vector. `names` is a list of vector names (a
    single string is taken as one name); each is matched against the header without regard to
    case, and a bare node name `out` also matches a header name `v(out)`.

    Returns (t, {name: array}) with the keys spelled as given in `names`.

    Raises MeasureError on a missing or empty file, a header with numbers in it (wr_vecnames
    not set), a line with the wrong number of columns (e.g. wr_singlescale not set, or complex
    data), a non-numeric or non-finite value, fewer than 2 samples, a decreasing time axis, or
    a name that is not in the header or appears in it twice. Equal consecutive times (ngspice
    writes them at breakpoints) are kept.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("read_wrdata: no vector names asked for")
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not an ASCII wrdata file ({exc})") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None

    all_lines = text.splitlines()
    hidx = next((n for n, ln in enumerate(all_lines) if ln.strip()), None)
    if hidx is None:
        raise MeasureError(f"{path}: empty file")
    hline, header = hidx + 1, all_lines[hidx].split()
    for word in header:
        try:
            float(word)
        except ValueError:
            continue
        raise MeasureError(
            f"{path}:{hline}: header holds a number ({word!r}); write with 'set wr_vecnames'")
    header_lc = [h.lower() for h in header]
    ncol = len(header)
    if ncol < 2:
        raise MeasureError(f"{path}:{hline}: header names {ncol} column; scale and a vector needed")

    # columns for the asked names, before the (possibly long) numeric parse
    cols = {}
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise MeasureError(f"read_wrdata: bad vector name {name!r}")
        key = name.strip().lower()
        hits = [k for k in range(1, ncol) if header_lc[k] == key]
        if not hits:
            hits = [k for k in range(1, ncol) if header_lc[k] == f"v({key})"]
        if not hits:
            raise MeasureError(f"{path}: no vector {name!r} in header {header[1:]}")
        if len(hits) > 1:
            raise MeasureError(f"{path}: vector {name!r} appears {len(hits)} times in the header")
        cols[name] = hits[0]

    body = all_lines[hidx + 1:]

    def data_lines():
        """(line number, words) of every non-blank data line: the slow path, for messages."""
        return [(hline + 1 + n, ln.split()) for n, ln in enumerate(body) if ln.strip()]

    def check_lines():
        data = data_lines()
        if len(data) < 2:
            raise MeasureError(f"{path}: {len(data)} data lines, at least 2 needed")
        for lineno, words in data:
            if len(words) != ncol:
                raise MeasureError(
                    f"{path}:{lineno}: {len(words)} columns, header has {ncol} "
                    "(write with 'set wr_singlescale', real vectors only)")
            for w in words:
                try:
                    float(w)
                except ValueError:
                    raise MeasureError(f"{path}:{lineno}: not a number: {w!r}") from None
        return data

    if sum(1 for ln in body[:3] if ln.strip()) < 2:
        check_lines()  # raises: too few data lines
    try:
        arr = np.loadtxt(io.StringIO("\n".join(body)), dtype=float, ndmin=2, comments=None)
    except ValueError as exc:
        check_lines()  # raises with the line number
        raise MeasureError(f"{path}: unreadable data ({exc})") from None  # pragma: no cover
    if arr.shape[1] != ncol or arr.shape[0] < 2:
        check_lines()
        raise MeasureError(f"{path}: data shape {arr.shape} does not fit the header")  # pragma: no cover
    bad = np.argwhere(~np.isfinite(arr))
    if bad.size:
        r, c = bad[0]
        raise MeasureError(f"{path}:{data_lines()[r][0]}: non-finite value in column {header[c]!r}")
    t = arr[:, 0].copy()
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        k = back[0]
        raise MeasureError(
            f"{path}:{data_lines()[k + 1][0]}: time goes back ({t[k]:.9g} -> {t[k + 1]:.9g})")
    if t[-1] <= t[0]:
        raise MeasureError(f"{path}: zero time span")
    return t, {name: arr[:, c].copy() for name, c in cols.items()}


# edges and frequency


def crossings(t, v, level, edge, hyst=0.0, allow_none=False):
    """Times where v crosses `level` on the given edge ('rise' or 'fall').

    A rising crossing is a real pass: the signal must have been below level - hyst/2 and then
    get above level + hyst/2 (hyst is the full width of a dead band centred on level; with
    hyst = 0, strictly below and then strictly above, so touching the level is no crossing).
    Its time is the last pass of `level` between those two samples, by linear interpolation
    between the samples around it. A falling crossing is the mirror image. Rises and falls of
    one signal alternate.

    Returns a sorted array. Raises MeasureError on bad input, and when no crossing is found
    unless allow_none is true.
    """
    t = _time_axis(t)
    v = _vector(v, "v")
    _same_length(t, v, "t", "v")
    level = _scalar(level, "level")
    hyst = _scalar(hyst, "hyst")
    if hyst < 0:
        raise MeasureError(f"hyst must be >= 0, got {hyst}")
    if edge == "rise":
        x, lv = v, level
    elif edge == "fall":
        x, lv = -v, -level
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    lo, hi = lv - hyst / 2, lv + hyst / 2

    state = np.where(x < lo, -1, np.where(x > hi, 1, 0))
    idx = np.flatnonzero(state)
    st = state[idx]
    m = np.flatnonzero((st[1:] == 1) & (st[:-1] == -1)) + 1
    if m.size == 0:
        if allow_none:
            return np.empty(0)
        raise MeasureError(
            f"no {edge} crossing of {level:.6g} (hyst {hyst:.3g}); "
            f"signal spans {v.min():.6g} .. {v.max():.6g}")
    j = idx[m]            # first sample above hi
    # sample pairs (k, k+1) that pass the level upward
    up = np.flatnonzero((x[:-1] <= lv) & (x[1:] > lv))
    pos = np.searchsorted(up, j, side="left") - 1
    k = up[pos]           # last upward pass before j; lies after the last sample below lo
    frac = (lv - x[k]) / (x[k + 1] - x[k])
    return t[k] + frac * (t[k + 1] - t[k])


def frequency(t, v, level, t_from=None, hyst=0.0, t_to=None):
    """Mean frequency from the rising crossings of `level` within [t_from, t_to] (default: the
    whole record): (count - 1) / (last - first). Raises MeasureError with fewer than 3 crossings."""
    r = crossings(t, v, level, "rise", hyst=hyst, allow_none=True)
    if t_from is not None:
        r = r[r >= _scalar(t_from, "t_from")]
    if t_to is not None:
        r = r[r <= _scalar(t_to, "t_to")]
    if r.size < 3:
        raise MeasureError(f"frequency: {r.size} rising crossings of {level:.6g}, at least 3 needed")
    span = r[-1] - r[0]
    if span <= 0:
        raise MeasureError("frequency: rising crossings span no time")
    return (r.size - 1) / span


def edge_pairs_error(ref_edges, fb_edges):
    """Pair every reference edge with the nearest feedback edge.

    The reference period T is the median spacing of the reference edges; a feedback edge is
    paired only if it lies strictly within T/2 of its reference edge. Returns (t_ref, err) with
    err = t_fb - t_ref: positive when the feedback lags the reference.

    Raises MeasureError with fewer than 2 reference edges, no feedback edges, edges not in
    increasing order, or a reference edge with no feedback edge within half a period.
    """
    ref = _vector(ref_edges, "ref_edges", 2)
    fb = _vector(fb_edges, "fb_edges", 1)
    if np.any(np.diff(ref) <= 0):
        raise MeasureError("ref_edges: not strictly increasing")
    if np.any(np.diff(fb) < 0):
        raise MeasureError("fb_edges: not in increasing order")
    half = 0.5 * float(np.median(np.diff(ref)))
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)]
    after = fb[np.clip(j, 0, fb.size - 1)]
    d_before = np.where(j > 0, before - ref, np.inf)
    d_after = np.where(j < fb.size, after - ref, np.inf)
    err = np.where(np.abs(d_after) <= np.abs(d_before), d_after, d_before)
    far = np.flatnonzero(~(np.abs(err) < half))
    if far.size:
        k = far[0]
        raise MeasureError(
            f"edge_pairs_error: {far.size} reference edge(s) with no feedback edge within "
            f"{half:.6g} (half a period); first at {ref[k]:.9g}")
    return ref.copy(), err


def phase_error_stats(t_ref, err, last_n):
    """Largest |err| and mean err over the last `last_n` reference cycles.

    Returns (worst_abs, mean): worst_abs >= 0, mean signed (positive: feedback lags).
    Raises MeasureError if fewer than last_n pairs are given or last_n < 1.
    """
    t_ref = _vector(t_ref, "t_ref", 1)
    err = _vector(err, "err", 1)
    _same_length(t_ref, err, "t_ref", "err")
    if isinstance(last_n, bool) or int(last_n) != last_n or last_n < 1:
        raise MeasureError(f"last_n must be a positive whole number, got {last_n!r}")
    last_n = int(last_n)
    if np.any(np.diff(t_ref) <= 0):
        raise MeasureError("t_ref: not strictly increasing")
    if err.size < last_n:
        raise MeasureError(f"phase_error_stats: {err.size} pairs, {last_n} asked for")
    w = err[-last_n:]
    return float(np.max(np.abs(w))), float(np.mean(w))


# bands, power, gain, duty


def band_overlap_pct(bands):
    """Least overlap of adjacent bands, as a share of the narrower band of each pair, in %.

    bands: [(fmin, fmax), ...] in band-code order, frequency either increasing or decreasing
    with the code (band centres must be strictly monotonic). A gap between neighbours gives a
    negative overlap. Returns (least_pct, i) where i indexes the pair (bands[i], bands[i+1]);
    on a tie, the lowest i.
    Raises MeasureError with fewer than 2 bands, a band with fmax <= fmin, or bands out of order.
    """
    try:
        b = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"bands: not a list of (fmin, fmax) pairs ({exc})") from None
    if b.ndim != 2 or b.shape[1] != 2:
        raise MeasureError(f"bands: expected (fmin, fmax) pairs, got shape {b.shape}")
    if b.shape[0] < 2:
        raise MeasureError(f"bands: {b.shape[0]} band(s), at least 2 needed")
    if not np.all(np.isfinite(b)):
        raise MeasureError("bands: non-finite value")
    lo, hi = b[:, 0], b[:, 1]
    bad = np.flatnonzero(hi <= lo)
    if bad.size:
        k = bad[0]
        raise MeasureError(f"bands: band {k} has fmax {hi[k]:.6g} <= fmin {lo[k]:.6g}")
    dc = np.diff(0.5 * (lo + hi))
    if not (np.all(dc > 0) or np.all(dc < 0)):
        raise MeasureError("bands: centres not monotonic in band-code order")
    overlap = np.minimum(hi[:-1], hi[1:]) - np.maximum(lo[:-1], lo[1:])
    narrower = np.minimum(hi[:-1] - lo[:-1], hi[1:] - lo[1:])
    pct = 100.0 * overlap / narrower
    i = int(np.argmin(pct))
    return float(pct[i]), i


def mean_power(t, v, i, t_from=None, t_to=None):
    """Mean power delivered by a supply source over [t_from, t_to] (default: the whole record).

    v is the source voltage (+ terminal to - terminal), i its ngspice branch current, positive
    INTO the + terminal; a supply delivering power has i < 0 and gives a positive result.
    Trapezoidal integration of -v*i on the (non-uniform) time axis; window ends that fall
    between samples are interpolated.
    Raises MeasureError on unequal lengths, a window outside the record, or an empty window.
    """
    t = _time_axis(t)
    v = _vector(v, "v")
    i = _vector(i, "i")
    _same_length(t, v, "t", "v")
    _same_length(t, i, "t", "i")
    tw, (vw, iw) = _window(t, t_from, t_to, [v, i], "mean_power")
    p = -vw * iw
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tw))
    return float(energy / (tw[-1] - tw[0]))


def kvco(vctrl, f):
    """Least-squares slope df/dvctrl (Hz/V when f is in Hz).
    Raises MeasureError with fewer than 2 points, unequal lengths or all vctrl equal."""
    x = _vector(vctrl, "vctrl", 2)
    y = _vector(f, "f", 2)
    _same_length(x, y, "vctrl", "f")
    dx = x - x.mean()
    sxx = float(np.sum(dx * dx))
    if sxx <= 0:
        raise MeasureError("kvco: all vctrl values are equal")
    return float(np.sum(dx * (y - y.mean())) / sxx)


def duty_cycle(t, v, level, hyst=0.0):
    """Share of time (0..1) that v spends above `level`, over whole periods only: from the
    first rising crossing to the last. Raises MeasureError with less than one whole period."""
    r = crossings(t, v, level, "rise", hyst=hyst, allow_none=True)
    if r.size < 2:
        raise MeasureError(f"duty_cycle: {r.size} rising crossings, at least 2 needed")
    f = crossings(t, v, level, "fall", hyst=hyst, allow_none=True)
    f = f[(f > r[0]) & (f < r[-1])]
    if f.size != r.size - 1:  # rises and falls alternate; anything else is a broken record
        raise MeasureError(f"duty_cycle: {f.size} falls between {r.size} rises")
    high = np.sum(f - r[:-1])
    return float(high / (r[-1] - r[0]))
