#!/usr/bin/env python3
"""pumpcell: the drawn PFD and pump's static offset, switch drive and timing gain near lock, with
the loop filter and the VCO's vctrl load."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import (charge_per_cycle, charge_sign_ok, crossing_levels, farthest,  # noqa: E402
                     interpolated_zero, pulse_widths)
from pllmeas.bench import BenchError, read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.pumpbench import network_from  # noqa: E402

FREF = 500e6
PER = 1.0 / FREF
T_EDGE = 60e-12
R_DRIVE = 400.0
T_RELEASE = 0.5e-9
T_FIRST = 1.0e-9
NCYC = 7
CYCLES = 4                     # the last four cycles are measured, after three start-up cycles
# 2.5 ps: against 1 ps the zero-charge lead moved by at most 0.1 ps at every corner and end of
# the window (extracted, fingers merged), in 40% of the time
T_MAX = 2.5e-12
LEAD = 100e-12                 # the lead and lag beside the in-phase run
NEAR = 10e-12                  # the lead and lag of the gain near lock, at vdd/2
CODE = 2                       # the sequencer's pump code for both ratios
WAVES = ["v(ref)", "v(fb)", "i(vq)", "v(vctrl)", "v(up)", "v(upb)", "v(dn)", "v(dnb)"]
GATES = ["v(up)", "v(upb)", "v(dn)", "v(dnb)"]
VCO_PORTS = ["vctrl", "band0", "band1", "band2", "ib_vco", "tank_p", "tank_n", "vdd", "vcc", "vss"]


def vctrl_points(vdd):
    return {"lo": 0.3, "mid": vdd / 2, "hi": vdd - 0.3}


def vctrl_load(rundir):
    """The VCO's varactor network behind vctrl, cut from circuits/vco.sp. Its tank ends are tied
    to vcc, where the coil holds them at the reference frequency."""
    with open(os.path.join(ROOT, "circuits", "vco.sp")) as f:
        ports, lines = network_from(f.read(), "vco", "vctrl", {"vss", "vcc", "tank_p", "tank_n"})
    if ports != VCO_PORTS:
        raise BenchError(f"vco ports are {' '.join(ports)}, expected {' '.join(VCO_PORTS)}")
    path = os.path.join(rundir, "vco_vctrl.sp")
    with open(path, "w") as f:
        f.write("\n".join([f".subckt vco_vctrl {' '.join(ports)}", *lines, ".ends vco_vctrl", ""]))
    return path


def edge_source(name, first, vdd):
    """A square wave at FREF through R_DRIVE, its first rising edge at `first`."""
    points = [(0.0, 0.0)]
    for k in range(NCYC):
        t = first + k * PER
        points += [(t, 0.0), (t + T_EDGE, vdd), (t + PER / 2, vdd), (t + PER / 2 + T_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"v{name} s_{name} 0 pwl({text})", f"r{name} s_{name} {name} {R_DRIVE:g}"]


def deck(so, load, vctrl, lead, name):
    """The block at code CODE, loop closed, hold released before the first edges; ref leads fb
    by `lead` (a lag when negative). The filter's capacitors start at vctrl."""
    vdd = so.vdd
    lines = [f"* pumpcell: vctrl {vctrl:.3f} V, lead {lead * 1e12:+.2f} ps",
             f".include {so.header}", f".include {so.netlist}",
             f".include {ROOT}/circuits/lf.sp", f".include {ROOT}/benches/pump_bias.inc",
             f".include {load}",
             f"vdd vdd 0 {vdd}", f"vcc vcc 0 {so.vcc}",
             "xbias icp_ref ib_cp 0 pump_bias"]
    for bit in range(3):
        lines.append(f"vc{bit} cp{bit} 0 {vdd if (CODE >> bit) & 1 else 0}")
    lines += ["vlo loop_open 0 0",
              f"vhs s_hold 0 pwl(0 {vdd} {T_RELEASE:.4g} {vdd} {T_RELEASE + 50e-12:.4g} 0)",
              "rhs s_hold hold 1k"]
    lines += edge_source("ref", T_FIRST + max(0.0, -lead), vdd)
    lines += edge_source("fb", T_FIRST + max(0.0, lead), vdd)
    lines += [
        "xpc ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vcp vdd 0 pfdcp",
        "vq vcp vctrl 0",
        "xlf vctrl 0 lf",
        "xvl vctrl 0 0 0 0 vcc vcc 0 vcc 0 vco_vctrl",
        f".ic v(vctrl)={vctrl:.4f} v(xlf.nz)={vctrl:.4f}",
        ".options method=trap",
        ".control",
        f"tran {T_MAX:.3g} {T_FIRST + NCYC * PER:.6g} 0 {T_MAX:.3g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(WAVES)}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def cycle_charge(path):
    """Net charge into vctrl a reference cycle (C) over the measured cycles of one run: i(vq) is
    the current the pump drives into the filter, > 0 for up."""
    t_stop = T_FIRST + NCYC * PER
    t, d = read_run(path, ["i(vq)"], t_stop)
    t_from = t_stop - CYCLES * PER - PER / 4
    return charge_per_cycle(t, d["i(vq)"], t_from, PER, CYCLES)


def drive_figures(path):
    """The steering pairs' drive over the measured cycles of one run: each pair's on-time (s),
    from the crossing of its gates that turns the output switch on to the one that turns it off
    (up above upb, dn above dnb), and the levels (V) at which the pmos pair (upb, up) and the
    nmos pair (dn, dnb) cross."""
    t_stop = T_FIRST + NCYC * PER
    t, d = read_run(path, GATES, t_stop)
    t_from = t_stop - CYCLES * PER - PER / 4
    return {"width_up": float(np.mean(pulse_widths(t, d["v(up)"] - d["v(upb)"], 0.0, t_from,
                                                   t_stop))),
            "width_dn": float(np.mean(pulse_widths(t, d["v(dn)"] - d["v(dnb)"], 0.0, t_from,
                                                   t_stop))),
            "cross_up": crossing_levels(t, d["v(upb)"], d["v(up)"], t_from, t_stop)[1],
            "cross_dn": crossing_levels(t, d["v(dn)"], d["v(dnb)"], t_from, t_stop)[1]}


def near_gain(charges, near, far):
    """The PFD's timing gain near lock: the slope of the net charge a cycle over the lead +-near,
    divided by its slope over +-far, which stands for the pump's DC current (far outside the
    reset delay every extra ps of lead is a ps of full current). charges: {lead: charge}."""
    try:
        slope_near = (charges[near] - charges[-near]) / (2 * near)
        slope_far = (charges[far] - charges[-far]) / (2 * far)
    except KeyError as exc:
        raise BenchError(f"near_gain: no run at a lead of {exc.args[0] * 1e12:+.1f} ps") from None
    if not slope_far > 0:
        raise BenchError(f"near_gain: the charge does not rise over +-{far * 1e12:.0f} ps")
    return slope_near / slope_far


def zero_lead(charges):
    """The lead of zero net charge from {lead: charge}, which must hold the in-phase run (0), a
    lead and a lag. BenchError when the pump answers the nearest lead or lag the wrong way, or
    not at all."""
    lags = [x for x in charges if x < 0]
    leads = [x for x in charges if x > 0]
    if 0.0 not in charges or not lags or not leads:
        raise BenchError("zero_lead: needs the in-phase run and a lead and lag beside it")
    if not charge_sign_ok(charges[max(lags)], charges[0.0], charges[min(leads)]):
        raise BenchError("the pump's charge does not rise from lag to lead through the in-phase "
                         "run: " + ", ".join(f"{x * 1e12:+.1f} ps {q * 1e15:+.3f} fC"
                                             for x, q in sorted(charges.items())))
    return interpolated_zero(list(charges), list(charges.values()))


def figures(offset, drive=None, gain=None):
    """The printed figures from {point: offset in s}: each point's, and offset_ps, the one of
    largest magnitude with its sign (ps); with {point: drive_figures} the pairs' on-times and
    their difference at the middle point (ps), the highest crossing of the pmos pair and the
    lowest of the nmos pair over the points (V); with gain, the timing gain near lock."""
    out = {f"offset_{k}_ps": v * 1e12 for k, v in offset.items()}
    out["offset_ps"] = farthest(list(offset.values()), 0.0) * 1e12
    if drive:
        mid = drive["mid"]
        out["width_up_ps"] = mid["width_up"] * 1e12
        out["width_dn_ps"] = mid["width_dn"] * 1e12
        out["width_diff_ps"] = (mid["width_up"] - mid["width_dn"]) * 1e12
        out["cross_up_v"] = max(float(np.max(f["cross_up"])) for f in drive.values())
        out["cross_dn_v"] = min(float(np.min(f["cross_dn"])) for f in drive.values())
    if gain is not None:
        out["gain_near_lock"] = gain
    return out


def main():
    so = signoff_env()
    load = vctrl_load(so.dir)
    points = vctrl_points(so.vdd)
    leads = {"zero": 0.0, "lead": LEAD, "lag": -LEAD}

    # the in-phase run, a lead and a lag at each point, and a near lead and lag at vdd/2
    near = {"near_lead": NEAR, "near_lag": -NEAR}
    decks = [(f"cell_{k}_{n}", deck(so, load, v, x, f"cell_{k}_{n}"), [f"cell_{k}_{n}.txt"])
             for k, v in points.items() for n, x in leads.items()]
    decks += [(f"cell_mid_{n}", deck(so, load, points["mid"], x, f"cell_mid_{n}"),
               [f"cell_mid_{n}.txt"]) for n, x in near.items()]
    run_decks(so.dir, decks)
    charges = {k: {x: cycle_charge(os.path.join(so.dir, f"cell_{k}_{n}.txt"))
                   for n, x in leads.items()} for k in points}
    drive = {k: drive_figures(os.path.join(so.dir, f"cell_{k}_zero.txt")) for k in points}
    at_mid = dict(charges["mid"])
    at_mid.update({x: cycle_charge(os.path.join(so.dir, f"cell_mid_{n}.txt"))
                   for n, x in near.items()})
    gain = near_gain(at_mid, NEAR, LEAD)
    first = {k: zero_lead(charges[k]) for k in points}

    # one more run at each estimate, and the zero again from the pair that brackets it closest
    decks = [(f"cell_{k}_est", deck(so, load, v, first[k], f"cell_{k}_est"), [f"cell_{k}_est.txt"])
             for k, v in points.items()]
    run_decks(so.dir, decks)
    offset = {}
    for k in points:
        q = dict(charges[k])
        q.setdefault(first[k], cycle_charge(os.path.join(so.dir, f"cell_{k}_est.txt")))
        offset[k] = interpolated_zero(list(q), list(q.values()))
        print(f"# {k} ({points[k]:.3f} V): " + ", ".join(
            f"{x * 1e12:+.2f} ps {c * 1e15:+.3f} fC" for x, c in sorted(q.items())),
            file=sys.stderr)

    for name, value in figures(offset, drive, gain).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    run_main("pumpcell", main)
