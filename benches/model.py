#!/usr/bin/env python3
"""The model bench: block figures at the corner, the fitted z-domain loop, cold start and jitter."""
import os
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit, zdomain  # noqa: E402
from model.params import CODES, RATIOS, LoopParams, dac_scale  # noqa: E402
from pllmeas import pulse_widths, read_wrdata  # noqa: E402
from pllmeas.bench import (BenchError, bench_module, read_run, run_decks,  # noqa: E402
                           run_main, signoff_env)
from pllmeas.wave import MeasureError  # noqa: E402
from pllmeas.pfdcp import held_control, held_currents, held_sources  # noqa: E402
from pllmeas.spice import log_values  # noqa: E402

FREF = 500e6
TREF = 1 / FREF
NV = 9
# every band is measured at four points, the landing bands at every point
COARSE = (0, 3, 5, 8)
BW_MHZ = (3.0, 6.0)
PM_MIN = 55.0
LOCK_MAX_US = 12.0
JITTER_MAX_PS = 1.5
JITTER_CORNERS = ("slow",)
CURVE_PS = (-170, -60, -15, 0, 15, 60, 170)
# the pfd and pump: the pump's charge a comparison settles over about four comparisons from
# the start, so comparisons 1 to 3 are measured and their settling extrapolated
PUMP_FROM = TREF + 0.25e-9
PUMP_CYCLES = 3
# the run ends after the next comparison: runs that ended 0.1 ns before one failed at typ on a
# time step too small in the bias block's sensing npn (xqs)
PUMP_STOP = PUMP_FROM + PUMP_CYCLES * TREF + 0.55e-9
PUMP_STEP = 2e-12
# a comparison's charge counts as settled within 0.05 fC or 1% (the replica amplifier's own
# settling leaves about 0.1 fC at +-170 ps on the extracted cell)
PUMP_RESOLUTION = 0.05e-15
PUMP_SETTLED_REL = 0.01
R_BIAS = 1e9
AC_F = (1e4, 1e9)
TAP_PROBE = 10e-6
DIV_FROM = 12e-9
DIV_PERIODS = 2
# the fb div4 runs on the divider run's fb from 4 ns before DIV_FROM. The source that replays
# fb keeps a 1 ps sample only where fb bends (every PWL corner is a time step), and one every
# 50 ps between; its steps are at most 10 ps apart
DIV4_LEAD = 4e-9
DIV4_SAMPLE = 1e-12
DIV4_BEND = 20e-6
DIV4_EVERY = 50
DIV4_STEP = 10e-12
HBT_LOADS = [("ib_vco", 500, 2), ("ib_ob", 1000, 1), ("ib_cml1", 1000, 1), ("ib_cml2", 1000, 1),
             ("ib_c2c", 2000, 1), ("ib_m2c", 2000, 1)]
# the VCO with its loads: the tank is settled 0.8 ns after its kick, its frequency is read over
# the next 0.9 ns (13 cycles at 14.5 GHz), and 1.1 ps steps give 50 a cycle up to 18 GHz
VCO_FROM = 0.8e-9
VCO_STOP = 1.7e-9
VCO_STEP = 1.1e-12
VCO_RTUNE = 2.25e3
# at slow the loaded VCO's operating point never converged by plain Newton from its .nodeset
# (every run went on to gmin stepping), so its decks skip that attempt there: 5.1 s of CPU a run
# against 6.2 s, the same frequencies. At typ and fast the attempt converges and is kept.
OP_BY_GMIN = ("slow",)
# the tuning port: vctrl steps by PORT_STEP across the landing point at PORT_AT through PORT_RS
PORT_STEP = 40e-3
PORT_AT = 1.8e-9
PORT_STOP = 5.5e-9
PORT_RS = 50.0
# decks side by side; the machine's pool (pllmeas.cores) holds the whole machine to its cores
AT_ONCE = 4
VCO_DECKS = 4
PFDCP = "xpc ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0 pfdcp"


# decks

def bias_lines(so):
    lines = [f".include {so.header}", f".include {so.netlist}",
             f".include {ROOT}/benches/pump_loads.inc", "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}",
             "ven s_en 0 {vdd}", "ren s_en en 1k",
             "xb en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 bias"]
    lines += [f"xl_{pin} {pin} 0 npn_load re={re_} nx={nx}" for pin, re_, nx in HBT_LOADS]
    return lines


def code_lines(code):
    return [f"vc{bit} cp{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(3)]


def pump_dc_deck(so, vctrl):
    """Up and down currents of the pump at every code, vctrl held; the bias block feeds it and
    its PFD holds it on up and then down by a long reference lead and lag."""
    lines = ["* model bench: pump currents"] + bias_lines(so) + code_lines(0)
    lines += ["vlo loop_open 0 0", *held_sources(so.vdd), PFDCP, f"vct vctrl 0 {vctrl:.4f}",
              ".options method=trap", ".control"]
    for code in range(CODES):
        for bit in range(3):
            lines.append(f"alter vc{bit} dc = {so.vdd if (code >> bit) & 1 else 0}")
        lines += held_control("i(vct)", f"held{code}_") + ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tap_deck(so):
    """vctrl with the loop open: the pump's tap holds the filter, probed by a current."""
    lines = ["* model bench: ladder tap"] + bias_lines(so) + code_lines(4)
    lines += ["vlo loop_open 0 {vdd}", "vhold hold 0 {vdd}", "vref ref 0 0", "vfb fb 0 0",
              PFDCP,
              "xlf vctrl 0 lf", "iprobe 0 vctrl dc 0", ".control",
              "op", "let v_open = v(vctrl)", "echo \"tap0 = $&v_open\"",
              f"alter iprobe dc = {TAP_PROBE}", "op", "let v_probe = v(vctrl)",
              "echo \"tap1 = $&v_probe\"", ".endc", ".end", ""]
    return "\n".join(lines)


def lf_deck(so, path):
    """The filter alone: its impedance at vctrl, biased mid-window through R_BIAS."""
    return "\n".join([
        "* model bench: filter impedance", f".include {so.header}", f".include {so.netlist}",
        "xlf vctrl 0 lf", "iin 0 vctrl dc 0 ac 1", f"rb vctrl vb {R_BIAS:g}", "vb vb 0 {vdd/2}",
        ".control", f"ac dec 10 {AC_F[0]:g} {AC_F[1]:g}", "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {path} zr zi", ".endc", ".end", ""])


def pfd_deck(so, code, vctrl, late, path):
    """The PFD driving the pump (bias block, vctrl held) with fb `late` after ref."""
    pw = TREF / 2 - 30e-12
    t_ref = 0.5e-9 + max(0.0, -late)
    t_fb = 0.5e-9 + max(0.0, late)
    lines = ["* model bench: pfd and pump"] + bias_lines(so) + code_lines(code)
    lines += ["vlo loop_open 0 0", "vhold hold 0 0",
              f"vrs rs 0 pulse(0 {{vdd}} {t_ref:.4g} 30p 30p {pw:.5g} {TREF:.5g})",
              f"vfs fs 0 pulse(0 {{vdd}} {t_fb:.4g} 30p 30p {pw:.5g} {TREF:.5g})",
              "rrs rs ref 1k", "rfs fs fb 1k",
              PFDCP, f"vct vctrl 0 {vctrl:.4f}", ".options method=trap", ".control",
              f"tran {PUMP_STEP:.3g} {PUMP_STOP:.5g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {path} i(vct) v(upb) v(dn) v(ref) v(fb)", ".endc", ".end", ""]
    return "\n".join(lines)


def divider_deck(so, ratio, path):
    """The divider chain driven by a tank stand-in at N fref, fed by the bias block."""
    f_in = ratio * FREF
    step = 1 / f_in / 50
    t_stop = DIV_FROM + (DIV_PERIODS + 0.5) * TREF
    sel = "{vdd}" if ratio == 32 else "0"
    return f"""* model bench: divider delay /{ratio}
.include {so.header}
.include {so.netlist}
.include {ROOT}/circuits/divchain.sp
.include {ROOT}/benches/div_fbload.inc
.include {ROOT}/benches/pump_loads.inc
* rshunt gives floating TSPC nodes a dc path; vdd rises after the operating point because a
* TSPC chain has no unique one
.options method=trap rshunt=1e8
vcc vcc 0 {{vcc}}
vdd vdd 0 pwl(0 0 10p {{vdd}})
vccb vccb 0 {{vcc}}
ven ven 0 {{vdd}}
ren ven en 1k
xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vccb 0 bias
ricp icp_ref 0 20k
ricpb ib_cp 0 20k
xlvco ib_vco 0 npn_load re=500 nx=2
xlob ib_ob 0 npn_load re=1k nx=1
vsel sel 0 {sel}
vtp sp 0 sin({{vcc}} 0.5 {f_in} 0 0 0)
vtn sn 0 sin({{vcc}} 0.5 {f_in} 0 0 180)
rsp sp tank_p 50
rsn sn tank_n 50
xdiv tank_p tank_n sel fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0 divchain
xld fb vdd 0 div_fbload
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {t_stop:.6e} 0 {step:.6e}
wrdata {path} v(tank_p,tank_n) v(xdiv.o1p,xdiv.o1n) v(xdiv.o2p,xdiv.o2n) v(clk4) v(fb)
.endc
.end
"""


def div4_deck(so, fb_path, path):
    """The fb div4 clocked by the fb of a divider run (fb_path), replayed from DIV4_LEAD before
    DIV_FROM by a source. The divider run's own fb load stands in for the div4's input."""
    t, d = read_wrdata(fb_path, ["v(fb)"])
    t0 = DIV_FROM - DIV4_LEAD
    if t[0] > t0 or t[-1] < DIV_FROM + TREF:
        raise BenchError(f"{fb_path}: fb is not recorded from {t0:.3g} s to "
                         f"{DIV_FROM + TREF:.3g} s")
    times = np.arange(t0, t[-1], DIV4_SAMPLE)
    fb = np.interp(times, t, d["v(fb)"])
    bend = np.abs(np.convolve(fb, [1, -2, 1], mode="same")) > DIV4_BEND
    keep = bend | (np.arange(times.size) % DIV4_EVERY == 0)
    keep[[0, -1]] = True
    points = [f"{x - t0:.5e} {v:.5f}" for x, v in zip(times[keep], fb[keep])]
    lines = ["* model bench: fb div4", f".include {so.header}", f".include {so.netlist}",
             "vdd vdd 0 {vdd}", "vfb fb 0 pwl(" + points[0]]
    lines += ["+ " + " ".join(points[k:k + 6]) for k in range(1, len(points), 6)]
    lines += ["+ )", "xd4 fb q_i q_q vdd 0 div4", ".options method=trap", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {DIV4_STEP:.3g} {times[-1] - t0:.5e}",
              f"wrdata {path} v(fb) v(q_i) v(q_q)", ".endc", ".end", ""]
    return "\n".join(lines)


def vco_lines(so, title, band=0, supply=("vdd", "vcc")):
    """The VCO in its place: the bias block feeds it, divider cell 1 (dividing by 2, with a
    stand-in for cell 2's input followers) and the output buffer (into the serializer's input)
    load its tank. The rest of the divider chain sits behind cell 1 and does not load the tank.
    supply: the nets of the VCO's vdd and vcc (the coil's centre tap too), whose sources the
    caller adds when they are not vdd and vcc."""
    vdd_vco, vcc_vco = supply
    return [f"* {title}", f".include {so.header}", f".include {so.netlist}",
            f".include {ROOT}/benches/serdes_load.sp", f".include {ROOT}/benches/pump_loads.inc",
            "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}",
            "vccl vccl 0 {vcc}  $ the serializer's own supply",
            "ven s_en 0 {vdd}", "ren s_en en 1k",
            "xb en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 bias",
            "rcp_ref icp_ref 0 20k", "rcp_ib ib_cp 0 20k",
            "xl_ib_cml2 ib_cml2 0 npn_load re=1000 nx=1",
            "xl_ib_c2c ib_c2c 0 npn_load re=2000 nx=1",
            "xl_ib_m2c ib_m2c 0 npn_load re=2000 nx=1",
            *[f"vb{bit} band{bit} 0 {so.vdd if (band >> bit) & 1 else 0}" for bit in range(3)],
            f"xv vctrl band0 band1 band2 ib_vco tank_p tank_n {vdd_vco} {vcc_vco} 0 vco",
            f"xl tank_p tank_n {vcc_vco} 0 coil",
            "* cell 1 with its modulus and program inputs high, as in /32",
            "xc1 tank_p tank_n vcc vcc vcc vcc o1p o1n m1p m1n ib_cml1 vcc 0 div23_cml",
            "* cell 2's input followers, 0.5 mA each, and their 10 fF",
            "xf2p vcc o1p f2p 0 npn13G2 Nx=1", "xf2n vcc o1n f2n 0 npn13G2 Nx=1",
            "rf2p f2p 0 3k", "rf2n f2n 0 3k", "xwf2p f2p 0 cparasitic c=10f",
            "xwf2n f2n 0 cparasitic c=10f",
            "xob tank_p tank_n out_p out_n ib_ob vcc 0 outbuf",
            "xsl out_p out_n vccl 0 serdes_load",
            "* start-up kick, 1 mA for 30 ps across the tank",
            "ik tank_n tank_p pulse(0 1m 20p 10p 10p 20p)",
            ".options method=trap" + (" noopiter" if so.corner in OP_BY_GMIN else "")]


def vco_op_deck(so, extra=()):
    """The loaded VCO's operating point, whose node voltages outside the VCO seed the table's
    runs: cell 1's latches and the bias block take a few thousand iterations from nothing.
    extra: lines added after the circuit."""
    lines = vco_lines(so, "model bench: VCO operating point") + list(extra)
    lines += ["vtune tune 0 0.6", f"rtune tune vctrl {VCO_RTUNE:g}", ".control", "op",
              "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def vco_nodeset(log):
    """.nodeset lines from vco_op_deck's log, for every node outside the VCO and its tuning."""
    values = []
    for line in log.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        name = words[0]
        if name.startswith("xv.") or name in ("tune", "vctrl", "band0", "band1", "band2"):
            continue
        try:
            value = float(words[2])
        except ValueError:
            continue
        values.append(f"v({name})={value:.6g}")
    if not any(v.startswith("v(xc1.") for v in values) or not any(
            v.startswith("v(xb.") for v in values):
        raise BenchError("the VCO's operating point printed no node of cell 1 or the bias block")
    return [".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]


def vco_table_deck(so, runs, nodeset, tag, t_from=VCO_FROM, t_stop=VCO_STOP):
    """One deck that runs the loaded VCO at each (band, index, vctrl) of runs, each recorded
    from t_from to t_stop."""
    lines = vco_lines(so, f"model bench: tuning {tag}") + nodeset
    lines += ["vtune tune 0 0.6", f"rtune tune vctrl {VCO_RTUNE:g}", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    for band, k, v in runs:
        lines += [f"alter vb{bit} dc = {so.vdd if (band >> bit) & 1 else 0.0}" for bit in range(3)]
        lines += [f"alter vtune dc = {v:.6f}",
                  f"tran {VCO_STEP:.3g} {t_stop:.4g} {t_from:.4g} {VCO_STEP:.3g}",
                  f"wrdata {vco_run(band, k)}.txt v(tank_p)-v(tank_n)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vco_run(band, k):
    return f"model_vco_b{band}_v{k}"


def port_deck(so, band, vctrl, nodeset, path):
    """The loaded VCO at a landing point, its vctrl stepped from PORT_STEP / 2 below to
    PORT_STEP / 2 above it through PORT_RS."""
    v0, v1 = vctrl - PORT_STEP / 2, vctrl + PORT_STEP / 2
    lines = vco_lines(so, f"model bench: tuning port, band {band}", band) + nodeset
    lines += [f"vtune tune 0 pwl(0 {v0:.6f} {PORT_AT:.4g} {v0:.6f} {PORT_AT + 20e-12:.4g} "
              f"{v1:.6f})", f"rtune tune vctrl {PORT_RS:g}", ".control", "set wr_singlescale",
              "set wr_vecnames",
              f"tran {VCO_STEP:.3g} {PORT_STOP:.4g} 0 {VCO_STEP:.3g}",
              f"wrdata {path} v(tank_p)-v(tank_n) v(vctrl) v(tune)", ".endc", ".end", ""]
    return "\n".join(lines)


# measurements

def measure_pump_dc(log):
    held = [held_currents(log, f"held{c}_") for c in range(CODES)]
    up = np.array([h["up"] for h in held])
    dn = -np.array([h["dn"] for h in held])
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("the pump's up current must flow into vctrl and its dn current out")
    return up, dn


def measure_tap(log):
    v = log_values(log, ["tap0", "tap1"])
    r_tap = (v["tap1"] - v["tap0"]) / TAP_PROBE
    if not 100 < r_tap < 1e5:
        raise BenchError(f"ladder tap resistance {r_tap:.4g} ohm is not a tap")
    return v["tap0"], r_tap


def measure_lf(path):
    f, d = read_wrdata(path, ["zr", "zi"])
    return fit.filter_from_impedance(f, d["zr"] + 1j * d["zi"], R_BIAS)


def measure_curve(paths, vdd):
    """Net charge a comparison at each fb lateness; the reset pulse and the delay from the
    PFD's inputs to the pump's switches in the in-phase run."""
    e, q, reset, t_pfd = [], [], None, None
    t0, t1 = PUMP_FROM, PUMP_FROM + PUMP_CYCLES * TREF
    for late in sorted(paths):
        t, d = read_run(paths[late], ["i(vct)", "v(upb)", "v(dn)", "v(ref)", "v(fb)"], PUMP_STOP)
        # i(vct) flows from vctrl into the holding source: the pump's current into vctrl
        e.append(late)
        per = [fit.charge_cycles(t, d["i(vct)"], t0 + k * TREF, TREF, 1)
               for k in range(PUMP_CYCLES)]
        q.append(fit.settled(per, max(PUMP_RESOLUTION, PUMP_SETTLED_REL * abs(per[-1])))[0])
        if late == 0.0:
            # the output switches' on-times: upb low, dn high
            reset = 0.5 * (np.mean(pulse_widths(t, vdd - d["v(upb)"], vdd / 2, t0, t1))
                           + np.mean(pulse_widths(t, d["v(dn)"], vdd / 2, t0, t1)))
            t_pfd = float(np.mean(fit.pfd_delay(t, d["v(ref)"], d["v(fb)"], d["v(upb)"],
                                                d["v(dn)"], vdd, t0 - TREF / 2, t1 - TREF / 2)))
    if np.any(np.diff(q) <= 0):
        raise BenchError("the pump's charge does not rise with the feedback's lateness: "
                         + ", ".join(f"{x * 1e12:.0f} ps {y * 1e15:.2f} fC" for x, y in zip(e, q)))
    if reset is None:
        raise BenchError("the charge curve has no in-phase run")
    return e, q, reset, t_pfd


def measure_divider(path, vdd):
    t, d = read_wrdata(path, ["v(tank_p,tank_n)", "v(xdiv.o1p,xdiv.o1n)", "v(xdiv.o2p,xdiv.o2n)",
                              "v(clk4)", "v(fb)"])
    delay, _ = fit.divider_delay(t, d["v(tank_p,tank_n)"], d["v(xdiv.o1p,xdiv.o1n)"],
                                 d["v(xdiv.o2p,xdiv.o2n)"], d["v(clk4)"], d["v(fb)"], vdd,
                                 DIV_FROM)
    return delay


def measure_div4(path, vdd):
    t, d = read_wrdata(path, ["v(fb)", "v(q_i)", "v(q_q)"])
    return fit.div4_delays(t, d["v(fb)"], d["v(q_i)"], d["v(q_q)"], vdd, DIV4_LEAD)


def div4_delay(paths, vdd):
    """The fb div4's mean delay from fb over its runs on both ratios' fb, and a note when one
    ratio's run gave none; with neither, the bench fails."""
    delays, why = [], {}
    for n, path in paths.items():
        try:
            delays.extend(measure_div4(path, vdd))
        except MeasureError as exc:
            why[n] = str(exc)
    if not delays:
        raise BenchError("div4 delay: " + "; ".join(f"/{n}: {w}" for n, w in why.items()))
    notes = [f"div4's delay from the /{n} run is left out: {w}" for n, w in why.items()]
    return float(np.mean(delays)), notes


def divider_delays(paths, vdd):
    """Each ratio's divider delay, and a note for a ratio whose chain gave no delay at this
    corner, which then takes the other ratio's. Where the chain does not divide (slow, L4) a
    ratio can give too few feedback edges; with neither ratio's, the bench fails."""
    delays, why = {}, {}
    for n, path in paths.items():
        try:
            delays[n] = measure_divider(path, vdd)
        except MeasureError as exc:
            why[n] = str(exc)
    if not delays:
        raise BenchError("divider delay: " + "; ".join(f"/{n}: {w}" for n, w in why.items()))
    notes = {}
    for n in why:
        other = next(iter(delays))
        delays[n] = delays[other]
        notes[n] = f"/{n} takes /{other}'s divider delay: {why[n]}"
    return delays, notes


def measure_port(path):
    """(tau, Kvco across the step, the port's charge a volt, misfit) of a port_deck run."""
    t, d = read_run(path, ["v(tank_p)-v(tank_n)", "v(vctrl)", "v(tune)"], PORT_STOP)
    current = (d["v(tune)"] - d["v(vctrl)"]) / PORT_RS
    return fit.tuning_port(t, d["v(tank_p)-v(tank_n)"], d["v(vctrl)"], current, VCO_FROM,
                           PORT_AT)


def vco_decks(so, runs, nodeset, tag):
    """The runs (band, index, vctrl) in up to VCO_DECKS decks, split by band."""
    groups = {}
    for x in runs:
        groups.setdefault(x[0] % VCO_DECKS, []).append(x)
    return [(f"model_vco{tag}{part}", vco_table_deck(so, mine, nodeset, f"{tag}{part}"),
             [vco_run(b, k) + ".txt" for b, k, _ in mine]) for part, mine in groups.items()]


def read_vco(so, points, freq, t_stop=VCO_STOP, min_cycles=None):
    vco = bench_module("vco")
    cycles = vco.MIN_CYCLES if min_cycles is None else min_cycles
    for b, k in points:
        name = vco_run(b, k)
        t, d = read_run(os.path.join(so.dir, name + ".txt"), [vco.VDIFF], t_stop)
        freq[(b, k)] = vco.tank_frequency(t, d[vco.VDIFF], name, min_cycles=cycles)


def vco_table(freq, grid):
    """Every band's frequency at every grid point: measured, or else from the spline through
    the band's measured points."""
    table = np.empty((8, grid.size))
    for b in range(8):
        have = [k for k in range(grid.size) if (b, k) in freq]
        if len(have) < len(COARSE):
            raise BenchError(f"band {b}: {len(have)} tuning points, {len(COARSE)} needed")
        f = np.array([freq[(b, k)] for k in have])
        table[b] = CubicSpline(grid[have], f)(grid)
        table[b, have] = f
    return table


def netlist_source(path):
    """"schematic", or "schematic with the extracted CELL, ..." for the cells that signoff's
    netlist gives from their layout (its comment line "* CELL, extracted by ...")."""
    extracted = []
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if len(words) >= 4 and words[0] == "*" and words[1].endswith(",") \
                    and words[2] == "extracted" and words[3] == "by":
                extracted.append(words[1][:-1])
    return "schematic" + (" with the extracted " + ", ".join(extracted) if extracted else "")


# external figures

def cold_start(params, ratio, workdir):
    """The logic's cold start around the model, or None while its entry is not there."""
    try:
        from benches.logic.coldstart import cold_start as entry
    except ImportError:
        return None
    return entry(params, ratio, workdir)


def fit_corner(so, codes=None, on_landing=None, div4=False):
    """Measures the blocks at the corner and fits the model: a Fitted with params per ratio
    (also written to params_<N>.json in the run folder). codes: pump code a ratio, else the
    model's defaults. on_landing(land, tuning), when given, is called as soon as each ratio's
    landing (band, vctrl) is known, with a LoopParams whose tuning table is final. div4: the fb
    div4's delay is measured too, for the cold start."""
    v_lo, v_hi = 0.3, so.vdd - 0.3
    grid = np.linspace(v_lo, v_hi, NV)

    # pump, tap, filter and the loaded VCO's operating point
    lf_path = os.path.join(so.dir, "lf_ac.txt")
    logs = run_decks(so.dir, [("model_pump_dc", pump_dc_deck(so, so.vdd / 2), []),
                              ("model_tap", tap_deck(so), []),
                              ("model_lf", lf_deck(so, lf_path), ["lf_ac.txt"]),
                              ("model_vco_op", vco_op_deck(so), [])], at_once=AT_ONCE)
    icp_up, icp_dn = measure_pump_dc(logs["model_pump_dc"])
    v_tap, r_tap = measure_tap(logs["model_tap"])
    r, c1, c2, lf_misfit = measure_lf(lf_path)
    nodeset = vco_nodeset(logs["model_vco_op"])

    # vco: every band at the coarse points
    freq = {}
    decks = vco_decks(so, [(b, k, grid[k]) for b in range(8) for k in COARSE], nodeset, "c")
    run_decks(so.dir, decks, at_once=AT_ONCE)
    read_vco(so, [(b, k) for b in range(8) for k in COARSE], freq)

    # landing bands: where the band search ends, from the frequency at the tap
    coarse = vco_table(freq, grid)
    f_tap = np.array([CubicSpline(grid[list(COARSE)], row[list(COARSE)])(v_tap)
                      for row in coarse])
    bands = {n: fit.search_band(f_tap, n * FREF) for n in RATIOS}

    # vco: the landing bands at the points between
    between = [(b, k, grid[k]) for b in sorted(set(bands.values())) for k in range(NV)
               if k not in COARSE]
    run_decks(so.dir, vco_decks(so, between, nodeset, "f"), at_once=AT_ONCE)
    read_vco(so, [(b, k) for b, k, _ in between], freq)
    table = vco_table(freq, grid)
    measured = {b: [k for k in range(NV) if (b, k) in freq] for b in range(8)}

    # landing vctrl of each ratio, before the pump's and the port's runs there
    provisional = LoopParams(
        corner=so.corner, source="", fref=FREF, vdd=so.vdd, tune_v=[float(x) for x in grid],
        tune_f=table.tolist(), v_tap=v_tap, r_tap=r_tap, icp=list(0.5 * (icp_up + icp_dn)),
        r=r, c1=c1, c2=c2, t_reset=100e-12, t_div=0.0)
    use = dict(provisional.cp_default, **(codes or {}))
    f_tap = np.array([provisional.f_vco(b, v_tap) for b in range(8)])
    land = {}
    for n in RATIOS:
        vl = provisional.tuning(bands[n]).solve(n * FREF)
        if vl is None:
            raise BenchError(f"/{n}: band {bands[n]} does not reach {n * FREF / 1e9:.2f} GHz "
                             "inside the window")
        land[n] = (bands[n], vl)
    if on_landing is not None:
        on_landing(land, provisional)

    # pfd and pump at each ratio's code and landing vctrl, the tuning port there, and the
    # divider at each ratio
    div_paths = {n: os.path.join(so.dir, f"model_div{n}.txt") for n in RATIOS}
    decks = [(f"model_div{n}", divider_deck(so, n, div_paths[n]), [f"model_div{n}.txt"])
             for n in RATIOS]
    pfd_paths, port_paths = {}, {}
    for n in RATIOS:
        code = use[n]
        pfd_paths[n] = {}
        for late_ps in CURVE_PS:
            name = f"model_pfd{n}_{late_ps}".replace("-", "m")
            pfd_paths[n][late_ps * 1e-12] = os.path.join(so.dir, name + ".txt")
            decks.append((name, pfd_deck(so, code, land[n][1], late_ps * 1e-12,
                                         pfd_paths[n][late_ps * 1e-12]), [name + ".txt"]))
        port_paths[n] = os.path.join(so.dir, f"model_port{n}.txt")
        decks.append((f"model_port{n}", port_deck(so, *land[n], nodeset, port_paths[n]),
                      [f"model_port{n}.txt"]))
    run_decks(so.dir, decks, at_once=AT_ONCE)
    t_div4, div4_notes = None, []
    if div4:
        div4_paths = {n: os.path.join(so.dir, f"model_div4_{n}.txt") for n in RATIOS}
        run_decks(so.dir, [(f"model_div4_{n}", div4_deck(so, div_paths[n], div4_paths[n]),
                            [f"model_div4_{n}.txt"]) for n in RATIOS], at_once=AT_ONCE)
        t_div4, div4_notes = div4_delay(div4_paths, so.vdd)
    pump = {n: measure_curve(pfd_paths[n], so.vdd) for n in RATIOS}
    port = {n: measure_port(port_paths[n]) for n in RATIOS}
    t_div, div_notes = divider_delays(div_paths, so.vdd)

    # the fitted model: DC currents for every code, the charge curve at each ratio's code
    icp_dc = 0.5 * (icp_up + icp_dn)
    params = {}
    for n in RATIOS:
        e, q, reset, t_pfd = pump[n]
        tau, _, c_port, _ = port[n]
        params[n] = LoopParams(
            corner=so.corner, source=f"{netlist_source(so.netlist)}, model bench at {so.corner}",
            fref=FREF,
            vdd=so.vdd, tune_v=[float(x) for x in grid], tune_f=table.tolist(), v_tap=v_tap,
            r_tap=r_tap, icp=[float(x) for x in icp_dc], r=r, c1=c1, c2=c2, t_reset=reset,
            t_div=t_div[n], charge_e=e, charge_q=q, charge_code=use[n], cp_default=use,
            tau_tune=tau, c_tune=c_port, t_pfd=t_pfd, t_div4=t_div4)
        params[n].to_json(os.path.join(so.dir, f"params_{n}.json"))
    return Fitted(params=params, land=land, table=table, f_tap=f_tap, icp_up=icp_up,
                  icp_dn=icp_dn, v_tap=v_tap, r_tap=r_tap, r=r, c1=c1, c2=c2,
                  lf_misfit=lf_misfit, t_div=t_div, div_notes=div_notes, t_div4=t_div4,
                  div4_notes=div4_notes, pump=pump, port=port, measured=measured)


@dataclass
class Fitted:
    params: dict
    land: dict
    table: np.ndarray
    f_tap: np.ndarray
    icp_up: np.ndarray
    icp_dn: np.ndarray
    v_tap: float
    r_tap: float
    r: float
    c1: float
    c2: float
    lf_misfit: float
    t_div: dict
    div_notes: dict
    t_div4: float
    div4_notes: list
    pump: dict
    port: dict
    measured: dict


def main():
    so = signoff_env()
    t_start = time.process_time()
    fitted = fit_corner(so, div4=True)
    params, land, table, f_tap = fitted.params, fitted.land, fitted.table, fitted.f_tap
    icp_up, icp_dn = fitted.icp_up, fitted.icp_dn
    r, c1, c2, lf_misfit = fitted.r, fitted.c1, fitted.c2, fitted.lf_misfit
    v_tap, r_tap, t_div = fitted.v_tap, fitted.r_tap, fitted.t_div
    icp_dc = 0.5 * (icp_up + icp_dn)

    print(f"# {so.corner}: block figures from the {netlist_source(so.netlist)}, model of the "
          "sampled loop")
    print(f"r_ohm = {r:.1f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"lf_misfit_pct = {lf_misfit * 100:.3f}")
    print(f"v_tap_v = {v_tap:.4f}")
    print(f"r_tap_ohm = {r_tap:.0f}")
    for n in RATIOS:
        if n in fitted.div_notes:
            print(f"# {fitted.div_notes[n]}")
        print(f"t_div_{n}_ps = {t_div[n] * 1e12:.1f}")
    for note in fitted.div4_notes:
        print(f"# {note}")
    print("# the fb div4's delay from fb to its output, on each ratio's fb; the cold start gives "
          "it both div4s")
    print(f"t_div4_ps = {fitted.t_div4 * 1e12:.1f}")
    print("# tuning (GHz) of the VCO with cell 1, the output buffer and the bias block; points "
          "in brackets are the spline's between measured ones")
    for b in range(8):
        print(f"# band {b}: " + " ".join(
            f"{x / 1e9:.4f}" if k in fitted.measured[b] else f"({x / 1e9:.4f})"
            for k, x in enumerate(table[b])) + f"; at the tap {f_tap[b] / 1e9:.4f}")
    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    for c in range(CODES):
        print(f"# code {c}: up {icp_up[c] * 1e6:.2f} uA, dn {icp_dn[c] * 1e6:.2f} uA "
              f"(DAC {dac_scale(c):.4f})")

    failures = []
    for n in RATIOS:
        p = params[n]
        band, vl = land[n]
        code = p.cp_default[n]
        ll = zdomain.linear_loop(p, n, band=band, vctrl=vl)
        bw, pm = ll.bw_hz() / 1e6, ll.pm_deg()
        print(f"# /{n}: band {band}, vctrl {vl:.4f} V, code {code}, Kvco {ll.kvco / 1e9:.4f} "
              f"GHz/V, pump gain {ll.icp * 1e6:.2f} uA ({icp_dc[code] * 1e6:.2f} uA DC), "
              f"fc {ll.fc_hz() / 1e6:.3f} MHz, zero {ll.f_zero / 1e6:.3f} MHz, pole "
              f"{ll.f_pole / 1e6:.2f} MHz")
        print(f"land_band_{n} = {band}")
        print(f"land_vctrl_{n}_v = {vl:.4f}")
        print(f"kvco_{n}_ghz_v = {ll.kvco / 1e9:.4f}")
        tau, _, c_port, misfit = fitted.port[n]
        print(f"# /{n} tuning port: vctrl stepped {PORT_STEP * 1e3:.0f} mV across the landing "
              f"point, the tank's phase fitted within {misfit * 1e3:.3f} mcycles rms")
        print(f"tau_tune_{n}_ns = {tau * 1e9:.3f}")
        print(f"c_tune_{n}_pf = {c_port * 1e12:.4f}")
        print(f"icp_{n}_ua = {icp_dc[code] * 1e6:.2f}")
        print(f"icp_gain_{n}_ua = {ll.icp * 1e6:.2f}")
        print(f"static_err_{n}_ps = {p.static_error() * 1e12:.2f}")
        print("# /%d charge a comparison: " % n + ", ".join(
            f"{x * 1e12:.0f} ps {y * 1e15:.2f} fC" for x, y in zip(p.charge_e, p.charge_q)))
        print(f"reset_{n}_ps = {p.t_reset * 1e12:.1f}")
        print(f"t_pfd_{n}_ps = {p.t_pfd * 1e12:.1f}")
        print(f"bw_mhz = {bw:.3f}")
        print(f"bw_margin_{n}_mhz = {fit.margin(bw, *BW_MHZ):.3f}")
        print(f"pm_deg = {pm:.2f}")
        print(f"pm_margin_{n}_deg = {fit.margin(pm, lo=PM_MIN):.2f}")

    for n in RATIOS:
        res = cold_start(params[n], n, os.path.join(so.dir, f"cold{n}"))
        if res is None:
            failures.append(f"lock_us /{n}: the logic's cold_start entry is not there")
            continue
        print(f"# /{n} cold start (model with the logic in Icarus): band {res['band']}, "
              f"vctrl {res['vctrl_land']:.4f} V, cal_fail {res['cal_fail']}")
        print(f"lock_us = {res['lock_us']:.3f}")
        print(f"lock_margin_{n}_us = {fit.margin(res['lock_us'], hi=LOCK_MAX_US):.3f}")

    from model import noise
    sources = None
    if so.corner not in JITTER_CORNERS:
        # the noise runs cost a quarter of the bench, and only the slow corner's jitter is
        # judged; `make noise-plot NOISE_CORNER=...` estimates it at any corner
        print(f"# jitter_ps is estimated at {', '.join(JITTER_CORNERS)} only, the corner of the "
              "specification's row")
    else:
        try:
            sources, record = noise.measure_sources(so, so.dir, vctrl=land[32][1],
                                                    cp_code=params[32].cp_default[32],
                                                    t_on=params[32].t_reset, r=params[32].r)
        except noise.NoiseError as exc:
            # jitter_ps is left unprinted, so its row fails as not measured; the loop's other
            # figures do not depend on the noise runs
            sources = None
            print(f"# jitter_ps is not printed: the noise sources could not be measured: {exc}")
    for n in RATIOS:
        if sources is None:
            break
        band, vl = land[n]
        res = noise.jitter(zdomain.linear_loop(params[n], n, band=band, vctrl=vl), sources)
        print(f"# /{n} jitter by source (estimate): " + ", ".join(
            f"{k} {v * 1e3:.0f} fs" for k, v in res["by_source"].items()))
        print(f"jitter_ps = {res['total_ps']:.4f}")
        print(f"jitter_margin_{n}_ps = {fit.margin(res['total_ps'], hi=JITTER_MAX_PS):.4f}")
    if sources is not None:
        noise.write_record(os.path.join(so.dir, "noise_sources.json"), record,
                           loop=zdomain.linear_loop(params[32], 32, band=land[32][0],
                                                    vctrl=land[32][1]))

    print(f"cpu_s = {time.process_time() - t_start + children_cpu():.1f}")
    if failures:
        raise BenchError("; ".join(failures))


def children_cpu():
    t = os.times()
    return t.children_user + t.children_system


if __name__ == "__main__":
    run_main("model bench", main)
