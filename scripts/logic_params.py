#!/usr/bin/env python3
"""Writes the logic bench's loop parameters from a model bench run folder.

Usage: scripts/logic_params.py RUN [OUT]
RUN holds params_31.json and params_32.json (signoff sim signoff/newtxpll.toml model --corner C);
OUT is benches/logic/loop_params.toml unless given.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.logic import parameters  # noqa: E402
from model.params import RATIOS, LoopParams  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip())
    run = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else parameters.PATH
    params = {}
    for n in RATIOS:
        path = run / f"params_{n}.json"
        if not path.is_file():
            sys.exit(f"logic_params: {path} is missing (a model bench run folder holds it)")
        params[n] = LoopParams.from_json(path)
    corners = {p.corner for p in params.values()}
    if len(corners) != 1:
        sys.exit(f"logic_params: the two files come from corners {sorted(corners)}")
    shown = os.path.relpath(run.resolve(), ROOT) if run.resolve().is_relative_to(ROOT) else run
    origin = (f"{shown} (model bench at {corners.pop()}, "
              + " and ".join(f"params_{n}.json" for n in RATIOS) + ")")
    out.write_text(parameters.text(params, origin))
    parameters.read(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
