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
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllmeas import MeasureError, div4_check, duty_cycle, edge_times, frequency, mean_power  # noqa: E402
from pllmeas.bench import read_run, run_decks, run_main, signoff_env  # noqa: E402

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


def measure(path, vdd, tstop):
    t, d = read_run(path, ["v(ref)", "i(vddr)", "v(q_i)", "v(q_q)"], tstop)
    t0 = tstop - N_MEAS * T_REF
    win = t >= t0
    tw, rw = t[win], d["v(ref)"][win]
    rise = edge_times(tw, rw, 0.2 * vdd, 0.8 * vdd, "rise")
    fall = edge_times(tw, rw, 0.2 * vdd, 0.8 * vdd, "fall")
    if len(rise) < N_MEAS - 1 or len(fall) < N_MEAS - 1:
        raise MeasureError(f"ref has {len(rise)} rising and {len(fall)} falling edges, "
                           f"expected {N_MEAS}")
    duty = duty_cycle(tw, rw, vdd / 2)
    period = 1.0 / frequency(tw, rw, vdd / 2)
    if abs(period / T_REF - 1) > 0.01:
        raise MeasureError(f"ref period {period:.4e} s is not the reference's")
    # power over whole cycles
    power = mean_power(t, np.full(t.size, vdd), d["i(vddr)"], t_from=t0)
    # div4 over the second half of the run (its first state is whatever it powered up in)
    half = t >= tstop / 2
    ok, note = div4_check(t[half], d["v(q_i)"][half], d["v(q_q)"][half], vdd / 2, T_REF)
    return float(rise.max()), float(fall.max()), duty, power, ok, note


def main():
    so = signoff_env()
    rundir, header, netlist, vdd = Path(so.dir), so.header, so.netlist, so.vdd
    decks = []
    for name, (src, tstop) in RUNS.items():
        source = src.format(f=F_REF, pw=f"{T_REF / 2 - 50e-12:.4e}", per=f"{T_REF:.4e}")
        out = rundir / f"refbuf_{name}.dat"
        decks.append((f"refbuf_{name}", deck_text(header, netlist, source, tstop, out), [out.name]))
    run_decks(rundir, decks)
    res = {}
    for name, (src, tstop) in RUNS.items():
        res[name] = measure(rundir / f"refbuf_{name}.dat", vdd, tstop)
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
    run_main("refbuf bench", main)
