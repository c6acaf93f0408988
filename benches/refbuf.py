"""Reference buffer bench (transistors, schematic): refbuf, with a div4 clocked from its output.

ref_in is driven from a 50 ohm source in two runs: a 500 MHz sine of 0.3 Vpp, and a 0-1.2 V
square with 50 ps edges. `ref` is loaded by the PFD's TSPC clock input (stand-in: 5 fF) and by
a div4 (transistors), whose outputs each carry 2 fF (stand-in for the logic's synchroniser
input). refbuf and div4 have supplies of their own so that refbuf's power is its own.
Prints, once each:
  rise_ps, fall_ps   20-80% edges at ref, the slower of the two runs, ps
  duty_sine_pct      ref's duty cycle (time above vdd/2) for the 0.3 Vpp sine, %
  duty_square_pct    ref's duty cycle for the square, %
  power_mw           refbuf's supply power, the larger of the two runs, mW
  div4_ok            1 when div4 (sine run) divides by 4, with 40-60% duty, and q_q lags q_i
                     by a quarter of its period (within 1/20 of the period); else 0
Runs from the project root inside the sign-off environment ($SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST with the refbuf and div4 cells); exits non-zero when a simulation fails or a
figure can't be measured.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

F_REF = 500e6
T_REF = 1.0 / F_REF
TMAX = 2e-12             # 1000 points a reference cycle: resolves 30 ps edges
N_MEAS = 8               # reference cycles measured at the end of each run
RUNS = {
    # name: (source, stop time). The sine starts in steady state (the operating point is
    # its mean); the square's mean (0.6 V) charges the coupling capacitor over about
    # 5 x 4 ns, so that run is longer.
    "sine": ("sin(0 0.15 {f} 0 0 0)", 48e-9),
    "square": ("pulse(0 1.2 0 50p 50p {pw} {per})", 64e-9),
}


def fail(msg):
    print(f"refbuf bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    val = os.environ.get(name)
    if not val:
        fail(f"{name} is not set (run through signoff or scripts/devrun)")
    return val


def deck_text(header, netlist, source, tstop, out):
    return f"""* refbuf bench: ref_in from 50 ohm, ref loaded by the PFD stand-in and a div4
.include {header}
.include {netlist}
.options method=trap
vddr vddr 0 {{vdd}}
vddd vddd 0 {{vdd}}
vs src 0 {source}
rs src ref_in 50
xrb ref_in ref vddr 0 refbuf
* PFD TSPC clock input stand-in
cpfd ref 0 5f
xdv ref q_i q_q vddd 0 div4
* logic synchroniser inputs stand-in
cqi q_i 0 2f
cqq q_q 0 2f
.control
set wr_singlescale
set wr_vecnames
tran {TMAX:.3e} {tstop:.4e} 0 {TMAX:.3e}
wrdata {out} v(ref) i(vddr) v(q_i) v(q_q) v(ref_in)
.endc
.end
"""


def crossings(t, x, level, rising):
    """Interpolated times where x crosses level upwards (rising) or downwards."""
    y = x - level
    if rising:
        idx = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        idx = np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    return t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def edge_times(t, x, lo, hi, rising):
    """20-80% (lo-hi) transition times of every complete edge of one direction."""
    a = crossings(t, x, lo if rising else hi, rising)
    b = crossings(t, x, hi if rising else lo, rising)
    out = []
    for ta in a:
        nxt = b[b > ta]
        if len(nxt) and nxt[0] - ta < T_REF / 2:
            out.append(nxt[0] - ta)
    return np.array(out)


def duty(t, x, level):
    """Duty cycle (fraction of time above level) over whole periods between rising crossings."""
    up = crossings(t, x, level, True)
    dn = crossings(t, x, level, False)
    if len(up) < 2:
        raise ValueError("fewer than two rising crossings")
    highs = [dn[dn > u][0] - u for u in up[:-1] if len(dn[dn > u])]
    period = (up[-1] - up[0]) / (len(up) - 1)
    return float(np.mean(highs) / period), float(period)


def div4_check(t, qi, qq, vdd):
    """1 when q_i and q_q are clk/4 at 40-60% duty with q_q a quarter period behind q_i."""
    ui = crossings(t, qi, vdd / 2, True)
    uq = crossings(t, qq, vdd / 2, True)
    if len(ui) < 3 or len(uq) < 3:
        return 0, "too few output edges"
    di, pi = duty(t, qi, vdd / 2)
    dq, pq = duty(t, qq, vdd / 2)
    lags = [uq[uq > u][0] - u for u in ui if len(uq[uq > u])]
    lag = float(np.mean(lags)) / pi
    ok = (abs(pi / (4 * T_REF) - 1) < 0.01 and abs(pq / (4 * T_REF) - 1) < 0.01
          and 0.4 < di < 0.6 and 0.4 < dq < 0.6 and abs(lag - 0.25) < 0.05)
    return int(ok), (f"period {pi*1e9:.3f}/{pq*1e9:.3f} ns, duty {di*100:.1f}/{dq*100:.1f} %, "
                     f"lag {lag:.3f} of a period")


def measure(path, vdd, tstop):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 1000:
        raise ValueError("no waveform")
    t, ref, ivdd, qi, qq = (data[:, i] for i in range(5))
    win = t >= tstop - N_MEAS * T_REF
    tw, rw = t[win], ref[win]
    rise = edge_times(tw, rw, 0.2 * vdd, 0.8 * vdd, True)
    fall = edge_times(tw, rw, 0.2 * vdd, 0.8 * vdd, False)
    if len(rise) < N_MEAS - 1 or len(fall) < N_MEAS - 1:
        raise ValueError(f"ref has {len(rise)} rising and {len(fall)} falling edges, "
                         f"expected {N_MEAS}")
    d, period = duty(tw, rw, vdd / 2)
    if abs(period / T_REF - 1) > 0.01:
        raise ValueError(f"ref period {period:.4e} s is not the reference's")
    # power over whole cycles on a uniform grid
    tu = np.linspace(tstop - N_MEAS * T_REF, tstop, N_MEAS * 2000 + 1)
    power = -np.mean(np.interp(tu, t, ivdd)) * vdd
    # div4 over the second half of the run (its first state is whatever it powered up in)
    half = t >= tstop / 2
    ok, note = div4_check(t[half], qi[half], qq[half], vdd)
    return float(rise.max()), float(fall.max()), d, power, ok, note


def main():
    rundir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    res = {}
    for name, (src, tstop) in RUNS.items():
        source = src.format(f=F_REF, pw=f"{T_REF / 2 - 50e-12:.4e}", per=f"{T_REF:.4e}")
        out = rundir / f"refbuf_{name}.dat"
        deck = rundir / f"refbuf_{name}.sp"
        if out.exists():
            out.unlink()
        deck.write_text(deck_text(header, netlist, source, tstop, out))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir,
                             capture_output=True, text=True)
        (rundir / f"refbuf_{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not out.exists():
            fail(f"ngspice failed on {deck.name} (see refbuf_{name}.log)")
        try:
            res[name] = measure(out, vdd, tstop)
        except (ValueError, IndexError) as exc:
            fail(f"can't measure {deck.name}: {exc}")
        r, f, d, p, ok, note = res[name]
        print(f"{name}: rise {r*1e12:.1f} ps, fall {f*1e12:.1f} ps, duty {d*100:.2f} %, "
              f"power {p*1e3:.3f} mW, div4 {ok} ({note})", file=sys.stderr)
    print(f"rise_ps = {max(r[0] for r in res.values()) * 1e12:.2f}")
    print(f"fall_ps = {max(r[1] for r in res.values()) * 1e12:.2f}")
    print(f"duty_sine_pct = {res['sine'][2] * 100:.2f}")
    print(f"duty_square_pct = {res['square'][2] * 100:.2f}")
    print(f"power_mw = {max(r[3] for r in res.values()) * 1e3:.4f}")
    print(f"div4_ok = {res['sine'][4]}")


if __name__ == "__main__":
    main()
