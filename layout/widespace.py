"""The kit's wide-line spacing rules on a drawn cell: M1.e and M1.f on Metal1, Mn.e and Mn.f on
Metal2 to Metal5.

Each rule asks for a space of at least S between two edges of a metal that face each other over a
projected run of more than L, when one of the two lies on a part wider than W:

    M1.e  S 0.22 um, W 0.30 um, L 1.0 um        Mn.e  S 0.24 um, W 0.39 um, L 1.0 um
    M1.f  S 0.60 um, W 10.0 um, L 10.0 um       Mn.f  S 0.60 um, W 10.0 um, L 10.0 um

S, W and L are read from the kit's KLayout rule table (sg13g2_tech_default.json). The kit's deck
pairs a layer with its own wide part with shielding on, so two separate lines on one layer are
never paired there (a pair of 0.4 um lines 0.22 um apart over 2 um passes it); here the wide part
is found the same way (the layer sized in by W/2 and out again) and the pairing has no shielding.
Without shielding a pair is reported even with a third shape between its two edges, so the check
errs towards a report, never towards a pass.

    widespace.py GDS [--cell NAME] [--rules JSON]

Prints one line per space found and a summary; exits 0 when there is none, 1 when there is one,
and 2 when the check can't run (a missing or unreadable file, cell or rule, or no metal at all).
"""
import argparse
import json
import os
import sys

import klayout.db as db

# GDS layer of each metal, as the kit's deck reads them (layers_def.drc)
METALS = (("M1", 8), ("M2", 10), ("M3", 30), ("M4", 50), ("M5", 67))

RULES_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_rules_path():
    """The kit's KLayout rule table under $PDK_ROOT."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULES_JSON)


class CheckError(Exception):
    """The check can't run."""


def rules_of(table):
    """The rules as (name, metal, layer, space, width, run) in um, from the kit's rule table."""
    out = []
    for metal, layer in METALS:
        prefix = "M1" if metal == "M1" else "Mn"
        for rule in ("e", "f"):
            key = f"{prefix}_{rule}"
            try:
                space, width, run = (float(table[k]) for k in (key, key + "_w", key + "_cr"))
            except KeyError as err:
                raise CheckError(f"the rule table has no {err.args[0]}") from None
            except (TypeError, ValueError):
                raise CheckError(f"the rule table's {key} is not a number") from None
            if not (space > 0 and width > 0 and run > 0):
                raise CheckError(f"the rule table's {key} is not positive")
            out.append((f"{metal}.{rule}", metal, layer, space, width, run))
    return out


def read_rules(path):
    try:
        with open(path) as f:
            table = json.load(f)["drc_rules"]
    except OSError as err:
        raise CheckError(f"{path}: {err.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise CheckError(f"{path}: not the kit's rule table (no drc_rules)") from None
    return rules_of(table)


def wide_spaces(region, dbu, space, width, run):
    """Edge pairs of region closer than space over a projected run of more than run, one of them
    on a part wider than width (all in um)."""
    merged = region.merged()
    half = int(round(width / 2 / dbu))
    wide = merged.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    return merged.separation_check(
        wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
        int(round(run / dbu)) + 1, None, False)


def check(gds, cell, rules):
    """Every space found, as (rule, space_um, run_um, x_um, y_um), and the count of metal shapes."""
    if not os.path.isfile(gds):
        raise CheckError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise CheckError(f"{gds}: not readable as GDS ({err})") from None
    if cell:
        top = layout.cell(cell)
    else:
        tops = layout.top_cells()
        top = tops[0] if len(tops) == 1 else None
    if top is None:
        raise CheckError(f"{gds}: no cell {cell}" if cell else f"{gds}: no single top cell")
    dbu = layout.dbu
    found = []
    seen = set()
    shapes = 0
    for name, metal, layer, space, width, run in rules:
        index = layout.find_layer(layer, 0)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        shapes += region.count()
        for pair in wide_spaces(region, dbu, space, width, run).each():
            a, b = pair.first, pair.second
            # two wide lines give their pair twice, each line once against the other's wide part
            key = (name, frozenset(tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y))))
                                   for e in (a, b)))
            if key in seen:
                continue
            seen.add(key)
            lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
            hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
            if hi <= lo:
                lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
                hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
            centre = pair.bbox().center()
            found.append((name, pair.distance() * dbu, (hi - lo) * dbu,
                          centre.x * dbu, centre.y * dbu))
    if shapes == 0:
        raise CheckError(f"{gds}: no shape on Metal1 to Metal5 in {top.name}")
    found.sort(key=lambda f: (f[0], f[3], f[4]))
    return found, shapes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--rules", default=kit_rules_path())
    args = parser.parse_args(argv)
    try:
        rules = read_rules(args.rules)
        found, shapes = check(args.gds, args.cell, rules)
    except CheckError as err:
        print(f"widespace: can't check: {err}")
        return 2
    for name, space, run, x, y in found:
        print(f"{name}: {space:.3f} um over {run:.3f} um at ({x:.3f}, {y:.3f})")
    names = " ".join(r[0] for r in rules)
    print(f"widespace: {len(found)} spaces below {names} in {shapes} metal shapes of {args.gds}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
