"""vco bench: tuning curves of the LC VCO (transistors), all eight bands over the pump's window."""
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import (MeasureError, band_overlap_pct, crossings, frequency_fit,  # noqa: E402
                     kvco, mean_power, spread_pct)
from pllmeas.bench import read_run, run_decks, run_main, signoff_env  # noqa: E402

NV = 9                 # vctrl points over the window
TSTOP = 2.5e-9         # start-up (kicked) settles in < 1 ns; measure over the second half
TMEAS = 1.25e-9
TSTEP = 1e-12          # 1 ps: 58 steps a cycle at 17.2 GHz
MIN_CYCLES = 12        # fewer rising crossings in the window than this is a failure
MIN_AMP = 0.05         # V differential peak: below this the tank has not started
RLF = 2.25e3           # loop filter resistor that drives vctrl
IB = 200e-6            # ib_vco from the bias block
DRIFT_BAND = 4
DRIFT_TEMPS = (-40.0, 125.0)
VDIFF = "v(tank_p)-v(tank_n)"


def tank_frequency(t, v, name, min_cycles=MIN_CYCLES):
    """Frequency (Hz) from the rising zero crossings of the tank's differential voltage;
    MeasureError when the tank has not started (fewer crossings than min_cycles or too small a
    swing)."""
    n = crossings(t, v, 0.0, "rise", allow_none=True).size
    amp = float(np.max(np.abs(v)))
    if n < min_cycles or amp < MIN_AMP:
        raise MeasureError(f"run {name}: {n} crossings, peak {amp:.3f} V: the tank did not oscillate")
    return frequency_fit(t, v, 0.0)


def deck_text(runs, header, netlist, vdd, rundir, tag):
    """One deck whose .control performs every run in `runs` (band, vctrl index, vctrl, temp)."""
    coil = ""
    with open(netlist) as fh:
        if ".subckt coil" not in fh.read().lower():
            coil = f".include {ROOT}/circuits/coil.sp"
    lines = [f"* vco bench deck {tag}",
             f".include {header}",
             f".include {netlist}",
             coil,
             f".include {ROOT}/benches/vco_load.inc",
             "vdd vdd 0 dc {vdd}",
             "* the VCO's vcc (its coil's centre tap too); the load and the bias stand-in have their own",
             "vcc vcc 0 dc {vcc}",
             "vccl vccl 0 dc {vcc}",
             "vccb vccb 0 dc {vcc}",
             f"iib vccb ib_vco dc {IB}",
             "vcs vcs 0 dc 0.6",
             f"rlf vcs vctrl {RLF}",
             "vb0 band0 0 dc 0",
             "vb1 band1 0 dc 0",
             "vb2 band2 0 dc 0",
             "xv vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc 0 vco",
             "xl tank_p tank_n vcc 0 coil",
             "xload tank_p tank_n vccl 0 vco_load",
             "* start-up kick: 1 mA for 30 ps across the tank (bench only)",
             "ik tank_n tank_p pulse(0 1m 20p 10p 10p 20p)",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    temp_now = None
    for (band, k, vc, temp) in runs:
        if temp is not None and temp != temp_now:
            lines.append(f"option temp={temp}")
            temp_now = temp
        for bit in range(3):
            lines.append(f"alter vb{bit} dc = {vdd if (band >> bit) & 1 else 0.0}")
        lines.append(f"alter vcs dc = {vc:.6f}")
        lines.append(f"tran {TSTEP:.3g} {TSTOP:.4g} {TMEAS:.4g} {TSTEP:.3g}")
        name = run_name(band, k, temp)
        lines.append(f"wrdata {rundir}/{name}.txt v(tank_p)-v(tank_n) i(vcc) i(vdd)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_name(band, k, temp):
    return f"vco_b{band}_v{k}" + ("" if temp is None else f"_t{int(round(temp))}")


def main():
    so = signoff_env()
    header, netlist, rundir, vdd, vcc, corner = so.header, so.netlist, so.dir, so.vdd, so.vcc, so.corner
    t0 = time.time()
    vlo, vhi = 0.3, vdd - 0.3
    vgrid = np.linspace(vlo, vhi, NV)
    kmid = NV // 2

    runs_a = [(b, k, vgrid[k], None) for b in range(4) for k in range(NV)]
    runs_b = [(b, k, vgrid[k], None) for b in range(4, 8) for k in range(NV)]
    runs_b += [(DRIFT_BAND, kmid, vgrid[kmid], t) for t in DRIFT_TEMPS]
    run_decks(rundir, [(f"vco_{tag}", deck_text(runs, header, netlist, vdd, rundir, tag),
                        [run_name(*r[:2], r[3]) + ".txt" for r in runs])
                       for tag, runs in (("a", runs_a), ("b", runs_b))])

    freq = {}
    power = None
    for (band, k, vc, temp) in runs_a + runs_b:
        name = run_name(band, k, temp)
        t, d = read_run(os.path.join(rundir, name + ".txt"), [VDIFF, "i(vcc)", "i(vdd)"], TSTOP)
        freq[(band, k, temp)] = tank_frequency(t, d[VDIFF], name)
        if temp is None and band == DRIFT_BAND and k == kmid:
            power = (mean_power(t, np.full(t.size, vcc), d["i(vcc)"])
                     + mean_power(t, np.full(t.size, vdd), d["i(vdd)"])) * 1e3

    fb = np.array([[freq[(b, k, None)] for k in range(NV)] for b in range(8)]) / 1e9
    with open(os.path.join(rundir, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(8):
            for k in range(NV):
                fh.write(f"{b},{vgrid[k]:.4f},{fb[b, k]:.6f}\n")

    fmin = fb.min()
    fmax = fb.max()
    bands = [(fb[b].min(), fb[b].max()) for b in range(8)]
    overlap, _ = band_overlap_pct(bands)
    overlaps = [band_overlap_pct(bands[b:b + 2])[0] for b in range(7)]  # detail for stderr
    # Kvco in the landing zone: the chord across the middle point of the window
    mid = [kmid - 1, kmid + 1]
    kv = [kvco(vgrid[mid], fb[b, mid]) for b in range(8)]
    # spread of the local (chord) Kvco over the window's middle 60 %
    lo60, hi60 = vlo + 0.2 * (vhi - vlo), vhi - 0.2 * (vhi - vlo)
    inside = [k for k in range(NV) if lo60 - 1e-9 <= vgrid[k] <= hi60 + 1e-9]
    spreads = []
    for b in range(8):
        seg = np.diff(fb[b, inside]) / np.diff(vgrid[inside])
        spreads.append(spread_pct(seg, seg.mean()))
    spread = max(spreads)
    ft = [freq[(DRIFT_BAND, kmid, t)] for t in DRIFT_TEMPS] + [freq[(DRIFT_BAND, kmid, None)]]
    drift = (max(ft) - min(ft)) / 1e6

    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    for b in range(8):
        print(f"kvco_b{b}_ghz_v = {kv[b]:.4f}")
    print(f"kvco_spread_pct = {spread:.2f}")
    print(f"drift_mhz = {drift:.2f}")
    print(f"power_mw = {power:.3f}")
    sys.stdout.flush()
    # detail for the designer, on stderr (not figures)
    print(f"# corner {corner}: vctrl {vlo:.3f}..{vhi:.3f} V, {len(runs_a) + len(runs_b)} runs, "
          f"{time.time() - t0:.0f} s", file=sys.stderr)
    for b in range(8):
        print(f"# band {b}: " + " ".join(f"{x:.4f}" for x in fb[b])
              + f"  spread {spreads[b]:.1f}%" + (f"  overlap->{b + 1} {overlaps[b]:.1f}%" if b < 7 else ""),
              file=sys.stderr)
    print(f"# drift band {DRIFT_BAND} vctrl {vgrid[kmid]:.3f}: "
          + ", ".join(f"{t}: {f / 1e9:.5f}" for t, f in zip(list(DRIFT_TEMPS) + ["corner"], ft)),
          file=sys.stderr)


if __name__ == "__main__":
    run_main("vco bench", main)
