"""Divider chain measurements on edge times: counts a period, the modulus return, retiming,
settling, and the thin-oxide devices of the chain's leaves."""

from __future__ import annotations

import re

import numpy as np

from .refbuf import LV_MODELS, _body, lv_terminals
from .spice import _logical_lines
from .wave import MeasureError

__all__ = ["period_counts", "modulus_return", "sample_margin", "high_fractions", "follow_back",
           "divides", "settle_time", "chain_lv_devices"]


def _edges(x, what):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: not a list of finite edge times")
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise MeasureError(f"{what}: edge times are not increasing")
    return a


def period_counts(fb_rise, f_in, t_from):
    """Input cycles in each feedback period, from the first rising edge after t_from to the last.
    Raises MeasureError with fewer than two whole periods."""
    r = _edges(fb_rise, "fb rises")
    if not f_in > 0:
        raise MeasureError(f"period_counts: input frequency {f_in} is not positive")
    r = r[r > t_from]
    if r.size < 3:
        raise MeasureError(f"fb shows {r.size} rising edges after {t_from * 1e9:.2f} ns, "
                           "need at least 3")
    return np.diff(r) * f_in


def modulus_return(q_fall, q_rise, ck_rise, clk4_rise, m3_rise, mod_on, mod_off, t_from):
    """The return loop of the second cell, followed edge by edge.

    clk4 rises where cell 2's output falls (q_fall), cell 3 asserts its modulus (m3_rise, the
    edge that cmos2cml follows) after a clk4 rise, and cmos2cml turns cell 2's modin on
    (mod_on) and off (mod_off) after it. Cell 2 takes modin at the rise of its clock (ck_rise)
    that makes its output rise: those are the sampling instants. For each assertion after
    t_from, the pulse it starts must begin after one instant and before the next, and end
    after that one and before the one after it.

    Returns (delays, margin): the delay from the output fall that starts each loop to the modin
    pulse it makes, and the least of the four distances over the pulses. A pulse that no instant
    catches counts as minus the distance to the nearest instant; one that two catch, as minus the
    least shift that would leave it one.
    """
    q_fall, q_rise, ck_rise, clk4_rise, m3_rise, mod_on, mod_off = (
        _edges(x, n) for x, n in ((q_fall, "cell 2 falls"), (q_rise, "cell 2 rises"),
                                  (ck_rise, "cell 2 clock rises"), (clk4_rise, "clk4 rises"),
                                  (m3_rise, "cell 3 modout rises"), (mod_on, "modin on"),
                                  (mod_off, "modin off")))
    samp = np.array([ck_rise[ck_rise < tq][-1] for tq in q_rise if np.any(ck_rise < tq)])
    m3 = m3_rise[m3_rise > t_from]
    if m3.size < 2 or samp.size < 4:
        raise MeasureError("cell 3's modout or cell 2's output shows too few edges")
    delays, margin = [], np.inf
    for tm in m3:
        ck = clk4_rise[clk4_rise < tm]
        on = mod_on[mod_on > tm]
        if ck.size == 0 or on.size == 0:
            continue
        ta = on[0]
        off = mod_off[mod_off > ta]
        q_before = q_fall[q_fall < ck[-1]]
        s_b = samp[samp < ta]
        s_a = samp[samp > ta]
        if off.size == 0 or q_before.size == 0 or s_b.size == 0 or s_a.size < 2:
            continue
        tf = off[0]
        delays.append(ta - q_before[-1])
        caught = samp[(samp > ta) & (samp < tf)]
        if caught.size == 0:
            margin = min(margin, -min(ta - s_b[-1], s_a[0] - tf))
            continue
        if caught.size > 1:
            margin = min(margin, -min(caught[1] - ta, tf - caught[-2]))
            continue
        after = samp[samp > caught[0]]
        if after.size == 0:
            continue
        margin = min(margin, caught[0] - ta, ta - s_b[-1], tf - caught[0], after[0] - tf)
    if not delays or not np.isfinite(margin):
        raise MeasureError("could not follow the modulus return edge by edge")
    return np.array(delays), float(margin)


def sample_margin(d_edges, clk_rise, t_from):
    """Least distance from a change of d after t_from to the sampling edges either side of it."""
    d = np.sort(_edges(np.sort(np.asarray(d_edges, dtype=float)), "d edges"))
    ck = _edges(clk_rise, "clock rises")
    d = d[d > t_from]
    worst = np.inf
    for td in d:
        before = ck[ck <= td]
        after = ck[ck > td]
        if before.size and after.size:
            worst = min(worst, td - before[-1], after[0] - td)
    if not np.isfinite(worst):
        raise MeasureError("no change of d lies between two sampling edges")
    return float(worst)


def high_fractions(rise, fall):
    """High time over period for each whole period between consecutive rises."""
    r = _edges(rise, "rises")
    f = _edges(fall, "falls")
    if r.size < 2:
        raise MeasureError(f"{r.size} rising edges, at least 2 needed")
    out = []
    for a, b in zip(r[:-1], r[1:]):
        inside = f[(f > a) & (f < b)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {a * 1e9:.4f} ns")
        out.append((inside[0] - a) / (b - a))
    return np.array(out)


def follow_back(t_end, chain):
    """Time from the cause of the edge at t_end, followed back through `chain` (edge arrays,
    nearest stage first): each step takes the last edge of the next array before the current
    one. Returns t_end minus the last edge reached."""
    t = float(t_end)
    for k, edges in enumerate(chain):
        e = _edges(edges, f"stage {k + 1} edges")
        e = e[e < t]
        if e.size == 0:
            raise MeasureError(f"no edge at stage {k + 1} before {t * 1e9:.4f} ns")
        t = e[-1]
    return float(t_end) - t


def divides(out_rise, period, n, t_from, tol=0.25):
    """True when every output period after t_from is n input periods within tol, over at least
    two periods."""
    r = _edges(out_rise, "output rises")
    r = r[r > t_from]
    if r.size < 3:
        return False
    cycles = np.diff(r) / period
    return bool(np.all(np.abs(cycles - n) < tol))


def settle_time(fb_rise, f_in, n, tol=0.05):
    """The first feedback rise from which every period to the record's end is n input cycles
    within tol. Raises MeasureError with fewer than three rises or when the last period is
    wrong (the chain has not settled in the record)."""
    r = _edges(fb_rise, "fb rises")
    if not f_in > 0:
        raise MeasureError(f"settle_time: input frequency {f_in} is not positive")
    if r.size < 3:
        raise MeasureError(f"fb shows {r.size} rising edges, need at least 3")
    bad = np.flatnonzero(np.abs(np.diff(r) * f_in - n) > tol)
    if bad.size == 0:
        return float(r[0])
    if bad[-1] == r.size - 2:
        raise MeasureError(f"the last fb period is {np.diff(r)[-1] * f_in:.2f} input cycles, "
                           f"not {n}")
    return float(r[bad[-1] + 1])


def chain_lv_devices(netlist_text, chain_text, chain, instance, nets, models=LV_MODELS):
    """Every thin-oxide device inside the leaves that `.subckt chain` (in chain_text) places,
    with the deck's node names of its d, g, s and b, as lv_terminals gives them for one leaf.

    instance is the deck's instance of the chain (e.g. xdiv) and nets its nets in the chain's
    port order; a net inside the chain becomes `instance.net`. Leaves are looked up in
    netlist_text. Returns [(device, {terminal: node})], the device named by its whole path
    (e.g. xdiv.xc3.xm9). Raises MeasureError when the chain is missing, a leaf it places is not
    in the netlist, an instance line cannot be read, or no leaf holds a thin-oxide device.
    """
    lines = _logical_lines(chain_text)
    ports, body = _body(lines, chain)
    nets = [str(n).lower() for n in nets]
    if len(nets) != len(ports):
        raise MeasureError(f"chain_lv_devices: {chain} has {len(ports)} ports, {len(nets)} nets "
                           "given")
    where = dict(zip(ports, nets))
    leaf_lines = _logical_lines(netlist_text)
    defined = {m.group(1).lower() for m in
               (re.match(r"^\.subckt\s+(\S+)", ln, re.I) for ln in leaf_lines) if m}
    inst = instance.lower()
    out = []
    for ln in body:
        words = re.sub(r"\s*=\s*", "=", ln).lower().split()
        if not words[0].startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise MeasureError(f"chain_lv_devices: cannot read instance line {ln!r}")
        leaf, conns = plain[-1], plain[:-1]
        if leaf not in defined:
            raise MeasureError(f"chain_lv_devices: {chain} places {leaf}, which the netlist "
                               "does not define")
        if not any(re.search(rf"\b{m}\b", x, re.I) for x in _body(leaf_lines, leaf)[1]
                   for m in models):
            continue
        mapped = []
        for c in conns:
            c = where.get(c, f"{inst}.{c}")
            mapped.append("0" if c in ("0", "gnd") else c)
        path = f"{inst}.{words[0]}"
        out += [(f"{path}.{dev}", terms) for dev, terms in
                lv_terminals(netlist_text, leaf, path, mapped, models)]
    if not out:
        raise MeasureError(f"chain_lv_devices: no leaf of {chain} holds a thin-oxide device")
    return out
