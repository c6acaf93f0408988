#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist: merge_fingers.py IN OUT."""
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    m = NUMBER.match(text)
    if not m:
        raise NetlistError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX[m.group(2)]


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        params[key] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    if params.get("ng", "1") != "1":
        raise NetlistError(f"already fingered: {line}")
    d, g, s, b = words[1:5]
    return {"d": d, "g": g, "s": s, "b": b, "model": words[5],
            **{k: value(params[k]) for k in ("w", "l", "ad", "as", "pd", "ps")}}


def merge(lines):
    """The netlist's lines with every set of like fingers in parallel as one device (w summed,
    ng their count, junctions summed side by side) and fully shorted dummies left out."""
    out, groups, order = [], {}, []
    for line in lines:
        dev = parse_mos(line) if line.startswith("X") else None
        if dev is None:
            out.append(("line", line))
            continue
        if dev["d"] == dev["s"] == dev["g"]:
            continue
        one, two = sorted((dev["d"], dev["s"]))
        key = (dev["model"], dev["l"], dev["w"], dev["g"], dev["b"], one, two)
        if key not in groups:
            groups[key] = {"n": 0, "a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0}
            order.append(key)
            out.append(("mos", key))
        grp = groups[key]
        flip = dev["d"] != one
        grp["n"] += 1
        grp["a1"] += dev["as"] if flip else dev["ad"]
        grp["a2"] += dev["ad"] if flip else dev["as"]
        grp["p1"] += dev["ps"] if flip else dev["pd"]
        grp["p2"] += dev["pd"] if flip else dev["ps"]
    text, k = [], 0
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, l, w, g, b, one, two = item
        grp = groups[item]
        text.append(f"Xm{k} {one} {g} {two} {b} {model} ad={grp['a1']:.6g} pd={grp['p1']:.6g} "
                    f"as={grp['a2']:.6g} ps={grp['p2']:.6g} w={w * grp['n']:.6g} l={l:.6g} "
                    f"ng={grp['n']} pre_layout=0")
        k += 1
    return text


def main(source, target):
    with open(source) as f:
        lines = f.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no .subckt")
    merged = merge(lines)
    with open(target, "w") as f:
        f.write("\n".join(merged) + "\n")
    count = sum(1 for line in merged if line.startswith("Xm"))
    print(f"{target}: {count} merged devices from {source}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        main(*sys.argv[1:])
    except NetlistError as e:
        sys.exit(str(e))
