#!/usr/bin/env python3
"""Plots of the schematic runs: plots.py tuning OUT.png VCO_RUNDIR...  |  lock OUT.png LOOP_RUNDIR  |
whole OUT.png WHOLE_RUNDIR"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pllmeas import wave  # noqa: E402

def tuning(out, rundirs):
    fig, axes = plt.subplots(1, len(rundirs), figsize=(3.0 * len(rundirs) + 0.6, 3.4), dpi=90,
                             sharey=True, squeeze=False)
    for ax, rundir in zip(axes[0], rundirs):
        d = np.genfromtxt(os.path.join(rundir, "tuning.csv"), delimiter=",", names=True)
        if d.size == 0:
            raise SystemExit(f"{rundir}/tuning.csv: no rows")
        for b in sorted(set(d["band"].astype(int))):
            m = d["band"] == b
            ax.plot(d["vctrl"][m], d["f_ghz"][m], marker=".", ms=3, lw=0.8, label=f"{b}")
        for f in (15.4, 16.1):
            ax.axhline(f, color="grey", lw=0.6, ls="--")
        ax.set_title(os.path.basename(os.path.normpath(rundir)), fontsize=9)
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][-1].legend(title="band", fontsize=6, title_fontsize=7, ncol=2)
    fig.suptitle("VCO tuning with the bias block and its loads, schematic (vco bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def settling(a1, a2, rundir, run):
    """Phase error and vctrl of a loop run of each ratio, with the error's 40 ps bounds."""
    for n in (31, 32):
        e = np.loadtxt(os.path.join(rundir, f"phase_err_{n}.csv"), delimiter=",", ndmin=2)
        a1.plot(e[:, 0] * 1e6, e[:, 1] * 1e12, lw=0.8, label=f"/{n}")
        t, v = wave.read_wrdata(os.path.join(rundir, f"{run}{n}.txt"), ["v(xpll.vctrl)"])
        k = max(1, t.size // 4000)
        a2.plot(t[::k] * 1e6, v["v(xpll.vctrl)"][::k], lw=0.6, label=f"/{n}")
    for y in (-40, 40):
        a1.axhline(y, color="grey", lw=0.6, ls="--")
    a1.set_ylabel("fb - ref (ps)")
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)


def lock(out, rundir):
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(5.8, 7.0), dpi=90)
    settling(a1, a2, rundir, "settle")
    a1.set_xlabel("time (us)")
    a1.set_title("settling run: oscillator and dividers fitted, the rest transistors", fontsize=8)
    for k, n in enumerate((31, 32)):
        m = np.loadtxt(os.path.join(rundir, f"model_pair_{n}.csv"), delimiter=",", ndmin=2)
        cycles = np.arange(len(m))
        for col, name, sign in ((0, "lag", "+"), (1, "lead", "-")):
            a3.plot(cycles, m[:, col] * 1e12, "-", marker=".", color=f"C{2 * k + col}", lw=0.8,
                    label=f"/{n} from {sign}80 ps")
            a3.plot(cycles, m[:, col + 2] * 1e12, ":", color=f"C{2 * k + col}", lw=1.0)
    a3.set_ylabel("fb - ref (ps)")
    a3.set_xlabel("reference cycle after the release")
    a3.set_title("ten-cycle runs, every block on transistors; dotted: the model", fontsize=8)
    a3.legend(fontsize=6, ncol=2)
    a3.grid(alpha=0.3)
    fig.suptitle("Lock at typical, schematic with the extracted pfdcp, noiseless (loop bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def whole(out, rundir):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.8, 4.8), dpi=90, sharex=True)
    settling(a1, a2, rundir, "whole")
    for n in (31, 32):
        m = np.loadtxt(os.path.join(rundir, f"model_step_{n}.csv"), delimiter=",", ndmin=2)
        a1.plot(m[:, 0] * 1e6, m[:, 2] * 1e12, ":", lw=1.0, label=f"/{n} model")
    a1.legend(fontsize=7)
    fig.suptitle("Lock at typical, every block on transistors, schematic, noiseless; dotted: the "
                 "model (make lock-whole)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    if len(sys.argv) < 4 or sys.argv[1] not in ("tuning", "lock", "whole"):
        raise SystemExit(__doc__)
    kind, out = sys.argv[1:3]
    if kind == "tuning":
        tuning(out, sys.argv[3:])
    elif kind == "lock":
        lock(out, sys.argv[3])
    else:
        whole(out, sys.argv[3])


if __name__ == "__main__":
    main()
