#!/usr/bin/env python3
"""Plots of the main job (schematic runs at typical): the VCO's tuning curves and the lock
transient of both ratios. Usage: plots.py TUNING_CSV LOOP_RUNDIR OUTDIR
Writes OUTDIR/tuning.png and OUTDIR/lock_transient.png (small PNGs, committed with this script)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pllmeas import wave  # noqa: E402


def tuning(csv, out):
    d = np.genfromtxt(csv, delimiter=",", names=True)
    if d.size == 0:
        raise SystemExit(f"{csv}: no rows")
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=90)
    for b in sorted(set(d["band"].astype(int))):
        m = d["band"] == b
        ax.plot(d["vctrl"][m], d["f_ghz"][m], marker=".", label=f"band {b}")
    for f in (15.4, 16.1):
        ax.axhline(f, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("VCO tuning at typical (schematic, vco bench)", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def lock(rundir, out):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 5.0), dpi=90, sharex=True)
    for n in (31, 32):
        pe = os.path.join(rundir, f"phase_err_{n}.csv")
        data = os.path.join(rundir, f"whole{n}.txt")
        e = np.loadtxt(pe, delimiter=",", ndmin=2)
        a1.plot(e[:, 0] * 1e6, e[:, 1] * 1e12, lw=0.8, label=f"/{n}")
        t, v = wave.read_wrdata(data, ["v(xpll.vctrl)"])
        k = max(1, t.size // 4000)
        a2.plot(t[::k] * 1e6, v["v(xpll.vctrl)"][::k], lw=0.6, label=f"/{n}")
    for y in (-40, 40):
        a1.axhline(y, color="grey", lw=0.6, ls="--")
    a1.set_ylabel("fb - ref at the PFD (ps)")
    a1.set_title("Lock transient at typical (schematic, loop bench; noiseless)", fontsize=9)
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    csv, rundir, outdir = sys.argv[1:]
    os.makedirs(outdir, exist_ok=True)
    tuning(csv, os.path.join(outdir, "tuning.png"))
    lock(rundir, os.path.join(outdir, "lock_transient.png"))


if __name__ == "__main__":
    main()
