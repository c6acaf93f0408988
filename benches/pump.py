#!/usr/bin/env python3
"""Pump bench: static phase error and reference spur of the PFD, pump and filter in lock."""
import os
import sys

# numpy's BLAS starts a spinning thread a core at import, about 1 s of CPU a run, for nothing
# that this bench computes
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.fit import search_band  # noqa: E402
from model.params import BANDS, RATIOS  # noqa: E402
from pllmeas import farthest  # noqa: E402
from pllmeas.bench import (BenchError, bench_module, read_run, run_decks,  # noqa: E402
                           run_main, signoff_env)
from pllmeas.lockpoint import lock_search  # noqa: E402
from pllmeas.pumpbench import (cycle_charges, edge_offsets, linear_zero,  # noqa: E402
                               network_from, ripple_amplitude, spur_dbc)
from pllmeas.wave import kvco  # noqa: E402

FREF = 500e6
PER = 1.0 / FREF
T_EDGE = 60e-12
R_DRIVE = 400.0
T_RELEASE = 0.5e-9
T_FIRST = 1.0037e-9
# 5 ps: against 1.5 ps the zero-charge offset moved by at most 0.12 ps and the gain by 0.6% at
# typ and slow, for a third of the time; every sample at every corner ran. (At 2 ps an earlier
# bias block stopped every slow run at one reference edge, time step too small at its start-up
# sensor npn; the present one does not.)
T_MAX = 5e-12

# cp codes as the sequencer sets them
CODE = {31: 2, 32: 2}

# lock points on the model bench's loaded VCO: the band nearest the target at the ladder tap,
# where the logic's band search ends, from the line through two probe bands, then vctrl by
# secant. The line puts the midpoints between bands within 22 MHz of the model bench's tuning
# table at every corner, so a target nearer than DOUBT to one has both bands run at the tap.
PROBE_BANDS = (0, 7)
DOUBT = 25e6
COMPLIANCE = 0.3
LOCK_TOL = 2e6
LOCK_RUNS = 4
# only the first step in a band goes along this slope; the chord of its own runs takes over
K_START = 1e9
# the kicked tank read over 0.5-0.9 ns comes within 1 MHz of the model bench's 0.8-1.7 ns
# window (typ, bands 0, 3, 4 and 7) in half its time; at least 5 rising crossings
VCO_FROM, VCO_STOP, VCO_CYCLES = 0.5e-9, 0.9e-9, 5
# under mismatch at slow the loaded VCO's operating point needs true gmin stepping, which can
# meet a singular matrix at an npn's internal node on its way and still complete; 1 Tohm from
# every node keeps the matrix regular and moved the probes by under 1 kHz (slow, sample 8)
VCO_OPTIONS = [".options rshunt=1e12"]

# offset search: fb minus ref at the source, each step held two cycles and the second measured
STEP = 15e-12
HOLD = 2
WARMUP = 1
REFINE_LIMIT = 15e-12
LINEAR_RESIDUE = 0.05
MIN_GAIN = 50e-6
RIPPLE_CYCLES = 3
KVCO_DV = 0.05
SPUR_CORNERS = ("slow",)

HBT_LOADS = {"ib_vco": "4.7k", "ib_cml1": "9.5k", "ib_cml2": "9.5k", "ib_c2c": "19k",
             "ib_m2c": "19k", "ib_ob": "9.5k"}
WAVES = ["v(ref)", "v(fb)", "i(vq)", "v(vctrl)"]
VCO_PORTS = ["vctrl", "band0", "band1", "band2", "ib_vco", "tank_p", "tank_n", "vdd", "vcc", "vss"]


def controls(values):
    lines = []
    for name, level in values.items():
        lines += [f"v_{name} s_{name} 0 {level}", f"r_{name} s_{name} {name} 1k"]
    return lines


def bits(name, value, vdd):
    return {f"{name}{k}": vdd if (value >> k) & 1 else 0 for k in range(3)}


def bias_lines(vdd):
    """The bias block with resistors on the HBT blocks' pins, near their own 0.95 V."""
    lines = ["xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 bias"]
    lines += [f"rl_{pin} {pin} 0 {r}" for pin, r in HBT_LOADS.items()]
    return lines + controls({"en": vdd})


def edge_source(name, edges, vdd):
    """A square wave through R_DRIVE: up at each time in edges, down half a period later."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + T_EDGE, vdd), (t + PER / 2, vdd), (t + PER / 2 + T_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"v{name} s_{name} 0 pwl({text})", f"r{name} s_{name} {name} {R_DRIVE:g}"]


def vctrl_load(so):
    """The VCO's varactor network behind vctrl, cut from the vco cell. Its tank ends are tied
    to vcc, where the coil holds them at the reference frequency."""
    with open(so.netlist) as f:
        ports, lines = network_from(f.read(), "vco", "vctrl", {"vss", "vcc", "tank_p", "tank_n"})
    if ports != VCO_PORTS:
        raise BenchError(f"vco ports are {' '.join(ports)}, expected {' '.join(VCO_PORTS)}")
    path = os.path.join(so.dir, "vco_vctrl.sp")
    with open(path, "w") as f:
        f.write("\n".join([f".subckt vco_vctrl {' '.join(ports)}", *lines, ".ends vco_vctrl", ""]))
    return path


def lock_deck(so, load, ratio, vlock, offsets, name):
    """The PFD, pump, filter and vctrl load at the ratio's lock vctrl, one reference cycle for
    each fb offset in offsets. Returns (text, reference edges, stop time)."""
    vdd = so.vdd
    ref = [T_FIRST + k * PER for k in range(len(offsets))]
    fb = [t + d for t, d in zip(ref, offsets)]
    t_stop = ref[-1] + PER
    lines = [f"* pump bench: /{ratio} at {vlock:.4f} V, {name}",
             f".include {so.header}", f".include {so.netlist}", f".include {load}",
             f"vdd vdd 0 {vdd}", f"vcc vcc 0 {so.vcc}"]
    lines += bias_lines(vdd)
    lines += controls({**bits("cp", CODE[ratio], vdd), "loop_open": 0})

    # the hold is released before the first edges, both flip-flops reset
    lines += [f"v_hold s_hold 0 pwl(0 {vdd} {T_RELEASE:.4g} {vdd} {T_RELEASE + 50e-12:.4g} 0)",
              "r_hold s_hold hold 1k"]
    lines += edge_source("ref", ref, vdd) + edge_source("fb", fb, vdd)
    lines += [
        "xpc ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vcp vdd 0 pfdcp",
        "vq vcp vctrl 0",
        "xlf vctrl 0 lf",
        "xvl vctrl 0 0 0 0 vcc vcc 0 vcc 0 vco_vctrl",
        f".ic v(vctrl)={vlock} v(xlf.nz)={vlock}",
        ".options method=trap",
        ".control",
        f"tran {T_MAX:.3g} {t_stop:.6g} 0 {T_MAX:.3g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(WAVES)}",
        ".endc", ".end", ""]
    return "\n".join(lines), ref, t_stop


def search_offsets(center):
    return [center] * WARMUP + [center - STEP] * HOLD + [center + STEP] * HOLD


def read_cycles(so, name, ref, t_stop):
    """Each cycle's fb offset at the PFD's pins and net charge into the filter."""
    t, d = read_run(os.path.join(so.dir, name + ".txt"), WAVES, t_stop)
    starts = np.array(ref) - PER / 4
    dt = edge_offsets(t, d["v(ref)"], d["v(fb)"], so.vdd / 2, starts, PER)
    q = cycle_charges(t, d["i(vq)"], starts, PER)
    return dt, q, (t, d)


def measured(offsets):
    """Indexes of the measured cycles: the last of each held step."""
    return [k for k in range(WARMUP, len(offsets)) if (k - WARMUP) % HOLD == HOLD - 1]


def zero_charge(name, dt, q, offsets, log):
    """The offset of zero charge and the charge's slope against the offset (a current)."""
    pick = measured(offsets)
    for k in range(len(q)):
        tag = " (measured)" if k in pick else ""
        log.append(f"{name} cycle {k}: offset {dt[k] * 1e12:+.2f} ps, charge "
                   f"{q[k] * 1e15:+.3f} fC{tag}")
    zero, residue = linear_zero(dt[pick], q[pick])
    gain = np.polyfit(dt[pick], q[pick], 1)[0]
    if residue > LINEAR_RESIDUE:
        raise BenchError(f"{name}: charge against offset is not a line (residue {residue:.3f})")

    # a dead zone or a pump that never switches leaves a flat line with a meaningless zero
    if gain < MIN_GAIN:
        raise BenchError(f"{name}: charge slope {gain * 1e6:.1f} uA, below {MIN_GAIN * 1e6:.0f} uA")
    return zero, gain


class VcoRuns:
    """Short runs of the model bench's loaded VCO (bias block, divider cell 1, output buffer into
    the serializer's load) from its operating point's nodeset."""

    def __init__(self, so, bench, nodeset):
        self.so, self.bench, self.nodeset = so, bench, nodeset
        self.count = {}
        self.decks_made = 0

    def plan(self, asks):
        runs = []
        for band, v in asks:
            self.count[band] = self.count.get(band, -1) + 1
            runs.append((band, self.count[band], v))
        return runs

    def deck(self, runs):
        """One deck for all the runs: each deck costs a parse and an operating point."""
        self.decks_made += 1
        tag = f"lock{self.decks_made}"
        text = self.bench.vco_table_deck(self.so, runs, self.nodeset, tag, t_from=VCO_FROM,
                                         t_stop=VCO_STOP)
        return (f"model_vco{tag}", text, [self.bench.vco_run(b, k) + ".txt" for b, k, _ in runs])

    def read(self, runs):
        freq = {}
        self.bench.read_vco(self.so, [(b, k) for b, k, _ in runs], freq, t_stop=VCO_STOP,
                            min_cycles=VCO_CYCLES)
        return [freq[(b, k)] for b, k, _ in runs]

    def measure(self, asks):
        runs = self.plan(asks)
        run_decks(self.so.dir, [self.deck(runs)])
        return self.read(runs)


def find_locks(so):
    """Each ratio's lock point (a LockPoint) on the loaded VCO, with the VcoRuns that found it."""
    bench = bench_module("model")
    logs = run_decks(so.dir, [("model_tap", bench.tap_deck(so), []),
                              ("model_vco_op", bench.vco_op_deck(so, VCO_OPTIONS), [])])
    v_tap, _ = bench.measure_tap(logs["model_tap"])
    vco = VcoRuns(so, bench, bench.vco_nodeset(logs["model_vco_op"]) + VCO_OPTIONS)
    window = (COMPLIANCE, so.vdd - COMPLIANCE)
    found, f_tap, measured = lock_search(vco.measure, [n * FREF for n in RATIOS], v_tap,
                                         PROBE_BANDS, BANDS, search_band, K_START, window,
                                         LOCK_TOL, LOCK_RUNS, DOUBT)
    locks = {n: found[n * FREF] for n in RATIOS}
    at_tap = ", ".join(f"band {b} {f_tap[b] / 1e9:.4f}" for b in measured)
    for n, p in locks.items():
        how = "measured" if p.band in measured else "on the 1/f^2 line through bands 0 and 7"
        runs = ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in p.runs)
        print(f"# /{n} lock point: at the tap {v_tap:.4f} V {at_tap} GHz; band {p.band} "
              f"nearest {n * FREF / 1e9:.2f} GHz at {p.f_probe / 1e9:.4f} GHz ({how}); "
              f"vctrl by secant {runs}; {p.error / 1e6:+.2f} MHz left", file=sys.stderr)
    return locks, vco


def main():
    so = signoff_env()
    spur = so.corner in SPUR_CORNERS and not os.environ.get("SIGNOFF_SEED")
    load = vctrl_load(so)
    ratios = RATIOS
    log = []

    # lock points on the schematic VCO
    print(f"# {so.corner}: lock points on the schematic VCO with cell 1 and the output buffer, "
          "the PFD and pump extracted", file=sys.stderr)
    locks, vco = find_locks(so)
    for n in ratios:
        print(f"lock_band_{n} = {locks[n].band}")
        print(f"lock_vctrl_{n}_v = {locks[n].vctrl:.4f}")
        print(f"lock_error_{n}_mhz = {locks[n].error / 1e6:.2f}")

    # search at +-STEP around zero offset
    plan = {n: search_offsets(0.0) for n in ratios}
    decks, runs = [], {}
    for n in ratios:
        name = f"search{n}"
        text, ref, t_stop = lock_deck(so, load, n, locks[n].vctrl, plan[n], name)
        decks.append((name, text, [name + ".txt"]))
        runs[n] = (name, ref, t_stop)
    run_decks(so.dir, decks)
    spe, gain = {}, {}
    for n in ratios:
        dt, q, _ = read_cycles(so, *runs[n])
        spe[n], gain[n] = zero_charge(runs[n][0], dt, q, plan[n], log)

    # refine: a second search centred on the estimate where it lies outside the first, and
    # the locked run for the ripple and the VCO's gain about the lock point where the spur is
    # asked for
    decks, second, ripple = [], {}, {}
    for n in ratios:
        if abs(spe[n]) > REFINE_LIMIT or spur:
            centre = spe[n] if abs(spe[n]) > REFINE_LIMIT else 0.0
            offsets = search_offsets(centre)
            if spur:
                offsets += [spe[n]] * (RIPPLE_CYCLES + 1)
            name = f"refine{n}"
            text, ref, t_stop = lock_deck(so, load, n, locks[n].vctrl, offsets, name)
            decks.append((name, text, [name + ".txt"]))
            second[n] = (name, ref, t_stop, offsets)
    gain_runs = []
    if spur:
        gain_runs = vco.plan([(locks[n].band, locks[n].vctrl + dv) for n in ratios
                              for dv in (-KVCO_DV, KVCO_DV)])
        decks.append(vco.deck(gain_runs))
    if decks:
        run_decks(so.dir, decks)
    for n, (name, ref, t_stop, offsets) in second.items():
        dt, q, (t, d) = read_cycles(so, name, ref, t_stop)
        search = search_offsets(offsets[0])
        if abs(spe[n]) > REFINE_LIMIT:
            spe[n], gain[n] = zero_charge(name, dt[:len(search)], q[:len(search)], search, log)
        if spur:
            t_from = ref[len(search) + 1] - PER / 4
            ripple[n] = ripple_amplitude(t, d["v(vctrl)"], FREF, t_from, RIPPLE_CYCLES - 1)

    for line in log:
        print("# " + line, file=sys.stderr)
    for n in ratios:
        print(f"spe_{n}_ps = {spe[n] * 1e12:.3f}")
        print(f"gain_{n}_ua = {gain[n] * 1e6:.1f}")
    print(f"spe_ps = {farthest(list(spe.values()), 0.0) * 1e12:.3f}")
    if spur:
        f = vco.read(gain_runs)
        dbc = {}
        for k, n in enumerate(ratios):
            band, vlock = locks[n].band, locks[n].vctrl
            kv = kvco([vlock - KVCO_DV, vlock + KVCO_DV], f[2 * k:2 * k + 2])
            dbc[n] = spur_dbc(kv, ripple[n], FREF)
            print(f"# /{n} band {band}: {f[2 * k] / 1e9:.4f} and {f[2 * k + 1] / 1e9:.4f} GHz at "
                  f"{vlock - KVCO_DV:.4f} and {vlock + KVCO_DV:.4f} V", file=sys.stderr)
            print(f"kvco_{n}_ghz_per_v = {kv / 1e9:.4f}")
            print(f"ripple_{n}_uv = {ripple[n] * 1e6:.2f}")
            print(f"spur_{n}_dbc = {dbc[n]:.2f}")
        print(f"spur_dbc = {max(dbc.values()):.2f}")


if __name__ == "__main__":
    run_main("pump", main)
