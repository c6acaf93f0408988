#!/usr/bin/env python3
"""Pump bench: static phase error and reference spur of the PFD, pump and filter in lock."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import farthest  # noqa: E402
from pllmeas.bench import BenchError, read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.pumpbench import (cycle_charges, edge_offsets, linear_zero,  # noqa: E402
                               network_from, ripple_amplitude, spur_dbc)
from pllmeas.wave import frequency, kvco  # noqa: E402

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

# lock points (band, vctrl) from the loop bench's VCO probes with the divider chain and output
# buffer on the tank; cp codes as the sequencer sets them
LOCK = {
    "typ": {31: (3, 0.5385), 32: (4, 0.7451)},
    "slow": {31: (5, 0.5260), 32: (6, 0.7317)},
    "fast": {31: (0, 0.7038), 32: (2, 0.6847)},
}
CODE = {31: 2, 32: 2}

# offset search: fb minus ref at the source, each step held two cycles and the second measured
STEP = 15e-12
HOLD = 2
WARMUP = 1
REFINE_LIMIT = 15e-12
LINEAR_RESIDUE = 0.05
MIN_GAIN = 50e-6
RIPPLE_CYCLES = 3
KVCO_DV = 0.05
VCO_T, VCO_FROM, VCO_STEP = 2.5e-9, 1.0e-9, 1.25e-12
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


def lock_deck(so, load, ratio, offsets, name):
    """The PFD, pump, filter and vctrl load at the ratio's lock point, one reference cycle for
    each fb offset in offsets. Returns (text, reference edges, stop time)."""
    band, vlock = LOCK[so.corner][ratio]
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


def vco_deck(so, band, vlock, name):
    """The VCO alone at the band, vctrl a little below and above the lock point."""
    vdd = so.vdd
    lines = [f"* pump bench: vco gain, band {band}", f".include {so.header}",
             f".include {so.netlist}", f".include {ROOT}/benches/vco_load.inc",
             f"vdd vdd 0 {vdd}", f"vcc vcc 0 {so.vcc}", f"vccl vccl 0 {so.vcc}"]
    lines += bias_lines(vdd)[:1] + [f"rl_{p} {p} 0 {r}" for p, r in HBT_LOADS.items()
                                    if p != "ib_vco"]
    lines += controls({"en": vdd, **bits("band", band, vdd)})
    lines += ["rcp_ref icp_ref 0 20k", "rcp_ib ib_cp 0 20k",
              f"vtune vctrl 0 {vlock - KVCO_DV:.4f}",
              "xvco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc 0 vco",
              "xcoil tank_p tank_n vcc 0 coil",
              "xvl tank_p tank_n vccl 0 vco_load",
              f".ic v(tank_p)={so.vcc + 0.05} v(tank_n)={so.vcc - 0.05}",
              ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n)"]
    files = []
    for k, v in enumerate((vlock - KVCO_DV, vlock + KVCO_DV)):
        lines += [f"alter vtune dc={v:.4f}", f"tran {VCO_STEP:.3g} {VCO_T:.3g}",
                  f"wrdata {name}_{k}.txt v(tank_p) v(tank_n)", "destroy all"]
        files.append(f"{name}_{k}.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def vco_gain(so, files, vlock):
    f = []
    for name in files:
        t, d = read_run(os.path.join(so.dir, name), ["v(tank_p)", "v(tank_n)"], VCO_T)
        f.append(frequency(t, d["v(tank_p)"] - d["v(tank_n)"], 0.0, t_from=VCO_FROM, hyst=0.02))
    return kvco([vlock - KVCO_DV, vlock + KVCO_DV], f), f


def main():
    so = signoff_env()
    if so.corner not in LOCK:
        raise BenchError(f"no lock point for corner {so.corner!r}")
    spur = so.corner in SPUR_CORNERS and not os.environ.get("SIGNOFF_SEED")
    load = vctrl_load(so)
    ratios = sorted(LOCK[so.corner])
    log = []

    # search at +-STEP around zero offset
    plan = {n: search_offsets(0.0) for n in ratios}
    decks, runs = [], {}
    for n in ratios:
        name = f"search{n}"
        text, ref, t_stop = lock_deck(so, load, n, plan[n], name)
        decks.append((name, text, [name + ".txt"]))
        runs[n] = (name, ref, t_stop)
    run_decks(so.dir, decks)
    spe, gain = {}, {}
    for n in ratios:
        dt, q, _ = read_cycles(so, *runs[n])
        spe[n], gain[n] = zero_charge(runs[n][0], dt, q, plan[n], log)

    # refine: a second search centred on the estimate where it lies outside the first, and
    # the locked run for the ripple where the spur is asked for
    decks, second, ripple = [], {}, {}
    for n in ratios:
        if abs(spe[n]) > REFINE_LIMIT or spur:
            centre = spe[n] if abs(spe[n]) > REFINE_LIMIT else 0.0
            offsets = search_offsets(centre)
            if spur:
                offsets += [spe[n]] * (RIPPLE_CYCLES + 1)
            name = f"refine{n}"
            text, ref, t_stop = lock_deck(so, load, n, offsets, name)
            decks.append((name, text, [name + ".txt"]))
            second[n] = (name, ref, t_stop, offsets)
    vco_files = {}
    if spur:
        for n in ratios:
            band, vlock = LOCK[so.corner][n]
            text, files = vco_deck(so, band, vlock, f"vco{n}")
            decks.append((f"vco{n}", text, files))
            vco_files[n] = files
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
        dbc = {}
        for n in ratios:
            band, vlock = LOCK[so.corner][n]
            kv, f = vco_gain(so, vco_files[n], vlock)
            dbc[n] = spur_dbc(kv, ripple[n], FREF)
            print(f"# /{n} band {band}: {f[0] / 1e9:.4f} and {f[1] / 1e9:.4f} GHz at "
                  f"{vlock - KVCO_DV:.3f} and {vlock + KVCO_DV:.3f} V", file=sys.stderr)
            print(f"kvco_{n}_ghz_per_v = {kv / 1e9:.4f}")
            print(f"ripple_{n}_uv = {ripple[n] * 1e6:.2f}")
            print(f"spur_{n}_dbc = {dbc[n]:.2f}")
        print(f"spur_dbc = {max(dbc.values()):.2f}")


if __name__ == "__main__":
    run_main("pump", main)
