"""Reading and adapting ngspice text: values from a run's log, a header at another
temperature, one device instance out of a netlist's subcircuit.

Every function raises MeasureError with a message that names the problem.
"""

from __future__ import annotations

import re

import numpy as np

from .wave import MeasureError, _scalar

__all__ = ["log_values", "header_at_temp", "single_instance"]


def log_values(text, names):
    """Values of `name = value` lines in an ngspice log (what `meas` prints, and what a deck
    prints with `echo "name = $&vector"`).

    A line counts when it starts (after blanks) with one of the asked names, without regard
    to case, then `=` and a number; words after the number (ngspice's `targ=` and `trig=`)
    are ignored. Returns {name: value} with the keys spelled as given.

    Raises MeasureError when an asked name has no line, has two or more (which one would be
    meant is unknown), or its value is not a finite number (e.g. `failed`).
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("log_values: no names asked for")
    found = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        m = re.match(r"^\s*([^\s=]+)\s*=\s*(\S*)", line)
        if not m:
            continue
        key = m.group(1).lower()
        for name in names:
            if name.lower() == key:
                found.setdefault(name, []).append((lineno, m.group(2)))
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"log_values: no line for {', '.join(missing)}")
    out = {}
    for name in names:
        hits = found[name]
        if len(hits) > 1:
            raise MeasureError(
                f"log_values: {name} appears on {len(hits)} lines ({', '.join(str(h[0]) for h in hits)})")
        lineno, word = hits[0]
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"log_values: line {lineno}: {name} = {word!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"log_values: line {lineno}: {name} = {word} is not finite")
        out[name] = value
    return out


def header_at_temp(header_text, temp):
    """The header text with its one `.temp` line set to temp (the rest kept as it is).
    Raises MeasureError unless the header holds exactly one `.temp` line."""
    temp = _scalar(temp, "temp")
    lines = header_text.splitlines()
    hits = [k for k, ln in enumerate(lines) if re.match(r"^\s*\.temp\b", ln, re.I)]
    if len(hits) != 1:
        raise MeasureError(f"header_at_temp: header holds {len(hits)} .temp lines, expected 1")
    lines[hits[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def _logical_lines(text):
    """Netlist lines with comments removed and `+` continuations joined."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasureError("netlist: continuation line with nothing to continue")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def single_instance(netlist_text, subckt, model):
    """The one instance of `model` (a kit device called as a subcircuit, e.g. rppd) inside
    `.subckt subckt`, as (nodes, parameters): nodes is a tuple of the instance's node names,
    parameters the `key=value` words joined by spaces.

    Comments (`*` lines, `$` and `;` to the end of a line) are dropped and `+` lines joined.
    Raises MeasureError when the subcircuit is missing or defined twice, or holds the model
    other than exactly once.
    """
    lines = _logical_lines(netlist_text)
    starts = [k for k, ln in enumerate(lines)
              if re.match(rf"^\.subckt\s+{re.escape(subckt)}(\s|$)", ln, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"single_instance: {len(starts)} definitions of .subckt {subckt}, expected 1")
    body = []
    for ln in lines[starts[0] + 1:]:
        if re.match(r"^\.ends\b", ln, re.I):
            break
        body.append(ln)
    else:
        raise MeasureError(f"single_instance: .subckt {subckt} has no .ends")
    found = []
    for ln in body:
        words = re.sub(r"\s*=\s*", "=", ln).split()
        if not words[0].lower().startswith("x"):
            continue
        k = next((n for n, w in enumerate(words) if "=" in w), len(words))
        if k >= 3 and words[k - 1].lower() == model.lower():
            found.append((tuple(words[1:k - 1]), " ".join(words[k:])))
    if len(found) != 1:
        raise MeasureError(f"single_instance: {subckt} holds {len(found)} {model} instances, expected 1")
    return found[0]
