#!/usr/bin/env python3
"""The loop bench: newtxpll's closed loop at one corner, /31 and /32 side by side."""
import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import pllmeas  # noqa: E402
from model.compare import step_compare  # noqa: E402
from model.params import LoopParams  # noqa: E402
from pllmeas import bench, wave  # noqa: E402
from pllmeas.pfdcp import inner_net  # noqa: E402

FREF = 500e6
TREF = 1.0 / FREF
T_STOP = 0.5e-6          # settling run after the release
T_STEP = 1.25e-12        # 50 steps a 16 GHz cycle
T_STEP_FIT = 10e-12      # fitted runs carry no 16 GHz waveform
LAST_N = 20
TEN = 10
START_AIM = -170e-12     # settling start, feedback leading
TEN_AIM = 80e-12         # ten-cycle runs from +80 and -80 ps
TEN_TOL = 20e-12
FIRST_TOL = 10e-12       # first comparison's net width against the start error
FERR_MAX = 5e6           # preset frequency error allowed in a held run
# held runs a ratio, at most. A transistor run is run again after its preset is corrected, because
# the chain's first swallows follow the oscillator's start and can move every fb edge by a few
# VCO cycles (typ /32: 4 cycles, 250 ps, after a 9 mV correction).
PRESETS = {"fit": 3, "tran": 2}
# vdd's rise at the start puts ~50 fC on vctrl through the PFD's and pump's power-up glitch, so
# vctrl is preset below its target by the step a held run measured by T_GLITCH
T_GLITCH = 0.3e-9
GLITCH_TOL = 1e-3
T_REF0 = 2e-9            # the reference source's first edge in a held run
# The pump's mirrors charge from the bias block for tens of ns after vdd comes up (its current is
# 3.4x at 10 ns, 1.12x at 20 ns and within 0.1% by 50 ns at typical), so hold is released only after
# T_REL_MIN and after two feedback periods that count right. The transistor runs stop short of
# the fitted runs' 60 ns because each of their ns costs about 4 s of CPU.
T_REL_MIN = {"fit": 60e-9, "tran": 32e-9}
T_HELD = {"fit": 66e-9, "tran": 40e-9}
C1_F, C2_F = 90.9e-12, 5.52e-12   # circuits/lf.sp at typical, for the pump's charge
PROBE_T, PROBE_FROM = 3e-9, 1.5e-9
LF_C1_NODE = "nz"
RATIOS = {31: dict(sel32=0, code=2, f=31 * FREF), 32: dict(sel32=1, code=2, f=32 * FREF)}
STANDIN_OK = {"bias", "refbuf", "lf", "vco", "coil", "divchain", "div4", "outbuf"}
SETTLE_STANDINS = {"vco": "vco_fit", "coil": "coil_b", "divchain": "divchain_fit",
                   "div4": "div4_b", "outbuf": "outbuf_b"}


BenchError = bench.BenchError
getenv = bench.env


def flipflop_probes():
    """v() of the PFD's flip-flop outputs yr and yf in the loop, named as the netlist in use
    (schematic or extracted pfdcp) holds them."""
    with open(getenv("SIGNOFF_NETLIST")) as f:
        text = f.read()
    return [f"v({inner_net(text, 'xpll.xpfdcp', 'xpfd', net)})" for net in ("yr", "yf")]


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
    bad = bench.fatal_line(text)
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed ({os.path.basename(log)}): {bad or f'exit code {rc}'}")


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

    def controls(self, band, code, sel32, t_release=None, pump=True):
        """Static 1.2 V CMOS control inputs, each from a source through 1 kohm. loop_open stays
        low; hold is high until t_release (never, when None), then falls in 50 ps. pump=False
        leaves out the pump's and the PFD's inputs."""
        lines = []
        bits = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
                "sel32": sel32, "en": 1}
        if pump:
            bits.update({"cp0": code & 1, "cp1": (code >> 1) & 1, "cp2": (code >> 2) & 1,
                         "loop_open": 0, "hold": 1})
        for name, b in bits.items():
            if name == "hold" and t_release is not None:
                lines.append(f"v_{name} s_{name} 0 pwl(0 {self.vdd} {t_release} {self.vdd} "
                             f"{t_release + 50e-12} 0)")
            else:
                lines.append(f"v_{name} s_{name} 0 {self.vdd if b else 0}")
            lines.append(f"r_{name} s_{name} {name} 1k")
        return lines

    def supplies(self):
        """vdd rises over 50 ps after an operating point taken with it off, because a chain of
        TSPC dividers has no unique operating point. en has its own source, so bias runs."""
        return [f"vdd vdd 0 pwl(0 0 50p {self.vdd})", f"vcc vcc 0 {self.vcc}",
                f"vccl vccl 0 {self.vcc}  $ the serializer's own supply, not counted"]

    def write(self, name, lines):
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        return path


# probe: preset band and vctrl, and the fit of the behavioural oscillator

def probe_deck(dk, name, band_points, sel32, real_loads):
    """The VCO at each (band, vctrl); vctrl from a source through the filter's 2.25 kohm.
    real_loads: the divider chain, output buffer and serializer input (else benches/vco_load.inc)."""
    lines = [f"* newtxpll loop bench: VCO probe {name}"] + dk.includes() + dk.supplies()
    lines += [
        "xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 bias",
        "xvco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc 0 vco",
        "xcoil tank_p tank_n vcc 0 coil",
        "rcp_ib ib_cp 0 20k  $ the pump's bias pin, loaded as the pump's diode would",
        "rcp_ref icp_ref 0 20k",
        f"vtune tune 0 {band_points[0][1]}",
        "rtune tune vctrl 2.25k",
    ]
    if real_loads:
        lines += ["xdiv tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0 divchain",
                  "xob tank_p tank_n out_p out_n ib_ob vcc 0 outbuf",
                  "xload out_p out_n vccl 0 serdes_load"]
    else:
        lines += [f".include {ROOT}/benches/vco_load.inc", "xvl tank_p tank_n vccl 0 vco_load",
                  "rl1 ib_cml1 0 5k", "rl2 ib_cml2 0 5k", "rl3 ib_c2c 0 5k", "rl4 ib_m2c 0 5k",
                  "rl5 ib_ob 0 5k"]
    lines += dk.controls(band_points[0][0], 4, sel32, pump=False)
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


# loop decks

def loop_deck(dk, name, n, pre, td, t_stop, kind, t_release=None, standins=()):
    """kind 'fit': oscillator and dividers fitted; 'tran': every block on transistors (some
    swapped for stand-ins while developing). The reference source's first edge is at td."""
    r = RATIOS[n]
    swaps = dict(SETTLE_STANDINS) if kind == "fit" else {s: s + "_b" for s in standins}
    pll = dk.pll_with(name, swaps)
    lines = [f"* newtxpll loop bench: /{n} {name}"]
    lines += dk.includes(pll, standins=bool(swaps)) + dk.supplies()
    lines += [
        "xpll ref_in out_p out_n band0 band1 band2 cp0 cp1 cp2 sel32 loop_open hold en vdd vcc 0 pll",
        "xload out_p out_n vccl 0 serdes_load",
        # a CMOS square from a 50 ohm source with 50 ps edges
        f"vref ref_src 0 pulse(0 {dk.vdd} {td} 50p 50p {TREF / 2 - 50e-12} {TREF})",
        "rref ref_src ref_in 50",
    ]
    lines += dk.controls(pre["band"], r["code"], r["sel32"], t_release)
    c2, c1, c0 = pre["coef"]
    lines.append(f".param fit_c0={c0} fit_c1={c1} fit_c2={c2} fit_n={n}")
    lines.append(f".param sb_ndiv={n} sb_f0={r['f']} sb_v0={pre['v']} sb_kv={pre['kvco']}")
    ic = (f".ic v(xpll.vctrl)={pre['v'] - pre.get('glitch', 0.0)} "
          f"v(xpll.xlf.{LF_C1_NODE})={pre['v']}")
    if "vco" in swaps:
        ic += " v(xpll.xvco.ph)=0"   # the phase integrator starts at zero
    else:
        ic += f" v(xpll.tank_p)={dk.vcc + 0.05} v(xpll.tank_n)={dk.vcc - 0.05}"
    vecs = (f"v(xpll.ref) v(xpll.fb) v(xpll.upb) v(xpll.dn) {' '.join(flipflop_probes())} "
            f"v(xpll.vctrl) v(xpll.xlf.{LF_C1_NODE}) i(vdd) i(vcc)")
    if "vco" not in swaps:
        vecs += " v(xpll.tank_p) v(xpll.tank_n)"
    step = T_STEP_FIT if kind == "fit" else T_STEP
    lines += [ic, ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {vecs}",
              f"tran {step} {t_stop}",
              "rusage traniter tranpoints trantime",
              f"wrdata {name}.txt {vecs}",
              ".endc", ".end"]
    return dk.write(name, lines), os.path.join(dk.dir, f"{name}.txt"), vecs.split()


class Record:
    """One loop run's waveforms and edges."""

    def __init__(self, path, vecs, vdd, log):
        self.t, self.v = wave.read_wrdata(path, vecs)
        self.vdd = vdd
        self.npts, self.ttran = rusage(log)
        self.ref = wave.crossings(self.t, self.v["v(xpll.ref)"], vdd / 2, "rise", hyst=0.05 * vdd)
        self.fb = wave.crossings(self.t, self.v["v(xpll.fb)"], vdd / 2, "rise", hyst=0.05 * vdd,
                                 allow_none=True)
        self.tank = "v(xpll.tank_p)" in self.v
        self.flipflops = flipflop_probes()

    def counts(self, edges):
        d = self.v["v(xpll.tank_p)"] - self.v["v(xpll.tank_n)"]
        return pllmeas.cycles_between(self.t, d, edges, 0.0, hyst=0.05)

    def errors(self, t_from):
        """Paired errors fb - ref from the first reference edge after t_from."""
        fb = self.fb[self.fb >= t_from - TREF / 2]
        if fb.size == 0:
            raise BenchError("no feedback edge after the release")
        return pllmeas.errors_from_first_pair(self.ref[self.ref >= t_from], fb, t_end=self.t[-1])

    def first(self, t_from):
        """First comparison after t_from: its error, the low widths of the PFD's flip-flop
        outputs (yr, yf) and the on-times of the pump's output switches (upb low, dn high)."""
        te, err = self.errors(t_from)
        lvl, span, hyst = self.vdd / 2, TREF / 2, 0.05 * self.vdd
        yr, yf = (self.v[name] for name in self.flipflops)
        wr, wf = pllmeas.first_comparison(self.t, self.vdd - yr, self.vdd - yf, lvl, t_from, span,
                                          hyst)
        wu, wd = pllmeas.first_comparison(self.t, self.vdd - self.v["v(xpll.upb)"],
                                          self.v["v(xpll.dn)"], lvl, t_from, span, hyst)
        return float(err[0]), wr, wf, wu, wd

    def charge(self, t_a, t_b):
        """The pump's net charge into the filter over [t_a, t_b], C1 dV(C1) + C2 dV(vctrl), at
        the typical capacitances; what R only moves between C1 and C2 cancels."""
        c1 = self.v[f"v(xpll.xlf.{LF_C1_NODE})"]
        vc = self.v["v(xpll.vctrl)"]
        return float(C1_F * (np.interp(t_b, self.t, c1) - np.interp(t_a, self.t, c1))
                     + C2_F * (np.interp(t_b, self.t, vc) - np.interp(t_a, self.t, vc)))

    def power(self, vdd, vcc, t_a, t_b):
        pdd = wave.mean_power(self.t, np.full_like(self.t, vdd), self.v["i(vdd)"], t_a, t_b)
        pcc = wave.mean_power(self.t, np.full_like(self.t, vcc), self.v["i(vcc)"], t_a, t_b)
        return pdd, pcc

    def ms_per_step(self):
        return 1e3 * self.ttran / self.npts


def run_decks(jobs):
    """jobs: {key: (deck, data, vecs)}, run side by side -> {key: (Record, wall s)}."""
    started = {k: (start_ngspice(j[0]), j) for k, j in jobs.items()}
    out = {}
    for k, (job, (deck, data, vecs)) in started.items():
        wall = finish(job)
        out[k] = (Record(data, vecs, float(getenv("SIGNOFF_VDD")), job[2]), wall)
    return out


# held runs: hold never released; they place the release and the reference, and check the preset

def held_figures(rec, n, kind, pre, log):
    """From a held run: the feedback edge for the first comparison, the reference's delay through
    refbuf, the power-up step on vctrl, and the preset's frequency error with the vctrl it was
    measured at."""
    tag = f"/{n} held {kind} run"
    if rec.fb.size < 4:
        raise BenchError(f"{tag}: {rec.fb.size} feedback edges: the divider does not divide")
    t_min = T_REL_MIN[kind] + TREF / 2
    if rec.tank:
        counts = rec.counts(rec.fb)
        log.append(f"{tag}: VCO cycles a feedback period from the chain's start: "
                   + " ".join(str(c) for c in counts))
        k = pllmeas.release_edge(rec.fb, counts, n, t_min)
        d = rec.v["v(xpll.tank_p)"] - rec.v["v(xpll.tank_n)"]
        f = wave.frequency(rec.t, d, 0.0, t_from=rec.fb[k - 2], hyst=0.05)
    else:
        k = int(np.argmax(rec.fb >= t_min))
        if rec.fb[k] < t_min or k < 2:
            raise BenchError(f"{tag}: no feedback edge after {t_min * 1e9:.1f} ns")
        f = n / float(np.median(np.diff(rec.fb[k - 2:])))
    if rec.fb[k] + TREF / 2 > rec.t[-1]:
        raise BenchError(f"{tag}: the release's feedback edge at {rec.fb[k] * 1e9:.2f} ns is too "
                         "near the record's end")
    dref = pllmeas.reference_delay(T_REF0, TREF, rec.ref, T_REL_MIN[kind] - TREF)
    vc = rec.v["v(xpll.vctrl)"]
    glitch = float(np.interp(T_GLITCH, rec.t, vc) - vc[0])
    win = rec.t >= rec.fb[k - 2]
    v_meas = float(np.mean(vc[win]))
    drift = float(vc[-1] - np.interp(rec.fb[k - 2], rec.t, vc))
    ferr = f - RATIOS[n]["f"]
    log.append(f"{tag}: target vctrl {pre['v']:.4f} V, step at start {glitch * 1e3:+.2f} mV, "
               f"vctrl {v_meas:.4f} V and drift {drift * 1e3:+.3f} mV over the last periods, "
               f"frequency error {ferr / 1e6:+.2f} MHz, reference delay {dref * 1e12:.1f} ps, "
               f"release edge {rec.fb[k] * 1e9:.3f} ns")
    return dict(fb=float(rec.fb[k]), dref=dref, ferr=ferr, drift=drift, glitch=glitch,
                v_meas=v_meas, t_settled=float(rec.fb[k - 2]))


def held_runs(dk, presets, ratios, kind, log, standins=()):
    """Held runs of each ratio. While the frequency error is over FERR_MAX or the power-up step is
    not yet taken out, vctrl is preset again from them, and run again up to PRESETS[kind] runs.
    Returns ({n: held figures}, {n: preset}, {n: failure})."""
    presets = {n: dict(presets[n]) for n in ratios}
    held, fail, todo = {}, {}, list(ratios)
    for attempt in range(PRESETS[kind]):
        jobs = {n: loop_deck(dk, f"held_{kind}{n}_{attempt}", n, presets[n], T_REF0,
                             T_HELD[kind], kind, None, standins) for n in todo}
        recs = run_decks(jobs)
        still = []
        for n in todo:
            try:
                held[n] = h = held_figures(recs[n][0], n, kind, presets[n], log)
            except (BenchError, wave.MeasureError) as exc:
                fail[n] = str(exc)
                continue
            h["wall"] = recs[n][1]
            h["settled_from"] = h.pop("t_settled")
            off = abs(h["glitch"] - presets[n].get("glitch", 0.0)) > GLITCH_TOL
            if abs(h["ferr"]) > FERR_MAX or off:
                presets[n]["v"] = h["v_meas"] - h["ferr"] / presets[n]["kvco"]
                presets[n]["glitch"] = h["glitch"]
                # the oscillator has run since t = 0, so the new frequency moves the release edge
                h["fb"] *= 1 + h["ferr"] / RATIOS[n]["f"]
                log.append(f"/{n} held {kind} run: vctrl preset again to {presets[n]['v']:.4f} V")
                still.append(n)
        todo = still
        if not todo:
            break
    return held, presets, fail


def placed(held, err):
    """(reference source's first edge, release time) for a first comparison of error
    err = fb - ref on the held run's release edge; the release comes half a period before that
    feedback edge, once the previous reference and feedback edges have both passed."""
    want = held["fb"] - err - held["dref"]
    td = T_REF0 + ((want - T_REF0 + TREF / 2) % TREF) - TREF / 2
    return td, held["fb"] - TREF / 2


def first_check(rec, t_rel, tag, log):
    """The first comparison after the release: the net width of the PFD's flip-flop outputs must
    equal its error within FIRST_TOL. up - dn, after the output buffers, is printed beside it:
    the buffers shorten a narrow reset pulse more than a wide one, so it grows ~1.1x the error."""
    err, wr, wf, wu, wd = rec.first(t_rel)
    net = wr - wf
    ok = abs(net - err) <= FIRST_TOL
    log.append(f"{tag}: first comparison: error {err * 1e12:+.1f} ps, flip-flops {wr * 1e12:.1f} "
               f"and {wf * 1e12:.1f} ps (net {net * 1e12:+.1f} ps), up {wu * 1e12:.1f} ps, "
               f"dn {wd * 1e12:.1f} ps (net {(wu - wd) * 1e12:+.1f} ps)"
               + ("" if ok else f": more than {FIRST_TOL * 1e12:.0f} ps from the error"))
    return dict(err0=err, ff_ref=wr, ff_fb=wf, up=wu, dn=wd, first_ok=ok)


# the two-run form

def settle_figures(rec, n, t_rel, tag, log, dk):
    first = first_check(rec, t_rel, tag, log)
    te, err = rec.errors(t_rel)
    if len(err) < LAST_N + 1:
        raise BenchError(f"{tag}: only {len(err)} paired edges")
    worst, mean = wave.phase_error_stats(te, err, LAST_N)
    np.savetxt(os.path.join(dk.dir, f"phase_err_{n}.csv"), np.column_stack([te, err]),
               delimiter=",", header=f"t_ref_s,err_s (fb - ref), {tag}")
    return dict(first, worst=worst, mean=mean, vfin=float(rec.v["v(xpll.vctrl)"][-1]))


def ten_figures(rec, n, t_rel, t_settled, tag, log, csv):
    d = rec.v["v(xpll.tank_p)"] - rec.v["v(xpll.tank_n)"]
    ferr = wave.frequency(rec.t, d, 0.0, t_from=t_settled, t_to=t_rel, hyst=0.05) - RATIOS[n]["f"]
    log.append(f"{tag}: frequency error before the release {ferr / 1e6:+.2f} MHz")
    first = first_check(rec, t_rel, tag, log)
    te, err = rec.errors(t_rel)
    if len(err) < TEN:
        raise BenchError(f"{tag}: {len(err)} paired edges, {TEN} needed")
    te, err = te[:TEN], err[:TEN]
    np.savetxt(csv, np.column_stack([te, err]), delimiter=",", header=f"t_ref_s,err_s (fb - ref), {tag}")
    fbe = rec.fb[(rec.fb >= te[0] - TREF / 2) & (rec.fb <= te[-1] + TREF / 2)]
    counts = rec.counts(fbe)
    t_end = te[-1] + TREF / 2
    if t_end > rec.t[-1]:
        raise BenchError(f"{tag}: the record ends before the last comparison has settled")
    q = rec.charge(t_rel, t_end)
    log.append(f"{tag}: counts {' '.join(str(c) for c in counts)}; error {err[0] * 1e12:+.1f} -> "
               f"{err[-1] * 1e12:+.1f} ps; pump's net charge {q * 1e15:+.2f} fC")
    return dict(first, counts=counts, q=q, te=te, ferr=ferr)


def run_two_form(dk, presets, ratios, log):
    """Held runs, then the settling run and the two ten-cycle runs of each ratio side by side.
    A transistor run that can't be placed or measured is reported, not raised: its ratio's
    phase_err_ps then stays unprinted."""
    (hfit, pfit), (htran, ptran, tran_fail) = transistor_start(dk, presets, ratios, log)
    jobs, rel = {}, {}
    for n in ratios:
        td, rel[("settle", n)] = placed(hfit[n], START_AIM)
        jobs[("settle", n)] = loop_deck(dk, f"settle{n}", n, pfit[n], td,
                                        rel[("settle", n)] + T_STOP, "fit", rel[("settle", n)])
        if n in tran_fail:
            continue
        for sign, name in ((1, "lag"), (-1, "lead")):
            td, t_rel = placed(htran[n], sign * TEN_AIM)
            rel[(name, n)] = t_rel
            jobs[(name, n)] = loop_deck(dk, f"ten_{name}{n}", n, ptran[n], td,
                                        t_rel + (TEN + 1) * TREF, "tran", t_rel)
    recs = run_decks(jobs)
    res = dict(held_fit=hfit, held_tran=htran, presets=ptran, fail=tran_fail, runs={})
    for (kind, n), (rec, wall) in recs.items():
        tag = f"/{n} {kind} run"
        if kind == "settle":
            out = settle_figures(rec, n, rel[(kind, n)], tag, log, dk)
        else:
            try:
                out = ten_figures(rec, n, rel[(kind, n)], htran[n]["settled_from"], tag, log,
                                  os.path.join(dk.dir, f"ten_{kind}_err_{n}.csv"))
            except (BenchError, wave.MeasureError) as exc:
                res["fail"][n] = f"{tag}: {exc}"
                continue
            if kind == "lag":
                out["power"] = rec.power(dk.vdd, dk.vcc, out["te"][-5], out["te"][-1])
        out.update(wall=wall, ms=rec.ms_per_step(), steps=rec.npts)
        res["runs"][(kind, n)] = out
    return res


def report_two_form(res, presets, ratios):
    for n in ratios:
        s = res["runs"][("settle", n)]
        print(f"# /{n}: band {presets[n]['band']}, cp code {RATIOS[n]['code']}, Kvco "
              f"{presets[n]['kvco'] / 1e9:.3f} GHz/V; settling run (fitted oscillator and "
              f"dividers, the rest transistors): final vctrl {s['vfin']:.4f} V, mean error over "
              f"the last {LAST_N} cycles {s['mean'] * 1e12:.2f} ps")
        print_first(f"settle_first_{{}}_{n}_ps", s)
        print(f"settle_preset_ferr_{n}_mhz = {res['held_fit'][n]['ferr'] / 1e6:.3f}")
        print(f"settle_worst_err_{n}_ps = {s['worst'] * 1e12:.2f}")
        print(f"settle_wall_s_{n} = {s['wall']:.1f}")
        print(f"settle_ms_per_step_{n} = {s['ms']:.3f}")
        if s["first_ok"]:
            print(f"start_err_ps = {abs(s['err0']) * 1e12:.2f}")
        else:
            print(f"# /{n}: the settling run's first comparison is not its start error: "
                  "start_err_ps and phase_err_ps are not printed")
        confirmed = ten_report(res, n)
        if confirmed and s["first_ok"]:
            print(f"phase_err_ps = {s['worst'] * 1e12:.2f}")
        else:
            print(f"# /{n}: the transistor runs do not confirm the settling run: "
                  "phase_err_ps is not printed")


def model_blocks(dk, presets, ratios):
    """The pump's DC currents, the ladder tap, the filter and each ratio's charge curve at its
    lock vctrl and code, from the model bench's own decks at this corner."""
    mb = model_bench()
    so = bench.signoff_env()
    lf_path = os.path.join(dk.dir, "model_lf_ac.txt")
    decks = [("model_pump_dc", mb.pump_dc_deck(so, dk.vdd / 2), []),
             ("model_tap", mb.tap_deck(so), []),
             ("model_lf", mb.lf_deck(so, lf_path), [os.path.basename(lf_path)])]
    paths = {n: {} for n in ratios}
    for n in ratios:
        for late_ps in mb.CURVE_PS:
            name = f"model_pfd{n}_{late_ps}".replace("-", "m")
            paths[n][late_ps * 1e-12] = os.path.join(dk.dir, name + ".txt")
            decks.append((name, mb.pfd_deck(so, RATIOS[n]["code"], presets[n]["v"],
                                            late_ps * 1e-12, paths[n][late_ps * 1e-12]),
                          [name + ".txt"]))
    logs = bench.run_decks(dk.dir, decks, at_once=4)
    icp_up, icp_dn = mb.measure_pump_dc(logs["model_pump_dc"])
    v_tap, r_tap = mb.measure_tap(logs["model_tap"])
    r, c1, c2, _ = mb.measure_lf(lf_path)
    grid = np.linspace(0.3, dk.vdd - 0.3, mb.NV)
    params = {}
    for n in ratios:
        e, q, reset = mb.measure_curve(paths[n], dk.vdd)
        # the settling run's oscillator is the fitted polynomial, so every band row holds it
        f = np.polyval(presets[n]["coef"], grid)
        params[n] = LoopParams(
            corner=so.corner, source=f"schematic blocks at {so.corner}, loop bench's fitted VCO",
            fref=FREF, vdd=dk.vdd, tune_v=[float(x) for x in grid],
            tune_f=[[float(x) for x in f]] * 8, v_tap=v_tap, r_tap=r_tap,
            icp=[float(x) for x in 0.5 * (icp_up + icp_dn)], r=r, c1=c1, c2=c2, t_reset=reset,
            t_div=0.0, charge_e=e, charge_q=q, charge_code=RATIOS[n]["code"],
            cp_default={31: RATIOS[31]["code"], 32: RATIOS[32]["code"]})
    return params


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report_step(res, presets, params, ratios, dk):
    """The model against the settling run on the same phase step (model_agreement)."""
    for n in ratios:
        te, err = np.loadtxt(os.path.join(dk.dir, f"phase_err_{n}.csv"), delimiter=",",
                             unpack=True)
        cmp = step_compare(te, err, params[n], n, band=presets[n]["band"],
                           cp_code=RATIOS[n]["code"])
        np.savetxt(os.path.join(dk.dir, f"model_step_{n}.csv"),
                   np.column_stack([te, err, cmp["model"]]), delimiter=",",
                   header=f"t_ref_s,err_s settling run,err_s model (/{n})")
        p = params[n]
        print(f"# /{n} model against the settling run: pump gain "
              f"{p.pump_gain(RATIOS[n]['code']) * 1e6:.1f} uA at the static error "
              f"{p.static_error() * 1e12:+.2f} ps, R {p.r:.0f} ohm, C1 {p.c1 * 1e12:.2f} pF, "
              f"C2 {p.c2 * 1e12:.3f} pF; largest gap at comparison {cmp['cycle']}")
        print(f"step_err_{n}_pct = {cmp['pct']:.2f}")
        print(f"step_err_pct = {cmp['pct']:.2f}")


def print_first(name, r):
    """The first comparison's figures, name holding {} for each figure's own word."""
    for word, value in (("err", r["err0"]), ("ff_ref", r["ff_ref"]), ("ff_fb", r["ff_fb"]),
                        ("ff_net", r["ff_ref"] - r["ff_fb"]), ("up", r["up"]), ("dn", r["dn"]),
                        ("updn_net", r["up"] - r["dn"])):
        print(f"{name.format(word)} = {value * 1e12:.1f}")


def ten_report(res, n):
    """Prints the held and ten-cycle transistor runs of ratio n; True when they confirm the
    settling run: the preset within FERR_MAX before the release, counts of n in every period,
    first comparisons equal to their errors, a lag and a lead of about TEN_AIM, and the
    correcting difference."""
    if n in res["fail"]:
        print(f"# /{n} transistor runs FAILED: {res['fail'][n]}")
        return False
    h = res["held_tran"][n]
    lag, lead = res["runs"][("lag", n)], res["runs"][("lead", n)]
    print(f"held_preset_ferr_{n}_mhz = {h['ferr'] / 1e6:.3f}")
    print(f"held_vctrl_drift_{n}_mv = {h['drift'] * 1e3:.3f}")
    print(f"held_wall_s_{n} = {h['wall']:.1f}")
    ok = True
    for name, r in (("lag", lag), ("lead", lead)):
        print(f"ten_{name}_preset_ferr_{n}_mhz = {r['ferr'] / 1e6:.3f}")
        ok &= abs(r["ferr"]) <= FERR_MAX
        print_first(f"ten_{name}_first_{{}}_{n}_ps", r)
        print(f"ten_{name}_charge_{n}_fc = {r['q'] * 1e15:.2f}")
        print(f"ten_{name}_count_min_{n} = {int(np.min(r['counts']))}")
        print(f"ten_{name}_count_max_{n} = {int(np.max(r['counts']))}")
        print(f"ten_{name}_wall_s_{n} = {r['wall']:.1f}")
        print(f"ten_{name}_ms_per_step_{n} = {r['ms']:.3f}")
        ok &= r["first_ok"] and set(r["counts"].tolist()) == {n}
        ok &= abs(abs(r["err0"]) - TEN_AIM) <= TEN_TOL
    try:
        right = pllmeas.correction_from_pair(lag["err0"], lag["q"], lead["err0"], lead["q"])
    except wave.MeasureError as exc:
        print(f"# /{n}: correction undecided: {exc}")
        right = False
    print(f"ten_correction_ok_{n} = {int(right)}")
    pdd, pcc = lag["power"]
    print(f"ten_power_vdd_{n}_mw = {pdd * 1e3:.3f}")
    print(f"ten_power_vcc_{n}_mw = {pcc * 1e3:.3f}")
    print(f"power_mw = {(pdd + pcc) * 1e3:.3f}")
    return bool(ok and right)


# the whole loop on transistors (make lock-whole)

def transistor_start(dk, presets, ratios, log, standins=()):
    """Held fitted runs, then held transistor runs that start with the fitted runs' power-up
    step. Returns the fitted runs' (held, presets) and the transistor runs' (held, presets,
    failures)."""
    hfit, pfit, ffit = held_runs(dk, presets, ratios, "fit", log)
    if ffit:
        raise BenchError(f"held fitted runs: {ffit}")
    start = {n: dict(presets[n], glitch=hfit[n]["glitch"]) for n in ratios}
    return (hfit, pfit), held_runs(dk, start, ratios, "tran", log, standins)


def run_whole(dk, presets, ratios, t_stop, standins, log):
    _, (held, pre, fail) = transistor_start(dk, presets, ratios, log, standins)
    if fail:
        raise BenchError(f"held runs: {fail}")
    jobs, rel = {}, {}
    for n in ratios:
        td, rel[n] = placed(held[n], START_AIM)
        jobs[n] = loop_deck(dk, f"whole{n}", n, pre[n], td, t_stop, "tran", rel[n], standins)
    recs = run_decks(jobs)
    for line in log:
        print("# " + line)
    for n in ratios:
        rec, wall = recs[n]
        tag = f"/{n} whole run"
        s = settle_figures(rec, n, rel[n], tag, [], dk)
        te, _ = rec.errors(rel[n])
        pdd, pcc = rec.power(dk.vdd, dk.vcc, te[-LAST_N], te[-1])
        print(f"# {tag} (every block on transistors): band {pre[n]['band']}, preset vctrl "
              f"{pre[n]['v']:.4f} V, final vctrl {s['vfin']:.4f} V, mean error over the last "
              f"{LAST_N} cycles {s['mean'] * 1e12:.2f} ps")
        print_first(f"whole_first_{{}}_{n}_ps", s)
        if s["first_ok"]:
            print(f"start_err_ps = {abs(s['err0']) * 1e12:.2f}")
            print(f"phase_err_ps = {s['worst'] * 1e12:.2f}")
        print(f"power_mw = {(pdd + pcc) * 1e3:.3f}")
        print(f"whole_sim_us_{n} = {t_stop * 1e6:.3f}")
        print(f"whole_wall_s_{n} = {wall:.1f}")
        print(f"whole_ms_per_step_{n} = {rec.ms_per_step():.3f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--whole", action="store_true",
                    help="the whole loop on transistors from the settling run's start (hours)")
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
        run_whole(dk, presets, ratios, args.t_stop, standins, log)
        return
    res = run_two_form(dk, presets, ratios, log)
    params = model_blocks(dk, presets, ratios)
    for line in log:
        print("# " + line)
    report_two_form(res, presets, ratios)
    report_step(res, presets, params, ratios, dk)


if __name__ == "__main__":
    bench.run_main("loop bench", main)
