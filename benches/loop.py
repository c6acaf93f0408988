#!/usr/bin/env python3
"""The `loop` bench: newtxpll's closed loop, /31 and /32 as ngspice processes side by side, at the
corner that $SIGNOFF_HEADER sets.

The whole loop on transistors costs about 30 ms a time step (docs/failures.md), some three hours
for 0.5 us at 16 GHz, which is over the 30 minutes a corner that the specification allows a run.
So, as the specification provides, two runs serve in its place at every corner, and each figure
names its run:
  settle  the settling run: the reference buffer, PFD, pump, filter and bias on transistors; the
          oscillator and the dividers behavioural (benches/standins.sp: vco_fit, divchain_fit),
          fitted at this corner by the probe below. It starts from the preset band, DAC code and
          vctrl with the feedback leading by 155-210 ps and runs 0.52 us.
          Prints start_err_ps, phase_err_ps (largest |fb - ref| over the last 20 reference
          cycles), the mean error over them, and its time and ms per step.
  ten     ten reference cycles with every block on transistors, started in lock: the preset band,
          code and vctrl, loop_open released at 6.5 ns (the divider's level shifter settles in
          about 5 ns), the first comparison within 100 ps: prints count (VCO cycles a feedback
          period: 31 or 32),
          correction_ok (1 when the pump's net charge into the filter has the sign that reduces
          the mean error), power_mw (both supplies, in lock, the output buffer loaded by the serializer's
          input) and its time and ms per step.
`--whole` runs instead the whole loop on transistors to 0.52 us from the same start (the main job,
`make lock`; hours): it prints start_err_ps, phase_err_ps and power_mw from that one run.

The probe: the VCO with the bench-side load stand-in, every band at mid-window, picks the band
nearest each target; then the VCO with its real loads (divider chain, output buffer, serializer
input) at three vctrl points in that band gives the quadratic f(vctrl) that sets the preset vctrl
and fits vco_fit. All figures are from the schematic; runs are noiseless, so the phase errors are
deterministic, never random jitter.
`--stand-ins a,b` (development only) swaps leaves for benches/standins.sp's stand-ins in the
whole-loop deck.
"""
import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import pllmeas  # noqa: E402
from pllmeas import bench, wave  # noqa: E402

FREF = 500e6
TREF = 1.0 / FREF
T_STOP = 0.52e-6         # simulated settling time a ratio (F7: <= 0.6 us)
T_STEP = 1.25e-12        # 50 steps a cycle at 16 GHz (transistor VCO)
T_STEP_FIT = 10e-12      # the settling run's largest step: no 16 GHz waveform in it
LAST_N = 20              # phase error judged over the last 20 reference cycles
TEN = 10                 # the transistor run's reference cycles in lock
START_ERR = (155e-12, 210e-12)   # the settling start's accepted error (feedback leading)
START_AIM = 170e-12
LOCK_ERR = 100e-12       # the ten-cycle run starts with |error| below this
LOCK_AIM = -40e-12
# The reference's first edge, and when the loop closes. The fitted settling run closes the loop
# from the start. Runs with the transistor divider keep loop_open high (the pump off, vctrl on
# its ladder tap) until T_CLOSE, as the start-up sequencer does after the band search: the
# divider's AC-coupled level shifter (cml2cmos: 96 fF against 50 kohm) needs about 5 ns after vdd
# comes up before the chain divides, and until then a PFD with edges on one input only would
# hold up or dn and pull vctrl to a rail.
TD0 = {"settle": 3.0e-9, "ten": 8.0e-9, "whole": 8.0e-9}
T_CLOSE = 6.5e-9
C1_F, C2_F = 40.4e-12, 2.70e-12   # the filter's capacitors (circuits/lf.sp), for the pump's charge
PROBE_T, PROBE_FROM = 3e-9, 1.5e-9   # VCO probe: run length, and the start of its count
LF_C1_NODE = "nz"        # the loop filter's node between its resistor and C1 (circuits/lf.sp)
# Ratio: sel32, the pump DAC's default code (follows sel32 only, docs/ports.md), target frequency.
RATIOS = {31: dict(sel32=0, code=5, f=31 * FREF), 32: dict(sel32=1, code=4, f=32 * FREF)}
STANDIN_OK = {"bias", "refbuf", "pfd", "cp", "lf", "vco", "coil", "divchain", "div4", "outbuf"}
# The settling run's behavioural blocks: the oscillator and the dividers (with the tank's loads).
SETTLE_STANDINS = {"vco": "vco_fit", "coil": "coil_b", "divchain": "divchain_fit",
                   "div4": "div4_b", "outbuf": "outbuf_b"}


BenchError = bench.BenchError
getenv = bench.env


def start_ngspice(deck):
    log = deck[:-3] + ".log"
    f = open(log, "w")
    p = subprocess.Popen(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT,
                         cwd=os.path.dirname(deck))
    return p, f, log, time.time()


def finish(job):
    p, f, log, t0 = job
    rc = p.wait()
    f.close()
    check_log(log, rc)
    return time.time() - t0


def run_all(decks):
    """Runs decks side by side; fails on the first failed run. Returns the wall seconds of each."""
    jobs = [start_ngspice(d) for d in decks]
    return [finish(j) for j in jobs]


def check_log(log, rc):
    text = open(log).read()
    bad = bench.FATAL_LINE.search(text)
    if rc != 0 or bad:
        line = bad.group(0) if bad else f"exit code {rc}"
        raise BenchError(f"ngspice failed ({os.path.basename(log)}): {line.strip()}")


def rusage(log):
    text = open(log).read()
    pts = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    tt = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", text)
    if not pts or not tt:
        raise BenchError(f"{os.path.basename(log)}: no rusage lines")
    return int(pts.group(1)), float(tt.group(1))


class Deck:
    """Writes decks around the project's netlists for one corner."""

    def __init__(self, rundir):
        self.dir = rundir
        self.header = getenv("SIGNOFF_HEADER")
        self.netlist = getenv("SIGNOFF_NETLIST")
        self.vdd = float(getenv("SIGNOFF_VDD"))
        self.vcc = float(getenv("SIGNOFF_VCC"))
        self.pll_text = open(os.path.join(ROOT, "circuits", "pll.sp")).read()

    def pll_with(self, tag, swaps):
        """A copy of circuits/pll.sp with the named leaves swapped for stand-ins."""
        text = self.pll_text
        for cell, standin in swaps.items():
            # each instance line ends with its cell's name
            text, k = re.subn(rf"(?m)^(x\S+ .*) {cell}$", rf"\1 {standin}", text)
            if k == 0:
                raise BenchError(f"circuits/pll.sp has no instance of {cell}")
        path = os.path.join(self.dir, f"pll_{tag}.sp")
        with open(path, "w") as f:
            f.write(text)
        return path

    def includes(self, pll=None, standins=False):
        lines = [f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT}/circuits/divchain.sp",
                 f".include {ROOT}/benches/serdes_load.sp"]
        if pll:
            lines.append(f".include {pll}")
        if standins:
            lines.append(f".include {ROOT}/benches/standins.sp")
        return lines

    def controls(self, band, code, sel32, loop_open=0):
        """Static 1.2 V CMOS control inputs, each from a source through 1 kohm."""
        lines = []
        bits = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
                "cp0": code & 1, "cp1": (code >> 1) & 1, "cp2": (code >> 2) & 1,
                "sel32": sel32, "loop_open": loop_open, "en": 1}
        for name, b in bits.items():
            if b == "close":   # high until T_CLOSE, then low with a 50 ps edge
                lines.append(f"v_{name} s_{name} 0 pwl(0 {self.vdd} {T_CLOSE} {self.vdd} "
                             f"{T_CLOSE + 50e-12} 0)")
            else:
                lines.append(f"v_{name} s_{name} 0 {self.vdd if b else 0}")
            lines.append(f"r_{name} s_{name} {name} 1k")
        return lines

    def supplies(self):
        """vcc steady; vdd rises from 0 over 50 ps after the operating point, which is taken with
        the CMOS off: a chain of TSPC dividers has no unique operating point, and the solver
        found none with vdd up. The control inputs (en among them) have their own sources, so the
        bias block is running at the operating point."""
        return [f"vdd vdd 0 pwl(0 0 50p {self.vdd})", f"vcc vcc 0 {self.vcc}",
                f"vccl vccl 0 {self.vcc}  $ the serializer's own supply, not counted"]

    def write(self, name, lines):
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        return path


# ------------------------------------------------------------------------------------------
# probe: preset band and vctrl, and the fit of the behavioural oscillator

def probe_deck(dk, name, band_points, sel32, real_loads):
    """The VCO at each (band, vctrl); vctrl from a source through the filter's 4.6 kohm.
    real_loads: the divider chain, output buffer and serializer input (else benches/vco_load.inc)."""
    lines = [f"* newtxpll loop bench: VCO probe {name}"] + dk.includes() + dk.supplies()
    lines += [
        "xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 bias",
        "xvco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc 0 vco",
        "xcoil tank_p tank_n vcc 0 coil",
        "rcp_ib ib_cp 0 20k  $ the pump's bias pin, loaded as the pump's diode would",
        "rcp_ref icp_ref 0 20k",
        f"vtune tune 0 {band_points[0][1]}",
        "rtune tune vctrl 4.6k",
    ]
    if real_loads:
        lines += ["xdiv tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0 divchain",
                  "xob tank_p tank_n out_p out_n ib_ob vcc 0 outbuf",
                  "xload out_p out_n vccl 0 serdes_load"]
    else:
        lines += [f".include {ROOT}/benches/vco_load.inc", "xvl tank_p tank_n vccl 0 vco_load",
                  "rl1 ib_cml1 0 5k", "rl2 ib_cml2 0 5k", "rl3 ib_c2c 0 5k", "rl4 ib_m2c 0 5k",
                  "rl5 ib_ob 0 5k"]
    lines += dk.controls(band_points[0][0], 4, sel32)
    lines += [f".ic v(tank_p)={dk.vcc + 0.05} v(tank_n)={dk.vcc - 0.05}",
              ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n)"]
    files = []
    for k, (band, v) in enumerate(band_points):
        for bit in range(3):
            lines.append(f"alter v_band{bit} dc={dk.vdd if (band >> bit) & 1 else 0}")
        lines.append(f"alter vtune dc={v}")
        lines.append(f"tran {T_STEP} {PROBE_T}")
        fn = f"{name}_{k}.txt"
        lines.append(f"wrdata {fn} v(tank_p) v(tank_n)")
        lines.append("destroy all")
        files.append(os.path.join(dk.dir, fn))
    lines += [".endc", ".end"]
    return dk.write(name, lines), files


def probe_freq(path):
    t, v = wave.read_wrdata(path, ["v(tank_p)", "v(tank_n)"])
    d = v["v(tank_p)"] - v["v(tank_n)"]
    return wave.frequency(t, d, 0.0, t_from=PROBE_FROM, hyst=0.02)


def choose_presets(dk, ratios, log):
    """The preset band and vctrl of each ratio at this corner, and the fit f(vctrl)."""
    vmin, vmax = 0.3, dk.vdd - 0.3
    vmid = 0.5 * (vmin + vmax)
    pa, fa = probe_deck(dk, "probe_bands_lo", [(b, vmid) for b in range(4)], 1, False)
    pb, fb_ = probe_deck(dk, "probe_bands_hi", [(b, vmid) for b in range(4, 8)], 1, False)
    run_all([pa, pb])
    fmid = [probe_freq(f) for f in fa + fb_]
    log.append("probe (bench-side loads) at vctrl %.3f V: " % vmid
               + ", ".join("b%d %.3f GHz" % (b, f / 1e9) for b, f in enumerate(fmid)))
    pts = [vmin + 0.1, vmid, vmax - 0.1]
    band = {n: int(np.argmin([abs(f - RATIOS[n]["f"]) for f in fmid])) for n in ratios}
    decks, files = [], {}
    for n in ratios:
        path, fl = probe_deck(dk, f"probe_tune{n}", [(band[n], v) for v in pts],
                              RATIOS[n]["sel32"], True)
        decks.append(path)
        files[n] = fl
    run_all(decks)
    presets = {}
    for n in ratios:
        f = np.array([probe_freq(x) for x in files[n]])
        coef = np.polyfit(np.array(pts), f, 2)
        log.append("/%d band %d, real loads: %s" % (n, band[n], ", ".join(
            "%.2f V %.4f GHz" % (x, y / 1e9) for x, y in zip(pts, f))))
        vl = pllmeas.lock_vctrl(coef, RATIOS[n]["f"], vmin, vmax)
        kv = 2 * coef[0] * vl + coef[1]
        log.append(f"/{n}: preset band {band[n]}, lock vctrl {vl:.4f} V, "
                   f"Kvco there {kv / 1e9:.3f} GHz/V")
        presets[n] = dict(band=band[n], v=vl, coef=coef, kvco=kv)
    return presets


# ------------------------------------------------------------------------------------------
# loop decks

def loop_deck(dk, name, n, pre, td, t_stop, kind, standins=()):
    """kind: 'settle' (fitted oscillator and dividers), 'whole' (every block on transistors)."""
    r = RATIOS[n]
    if kind == "settle":
        swaps = dict(SETTLE_STANDINS)
    else:
        swaps = {s: s + "_b" for s in standins}
    pll = dk.pll_with(name, swaps)
    lines = [f"* newtxpll loop bench: /{n} {kind} run ({name})"]
    lines += dk.includes(pll, standins=bool(swaps)) + dk.supplies()
    lines += [
        "xpll ref_in out_p out_n band0 band1 band2 cp0 cp1 cp2 sel32 loop_open en vdd vcc 0 pll",
        "xload out_p out_n vccl 0 serdes_load",
        # the reference: a CMOS square from a 50 ohm source with 50 ps edges; first edge at td
        f"vref ref_src 0 pulse(0 {dk.vdd} {td} 50p 50p {TREF / 2 - 50e-12} {TREF})",
        "rref ref_src ref_in 50",
    ]
    lines += dk.controls(pre["band"], r["code"], r["sel32"],
                         loop_open="close" if kind in ("ten", "whole") else 0)
    c2, c1, c0 = pre["coef"]
    lines.append(f".param fit_c0={c0} fit_c1={c1} fit_c2={c2} fit_n={n}")
    lines.append(f".param sb_ndiv={n} sb_f0={r['f']} sb_v0={pre['v']} sb_kv={pre['kvco']}")
    ic = f".ic v(xpll.vctrl)={pre['v']} v(xpll.xlf.{LF_C1_NODE})={pre['v']}"
    if "vco" in swaps:
        ic += " v(xpll.xvco.ph)=0"   # the stand-in's phase integrator starts at zero
    else:
        ic += f" v(xpll.tank_p)={dk.vcc + 0.05} v(xpll.tank_n)={dk.vcc - 0.05}"
    vecs = "v(xpll.ref) v(xpll.fb) v(xpll.vctrl) v(xpll.xlf.%s) i(vdd) i(vcc)" % LF_C1_NODE
    if kind == "ten":
        vecs += " v(xpll.tank_p) v(xpll.tank_n)"
    step = T_STEP_FIT if kind == "settle" else T_STEP
    lines += [ic, ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {vecs}",
              f"tran {step} {t_stop}",
              "rusage traniter tranpoints trantime",
              f"wrdata {name}.txt {vecs}",
              ".endc", ".end"]
    return dk.write(name, lines), os.path.join(dk.dir, f"{name}.txt")


def read_loop(path, vdd, tank=False):
    names = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", f"v(xpll.xlf.{LF_C1_NODE})",
             "i(vdd)", "i(vcc)"]
    if tank:
        names += ["v(xpll.tank_p)", "v(xpll.tank_n)"]
    t, v = wave.read_wrdata(path, names)
    ref = wave.crossings(t, v["v(xpll.ref)"], vdd / 2, "rise", hyst=0.05 * vdd)
    fb = wave.crossings(t, v["v(xpll.fb)"], vdd / 2, "rise", hyst=0.05 * vdd, allow_none=True)
    return t, v, ref, fb


def pair_errors(ref, fb):
    if len(fb) == 0:
        raise BenchError("no feedback edge")
    return pllmeas.errors_from_first_pair(ref, fb)


def first_error(data, vdd):
    """The error (fb - ref) at the run's first reference edge against the nearest feedback edge,
    folded into one reference period (-T/2, T/2]; fails when the feedback has fewer than two
    edges after the start-up, i.e. the divider does not divide."""
    t, v, ref, fb = read_loop(data, vdd)
    live = fb[fb > ref[0] - TREF] if len(fb) else fb
    if len(live) < 2:
        raise BenchError(f"{os.path.basename(data)}: the feedback has {len(live)} edges "
                         "around the first reference edge: the divider does not divide")
    err = live[int(np.argmin(np.abs(live - ref[0])))] - ref[0]
    return (err + TREF / 2) % TREF - TREF / 2


def set_phase(dk, presets, items, log, standins=()):
    """Short runs side by side, placing each run's first reference edge so that the first
    comparison's error (fb - ref) lies in its accepted range. items: {(kind, n): (accept, aim)}.
    Returns ({(kind, n): td}, {(kind, n): reason}) for the runs placed and those that could not be
    (no feedback edge: the circuit does not divide)."""
    td = {k: TD0[k[0]] for k in items}
    failed = {}
    todo = list(items)
    for attempt in range(4):
        decks = {}
        for (kind, n) in todo:
            decks[(kind, n)] = loop_deck(dk, f"{kind}_phase{n}_{attempt}", n, presets[n],
                                         td[(kind, n)], td[(kind, n)] + TREF + 1.5e-9, kind,
                                         standins)
        run_all([d[0] for d in decks.values()])
        still = []
        for key, (path, data) in decks.items():
            kind, n = key
            accept, aim = items[key]
            try:
                err = first_error(data, dk.vdd)
            except (BenchError, wave.MeasureError) as exc:
                failed[key] = str(exc)
                log.append(f"/{n} {kind} phase set {attempt}: {exc}")
                continue
            log.append(f"/{n} {kind} phase set {attempt}: td {td[key] * 1e9:.3f} ns, first error "
                       f"{err * 1e12:.1f} ps")
            if accept[0] <= err <= accept[1]:
                continue
            # Move the reference so that the first error becomes `aim`. Before the first
            # reference edge the PFD has seen feedback edges only (dn is set), so a start with the
            # feedback leading is the one that the PFD reads the same way as the pairing here.
            td[key] = td[key] + err - aim
            if td[key] < TD0[kind] - 1e-9:
                td[key] += TREF
            still.append(key)
        todo = still
        if not todo:
            break
    for key in todo:
        failed[key] = f"could not place the first error within {items[key][0]}"
    return {k: v for k, v in td.items() if k not in failed}, failed


# ------------------------------------------------------------------------------------------
# the runs and their figures

def settle_figures(dk, n, data, log_path, wall, kind):
    npts, ttran = rusage(log_path)
    t, v, ref, fb = read_loop(data, dk.vdd)
    te, err = pair_errors(ref, fb)
    if len(err) < LAST_N + 1:
        raise BenchError(f"/{n}: only {len(err)} paired edges")
    worst, mean = wave.phase_error_stats(te, err, LAST_N)
    np.savetxt(os.path.join(dk.dir, f"phase_err_{n}.csv"), np.column_stack([te, err]),
               delimiter=",", header=f"t_ref_s,err_s (fb - ref), {kind} run")
    out = dict(start=abs(err[0]), start_signed=err[0], worst=worst, mean=mean, npts=npts,
               ttran=ttran, wall=wall, vfin=float(v["v(xpll.vctrl)"][-1]))
    if kind == "whole":
        t_from = te[-LAST_N]
        out["pdd"] = wave.mean_power(t, np.full_like(t, dk.vdd), v["i(vdd)"], t_from=t_from)
        out["pcc"] = wave.mean_power(t, np.full_like(t, dk.vcc), v["i(vcc)"], t_from=t_from)
    return out


def ten_figures(dk, n, data, log_path, wall):
    npts, ttran = rusage(log_path)
    t, v, ref, fb = read_loop(data, dk.vdd, tank=True)
    te, err = pair_errors(ref, fb)
    if len(err) < TEN:
        raise BenchError(f"/{n}: ten-cycle run has {len(err)} paired edges")
    te, err = te[:TEN], err[:TEN]
    fbe = fb[(fb >= te[0] - TREF / 2) & (fb <= te[-1] + TREF / 2)]
    counts = pllmeas.cycles_between(t, v["v(xpll.tank_p)"] - v["v(xpll.tank_n)"], fbe, 0.0,
                                    hyst=0.05)
    if counts.size == 0:
        raise BenchError(f"/{n}: no whole feedback period in the ten-cycle run")
    # the correction's sign: the pump's net charge into the filter from the first to the last
    # pair, C1 dV(C1) + C2 dV(vctrl) (the charge that R only moves between C1 and C2 cancels)
    c1 = v[f"v(xpll.xlf.{LF_C1_NODE})"]
    vc = v["v(xpll.vctrl)"]
    dv = float(C1_F * (np.interp(te[-1], t, c1) - np.interp(te[0], t, c1))
               + C2_F * (np.interp(te[-1], t, vc) - np.interp(te[0], t, vc)))
    mean_err = float(np.mean(err))
    # fb lagging (err > 0) must raise vctrl (up current), fb leading must lower it
    ok = int(pllmeas.correction_ok(mean_err, dv))
    t_from = te[-5]
    pdd = wave.mean_power(t, np.full_like(t, dk.vdd), v["i(vdd)"], t_from=t_from, t_to=te[-1])
    pcc = wave.mean_power(t, np.full_like(t, dk.vcc), v["i(vcc)"], t_from=t_from, t_to=te[-1])
    return dict(counts=counts, dv=dv, mean_err=mean_err, err0=err[0], err_last=err[-1], ok=ok,
                pdd=pdd, pcc=pcc, npts=npts, ttran=ttran, wall=wall)


def run_two_form(dk, presets, ratios, log):
    """The settling run and the ten-cycle transistor run, both ratios side by side. A ten-cycle
    run whose circuit does not divide or count right is reported, not raised: its ratio's
    phase_err_ps is then left unprinted, so the row fails with the reason on record."""
    items = {}
    for n in ratios:
        items[("settle", n)] = ((-START_ERR[1], -START_ERR[0]), -START_AIM)
        items[("ten", n)] = ((-LOCK_ERR, LOCK_ERR), LOCK_AIM)
    td, failed = set_phase(dk, presets, items, log)
    if any(k[0] == "settle" for k in failed):
        raise BenchError(f"settling run: {failed}")
    jobs = {}
    for n in ratios:
        p, d = loop_deck(dk, f"settle{n}", n, presets[n], td[("settle", n)], T_STOP, "settle")
        jobs[("settle", n)] = (start_ngspice(p), d)
        if ("ten", n) in td:
            t0 = td[("ten", n)]
            p, d = loop_deck(dk, f"ten{n}", n, presets[n], t0, t0 + (TEN + 1.5) * TREF, "ten")
            jobs[("ten", n)] = (start_ngspice(p), d)
    res = {k: dict(fail=v) for k, v in failed.items()}
    for (kind, n), (job, data) in jobs.items():
        wall = finish(job)
        if kind == "settle":
            res[(kind, n)] = settle_figures(dk, n, data, job[2], wall, "settle")
            continue
        try:
            res[(kind, n)] = ten_figures(dk, n, data, job[2], wall)
        except (BenchError, wave.MeasureError) as exc:
            res[(kind, n)] = dict(fail=str(exc))
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--whole", action="store_true",
                    help="the whole loop on transistors to 0.52 us (the main job; hours)")
    ap.add_argument("--stand-ins", default="", help="development only, with --whole")
    ap.add_argument("--t-stop", type=float, default=T_STOP)
    ap.add_argument("--ratios", default="31,32")
    args = ap.parse_args()
    standins = [s for s in args.stand_ins.split(",") if s]
    for s in standins:
        if s not in STANDIN_OK:
            raise BenchError(f"no stand-in for {s}")
    dk = Deck(getenv("SIGNOFF_DIR"))
    log = []
    ratios = [int(x) for x in args.ratios.split(",")]
    presets = choose_presets(dk, ratios, log)
    if args.whole:
        items = {("whole", n): ((-START_ERR[1], -START_ERR[0]), -START_AIM) for n in ratios}
        td, failed = set_phase(dk, presets, items, log, standins)
        if failed:
            raise BenchError(f"whole run: {failed}")
        decks = {n: loop_deck(dk, f"whole{n}", n, presets[n], td[("whole", n)], args.t_stop,
                              "whole", standins) for n in ratios}
        jobs = {n: start_ngspice(p) for n, (p, d) in decks.items()}
        res = {n: settle_figures(dk, n, decks[n][1], jobs[n][2], finish(jobs[n]), "whole")
               for n in ratios}
        for line in log:
            print("# " + line)
        for n in ratios:
            r = res[n]
            print(f"# /{n} whole run (every block on transistors): band {presets[n]['band']}, "
                  f"cp code {RATIOS[n]['code']}, preset vctrl {presets[n]['v']:.4f} V, final "
                  f"vctrl {r['vfin']:.4f} V, mean error over the last {LAST_N} cycles "
                  f"{r['mean'] * 1e12:.2f} ps")
            print(f"start_err_ps = {r['start'] * 1e12:.2f}")
            print(f"phase_err_ps = {r['worst'] * 1e12:.2f}")
            print(f"power_mw = {(r['pdd'] + r['pcc']) * 1e3:.3f}")
            print(f"whole_sim_us_{n} = {args.t_stop * 1e6:.3f}")
            print(f"whole_wall_s_{n} = {r['wall']:.1f}")
            print(f"whole_ms_per_step_{n} = {1e3 * r['ttran'] / r['npts']:.3f}")
        return
    res = run_two_form(dk, presets, ratios, log)
    for line in log:
        print("# " + line)
    for n in ratios:
        s, t = res[("settle", n)], res[("ten", n)]
        print(f"# /{n}: band {presets[n]['band']}, cp code {RATIOS[n]['code']}, preset vctrl "
              f"{presets[n]['v']:.4f} V, Kvco {presets[n]['kvco'] / 1e9:.3f} GHz/V")
        print(f"# /{n} settle run (fitted oscillator and dividers, the rest transistors): final "
              f"vctrl {s['vfin']:.4f} V, mean error over the last {LAST_N} cycles "
              f"{s['mean'] * 1e12:.2f} ps")
        print(f"start_err_ps = {s['start'] * 1e12:.2f}")
        print(f"settle_mean_err_{n}_ps = {s['mean'] * 1e12:.2f}")
        print(f"settle_worst_err_{n}_ps = {s['worst'] * 1e12:.2f}")
        print(f"settle_wall_s_{n} = {s['wall']:.1f}")
        print(f"settle_ms_per_step_{n} = {1e3 * s['ttran'] / s['npts']:.3f}")
        if "fail" in t:
            print(f"# /{n} ten run (every block on transistors, from lock) FAILED: {t['fail']}; "
                  "the settling run's phase error is not confirmed, so phase_err_ps is not printed")
            continue
        print(f"# /{n} ten run (every block on transistors, from lock): counts "
              f"{' '.join(str(c) for c in t['counts'])}; error {t['err0'] * 1e12:.1f} -> "
              f"{t['err_last'] * 1e12:.1f} ps; pump's net charge {t['dv'] * 1e15:.1f} fC")
        print(f"ten_count_{n} = {int(np.min(t['counts']))}")
        print(f"ten_count_max_{n} = {int(np.max(t['counts']))}")
        print(f"ten_correction_ok_{n} = {t['ok']}")
        print(f"ten_power_vdd_{n}_mw = {t['pdd'] * 1e3:.3f}")
        print(f"ten_power_vcc_{n}_mw = {t['pcc'] * 1e3:.3f}")
        print(f"ten_wall_s_{n} = {t['wall']:.1f}")
        print(f"ten_steps_{n} = {t['npts']}")
        print(f"ten_ms_per_step_{n} = {1e3 * t['ttran'] / t['npts']:.3f}")
        print(f"power_mw = {(t['pdd'] + t['pcc']) * 1e3:.3f}")
        if t["ok"] == 1 and set(t["counts"].tolist()) == {n}:
            print(f"phase_err_ps = {s['worst'] * 1e12:.2f}")
        else:
            print(f"# /{n}: the ten-cycle run shows a wrong count or correction sign: "
                  "phase_err_ps is not printed")


if __name__ == "__main__":
    bench.run_main("loop bench", main)
