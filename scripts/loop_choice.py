"""Bandwidth and phase margin of the model at every corner and ratio for a changed filter or pump
code, from the parameters that model bench runs wrote (params_31.json, params_32.json).

    scripts/loop_choice.py RUN_DIR [RUN_DIR ...] --r 1.2 --c1 0.9 --c2 1.0 --code31 3 --code32 2

Each RUN_DIR is a model bench's run folder at one corner. The filter's elements scale with
their drawn size (rppd length, cap_cmim area), so a scale of the fitted value at the corner is a
scale of the drawn element at every corner.
"""
import argparse
import dataclasses
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.params import LoopParams  # noqa: E402
from model.zdomain import linear_loop  # noqa: E402

BW_MHZ = (3.0, 6.0)
PM_MIN = 55.0


def evaluate(params, ratio, r=1.0, c1=1.0, c2=1.0, code=None):
    """(bw in MHz, pm in degrees) of params with its filter scaled, at the ratio's lock point."""
    p = dataclasses.replace(params, r=params.r * r, c1=params.c1 * c1, c2=params.c2 * c2)
    loop = linear_loop(p, ratio, cp_code=code)
    return loop.bw_hz() / 1e6, loop.pm_deg()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--r", type=float, default=1.0)
    ap.add_argument("--c1", type=float, default=1.0)
    ap.add_argument("--c2", type=float, default=1.0)
    ap.add_argument("--code31", type=int)
    ap.add_argument("--code32", type=int)
    a = ap.parse_args()
    codes = {31: a.code31, 32: a.code32}

    worst_bw, worst_pm = float("inf"), float("inf")
    for run in a.runs:
        for n in (31, 32):
            path = os.path.join(run, f"params_{n}.json")
            if not os.path.exists(path):
                sys.exit(f"loop_choice: {path} is not there")
            p = LoopParams.from_json(path)
            bw, pm = evaluate(p, n, a.r, a.c1, a.c2, codes[n])
            margin = min(bw - BW_MHZ[0], BW_MHZ[1] - bw)
            worst_bw, worst_pm = min(worst_bw, margin), min(worst_pm, pm - PM_MIN)
            print(f"{p.corner:5s} /{n}: bw {bw:.3f} MHz (margin {margin:+.3f}), "
                  f"pm {pm:.2f} deg (margin {pm - PM_MIN:+.2f})")
    print(f"worst: bandwidth margin {worst_bw:+.3f} MHz, phase margin {worst_pm:+.2f} deg")


if __name__ == "__main__":
    main()
