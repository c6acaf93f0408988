#!/usr/bin/env python3
"""The loop bench: newtxpll's closed loop at one corner, /31 and /32 side by side."""
import argparse
import json
import os
import re
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import pllmeas  # noqa: E402
from model.compare import pair_compare, step_compare  # noqa: E402
from pllmeas import bench, wave  # noqa: E402
from pllmeas.cores import machine_pool  # noqa: E402
from pllmeas.ngshared import Branch, Session  # noqa: E402
from pllmeas.pfdcp import inner_net  # noqa: E402

FREF = 500e6
TREF = 1.0 / FREF
# the settling run goes on until its error has settled: checked every SETTLE_STEP from
# SETTLE_MIN after the release, up to SETTLE_MAX; settled when the last LAST_N errors span at
# most SETTLED_SPREAD and their mean moved at most SETTLED_MOVE over the last SETTLE_STEP
SETTLE_MIN, SETTLE_STEP, SETTLE_MAX = 0.4e-6, 0.1e-6, 1.5e-6
SETTLED_SPREAD, SETTLED_MOVE = 2e-12, 1e-12
T_STOP = 0.5e-6          # the whole run's length after the release (make lock-whole)
T_STEP = 1.25e-12        # 50 steps a 16 GHz cycle
T_STEP_FIT = 10e-12      # fitted runs carry no 16 GHz waveform
LAST_N = 20
TEN = 10
START_AIM = -170e-12     # settling start, feedback leading
TEN_AIM = 80e-12         # ten-cycle runs from +80 and -80 ps
TEN_TOL = 20e-12
FIRST_TOL = 10e-12       # first comparison's net width against the start error
FERR_MAX = 5e6           # preset frequency error allowed before a release
# held fitted runs a ratio, at most
PRESETS_FIT = 3
# vdd's rise at the start puts charge on vctrl through the PFD's and pump's power-up glitch. The
# clamp takes most of it, and a run's vctrl is preset below its target by the step that a held
# run measured
T_GLITCH = 0.3e-9
GLITCH_TOL = 1e-3
T_REF0 = 2e-9            # the reference source's first edge
# vctrl is held at its preset until T_CLAMP, while the bias block and the pump's replica
# amplifier come up: the amplifier's input pairs pull vctrl as their tails settle, which takes
# 20 ns at typ and 28 ns at slow (8 uA through the clamp at 20 ns, under 0.5 uA from 28 ns)
T_CLAMP = 28e-9
REF_EDGE = 50e-12
REF_HIGH = TREF / 2 + REF_EDGE   # the source is above zero for its rise, width and fall
# The pump's mirrors charge from the bias block for tens of ns after vdd comes up (its current is
# 3.4x at 10 ns, 1.12x at 20 ns and within 0.1% by 50 ns at typical), so hold is released only
# after T_REL_MIN, on a feedback edge whose periods before it count right.
T_REL_MIN = {"fit": 60e-9, "tran": 32e-9}
T_HELD_FIT = 66e-9
# the transistor runs: one power-up a ratio, paused and read at T_PROBE (a new preset from the
# oscillator's frequency, and a new start if it is off by more than PROBE_FTOL), at T_MID (the
# reference moved into phase with the feedback) and at T_FORK, where the held run ends and the
# ten-cycle runs go on from it as copies of the process
T_PROBE, PROBE_SPAN, PROBE_FTOL, TRAN_TRIES = 5e-9, 2.5e-9, 2e6, 3
T_MID, T_FORK = 22e-9, 30e-9
C1_TYP, C2_TYP = 40.2e-12, 0.65e-12   # circuits/lf.sp at typical, for a preset's estimate
MID_REGULAR = 0.05       # the feedback period's spread allowed for the coarse move at T_MID
SETTLED = 3              # feedback periods that must count right before a release
LF_C1_NODE = "nz"
RATIOS = {31: dict(sel32=0, code=2, f=31 * FREF), 32: dict(sel32=1, code=2, f=32 * FREF)}
STANDIN_OK = {"bias", "refbuf", "lf", "vco", "coil", "divchain", "div4", "outbuf"}
# The fitted oscillator's tank is an ideal source whose frequency fit was taken with the divider,
# the output buffer and the serializer's input on the real tank, so outbuf keeps its stand-in.
# div4 on ref and fb is an input capacitance with its charge an edge at the corner.
SETTLE_STANDINS = {"vco": "vco_fit", "coil": "coil_b", "divchain": "divchain_fit",
                   "outbuf": "outbuf_b", "div4": "div4_fit"}
DIV4_CYCLES, DIV4_SPAN = 8, 0.5e-9
TANK = ["v(xpll.tank_p)", "v(xpll.tank_n)"]
DIVIDER = ["v(xpll.xdiv.o1p)", "v(xpll.xdiv.o1n)", "v(xpll.xdiv.o2p)", "v(xpll.xdiv.o2n)",
           "v(xpll.clk4)"]

BenchError = bench.BenchError
getenv = bench.env


def flipflop_probes():
    """v() of the PFD's flip-flop outputs yr and yf in the loop, named as the netlist in use
    (schematic or extracted pfdcp) holds them."""
    with open(getenv("SIGNOFF_NETLIST")) as f:
        text = f.read()
    return [f"v({inner_net(text, 'xpll.xpfdcp', 'xpfd', net)})" for net in ("yr", "yf")]


def loop_vectors(kind):
    vecs = (["v(xpll.ref)", "v(xpll.fb)", "v(xpll.upb)", "v(xpll.dn)"] + flipflop_probes()
            + ["v(xpll.vctrl)", f"v(xpll.xlf.{LF_C1_NODE})", "i(vdd)", "i(vcc)"])
    return vecs + (TANK + DIVIDER if kind == "tran" else [])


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

    def pll_with(self, tag, swaps, clamp=None):
        """A copy of circuits/pll.sp with the named leaves swapped for stand-ins, and with
        clamp = (v, t) vctrl held at v through a bench switch until t."""
        text = self.pll_text
        for cell, standin in swaps.items():
            # each instance line ends with its cell's name
            text, k = re.subn(rf"(?m)^(x\S+ .*) {cell}$", rf"\1 {standin}", text)
            if k == 0:
                raise BenchError(f"circuits/pll.sp has no instance of {cell}")
        if clamp is not None:
            v, t = clamp
            text, k = re.subn(r"(?m)^\.ends pll$", "\n".join(clamp_lines(v, t)) + "\n.ends pll",
                              text)
            if k != 1:
                raise BenchError("circuits/pll.sp has no '.ends pll' line")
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
        low; hold is high until t_release (never, when None, and then a pwl that a paused run
        can alter), then falls in 50 ps. pump=False leaves out the pump's and the PFD's inputs."""
        lines = []
        bits = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
                "sel32": sel32, "en": 1}
        if pump:
            bits.update({"cp0": code & 1, "cp1": (code >> 1) & 1, "cp2": (code >> 2) & 1,
                         "loop_open": 0, "hold": 1})
        for name, b in bits.items():
            if name == "hold":
                t_rel = 1.0 if t_release is None else t_release
                lines.append(f"v_{name} s_{name} 0 pwl(0 {self.vdd} {t_rel} {self.vdd} "
                             f"{t_rel + 50e-12} 0)")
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


def pulse(vdd, td):
    return f"0 {vdd} {td:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {TREF / 2 - REF_EDGE:.6e} {TREF:.6e}"


# presets: the model bench's landing band and vctrl, and the fitted oscillator

FIT_SPAN = 0.16          # V either side of the lock point for the fitted oscillator's quadratic


def landing_presets(land, tuning, log):
    """Each ratio's preset from the model bench's fit at the corner: the band where the band
    search ends, the lock vctrl there and Kvco, from the VCO's tuning table with its real loads,
    and a quadratic f(vctrl) through the table's points near the lock point for the settling
    run's fitted oscillator."""
    grid = np.asarray(tuning.tune_v, dtype=float)
    presets = {}
    for n in RATIOS:
        band, v = land[n]
        f = np.asarray(tuning.tune_f[band], dtype=float)
        near = np.abs(grid - v) <= FIT_SPAN
        if np.count_nonzero(near) < 3:
            raise BenchError(f"/{n}: {np.count_nonzero(near)} table points near {v:.3f} V")
        coef = np.polyfit(grid[near], f[near], 2)
        kv = float(tuning.kvco(band, v))
        log.append(f"/{n}: preset band {band}, lock vctrl {v:.4f} V, Kvco there {kv / 1e9:.3f} "
                   "GHz/V (the model bench's tuning table)")
        presets[n] = dict(band=int(band), v=float(v), coef=[float(c) for c in coef], kvco=kv)
    return presets


# loop decks

def clamp_lines(v, t):
    """Bench elements inside the pll wrapper: a switch from vctrl to a source at v, opened in
    50 ps at t."""
    return ["* bench clamp: vctrl held at its preset after power-up",
            f"vclamp_v clamp_v 0 {v:.9g}",
            f"vclamp_on clamp_on 0 pwl(0 1 {t:.6e} 1 {t + 50e-12:.6e} 0)",
            "sclamp vctrl clamp_v clamp_on 0 bench_clamp",
            ".model bench_clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12"]


def loop_lines(dk, name, n, pre, td, kind, t_release=None, t_stop=None, fitdiv=None,
               standins=()):
    """kind 'fit': oscillator and dividers fitted (fitdiv: the divider's delay and edge);
    'tran': every block on transistors (some swapped for stand-ins while developing). The
    reference source's first edge is at td. With t_stop the deck runs in ngspice's batch mode
    and writes name.txt; without, it has no .control section, for a paused run."""
    r = RATIOS[n]
    swaps = dict(SETTLE_STANDINS) if kind == "fit" else {s: s + "_b" for s in standins}
    v_start = pre["v"] - pre.get("glitch", 0.0)
    pll = dk.pll_with(name, swaps, clamp=(v_start, T_CLAMP))
    lines = [f"* newtxpll loop bench: /{n} {name}"]
    lines += dk.includes(pll, standins=bool(swaps)) + dk.supplies()
    lines += [
        "xpll ref_in out_p out_n band0 band1 band2 cp0 cp1 cp2 sel32 loop_open hold en vdd vcc 0 pll",
        "xload out_p out_n vccl 0 serdes_load",
        # a CMOS square from a 50 ohm source with 50 ps edges
        f"vref ref_src 0 pulse({pulse(dk.vdd, td)})",
        "rref ref_src ref_in 50",
    ]
    lines += dk.controls(pre["band"], r["code"], r["sel32"], t_release)
    c2, c1, c0 = pre["coef"]
    lines.append(f".param fit_c0={c0} fit_c1={c1} fit_c2={c2} fit_n={n}")
    lines.append(f".param sb_ndiv={n} sb_f0={r['f']} sb_v0={pre['v']} sb_kv={pre['kvco']}")
    if kind == "fit":
        lines.append(f".param fitdiv_td={fitdiv['delay']:.6e} fitdiv_k={fitdiv['k']:.6g} "
                     f"fit_div4_c={fitdiv['div4_c']:.6e}")
    ic = (f".ic v(xpll.vctrl)={v_start} "
          f"v(xpll.xlf.{LF_C1_NODE})={pre['v']}")
    if "vco" in swaps:
        ic += " v(xpll.xvco.ph)=0"   # the phase integrator starts at zero
    else:
        ic += f" v(xpll.tank_p)={dk.vcc + 0.05} v(xpll.tank_n)={dk.vcc - 0.05}"
    lines += [ic, ".options method=trap"]
    if t_stop is not None:
        vecs = " ".join(loop_vectors(kind))
        step = T_STEP_FIT if kind == "fit" else T_STEP
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vecs}",
                  f"tran {step} {t_stop}", "rusage traniter tranpoints trantime",
                  f"wrdata {name}.txt {vecs}", ".endc"]
    return lines + [".end"]


class Record:
    """One loop run's waveforms and edges."""

    def __init__(self, path, vecs, vdd, log=None):
        self.t, self.v = wave.read_wrdata(path, vecs)
        self.vdd = vdd
        if log is not None:
            self.npts, self.ttran = rusage(log)
        self.ref = wave.crossings(self.t, self.v["v(xpll.ref)"], vdd / 2, "rise", hyst=0.05 * vdd)
        self.fb = wave.crossings(self.t, self.v["v(xpll.fb)"], vdd / 2, "rise", hyst=0.05 * vdd,
                                 allow_none=True)
        self.tank = "v(xpll.tank_p)" in self.v

    def counts(self, edges):
        d = self.v["v(xpll.tank_p)"] - self.v["v(xpll.tank_n)"]
        return pllmeas.cycles_per_period(self.t, d, edges, 0.0, hyst=0.05)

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
        yr, yf = (self.v[name] for name in flipflop_probes())
        wr, wf = pllmeas.first_comparison(self.t, self.vdd - yr, self.vdd - yf, lvl, t_from, span,
                                          hyst)
        wu, wd = pllmeas.first_comparison(self.t, self.vdd - self.v["v(xpll.upb)"],
                                          self.v["v(xpll.dn)"], lvl, t_from, span, hyst)
        return float(err[0]), wr, wf, wu, wd

    def charge(self, t_a, t_b, c1, c2):
        """The pump's net charge into the filter over [t_a, t_b], C1 dV(C1) + C2 dV(vctrl), with
        the corner's own filter capacitances; what R only moves between C1 and C2 cancels."""
        v1 = self.v[f"v(xpll.xlf.{LF_C1_NODE})"]
        vc = self.v["v(xpll.vctrl)"]
        return float(c1 * (np.interp(t_b, self.t, v1) - np.interp(t_a, self.t, v1))
                     + c2 * (np.interp(t_b, self.t, vc) - np.interp(t_a, self.t, vc)))

    def power(self, vdd, vcc, t_a, t_b):
        pdd = wave.mean_power(self.t, np.full_like(self.t, vdd), self.v["i(vdd)"], t_a, t_b)
        pcc = wave.mean_power(self.t, np.full_like(self.t, vcc), self.v["i(vcc)"], t_a, t_b)
        return pdd, pcc

    def ms_per_step(self):
        return 1e3 * self.ttran / self.npts

    def tank_freq(self, t_a, t_b):
        d = self.v["v(xpll.tank_p)"] - self.v["v(xpll.tank_n)"]
        return wave.frequency(self.t, d, 0.0, t_from=t_a, t_to=t_b, hyst=0.05)


# the transistor runs of one ratio, in a process of their own

def tran_held(rec, n, td, t_from):
    """From a held transistor record: the counts a feedback period (the last SETTLED must be n),
    the frequency error and vctrl's drift over those periods, the reference's delay through
    refbuf from its source edges (first at td) after t_from, and vctrl's step at power-up."""
    if rec.fb.size < SETTLED + 1:
        raise BenchError(f"{rec.fb.size} feedback edges: the divider does not divide")
    counts = rec.counts(rec.fb)
    if not np.all(counts[-SETTLED:] == n):
        raise BenchError(f"the last feedback periods count {counts[-SETTLED:].tolist()}, not {n}")
    t_settled = float(rec.fb[-SETTLED - 1])
    ferr = rec.tank_freq(t_settled, float(rec.fb[-1])) - RATIOS[n]["f"]
    vc = rec.v["v(xpll.vctrl)"]
    drift = float(vc[-1] - np.interp(t_settled, rec.t, vc))
    dref = pllmeas.reference_delay(td, TREF, rec.ref, t_from)
    return dict(counts=counts.tolist(), ferr=float(ferr), drift=drift, dref=float(dref),
                t_settled=t_settled, v_meas=float(np.mean(vc[rec.t >= t_settled])),
                glitch=float(np.interp(T_GLITCH, rec.t, vc) - vc[0]), fb=rec.fb.tolist())


def dref_from(t_moved):
    """Reference edges that give refbuf's delay in a held run: those after the last move of the
    source, and at most the last three before the fork (refbuf's self-bias settles for tens of
    ns after power-up)."""
    return max(t_moved + TREF / 2, T_FORK - 3 * TREF)


def preset_error(rec, n, kvco):
    """From the first ns of a held transistor run: vctrl's step at power-up, and the frequency
    error that the run will settle to once that step has shared itself between C2 and C1 (the
    filter's typical capacitances serve this estimate: the preset is judged again later)."""
    vc, v1 = rec.v["v(xpll.vctrl)"], rec.v[f"v(xpll.xlf.{LF_C1_NODE})"]
    glitch = float(np.interp(T_GLITCH, rec.t, vc) - vc[0])
    f = rec.tank_freq(T_PROBE - PROBE_SPAN, T_PROBE)
    v_end = float(np.mean(vc[rec.t >= T_PROBE - PROBE_SPAN]))
    v_shared = (C1_TYP * v1[-1] + C2_TYP * vc[-1]) / (C1_TYP + C2_TYP)
    ferr = f - RATIOS[n]["f"] + kvco * (v_shared - v_end)
    return dict(glitch=glitch, ferr=float(ferr), f_probe=float(f), v_probe=v_end,
                v_shared=float(v_shared))


def placement(fb, dref, td_now, err, t_now, t_rel_min, regular=0.01):
    """Source moves, release time and the release's feedback edge for a first comparison of
    error err = fb - ref: the source's edges move (while it is low) so that refbuf's edge comes
    err before a feedback edge, one period at least before the release, which comes half a
    period before that feedback edge and not before t_rel_min."""
    fb_next, spacing = pllmeas.next_edge(fb, t_now, regular=regular)
    td = (fb_next - err - dref) % TREF + T_REF0
    moves = pllmeas.source_moves(td_now, td, TREF, t_now, REF_HIGH)
    t_last = moves[-1][0] if moves else t_now
    fb_rel, _ = pllmeas.next_edge(fb, max(t_rel_min, t_last + TREF + 0.1e-9) + TREF / 2,
                                  regular=regular)
    return dict(moves=moves, td=float(td), fb_rel=float(fb_rel), t_rel=float(fb_rel - TREF / 2),
                spacing=float(spacing))


def tran_worker(spec_path):
    """The transistor runs of one ratio: one held run from power-up, re-preset from its own
    frequency and given a new start while that is off, its reference moved into phase with the
    feedback, then one copy of the process for each run that releases the hold (the ten-cycle
    runs, or the whole run). Writes tran<N>.json with what it did; the records are read by the
    bench's main process."""
    with open(spec_path) as fh:
        spec = json.load(fh)
    dk = Deck(getenv("SIGNOFF_DIR"))
    n, pre, runs = spec["ratio"], dict(spec["preset"]), spec["runs"]
    out = dict(ratio=n, tries=[], runs={}, failed=None)
    path = os.path.join(dk.dir, f"tran{n}.json")
    pool = machine_pool()
    pool.take()
    vecs = loop_vectors("tran")
    t_total = T_FORK + 4 * TREF + max(r["after"] for r in runs)
    s = Session(os.path.join(dk.dir, f"tran{n}.log"))
    t0 = time.time()
    try:
        # vctrl's power-up step first, from the first fraction of a ns, so that every preset
        # that follows is set below its target by it
        v = pre["v"]
        name = f"tran{n}_step"
        s.source(dk.write(name, loop_lines(dk, name, n, dict(pre, glitch=0.0), T_REF0, "tran")))
        s.start(T_STEP, t_total, 1.5 * T_GLITCH, save=vecs)
        s.write(os.path.join(dk.dir, name + ".txt"), ["v(xpll.vctrl)"])
        t, d = wave.read_wrdata(os.path.join(dk.dir, name + ".txt"), ["v(xpll.vctrl)"])
        glitch = float(np.interp(T_GLITCH, t, d["v(xpll.vctrl)"]) - d["v(xpll.vctrl)"][0])
        for attempt in range(TRAN_TRIES):
            name = f"tran{n}_{attempt}"
            s.source(dk.write(name, loop_lines(dk, name, n, dict(pre, v=v, glitch=glitch),
                                               T_REF0, "tran")))
            s.start(T_STEP, t_total, T_PROBE, save=vecs)
            probe = os.path.join(dk.dir, name + "_probe.txt")
            s.write(probe, vecs)
            est = preset_error(Record(probe, vecs, dk.vdd), n, pre["kvco"])
            out["tries"].append(dict(est, v=v, preset_glitch=glitch))
            if abs(est["ferr"]) <= PROBE_FTOL and abs(est["glitch"] - glitch) <= GLITCH_TOL:
                break
            if attempt == TRAN_TRIES - 1:
                break
            # the settled vctrl moved by the frequency error, the step taken off the preset
            v = est["v_shared"] - est["ferr"] / pre["kvco"]
            glitch = est["glitch"]
        out["v"], out["glitch"] = v, glitch

        td, t_moved = T_REF0, T_REF0
        s.go_on(T_MID)
        mid = os.path.join(dk.dir, f"tran{n}_mid.txt")
        s.write(mid, vecs)
        rec = Record(mid, vecs, dk.vdd)
        try:
            # a coarse move, while the divider's timing still settles: the fork's moves are fine
            fb = rec.fb[rec.fb > T_PROBE]
            dref = pllmeas.reference_delay(td, TREF, rec.ref, T_MID - 4 * TREF)
            place = placement(fb, dref, td, 0.0, s.now() + 10e-12, 0.0, regular=MID_REGULAR)
            for t_move, td_move in place["moves"]:
                s.go_on(t_move)
                s.cmd(f"alter @vref[pulse] = [ {pulse(dk.vdd, td_move)} ]")
                td, t_moved = td_move, t_move
            out["rephase"] = place["moves"]
        except (BenchError, wave.MeasureError) as exc:
            out["rephase"] = f"not moved: {exc}"

        s.go_on(T_FORK)
        held = os.path.join(dk.dir, f"tran{n}_held.txt")
        s.write(held, vecs)
        out["t_held"] = s.now()
        out["td_held"] = td
        out["t_moved"] = t_moved
        out["cpu_held"] = time.process_time()
        out["wall_held"] = time.time() - t0
        with open(held + ".done", "w") as fh:
            fh.write("held\n")
        rec = Record(held, vecs, dk.vdd)
        h = tran_held(rec, n, td, dref_from(t_moved))
        if abs(h["ferr"]) > FERR_MAX:
            raise BenchError(f"the held run's frequency is {h['ferr'] / 1e6:+.2f} MHz off after "
                             f"{len(out['tries'])} presets")

        def go(run, place):
            def work():
                s.log = open(os.path.join(dk.dir, f"{run['name']}{n}.log"), "w")
                for t_move, td_move in place["moves"]:
                    s.go_on(t_move)
                    s.cmd(f"alter @vref[pulse] = [ {pulse(dk.vdd, td_move)} ]")
                t_rel = place["t_rel"]
                s.cmd(f"alter @v_hold[pwl] = [ 0 {dk.vdd} {t_rel:.6e} {dk.vdd} "
                      f"{t_rel + 50e-12:.6e} 0 ]")
                s.go_on(t_rel + run["after"])
                s.write(os.path.join(dk.dir, f"{run['name']}{n}.txt"), vecs)
            return work

        t_now = s.now() + 10e-12
        places = {r["name"]: placement(np.array(h["fb"]), h["dref"], td, r["err"], t_now,
                                       T_REL_MIN["tran"]) for r in runs}
        # the copies run side by side when a second slot is free, else one after the other,
        # so that a worker never waits for a slot while it holds one
        extra = pool.take(wait=False)
        started = []
        for run in runs:
            branch = Branch(go(run, places[run["name"]]),
                            os.path.join(dk.dir, f"{run['name']}{n}.err"))
            started.append((run, branch, time.time()))
            if extra is None:
                started[-1] += (branch.wait(), time.time())
        for item in started:
            run, branch, t_start = item[:3]
            why, cpu = item[3] if len(item) > 3 else branch.wait()
            t_done = item[4] if len(item) > 4 else time.time()
            out["runs"][run["name"]] = dict(places[run["name"]], err=run["err"],
                                            after=run["after"], failed=why, cpu=cpu,
                                            wall=t_done - t_start)
        pool.give(extra)
    except (BenchError, wave.MeasureError) as exc:
        out["failed"] = str(exc)
    out["cpu"] = time.process_time()
    out["wall"] = time.time() - t0
    with open(path, "w") as fh:
        json.dump(out, fh, indent=1)
    s.close()


def start_worker(dk, name, flag, spec):
    """Starts this bench with flag (--tran-worker, --settle-worker) on spec, a dict, in a
    process of its own, which writes name.json; returns (process, log)."""
    import subprocess

    path = os.path.join(dk.dir, f"{name}_spec.json")
    for stale in (f"{name}.json", f"{name}_held.txt.done"):
        if os.path.exists(os.path.join(dk.dir, stale)):
            os.remove(os.path.join(dk.dir, stale))
    with open(path, "w") as fh:
        json.dump(spec, fh, indent=1)
    log = open(os.path.join(dk.dir, f"{name}_worker.log"), "w")
    proc = subprocess.Popen([sys.executable, os.path.abspath(__file__), flag, path],
                            stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    return proc, log


def finish_worker(dk, name, job):
    proc, log = job
    rc = proc.wait()
    log.close()
    path = os.path.join(dk.dir, f"{name}.json")
    if rc != 0 or not os.path.exists(path):
        text = open(log.name).read().strip().splitlines()
        raise BenchError(f"{name}: its worker exited {rc}: {text[-1] if text else 'no output'}")
    with open(path) as fh:
        return json.load(fh)


def start_tran(dk, n, pre, runs):
    return start_worker(dk, f"tran{n}", "--tran-worker", dict(ratio=n, preset=pre, runs=runs))


def finish_tran(dk, n, job):
    return finish_worker(dk, f"tran{n}", job)


def wait_for(path, proc, what):
    while not os.path.exists(path):
        if proc.poll() is not None:
            raise BenchError(f"{what}: the transistor worker ended before its held run")
        time.sleep(1.0)


# held fitted runs: hold never released; they place the release and check the preset

def held_fit_figures(rec, n, pre, log):
    """From a held fitted run: the feedback edge for the first comparison, the reference's delay
    through refbuf, the power-up step on vctrl, and the preset's frequency error with the vctrl
    it was measured at."""
    tag = f"/{n} held fit run"
    if rec.fb.size < 4:
        raise BenchError(f"{tag}: {rec.fb.size} feedback edges: the divider does not divide")
    t_min = T_REL_MIN["fit"] + TREF / 2
    k = int(np.argmax(rec.fb >= t_min))
    if rec.fb[k] < t_min or k < 2:
        raise BenchError(f"{tag}: no feedback edge after {t_min * 1e9:.1f} ns")
    f = n / float(np.median(np.diff(rec.fb[k - 2:])))
    if rec.fb[k] + TREF / 2 > rec.t[-1]:
        raise BenchError(f"{tag}: the release's feedback edge at {rec.fb[k] * 1e9:.2f} ns is too "
                         "near the record's end")
    dref = pllmeas.reference_delay(T_REF0, TREF, rec.ref, T_REL_MIN["fit"] - TREF)
    vc = rec.v["v(xpll.vctrl)"]
    glitch = float(np.interp(T_GLITCH, rec.t, vc) - vc[0])
    win = rec.t >= rec.fb[k - 2]
    v_meas = float(np.mean(vc[win]))
    ferr = f - RATIOS[n]["f"]
    log.append(f"{tag}: target vctrl {pre['v']:.4f} V, step at start {glitch * 1e3:+.2f} mV, "
               f"vctrl {v_meas:.4f} V over the last periods, frequency error "
               f"{ferr / 1e6:+.2f} MHz, reference delay {dref * 1e12:.1f} ps, release edge "
               f"{rec.fb[k] * 1e9:.3f} ns")
    return dict(fb=float(rec.fb[k]), dref=dref, ferr=ferr, glitch=glitch, v_meas=v_meas)


def held_fit_runs(dk, presets, ratios, fitdiv, log, walls):
    """Held fitted runs of each ratio, preset again from their frequency error and power-up step
    until both are within bounds, PRESETS_FIT runs at most. Returns ({n: figures}, {n: preset})."""
    presets = {n: dict(presets[n]) for n in ratios}
    held, todo = {}, list(ratios)
    for attempt in range(PRESETS_FIT):
        decks = []
        for n in todo:
            name = f"held_fit{n}_{attempt}"
            decks.append((name, "\n".join(loop_lines(dk, name, n, presets[n], T_REF0, "fit",
                                                     t_stop=T_HELD_FIT, fitdiv=fitdiv[n])),
                          [name + ".txt"]))
        bench.run_decks(dk.dir, decks, at_once=2, walls=walls)
        still = []
        for n, (name, _, _) in zip(todo, decks):
            rec = Record(os.path.join(dk.dir, name + ".txt"), loop_vectors("fit"), dk.vdd)
            held[n] = h = held_fit_figures(rec, n, presets[n], log)
            off = abs(h["glitch"] - presets[n].get("glitch", 0.0)) > GLITCH_TOL
            if abs(h["ferr"]) > FERR_MAX / 10 or off:
                presets[n]["v"] = h["v_meas"] - h["ferr"] / presets[n]["kvco"]
                presets[n]["glitch"] = h["glitch"]
                # the oscillator has run since t = 0, so the new frequency moves the release edge
                h["fb"] *= 1 + h["ferr"] / RATIOS[n]["f"]
                log.append(f"/{n} held fit run: vctrl preset again to {presets[n]['v']:.4f} V")
                still.append(n)
        todo = still
        if not todo:
            break
    return held, presets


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


def divider_fit(rec, n, t_from):
    """The settling run's divider stand-in, fitted to the transistor chain of a held run: its
    delay from the tank's rising zero crossing to fb, and the steepness that gives the fitted
    tank (0.8 V differential at the reference frequency) fb's own 20-80% rise time."""
    from model import fit as model_fit

    v = rec.v
    delay, spread = model_fit.divider_delay(
        rec.t, v["v(xpll.tank_p)"] - v["v(xpll.tank_n)"],
        v["v(xpll.xdiv.o1p)"] - v["v(xpll.xdiv.o1n)"],
        v["v(xpll.xdiv.o2p)"] - v["v(xpll.xdiv.o2n)"], v["v(xpll.clk4)"], v["v(xpll.fb)"],
        rec.vdd, t_from)
    late = rec.t >= t_from
    rises = pllmeas.edge_times(rec.t[late], v["v(xpll.fb)"][late], 0.2 * rec.vdd, 0.8 * rec.vdd,
                               "rise")
    edge = float(np.median(rises))
    slope = 0.8 * 2 * np.pi * FREF
    return dict(delay=delay, spread=spread, edge=edge, k=2 * np.arctanh(0.6) / (slope * edge))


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


def ten_figures(rec, n, t_rel, t_settled, tag, log, csv, c1, c2):
    ferr = rec.tank_freq(t_settled, t_rel) - RATIOS[n]["f"]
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
    q = rec.charge(t_rel, t_end, c1, c2)
    log.append(f"{tag}: counts {' '.join(str(c) for c in counts)}; error {err[0] * 1e12:+.1f} -> "
               f"{err[-1] * 1e12:+.1f} ps; pump's net charge {q * 1e15:+.2f} fC")
    return dict(first, counts=counts, q=q, te=te, err=err, ferr=ferr)


def qualify(n, held, lag, lead, settle):
    """(True, "") when ratio n's transistor runs show what its rows need, else (False, why):
    the preset within FERR_MAX before each release, n cycles in every feedback period, first
    comparisons equal to their errors, a lag and a lead of about TEN_AIM, each run's charge of
    its own correcting sign and their difference too, and the settling run's first comparison
    equal to its start error."""
    why = []
    if abs(held["ferr"]) > FERR_MAX:
        why.append(f"held run {held['ferr'] / 1e6:+.2f} MHz off")
    for name, r in (("lag", lag), ("lead", lead)):
        if abs(r["ferr"]) > FERR_MAX:
            why.append(f"{name} run {r['ferr'] / 1e6:+.2f} MHz off before its release")
        if set(np.asarray(r["counts"]).tolist()) != {n}:
            why.append(f"{name} run counts {sorted(set(np.asarray(r['counts']).tolist()))}")
        if not r["first_ok"]:
            why.append(f"{name} run's first comparison is not its error")
        if abs(abs(r["err0"]) - TEN_AIM) > TEN_TOL:
            why.append(f"{name} run starts at {r['err0'] * 1e12:+.1f} ps")
    up, down, diff = pllmeas.corrections(lag["q"], lead["q"])
    if not up:
        why.append(f"the late run's charge {lag['q'] * 1e15:+.2f} fC does not charge up")
    if not down:
        why.append(f"the early run's charge {lead['q'] * 1e15:+.2f} fC does not charge down")
    if not diff:
        why.append("the late run charges less than the early one")
    if not settle["first_ok"]:
        why.append("the settling run's first comparison is not its start error")
    if not settle["settled"]:
        why.append(f"the settling run had not settled {SETTLE_MAX * 1e6:.1f} us after its release")
    return not why, "; ".join(why)


def row_lines(ratios, results):
    """The row figures phase_err_ps, start_err_ps, step_err_pct and power_mw of every ratio, only
    when every ratio qualifies; else none, and each failing ratio's reason. results[n]: a dict
    with ok, why, and (when ok) the figures in ps, % and mW."""
    failed = [n for n in ratios if not results[n]["ok"]]
    if failed:
        return [f"# /{n}: no row is printed at this corner: {results[n]['why']}" for n in failed]
    lines = []
    for n in ratios:
        r = results[n]
        lines += [f"phase_err_ps = {r['phase_err_ps']:.2f}", f"start_err_ps = {r['start_err_ps']:.2f}",
                  f"step_err_pct = {r['step_err_pct']:.2f}", f"power_mw = {r['power_mw']:.3f}"]
    return lines


def print_first(name, r):
    """The first comparison's figures, name holding {} for each figure's own word."""
    for word, value in (("err", r["err0"]), ("ff_ref", r["ff_ref"]), ("ff_fb", r["ff_fb"]),
                        ("ff_net", r["ff_ref"] - r["ff_fb"]), ("up", r["up"]), ("dn", r["dn"]),
                        ("updn_net", r["up"] - r["dn"])):
        print(f"{name.format(word)} = {value * 1e12:.1f}")


class Task(threading.Thread):
    """A part of the bench that runs beside the others; its result or its error is kept."""

    def __init__(self, work):
        super().__init__(daemon=True)
        self.work, self.result, self.error, self.wall = work, None, None, None

    def run(self):
        t0 = time.time()
        try:
            self.result = self.work()
        except Exception as exc:  # reported by the main thread
            self.error = exc
        self.wall = time.time() - t0

    def get(self):
        self.join()
        if self.error is not None:
            raise self.error
        return self.result


def ten_runs():
    # the tenth comparison comes TEN - 0.5 periods after the release, and its charge is in the
    # filter half a period later
    after = (TEN + 0.25) * TREF
    return [dict(name="ten_lag", err=TEN_AIM, after=after),
            dict(name="ten_lead", err=-TEN_AIM, after=after)]


def div4_load(dk, walls):
    """div4's clock input as a capacitance: its charge on a rising edge of a square at the
    reference's frequency with refbuf's edges, over the swing."""
    name = "div4_load"
    lines = [f"* newtxpll loop bench: {name}", f".include {dk.header}", f".include {dk.netlist}",
             f"vdd vdd 0 {dk.vdd}", f"vck clk 0 pulse({pulse(dk.vdd, TREF)})",
             "xd clk q_i q_q vdd 0 div4", ".options method=trap", ".control",
             "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {(DIV4_CYCLES + 1) * TREF:.6e} 0 1p", f"wrdata {name}.txt i(vck)", ".endc",
             ".end"]
    bench.run_decks(dk.dir, [(name, "\n".join(lines), [name + ".txt"])], walls=walls)
    t, d = bench.read_run(os.path.join(dk.dir, name + ".txt"), ["i(vck)"],
                          (DIV4_CYCLES + 1) * TREF)
    rises = TREF + TREF * np.arange(2, DIV4_CYCLES)
    # the source's current flows out of its positive node into the pin
    q = -pllmeas.edge_charge(t, d["i(vck)"], rises, DIV4_SPAN)
    if not 0 < q < 1e-12:
        raise BenchError(f"div4's clock input takes {q * 1e15:.3f} fC an edge, not a load")
    return q / dk.vdd


def settle_part(dk, presets, ratios, jobs, log, walls):
    """Once the held transistor runs are written: the divider fitted to them, the held fitted
    runs and the settling runs."""
    div4_c = div4_load(dk, walls)
    log.append(f"div4's clock input: {div4_c * 1e15:.2f} fF (charge a rising edge over the swing)")
    fitdiv, start = {}, {}
    for n in ratios:
        held = os.path.join(dk.dir, f"tran{n}_held.txt")
        wait_for(held + ".done", jobs[n][0], f"/{n}")
        rec = Record(held, loop_vectors("tran"), dk.vdd)
        fitdiv[n] = dict(divider_fit(rec, n, T_MID), div4_c=div4_c)
        # the PFD and pump are transistors in both runs, so the fitted run starts with the
        # power-up step that the transistor run took
        vc = rec.v["v(xpll.vctrl)"]
        start[n] = dict(presets[n], glitch=float(np.interp(T_GLITCH, rec.t, vc) - vc[0]))
        log.append(f"/{n} divider fitted to the held transistor run: tank to fb "
                   f"{fitdiv[n]['delay'] * 1e12:.1f} ps (spread {fitdiv[n]['spread'] * 1e12:.1f} ps),"
                   f" fb rise 20-80% {fitdiv[n]['edge'] * 1e12:.1f} ps")
    hfit, pfit = held_fit_runs(dk, start, ratios, fitdiv, log, walls)
    jobs, rel = {}, {}
    for n in ratios:
        td, rel[n] = placed(hfit[n], START_AIM)
        deck = dk.write(f"settle{n}", loop_lines(dk, f"settle{n}", n, pfit[n], td, "fit",
                                                 rel[n], fitdiv=fitdiv[n]))
        jobs[n] = start_worker(dk, f"settle{n}", "--settle-worker",
                               dict(ratio=n, deck=deck, t_rel=rel[n]))
    out = {}
    for n in ratios:
        rep = finish_worker(dk, f"settle{n}", jobs[n])
        walls[f"settle{n}"] = rep["wall"]
        if rep["failed"]:
            raise BenchError(f"/{n} settling run: {rep['failed']}")
        rec = Record(os.path.join(dk.dir, f"settle{n}.txt"), loop_vectors("fit"), dk.vdd)
        tag = f"/{n} settling run"
        log.append(f"{tag}: {'settled' if rep['settled'] else 'not settled'} "
                   f"{(rep['t_end'] - rel[n]) * 1e6:.2f} us after the release")
        out[n] = dict(settle_figures(rec, n, rel[n], tag, log, dk), settled=rep["settled"],
                      t_after=rep["t_end"] - rel[n], ms=1e3 * rep["cpu"] / rec.t.size,
                      held=hfit[n], fitdiv=fitdiv[n])
    return out


def settle_worker(spec_path):
    """The settling run of one ratio in ngspice's shared library, paused every SETTLE_STEP from
    SETTLE_MIN after the release until its error has settled or SETTLE_MAX. Writes
    settle<N>.txt and settle<N>.json."""
    with open(spec_path) as fh:
        spec = json.load(fh)
    dk = Deck(getenv("SIGNOFF_DIR"))
    n, t_rel = spec["ratio"], spec["t_rel"]
    out = dict(ratio=n, failed=None, settled=False, t_end=None)
    path = os.path.join(dk.dir, f"settle{n}.txt")
    machine_pool().take()
    vecs = loop_vectors("fit")
    s = Session(os.path.join(dk.dir, f"settle{n}_run.log"))
    t0 = time.time()
    try:
        s.source(spec["deck"])
        t = t_rel + SETTLE_MIN
        s.start(T_STEP_FIT, t_rel + SETTLE_MAX + TREF, t, save=vecs)
        while True:
            s.write(path, vecs)
            rec = Record(path, vecs, dk.vdd)
            te, err = rec.errors(t_rel)
            out["settled"] = pllmeas.settled(te, err, LAST_N, SETTLE_STEP, SETTLED_SPREAD,
                                             SETTLED_MOVE)
            out["t_end"] = float(rec.t[-1])
            if out["settled"] or t >= t_rel + SETTLE_MAX - 1e-12:
                break
            t += SETTLE_STEP
            s.go_on(t)
    except (BenchError, wave.MeasureError) as exc:
        out["failed"] = str(exc)
    out["cpu"] = time.process_time()
    out["wall"] = time.time() - t0
    with open(os.path.join(dk.dir, f"settle{n}.json"), "w") as fh:
        json.dump(out, fh, indent=1)
    s.close()


def tran_part(dk, ratios, reports, log, c1, c2):
    """The transistor runs' figures of each ratio: {n: dict(held, lag, lead) or failure}."""
    out = {}
    for n in ratios:
        rep = reports[n]
        log.append(f"/{n} transistor presets (vctrl, power-up step, frequency error expected): "
                   + ", ".join(f"{x['v']:.4f} V {x['glitch'] * 1e3:+.1f} mV {x['ferr'] / 1e6:+.2f} "
                               "MHz" for x in rep["tries"]))
        if isinstance(rep.get("rephase"), str):
            log.append(f"/{n} reference phase {rep['rephase']}")
        if rep["failed"]:
            out[n] = dict(failed=rep["failed"])
            continue
        held = Record(os.path.join(dk.dir, f"tran{n}_held.txt"), loop_vectors("tran"), dk.vdd)
        h = tran_held(held, n, rep["td_held"], dref_from(rep["t_moved"]))
        log.append(f"/{n} held transistor run: counts {' '.join(map(str, h['counts']))}; "
                   f"frequency error {h['ferr'] / 1e6:+.2f} MHz, vctrl {h['v_meas']:.4f} V, drift "
                   f"{h['drift'] * 1e3:+.3f} mV over the last periods, reference delay "
                   f"{h['dref'] * 1e12:.1f} ps")
        res = dict(held=h, wall_held=rep["wall_held"], cpu_held=rep["cpu_held"])
        for name in ("ten_lag", "ten_lead"):
            run = rep["runs"].get(name)
            tag = f"/{n} {name[4:]} run"
            if run is None or run["failed"]:
                res["failed"] = f"{tag}: {run['failed'] if run else 'not run'}"
                break
            rec = Record(os.path.join(dk.dir, f"{name}{n}.txt"), loop_vectors("tran"), dk.vdd)
            try:
                r = ten_figures(rec, n, run["t_rel"], h["t_settled"], tag, log,
                                os.path.join(dk.dir, f"{name}_err_{n}.csv"), c1, c2)
            except (BenchError, wave.MeasureError) as exc:
                res["failed"] = f"{tag}: {exc}"
                break
            own = rec.t > rep["t_held"]
            r.update(wall=run["wall"], cpu=run["cpu"], steps=int(np.count_nonzero(own)),
                     ms=1e3 * run["cpu"] / max(1, np.count_nonzero(own)))
            if name == "ten_lag":
                r["power"] = rec.power(dk.vdd, dk.vcc, r["te"][-5], r["te"][-1])
            res[name[4:]] = r
        out[n] = res
    return out


def report(ratios, presets, tran, settle, fitted, walls, t0):
    c1, c2 = fitted.c1, fitted.c2
    results = {}
    for n in ratios:
        s, t = settle[n], tran[n]
        print(f"# /{n}: band {presets[n]['band']}, cp code {RATIOS[n]['code']}, Kvco "
              f"{presets[n]['kvco'] / 1e9:.3f} GHz/V; settling run (fitted oscillator and "
              f"dividers, the rest transistors): final vctrl {s['vfin']:.4f} V, mean error over "
              f"the last {LAST_N} cycles {s['mean'] * 1e12:.2f} ps")
        print_first(f"settle_first_{{}}_{n}_ps", s)
        print(f"settle_preset_ferr_{n}_mhz = {s['held']['ferr'] / 1e6:.3f}")
        print(f"settle_worst_err_{n}_ps = {s['worst'] * 1e12:.2f}")
        print(f"settle_div_delay_{n}_ps = {s['fitdiv']['delay'] * 1e12:.1f}")
        print(f"settle_div_edge_{n}_ps = {s['fitdiv']['edge'] * 1e12:.1f}")
        print(f"settle_ms_per_step_{n} = {s['ms']:.3f}")
        print(f"settle_us_{n} = {s['t_after'] * 1e6:.2f}")
        if "failed" in t:
            print(f"# /{n} transistor runs FAILED: {t['failed']}")
            results[n] = dict(ok=False, why=t["failed"])
            continue
        h = t["held"]
        print(f"held_preset_ferr_{n}_mhz = {h['ferr'] / 1e6:.3f}")
        print(f"held_vctrl_drift_{n}_mv = {h['drift'] * 1e3:.3f}")
        print(f"held_wall_s_{n} = {t['wall_held']:.1f}")
        for name in ("lag", "lead"):
            r = t[name]
            print(f"ten_{name}_preset_ferr_{n}_mhz = {r['ferr'] / 1e6:.3f}")
            print_first(f"ten_{name}_first_{{}}_{n}_ps", r)
            print(f"ten_{name}_charge_{n}_fc = {r['q'] * 1e15:.2f}")
            print(f"ten_{name}_count_min_{n} = {int(np.min(r['counts']))}")
            print(f"ten_{name}_count_max_{n} = {int(np.max(r['counts']))}")
            print(f"ten_{name}_wall_s_{n} = {r['wall']:.1f}")
            print(f"ten_{name}_ms_per_step_{n} = {r['ms']:.3f}")
        print(f"ten_charge_difference_{n}_fc = {(t['lag']['q'] - t['lead']['q']) * 1e15:.2f}")
        ok, why = qualify(n, h, t["lag"], t["lead"], s)
        print(f"ten_correction_ok_{n} = {int(ok)}")
        res = dict(ok=ok, why=why)
        if ok:
            # the model's reference edges are the runs' own at the PFD (te)
            cmp = pair_compare(t["lag"]["err"], t["lead"]["err"], fitted.params[n], n,
                               band=presets[n]["band"], cp_code=RATIOS[n]["code"],
                               ref_lag=t["lag"]["te"], ref_lead=t["lead"]["te"])
            np.savetxt(os.path.join(getenv("SIGNOFF_DIR"), f"model_pair_{n}.csv"),
                       np.column_stack([t["lag"]["err"], t["lead"]["err"], cmp["model_lag"],
                                        cmp["model_lead"], t["lag"]["te"], t["lead"]["te"]]),
                       delimiter=",", header="lag_s,lead_s transistors; lag_s,lead_s model; "
                       "ref_lag_s,ref_lead_s the runs' reference edges")
            p = fitted.params[n]
            print(f"# /{n} model against the ten-cycle pair: pump gain "
                  f"{p.pump_gain(RATIOS[n]['code']) * 1e6:.1f} uA, static error "
                  f"{p.static_error() * 1e12:+.2f} ps, R {p.r:.0f} ohm, C1 {p.c1 * 1e12:.2f} pF, "
                  f"C2 {p.c2 * 1e12:.3f} pF, divider delay {p.t_div * 1e12:.1f} ps; correction "
                  f"of the difference over {TEN} cycles {cmp['change_runs'][-1] * 1e12:+.2f} ps "
                  f"(transistors) and {cmp['change_model'][-1] * 1e12:+.2f} ps (model); largest "
                  f"gap at comparison {cmp['cycle']}")
            print(f"step_err_{n}_pct = {cmp['pct']:.2f}")
            pdd, pcc = t["lag"]["power"]
            print(f"ten_power_vdd_{n}_mw = {pdd * 1e3:.3f}")
            print(f"ten_power_vcc_{n}_mw = {pcc * 1e3:.3f}")
            res.update(phase_err_ps=s["worst"] * 1e12, start_err_ps=abs(s["err0"]) * 1e12,
                       step_err_pct=cmp["pct"], power_mw=(pdd + pcc) * 1e3)
        results[n] = res
    for line in row_lines(ratios, results):
        print(line)
    for name, wall in sorted(walls.items()):
        print(f"wall_s_{name} = {wall:.1f}")
    print(f"loop_wall_s = {time.time() - t0:.1f}")
    print(f"loop_cpu_s = {time.process_time() + children_cpu():.1f}")


def children_cpu():
    t = os.times()
    return t.children_user + t.children_system


def fit_and_land(log):
    """The model bench's fit at the corner, as a Task, and an Event set once it has the landing
    points (its .presets then hold each ratio's preset)."""
    landed = threading.Event()

    def on_landing(land, tuning):
        landed.presets = landing_presets(land, tuning, log)
        landed.set()

    so = bench.signoff_env()
    fitting = Task(lambda: bench.bench_module("model").fit_corner(so, on_landing=on_landing))
    fitting.start()
    while not landed.wait(1.0):
        if not fitting.is_alive():
            fitting.get()
            raise BenchError("the model bench's fit ended before its landing points")
    return fitting, landed.presets


def run_bench(dk, ratios, log):
    t0 = time.time()
    walls = {}
    fitting, presets = fit_and_land(log)
    walls["model_landing"] = time.time() - t0
    jobs = {n: start_tran(dk, n, presets[n], ten_runs()) for n in ratios}
    settling = Task(lambda: settle_part(dk, presets, ratios, jobs, log, walls))
    settling.start()
    reports = {}
    for n in ratios:
        reports[n] = finish_tran(dk, n, jobs[n])
    fitted = fitting.get()
    walls["model_fit"] = fitting.wall
    settle = settling.get()
    walls["settle_part"] = settling.wall
    tran = tran_part(dk, ratios, reports, log, fitted.c1, fitted.c2)
    for n in ratios:
        walls[f"tran{n}"] = reports[n]["wall"]
    for line in log:
        print("# " + line)
    print(f"# filter at this corner (model bench's filter run): R {fitted.r:.0f} ohm, C1 "
          f"{fitted.c1 * 1e12:.2f} pF, C2 {fitted.c2 * 1e12:.3f} pF")
    report(ratios, presets, tran, settle, fitted, walls, t0)


# the whole loop on transistors (make lock-whole)

def run_whole(dk, ratios, t_stop, log):
    t0 = time.time()
    fitting, presets = fit_and_land(log)
    runs = [dict(name="whole", err=START_AIM, after=t_stop)]
    jobs = {n: start_tran(dk, n, presets[n], runs) for n in ratios}
    fitted = fitting.get()
    reports = {n: finish_tran(dk, n, jobs[n]) for n in ratios}
    for line in log:
        print("# " + line)
    for n in ratios:
        rep = reports[n]
        tag = f"/{n} whole run"
        if rep["failed"] or rep["runs"]["whole"]["failed"]:
            print(f"# {tag} FAILED: {rep['failed'] or rep['runs']['whole']['failed']}")
            continue
        run = rep["runs"]["whole"]
        rec = Record(os.path.join(dk.dir, f"whole{n}.txt"), loop_vectors("tran"), dk.vdd)
        s = settle_figures(rec, n, run["t_rel"], tag, [], dk)
        te, err = rec.errors(run["t_rel"])
        pdd, pcc = rec.power(dk.vdd, dk.vcc, te[-LAST_N], te[-1])
        cmp = step_compare(te, err, fitted.params[n], n, band=presets[n]["band"],
                           cp_code=RATIOS[n]["code"])
        np.savetxt(os.path.join(dk.dir, f"model_step_{n}.csv"),
                   np.column_stack([te, err, cmp["model"]]), delimiter=",",
                   header=f"t_ref_s,err_s whole run,err_s model (/{n})")
        print(f"# {tag} (every block on transistors): band {presets[n]['band']}, preset vctrl "
              f"{rep['v']:.4f} V, final vctrl {s['vfin']:.4f} V, mean error over the last "
              f"{LAST_N} cycles {s['mean'] * 1e12:.2f} ps")
        print_first(f"whole_first_{{}}_{n}_ps", s)
        if s["first_ok"]:
            print(f"whole_start_err_{n}_ps = {abs(s['err0']) * 1e12:.2f}")
            print(f"whole_phase_err_{n}_ps = {s['worst'] * 1e12:.2f}")
        print(f"whole_model_step_err_{n}_pct = {cmp['pct']:.2f}")
        print(f"whole_power_{n}_mw = {(pdd + pcc) * 1e3:.3f}")
        print(f"whole_sim_us_{n} = {t_stop * 1e6:.3f}")
        print(f"whole_wall_s_{n} = {run['wall']:.1f}")
        print(f"whole_cpu_s_{n} = {run['cpu']:.1f}")
    print(f"loop_wall_s = {time.time() - t0:.1f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--whole", action="store_true",
                    help="the whole loop on transistors from the settling run's start (hours)")
    ap.add_argument("--t-stop", type=float, default=T_STOP)
    ap.add_argument("--ratios", default="31,32")
    ap.add_argument("--tran-worker", help=argparse.SUPPRESS)
    ap.add_argument("--settle-worker", help=argparse.SUPPRESS)
    args = ap.parse_args()
    if args.tran_worker:
        tran_worker(args.tran_worker)
        return
    if args.settle_worker:
        settle_worker(args.settle_worker)
        return
    dk = Deck(getenv("SIGNOFF_DIR"))
    log = []
    ratios = [int(x) for x in args.ratios.split(",")]
    if args.whole:
        run_whole(dk, ratios, args.t_stop, log)
    else:
        run_bench(dk, ratios, log)


if __name__ == "__main__":
    bench.run_main("loop bench", main)
