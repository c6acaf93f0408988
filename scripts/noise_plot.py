"""Phase noise by source at the VCO's output, from a noise record of one run."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import noise  # noqa: E402
from model.zdomain import LinearLoop  # noqa: E402
from pllmeas.bench import run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.pfdcp import held_control, held_currents, held_sources  # noqa: E402

R_BIAS = 1e9
# PFD reset pulse at slow, typ and fast (pumpcheck bench); the divider's delay at typ (model bench)
T_RESET = {"typ": 111e-12, "slow": 146e-12, "fast": 86e-12}
T_DIV = 250e-12
CODE = {31: 5, 32: 4}
COLOURS = {"VCO": "tab:blue", "pump": "tab:orange", "PFD": "tab:brown",
           "filter resistor": "tab:green", "reference buffer": "tab:red",
           "divider and retimer": "tab:purple"}


def filter_and_pump(so, vctrl, code):
    """R, C1, C2 of circuits/lf.sp from its impedance, and the pump's up current at vctrl
    (fed by the bias block, held on by a long reference lead)."""
    from model.fit import filter_from_impedance
    from pllmeas import read_wrdata
    lf = ["* filter impedance", f".include {so.header}", f".include {so.netlist}",
          "iac 0 vctrl dc 0 ac 1", f"rb vctrl 0 {R_BIAS:g}", "xlf vctrl 0 lf",
          ".control", "set wr_singlescale", "set wr_vecnames", "ac dec 10 1e4 1e9",
          "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
          f"wrdata {so.dir}/plot_lf.txt zr zi", ".endc", ".end", ""]
    cp = ["* pump current", f".include {so.header}", f".include {so.netlist}",
          *noise.pump_lines(so, code, vctrl), *held_sources(so.vdd), ".options method=trap",
          ".control", *held_control("i(vct)"), ".endc", ".end", ""]
    logs = run_decks(so.dir, [("plot_lf", "\n".join(lf), ["plot_lf.txt"]),
                              ("plot_cp", "\n".join(cp), [])], at_once=1)
    f, d = read_wrdata(os.path.join(so.dir, "plot_lf.txt"), ["zr", "zi"])
    r, c1, c2, _ = filter_from_impedance(f, d["zr"] + 1j * d["zi"], R_BIAS)
    icp = abs(held_currents(logs["plot_cp"])["up"])
    return r, c1, c2, icp


def measure(args):
    so = signoff_env()
    vco = noise.vco_noise(so, so.dir)
    if args.params:
        from model.params import LoopParams
        from model.zdomain import linear_loop
        from model.fit import search_band
        params = LoopParams.from_json(args.params)
        # the loop at the model bench's landing point: the band that the search ends in, from
        # the tuning table's frequencies at the ladder tap, and the vctrl there that gives N fref
        target = args.ratio * params.fref
        band = search_band([params.f_vco(b, params.v_tap) for b in range(8)], target)
        vctrl = params.tuning(band).solve(target)
        if vctrl is None:
            raise SystemExit(f"noise_plot: band {band} does not reach {target / 1e9:.3f} GHz")
        loop = linear_loop(params, args.ratio, band=band, vctrl=vctrl)
        t_on, code = params.t_reset, params.cp_default[args.ratio]
        basis = (f"loop from {os.path.relpath(args.params, ROOT)} at band {band}, "
                 f"vctrl {vctrl:.4f} V")
    else:
        code = CODE[args.ratio]
        r, c1, c2, icp = filter_and_pump(so, vco["vctrl"], code)
        loop = LinearLoop(icp=icp, kvco=vco["kvco"], n=args.ratio, r=r, c1=c1, c2=c2,
                          fref=500e6, t_div=T_DIV)
        t_on = T_RESET[so.corner]
        basis = "loop from this run's filter, DC pump current and VCO gain"
    pump_v = vctrl if args.params else vco["vctrl"]
    sources, record = noise.measure_sources(so, so.dir, pump_v, code, t_on, loop.r, vco=vco)
    record["loop_basis"] = basis
    result = noise.jitter(loop, sources)
    record["jitter"] = dict(total_ps=result["total_ps"], by_source=result["by_source"])
    path = os.path.join(so.dir, "noise_sources.json")
    noise.write_record(path, record, loop)
    print(f"jitter_ps = {result['total_ps']:.4f}")
    for k, v in result["by_source"].items():
        print(f"# {k:20s} {v * 1e3:7.1f} fs  {100 * result['share'][k]:5.1f} %  "
              f"({sources[k].basis})")
    print(f"# fc {loop.fc_hz() / 1e6:.2f} MHz, pm {loop.pm_deg():.1f} deg, {basis}; {path}")


def plot(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sources, data = noise.read_record(args.record)
    if "loop" not in data:
        raise noise.NoiseError(f"{args.record}: the record holds no loop")
    loop = LinearLoop(**{k: (int(v) if k == "n" else v) for k, v in data["loop"].items()})
    f = np.geomspace(noise.F_LO, noise.F_HI, 400)
    result = noise.jitter(loop, sources)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(f)
    for name in noise.SOURCE_ORDER:
        if name not in sources:
            continue
        s = noise.output_phase_psd(loop, sources[name], f)
        total += s
        ax.semilogx(f, 10 * np.log10(s / 2), color=COLOURS.get(name), lw=1.2,
                    label=f"{name} {result['by_source'][name] * 1e3:.0f} fs")
    ax.semilogx(f, 10 * np.log10(total / 2), color="black", lw=2,
                label=f"total {result['total_ps'] * 1e3:.0f} fs rms")
    ax.set_xlabel("offset from 16 GHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(-170, -70)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    run = os.path.relpath(data.get("run", "?"), ROOT)
    ax.set_title(f"Output phase noise by source, /{loop.n}, {data['corner']} corner "
                 f"(schematic, estimate)\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.png, dpi=100)
    print(f"{args.png}: total {result['total_ps'] * 1e3:.0f} fs rms, 10 kHz-100 MHz")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="mode", required=True)
    m = sub.add_parser("measure", help="under scripts/devrun or signoff at one corner: every "
                       "source into $SIGNOFF_DIR/noise_sources.json with its loop")
    m.add_argument("--params")
    m.add_argument("--ratio", type=int, default=32, choices=(31, 32))
    p = sub.add_parser("plot", help="the PNG from a noise record")
    p.add_argument("record")
    p.add_argument("png")
    args = ap.parse_args()
    run_main("noise_plot", lambda: measure(args) if args.mode == "measure" else plot(args))


if __name__ == "__main__":
    main()
