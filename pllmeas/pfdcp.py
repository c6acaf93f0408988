"""The drawn PFD and pump (cell pfdcp) in benches: the names of its inner nets on either
netlist, and a transient that holds its pump on, first up and then down, through the PFD's own
inputs.

The schematic keeps pfdcp's two blocks as subcircuits (x.xpfd.yr); the extracted netlist is one
flat subcircuit whose inner nets take the schematic's path with underscores (x.xpfd_yr).
"""

from __future__ import annotations

import re

from .spice import _logical_lines, log_values
from .wave import MeasureError

__all__ = ["inner_net", "HELD_STOP", "HELD_WINDOWS", "held_sources", "held_control",
           "held_currents"]

# ref leads by 120 ns and then lags by 120 ns. While one source is on, the idle one drives the
# replica node to a rail and the pump's current takes tens of ns to settle (the extracted dn side
# at vctrl 0.3 V is still 0.3% short 40 ns after its edge), so each held current is the mean of
# the last 19 ns of its side, and the 19 ns before must agree within 0.3%.
HOLD_RELEASE = 0.3e-9
REF_EDGES = (1e-9, 126e-9, 251e-9)
FB_EDGES = (121e-9, 126e-9, 131e-9)
HELD_STOP = 252e-9
HELD_STEP = 100e-12
HELD_WINDOWS = {"up": (101e-9, 120e-9), "dn": (231e-9, 250e-9)}
EARLY = 20e-9
SETTLED = 3e-3


def _body(lines, name):
    """Instance lines of `.subckt name`, or None when the netlist does not define it."""
    heads = [k for k, ln in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(name)}(\s|$)",
                                                         ln, re.I)]
    if not heads:
        return None
    if len(heads) > 1:
        raise MeasureError(f"inner_net: {len(heads)} definitions of .subckt {name}")
    body = []
    for ln in lines[heads[0] + 1:]:
        if re.match(r"^\.ends\b", ln, re.I):
            return body
        body.append(ln)
    raise MeasureError(f"inner_net: .subckt {name} has no .ends")


def _nets(body):
    return {w.lower() for ln in body for w in re.sub(r"\s*=\s*", "=", ln).split()[1:]
            if "=" not in w}


def inner_net(netlist_text, path, block, net):
    """The probe name of `net` inside `block` (the instance xpfd or xcp in pfdcp) of the pfdcp
    instance at `path` (e.g. xpll.xpfdcp), for the netlist given: path.block.net on the
    schematic, path.block_net on the flat extracted subcircuit. Raises MeasureError when the
    netlist has no pfdcp or the net is not in it."""
    lines = _logical_lines(netlist_text)
    top = _body(lines, "pfdcp")
    if top is None:
        raise MeasureError("inner_net: the netlist has no .subckt pfdcp")
    child = [ln.split() for ln in top if ln.split()[0].lower() == block.lower()]
    if child:
        words = re.sub(r"\s*=\s*", "=", " ".join(child[0])).split()
        k = next((n for n, w in enumerate(words) if "=" in w), len(words))
        cell = _body(lines, words[k - 1])
        if cell is None or net.lower() not in _nets(cell):
            raise MeasureError(f"inner_net: {block} ({words[k - 1]}) has no net {net}")
        return f"{path}.{block}.{net}"
    flat = f"{block}_{net}"
    if flat.lower() not in _nets(top):
        raise MeasureError(f"inner_net: the flat pfdcp has no net {flat}")
    return f"{path}.{flat}"


def held_sources(vdd, edge=30e-12, r_source=1e3):
    """Deck lines that drive the nets ref, fb and hold: hold high at the operating point (both
    flip-flops reset, both sources into the replica) and released, then a long reference lead
    (up on) and a long lag (dn on), each edge `edge` long through r_source."""
    def pwl(rises, falls):
        points = [(0.0, 0.0)]
        for when, high in sorted([(x, 1) for x in rises] + [(x, 0) for x in falls]):
            points += [(when, points[-1][1]), (when + edge, vdd * high)]
        return " ".join(f"{x:.6e} {v:.4g}" for x, v in points)

    ref = pwl([REF_EDGES[0], REF_EDGES[2]], [REF_EDGES[1]])
    fb = pwl([FB_EDGES[0], FB_EDGES[2]], [FB_EDGES[1]])
    return [f"vh_hold s_hold 0 pwl(0 {vdd:.4g} {HOLD_RELEASE:.4g} {vdd:.4g} "
            f"{HOLD_RELEASE + 50e-12:.4g} 0)",
            "rh_hold s_hold hold 1k",
            f"vh_ref s_ref 0 pwl({ref})", f"rh_ref s_ref ref {r_source:g}",
            f"vh_fb s_fb 0 pwl({fb})", f"rh_fb s_fb fb {r_source:g}"]


def held_control(current, tag="held_"):
    """Control lines that run the held transient (by gear, which stays set for the rest of the
    deck) and measure the mean of `current` in each side's window and in the window before it
    (printed as {tag}up, {tag}up_early, {tag}dn, {tag}dn_early). A measure takes the name of any
    vector it meets, so tag must keep the names off the nets (up and dn are nets)."""
    # gear: with trap the extracted pfdcp stopped on a time step too small at the dn edge
    lines = ["option method=gear", f"tran 20p {HELD_STOP:.4g} 0 {HELD_STEP:.3g}"]
    for side, (a, b) in HELD_WINDOWS.items():
        lines += [f"meas tran {tag}{side} avg {current} from={a:.4g} to={b:.4g}",
                  f"meas tran {tag}{side}_early avg {current} from={a - EARLY:.4g} "
                  f"to={b - EARLY:.4g}"]
    return lines


def held_currents(log_text, tag="held_"):
    """{"up": current, "dn": current} from a log of held_control's measures. Raises
    MeasureError when a side moved by more than SETTLED of its value between its two windows."""
    names = [f"{tag}{side}{end}" for side in HELD_WINDOWS for end in ("", "_early")]
    values = log_values(log_text, names)
    out = {}
    for side in HELD_WINDOWS:
        late, early = values[f"{tag}{side}"], values[f"{tag}{side}_early"]
        if abs(late - early) > SETTLED * abs(late):
            raise MeasureError(f"held_currents: {tag}{side} moved from {early:.6g} to {late:.6g} "
                               "between its windows, not settled")
        out[side] = late
    return out
