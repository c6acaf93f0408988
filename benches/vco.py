"""vco bench: tuning curves of the LC VCO in its place (transistors), every band over the pump's
window, fed by the bias block and loaded by divider cell 1 and the output buffer."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import (MeasureError, band_overlap_pct, crossings, frequency_fit,  # noqa: E402
                     kvco, mean_power, spread_pct)
from pllmeas.bench import bench_module, read_run, run_decks, run_main, signoff_env  # noqa: E402


# the VCO's deck, operating point and run settings are the model bench's, so that both benches
# read one tuning table at the points they share
MODEL = bench_module("model")
NV = MODEL.NV
POINTS = MODEL.COARSE
KMID = NV // 2
MIN_CYCLES = 10        # fewer rising crossings in the read window than this is a failure
MIN_AMP = 0.05         # V differential peak: below this the tank has not started
DRIFT_BAND = 4
DRIFT_TEMPS = (-40.0, 125.0)
VDIFF = "v(tank_p)-v(tank_n)"
SUPPLY = ("vddv", "vccv")


def tank_frequency(t, v, name, min_cycles=MIN_CYCLES):
    """Frequency (Hz) from the rising zero crossings of the tank's differential voltage;
    MeasureError when the tank has not started (fewer crossings than min_cycles or too small a
    swing)."""
    n = crossings(t, v, 0.0, "rise", allow_none=True).size
    amp = float(np.max(np.abs(v)))
    if n < min_cycles or amp < MIN_AMP:
        raise MeasureError(f"run {name}: {n} crossings, peak {amp:.3f} V: the tank did not oscillate")
    return frequency_fit(t, v, 0.0)


def run_name(band, k, temp):
    return f"vco_b{band}_v{k}" + ("" if temp is None else f"_t{int(round(temp))}")


def plan(grid, corner_temp):
    """The bench's runs (band, index, vctrl, temp) in two decks: every band at POINTS, and
    DRIFT_BAND at mid-window at the corner's temperature and at those of DRIFT_TEMPS that
    differ from it."""
    a = [(b, k, grid[k], None) for b in range(4) for k in POINTS]
    a.append((DRIFT_BAND, KMID, grid[KMID], None))
    b = [(b, k, grid[k], None) for b in range(4, 8) for k in POINTS]
    b += [(DRIFT_BAND, KMID, grid[KMID], t) for t in DRIFT_TEMPS if t != corner_temp]
    return {"a": a, "b": b}


def deck_text(so, runs, nodeset, tag):
    """One deck whose .control performs every run in `runs` on the VCO in its place, the VCO
    and its coil on supplies of their own for its power."""
    lines = MODEL.vco_lines(so, f"vco bench deck {tag}", supply=SUPPLY) + nodeset
    lines += ["vddv vddv 0 {vdd}", "vccv vccv 0 {vcc}", "vtune tune 0 0.6",
              f"rtune tune vctrl {MODEL.VCO_RTUNE:g}", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    temp_now = None
    for band, k, vc, temp in runs:
        if temp is not None and temp != temp_now:
            lines.append(f"option temp={temp}")
            temp_now = temp
        lines += [f"alter vb{bit} dc = {so.vdd if (band >> bit) & 1 else 0.0}" for bit in range(3)]
        lines += [f"alter vtune dc = {vc:.6f}",
                  f"tran {MODEL.VCO_STEP:.3g} {MODEL.VCO_STOP:.4g} {MODEL.VCO_FROM:.4g} "
                  f"{MODEL.VCO_STEP:.3g}",
                  f"wrdata {run_name(band, k, temp)}.txt {VDIFF} i(vccv) i(vddv)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tuning_figures(freq, grid):
    """Range, overlap and Kvco figures from freq {(band, index): Hz} at every band and POINTS.
    Every band must rise with vctrl, so that its ends bound it."""
    v = grid[list(POINTS)]
    fb = np.empty((8, len(POINTS)))
    for b in range(8):
        for j, k in enumerate(POINTS):
            if (b, k) not in freq:
                raise MeasureError(f"band {b} has no frequency at vctrl {grid[k]:.3f} V")
            fb[b, j] = freq[(b, k)]
        if np.any(np.diff(fb[b]) <= 0):
            raise MeasureError(f"band {b} does not rise with vctrl: "
                               + " ".join(f"{x / 1e9:.4f}" for x in fb[b]) + " GHz")
    bands = [(fb[b, 0], fb[b, -1]) for b in range(8)]
    overlap, _ = band_overlap_pct(bands)
    mid = [POINTS.index(KMID - 1), POINTS.index(KMID + 1)]
    chords = np.diff(fb, axis=1) / np.diff(v)
    return dict(fmin=float(fb.min()), fmax=float(fb.max()), overlap=overlap,
                overlaps=[band_overlap_pct(bands[b:b + 2])[0] for b in range(7)],
                kvco=[kvco(v[mid], fb[b, mid]) for b in range(8)],
                spreads=[spread_pct(c, c.mean()) for c in chords], table=fb)


def main():
    so = signoff_env()
    grid = np.linspace(0.3, so.vdd - 0.3, NV)
    runs = plan(grid, so.temp)

    logs = run_decks(so.dir, [("vco_op", MODEL.vco_op_deck(so), [])], at_once=1)
    nodeset = MODEL.vco_nodeset(logs["vco_op"])
    run_decks(so.dir, [(f"vco_{tag}", deck_text(so, mine, nodeset, tag),
                        [run_name(b, k, t) + ".txt" for b, k, _, t in mine])
                       for tag, mine in runs.items()], at_once=2)

    freq, drift, power = {}, {}, None
    for band, k, _, temp in runs["a"] + runs["b"]:
        name = run_name(band, k, temp)
        t, d = read_run(os.path.join(so.dir, name + ".txt"), [VDIFF, "i(vccv)", "i(vddv)"],
                        MODEL.VCO_STOP)
        f = tank_frequency(t, d[VDIFF], name)
        if k in POINTS and temp is None:
            freq[(band, k)] = f
        if band == DRIFT_BAND and k == KMID:
            drift[temp] = f
            if temp is None:
                power = (mean_power(t, np.full(t.size, so.vcc), d["i(vccv)"])
                         + mean_power(t, np.full(t.size, so.vdd), d["i(vddv)"])) * 1e3

    fig = tuning_figures(freq, grid)
    with open(os.path.join(so.dir, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(8):
            for j, k in enumerate(POINTS):
                fh.write(f"{b},{grid[k]:.4f},{fig['table'][b, j] / 1e9:.6f}\n")

    print(f"# {so.corner}: schematic, the VCO with the bias block, divider cell 1 and the output "
          "buffer into the serializer's input")
    print(f"fmin_ghz = {fig['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {fig['fmax'] / 1e9:.4f}")
    print(f"overlap_pct = {fig['overlap']:.2f}")
    for b in range(8):
        print(f"kvco_b{b}_ghz_v = {fig['kvco'][b] / 1e9:.4f}")
    print(f"kvco_spread_pct = {max(fig['spreads']):.2f}")
    print(f"drift_mhz = {(max(drift.values()) - min(drift.values())) / 1e6:.2f}")
    print(f"power_mw = {power:.3f}")
    sys.stdout.flush()

    # detail for the designer, on stderr (not figures)
    print(f"# corner {so.corner}: vctrl " + " ".join(f"{grid[k]:.3f}" for k in POINTS) + " V",
          file=sys.stderr)
    for b in range(8):
        print(f"# band {b}: " + " ".join(f"{x / 1e9:.4f}" for x in fig["table"][b])
              + f"  spread {fig['spreads'][b]:.1f}%"
              + (f"  overlap->{b + 1} {fig['overlaps'][b]:.1f}%" if b < 7 else ""),
              file=sys.stderr)
    print(f"# drift band {DRIFT_BAND} vctrl {grid[KMID]:.3f}: "
          + ", ".join(f"{'corner' if t is None else t}: {f / 1e9:.5f}" for t, f in drift.items()),
          file=sys.stderr)


if __name__ == "__main__":
    run_main("vco bench", main)
