#!/usr/bin/env python3
"""The `loop` bench: the whole newtxpll on transistors, /31 and /32 as two ngspice processes side
by side, at the corner that $SIGNOFF_HEADER sets.

Each ratio starts from a preset band, pump DAC code and vctrl with a phase error of at least 150 ps
and runs until it has settled. Steps:
  1. probe: the VCO with its real loads (divider chain, output buffer and the serializer's input)
     at this corner, every band at mid-window, then three vctrl points in the chosen band; the
     preset band is the one whose interpolated lock vctrl lies nearest the window's centre, and
     the preset vctrl is that interpolated value (a quadratic through the three points).
  2. phase set: short runs of the whole loop (a few reference cycles) that place the reference's
     first edge 170 to 400 ps after a feedback edge (the feedback leads at the start).
  3. the locked run: the whole loop to T_STOP; the figures come from the reference and feedback
     edges at the PFD's inputs and from both supplies.
Prints (schematic, noiseless transient; the phase error is deterministic, not random jitter):
  start_err_ps, phase_err_ps, power_mw   once per ratio (the rows judge each)
  and per ratio: band, cp code, preset vctrl, final vctrl, simulated time, wall seconds, time
  steps and ms per step.
`--stand-ins a,b` (development only) swaps the named leaves for the behavioural stand-ins of
benches/standins.sp; the signed-off loop uses none.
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
from pllmeas import wave  # noqa: E402

FREF = 500e6
TREF = 1.0 / FREF
T_STOP = 0.6e-6          # simulated time a ratio (F7: <= 0.6 us)
T_STEP = 1.25e-12        # 50 steps a cycle at 16 GHz
LAST_N = 20              # phase error judged over the last 20 reference cycles
START_ERR = (170e-12, 400e-12)
LF_C1_NODE = "nz"        # the loop filter's node between its resistor and C1 (circuits/lf.sp)
# Ratio: sel32, the pump DAC's default code (follows sel32 only, docs/ports.md), target frequency.
RATIOS = {31: dict(sel32=0, code=5, f=31 * FREF), 32: dict(sel32=1, code=4, f=32 * FREF)}
STANDIN_OK = {"bias", "refbuf", "pfd", "cp", "lf", "vco", "coil", "divchain", "div4", "outbuf"}


class BenchError(RuntimeError):
    pass


def getenv(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set")
    return v


def run_ngspice(deck, log, wait=True):
    cmd = ["ngspice", "-b", deck]
    f = open(log, "w")
    p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=os.path.dirname(deck))
    if not wait:
        return p, f
    rc = p.wait()
    f.close()
    check_log(log, rc)
    return None


def check_log(log, rc):
    text = open(log).read()
    bad = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", text)
    if rc != 0 or bad:
        line = bad.group(0) if bad else f"exit code {rc}"
        raise BenchError(f"ngspice failed ({os.path.basename(log)}): {line.strip()}")


class Deck:
    """Writes decks around the project's netlists for one corner."""

    def __init__(self, rundir, standins):
        self.dir = rundir
        self.header = getenv("SIGNOFF_HEADER")
        self.netlist = getenv("SIGNOFF_NETLIST")
        self.vdd = float(getenv("SIGNOFF_VDD"))
        self.vcc = float(getenv("SIGNOFF_VCC"))
        self.standins = standins
        pll = open(os.path.join(ROOT, "circuits", "pll.sp")).read()
        for name in standins:
            # each instance line ends with its cell's name
            pll = re.sub(rf"(?m)^(x\S+ .*) {name}$", rf"\1 {name}_b", pll)
        self.pll = os.path.join(rundir, "pll_used.sp")
        with open(self.pll, "w") as f:
            f.write(pll)

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT}/circuits/divchain.sp", f".include {self.pll}",
                 f".include {ROOT}/benches/serdes_load.sp"]
        if self.standins:
            lines.append(f".include {ROOT}/benches/standins.sp")
        return lines

    def controls(self, band, code, sel32, loop_open=0):
        """Static 1.2 V CMOS control inputs, each from a source through 1 kohm."""
        lines = []
        bits = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
                "cp0": code & 1, "cp1": (code >> 1) & 1, "cp2": (code >> 2) & 1,
                "sel32": sel32, "loop_open": loop_open, "en": 1}
        for name, b in bits.items():
            lines.append(f"v_{name} s_{name} 0 {self.vdd if b else 0}")
            lines.append(f"r_{name} s_{name} {name} 1k")
        return lines

    def supplies(self):
        return [f"vdd vdd 0 {self.vdd}", f"vcc vcc 0 {self.vcc}",
                f"vccl vccl 0 {self.vcc}  $ the serializer's own supply, not counted"]


def probe_deck(dk, name, band_points, ratio_sel32):
    """The VCO with its real loads; vctrl from a source through the filter's 4.6 kohm.
    band_points: list of (band, vctrl). Writes one wrdata file per point."""
    lines = [f"* newtxpll loop bench: VCO probe {name}"] + dk.includes() + dk.supplies()
    lines += [
        "xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 "
        + ("bias_b" if "bias" in dk.standins else "bias"),
        "xvco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc 0 "
        + ("vco_b" if "vco" in dk.standins else "vco"),
        "xcoil tank_p tank_n vcc 0 " + ("coil_b" if "coil" in dk.standins else "coil"),
        "xdiv tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0 "
        + ("divchain_b" if "divchain" in dk.standins else "divchain"),
        "xob tank_p tank_n out_p out_n ib_ob vcc 0 " + ("outbuf_b" if "outbuf" in dk.standins else "outbuf"),
        "xload out_p out_n vccl 0 serdes_load",
        "rcp_ib ib_cp 0 20k  $ the pump's bias pin, loaded as the pump's diode would",
        "rcp_ref icp_ref 0 20k",
        f"vtune tune 0 {band_points[0][1]}",
        "rtune tune vctrl 4.6k",
    ]
    b0 = band_points[0][0]
    lines += dk.controls(b0, 4, ratio_sel32)
    lines += [f".ic v(tank_p)={dk.vcc + 0.05} v(tank_n)={dk.vcc - 0.05}",
              ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(tank_p) v(tank_n)"]
    files = []
    for k, (band, v) in enumerate(band_points):
        for bit in range(3):
            lines.append(f"alter v_band{bit} dc={dk.vdd if (band >> bit) & 1 else 0}")
        lines.append(f"alter vtune dc={v}")
        lines.append(f"tran {T_STEP} 3n")
        fn = f"{name}_{k}.txt"
        lines.append(f"wrdata {fn} v(tank_p) v(tank_n)")
        lines.append("destroy all")
        files.append(os.path.join(dk.dir, fn))
    lines += [".endc", ".end"]
    path = os.path.join(dk.dir, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, files


def probe_freq(path):
    t, v = wave.read_wrdata(path, ["v(tank_p)", "v(tank_n)"])
    d = v["v(tank_p)"] - v["v(tank_n)"]
    return wave.frequency(t, d, 0.0, t_from=1.5e-9, hyst=0.02)


def choose_presets(dk, log):
    vmin, vmax = 0.3, dk.vdd - 0.3
    vmid = 0.5 * (vmin + vmax)
    path, files = probe_deck(dk, "probe_bands", [(b, vmid) for b in range(8)], 1)
    run_ngspice(path, os.path.join(dk.dir, "probe_bands.log"))
    fmid = [probe_freq(f) for f in files]
    log.append("probe at vctrl %.3f V: " % vmid + ", ".join("b%d %.3f GHz" % (b, f / 1e9) for b, f in enumerate(fmid)))
    # the bank's code order: find the band whose mid-window frequency is nearest each target
    presets = {}
    pts = [vmin + 0.1, vmid, vmax - 0.1]
    cands = {}
    for n, r in RATIOS.items():
        order = np.argsort([abs(f - r["f"]) for f in fmid])
        cands[n] = [int(b) for b in order[:2]]
    plist = []
    for n in RATIOS:
        for b in cands[n]:
            for v in pts:
                if (b, v) not in plist:
                    plist.append((b, v))
    path, files = probe_deck(dk, "probe_tune", plist, 1)
    run_ngspice(path, os.path.join(dk.dir, "probe_tune.log"))
    fpt = {bv: probe_freq(f) for bv, f in zip(plist, files)}
    for n, r in RATIOS.items():
        best = None
        for b in cands[n]:
            v = np.array(pts)
            f = np.array([fpt[(b, x)] for x in pts])
            c = np.polyfit(v, f, 2)
            roots = np.roots([c[0], c[1], c[2] - r["f"]])
            roots = [x.real for x in roots if abs(x.imag) < 1e-12 and vmin - 0.1 <= x.real <= vmax + 0.1]
            if not roots:
                continue
            vl = min(roots, key=lambda x: abs(x - vmid))
            if best is None or abs(vl - vmid) < abs(best[1] - vmid):
                best = (b, vl)
            log.append("ratio %d band %d: %s -> lock vctrl %.4f V" % (
                n, b, ", ".join("%.2f V %.4f GHz" % (x, y / 1e9) for x, y in zip(v, f)), vl))
        if best is None or not (vmin <= best[1] <= vmax):
            raise BenchError(f"no band reaches {r['f'] / 1e9:.2f} GHz within the pump's window")
        presets[n] = best
    return presets


def loop_deck(dk, name, n, band, vpre, td, t_stop, save_all=False):
    r = RATIOS[n]
    lines = [f"* newtxpll loop bench: whole loop /{n} ({name})"] + dk.includes() + dk.supplies()
    lines += [
        "xpll ref_in out_p out_n band0 band1 band2 cp0 cp1 cp2 sel32 loop_open en vdd vcc 0 pll",
        "xload out_p out_n vccl 0 serdes_load",
        # the reference: a CMOS square from a 50 ohm source with 50 ps edges; first edge at td
        f"vref ref_src 0 pulse(0 {dk.vdd} {td} 50p 50p {TREF / 2 - 50e-12} {TREF})",
        "rref ref_src ref_in 50",
    ]
    lines += dk.controls(band, r["code"], r["sel32"])
    if dk.standins:
        # the stand-ins' parameters: the VCO at the target at the preset vctrl, 0.9 GHz/V
        lines.append(f".param sb_ndiv={n} sb_f0={r['f']} sb_v0={vpre} sb_kv=0.9e9")
    # presets: the filter at the lock vctrl (both capacitors), the tank kicked off balance
    ic = f".ic v(xpll.vctrl)={vpre} v(xpll.xlf.{LF_C1_NODE})={vpre}"
    if "vco" not in dk.standins:
        ic += f" v(xpll.tank_p)={dk.vcc + 0.05} v(xpll.tank_n)={dk.vcc - 0.05}"
    else:
        ic += " v(xpll.xvco.ph)=0"   # the stand-in's phase integrator starts at zero
    lines += [ic, ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(xpll.ref) v(xpll.fb) v(xpll.vctrl) i(vdd) i(vcc)",
              f"tran {T_STEP} {t_stop}",
              "rusage traniter tranpoints trantime",
              f"wrdata {name}.txt v(xpll.ref) v(xpll.fb) v(xpll.vctrl) i(vdd) i(vcc)",
              ".endc", ".end"]
    path = os.path.join(dk.dir, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, os.path.join(dk.dir, f"{name}.txt")


def read_loop(path, vdd):
    names = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", "i(vdd)", "i(vcc)"]
    t, v = wave.read_wrdata(path, names)
    ref = wave.crossings(t, v["v(xpll.ref)"], vdd / 2, "rise", hyst=0.05 * vdd)
    fb = wave.crossings(t, v["v(xpll.fb)"], vdd / 2, "rise", hyst=0.05 * vdd, allow_none=True)
    return t, v, ref, fb


def pair_errors(ref, fb):
    """Error of each reference edge against its nearest feedback edge (fb - ref, s). Reference edges
    with no feedback edge within half a period are left out (start-up)."""
    out_t, out_e = [], []
    if len(fb) == 0:
        return np.array(out_t), np.array(out_e)
    for tr in ref:
        j = int(np.argmin(np.abs(fb - tr)))
        if abs(fb[j] - tr) < TREF / 2:
            out_t.append(tr)
            out_e.append(fb[j] - tr)
    return np.array(out_t), np.array(out_e)


def rusage(log):
    text = open(log).read()
    pts = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    tt = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", text)
    if not pts or not tt:
        raise BenchError(f"{os.path.basename(log)}: no rusage lines")
    return int(pts.group(1)), float(tt.group(1))


def set_phase(dk, n, band, vpre, log):
    """Short runs placing the first reference edge so that its error lies in START_ERR."""
    td = 3.0e-9
    for attempt in range(4):
        path, data = loop_deck(dk, f"phase{n}_{attempt}", n, band, vpre, td, td + 1.5e-9)
        run_ngspice(path, path[:-3] + ".log")
        t, v, ref, fb = read_loop(data, dk.vdd)
        fb_after = fb[fb > ref[0] - TREF / 2] if len(fb) else fb
        if len(fb_after) == 0:
            raise BenchError(f"/{n}: no feedback edge near the first reference edge")
        j = int(np.argmin(np.abs(fb_after - ref[0])))
        err = fb_after[j] - ref[0]
        log.append(f"/{n} phase set {attempt}: td {td * 1e9:.3f} ns, first error {err * 1e12:.1f} ps")
        if START_ERR[0] <= -err <= START_ERR[1]:
            return td
        # Move the reference so that the feedback edge leads it by ~250 ps. Before the first
        # reference edge the PFD has seen feedback edges only (dn is set), so a start with the
        # feedback leading is the one that the PFD reads the same way as the pairing here.
        td = td + err + 250e-12
        if td < 2.0e-9:
            td += TREF
    raise BenchError(f"/{n}: could not place the start error within {START_ERR}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stand-ins", default="", help="development only: leaves to replace")
    ap.add_argument("--t-stop", type=float, default=T_STOP)
    ap.add_argument("--ratios", default="31,32")
    args = ap.parse_args()
    standins = [s for s in args.stand_ins.split(",") if s]
    for s in standins:
        if s not in STANDIN_OK:
            raise BenchError(f"no stand-in for {s}")
    rundir = getenv("SIGNOFF_DIR")
    dk = Deck(rundir, standins)
    log = []
    ratios = [int(x) for x in args.ratios.split(",")]
    if standins and any(s in standins for s in ("vco",)):
        presets = {n: (4 if n == 32 else 3, 0.5 * dk.vdd) for n in ratios}
    else:
        presets = choose_presets(dk, log)
    # phase set and locked runs, both ratios side by side
    tds = {}
    for n in ratios:
        band, vpre = presets[n]
        tds[n] = set_phase(dk, n, band, vpre, log)
    procs = {}
    for n in ratios:
        band, vpre = presets[n]
        path, data = loop_deck(dk, f"lock{n}", n, band, vpre, tds[n], args.t_stop)
        t0 = time.time()
        p, f = run_ngspice(path, path[:-3] + ".log", wait=False)
        procs[n] = (p, f, path, data, t0)
    results = {}
    for n, (p, f, path, data, t0) in procs.items():
        rc = p.wait()
        wall = time.time() - t0
        f.close()
        check_log(path[:-3] + ".log", rc)
        npts, ttran = rusage(path[:-3] + ".log")
        t, v, ref, fb = read_loop(data, dk.vdd)
        te, err = pair_errors(ref, fb)
        if len(err) < LAST_N + 1:
            raise BenchError(f"/{n}: only {len(err)} paired edges")
        start = abs(err[0])
        worst, mean = wave.phase_error_stats(te, err, LAST_N)
        t_from = te[-LAST_N]
        p_dd = wave.mean_power(t, np.full_like(t, dk.vdd), v["i(vdd)"], t_from=t_from)
        p_cc = wave.mean_power(t, np.full_like(t, dk.vcc), v["i(vcc)"], t_from=t_from)
        results[n] = dict(start=start, worst=worst, mean=mean, pdd=p_dd, pcc=p_cc, npts=npts,
                          ttran=ttran, wall=wall, vfin=float(v["v(xpll.vctrl)"][-1]),
                          te=te, err=err)
        np.savetxt(os.path.join(rundir, f"phase_err_{n}.csv"), np.column_stack([te, err]),
                   delimiter=",", header="t_ref_s,err_s (fb - ref)")
    for line in log:
        print("# " + line)
    for n in ratios:
        r = results[n]
        band, vpre = presets[n]
        print(f"# /{n}: band {band}, cp code {RATIOS[n]['code']}, preset vctrl {vpre:.4f} V, "
              f"final vctrl {r['vfin']:.4f} V, mean error over the last {LAST_N} cycles "
              f"{r['mean'] * 1e12:.2f} ps")
        print(f"start_err_ps = {r['start'] * 1e12:.2f}")
        print(f"phase_err_ps = {r['worst'] * 1e12:.2f}")
        print(f"power_mw = {(r['pdd'] + r['pcc']) * 1e3:.3f}")
        print(f"power_vdd_{n}_mw = {r['pdd'] * 1e3:.3f}")
        print(f"power_vcc_{n}_mw = {r['pcc'] * 1e3:.3f}")
        print(f"sim_us_{n} = {args.t_stop * 1e6:.3f}")
        print(f"wall_s_{n} = {r['wall']:.1f}")
        print(f"steps_{n} = {r['npts']}")
        print(f"ms_per_step_{n} = {1e3 * r['ttran'] / r['npts']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.MeasureError, ValueError, OSError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
