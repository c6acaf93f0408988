"""vconoise bench: the VCO's phase noise at its /32 lock point, an estimate from its impulse
sensitivity function and device noise (schematic)."""
import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.noise import L_DIFF, Q_COIL, ceiling_db, vco_noise  # noqa: E402
from pllmeas.bench import run_main, signoff_env  # noqa: E402


def main():
    so = signoff_env()
    cpu0 = time.process_time()
    child0 = os.times()
    r = vco_noise(so, so.dir)
    isf = r["isf"]
    print(f"fom_db = {r['fom']:.2f}")
    print(f"feff_db = {r['feff_db']:.2f}")
    print(f"ceiling_gap_db = {r['ceiling_gap']:.2f}")
    print(f"l_1mhz_dbc_hz = {r['l_1mhz']:.2f}")
    print(f"isf_rms = {isf.rms:.4f}")
    print(f"isf_dc = {isf.dc:.4f}")
    print(f"f0_ghz = {r['f0'] / 1e9:.4f}")
    print(f"power_mw = {r['power'] * 1e3:.3f}")
    sys.stdout.flush()

    # detail on stderr
    t = os.times()
    cpu = (time.process_time() - cpu0) + (t.children_user - child0.children_user
                                          + t.children_system - child0.children_system)
    log = sys.stderr
    print(f"# corner {so.corner}: band {r['band']}, vctrl {r['vctrl']:.4f} V, Kvco "
          f"{r['kvco'] / 1e9:.3f} GHz/V, swing {r['amp']:.3f} V peak differential, "
          f"q_max {r['q_max'] * 1e15:.1f} fC, ceiling {ceiling_db():.1f} dB, {cpu:.0f} s CPU", file=log)
    # F_eff split as F Gamma_rms^2 / eta, eta the coil's share of the supply power
    p_coil = r["amp"] ** 2 / (2 * Q_COIL * 2 * math.pi * r["f0"] * L_DIFF)
    eta = p_coil / r["power"]
    f_dev = 10 ** (r["feff_db"] / 10) * eta / isf.rms ** 2
    print(f"# eta {eta:.4f} (coil {p_coil * 1e3:.3f} mW), F {f_dev:.1f} against the coil's loss",
          file=log)
    print("# isf harmonics (cos, sin): " + ", ".join(
        f"{a:+.3f}/{b:+.3f}" for a, b in zip(isf.a, isf.b)), file=log)
    print("# sub-varactor pairs, Hz/V: " + ", ".join(f"{k / 1e6:.0f}M" for k in r["pair"])
          + f" (sum {sum(r['pair']) / 1e9:.3f} GHz/V)", file=log)
    print("# tuning noise at 1 MHz: " + ", ".join(
        f"{d} {v ** 0.5:.1f} Hz/rtHz" for d, v in r["tune_top"]), file=log)
    for f in (1e4, 1e5, 1e6, 1e7, 1e8):
        print(f"# L({f:.0e} Hz) = {10 * math.log10(r['l_curve'](f)):.1f} dBc/Hz", file=log)
    for g in sorted(r["by_group"], key=lambda k: -r["share"][k]):
        print(f"# {g:22s} {r['by_group'][g]:8.2f} dBc/Hz at 1 MHz, {100 * r['share'][g]:5.1f} %",
              file=log)


if __name__ == "__main__":
    run_main("vconoise bench", main)
