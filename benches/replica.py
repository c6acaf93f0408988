#!/usr/bin/env python3
"""replica: the charge pump's replica amplifier at one corner (schematic, transistors)."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import farthest, log_values, mean_power  # noqa: E402
from pllmeas.bench import BenchError, read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.replica import loop_margins, open_replica, settling  # noqa: E402

FREF = 500e6
PER = 1.0 / FREF
T_EDGE = 30e-12
R_DRIVE = 1e3
T_FIRST = 1e-9
NCYC = 6
CYCLES = 3                     # the last three cycles are measured
T_MAX = 2.5e-12
BAND = 1e-3                    # vrep has settled within 1 mV of its value before the next edge
CODE = 4                       # 135 uA, the pump's nominal current (the default code is 2, 120 uA)
AC = "dec 20 1 10g"
CP_OPEN = ("xcp up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0 vrep vfb vddr "
           "cp_open")
TRAN_WAVES = ["v(vrep)", "v(vctrl)", "i(vsup)"]
AC_WAVES = ["lr", "li"]


def vctrl_points(vdd):
    return {"lo": 0.3, "mid": vdd / 2, "hi": vdd - 0.3}


def common(so, cells, vctrl):
    lines = [f".include {so.header}", f".include {so.netlist}", f".include {cells}",
             f".include {ROOT}/benches/pump_bias.inc",
             f"vsup vdd 0 {so.vdd}", "vrsup vdd vddr 0", f"vct vctrl 0 {vctrl:.4f}",
             "xbias icp_ref ib_cp 0 pump_bias", "vlo loop_open 0 0"]
    for bit in range(3):
        lines.append(f"vc{bit} cp{bit} 0 {so.vdd if (CODE >> bit) & 1 else 0}")
    return lines


def ac_deck(so, cells, vctrl, name):
    """The pump idle (both sources into vrep), the loop broken at the amplifier's feedback
    input by 1 TH and fed through 1 F: the operating point is the closed loop's."""
    vdd = so.vdd
    return "\n".join([
        f"* replica loop gain, vctrl {vctrl:.3f} V", *common(so, cells, vctrl),
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        CP_OPEN, "lbreak vrep vfb 1e12", "cbreak vfb vinj 1", "vinj vinj 0 dc 0 ac 1",
        ".control",
        "op",
        "let offset = v(vrep) - v(vctrl)",
        "let supply = i(vrsup)",
        'echo "offset = $&offset"',
        'echo "supply = $&supply"',
        f"ac {AC}",
        "let loop = -v(vrep) / v(vfb)",
        "let lr = real(loop)",
        "let li = imag(loop)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt lr li",
        ".endc", ".end", ""])


def tran_deck(so, cells, vctrl, name):
    """The PFD driving the pump with ref and fb in phase, vctrl held."""
    vdd = so.vdd
    pw = PER / 2 - T_EDGE
    return "\n".join([
        f"* replica settling, vctrl {vctrl:.3f} V", *common(so, cells, vctrl),
        "vhold hold 0 0",
        f"vrs s_ref 0 pulse(0 {vdd} {T_FIRST:.4g} {T_EDGE:.3g} {T_EDGE:.3g} {pw:.5g} {PER:.5g})",
        f"vfs s_fb 0 pulse(0 {vdd} {T_FIRST:.4g} {T_EDGE:.3g} {T_EDGE:.3g} {pw:.5g} {PER:.5g})",
        f"rrs s_ref ref {R_DRIVE:g}", f"rfs s_fb fb {R_DRIVE:g}",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        CP_OPEN, "vclose vrep vfb 0",
        ".options method=trap",
        ".control",
        f"tran {T_MAX:.3g} {T_FIRST + NCYC * PER:.6g} 0 {T_MAX:.3g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(TRAN_WAVES)}",
        ".endc", ".end", ""])


def ac_figures(path):
    """(gain at DC in dB, unity-gain frequency, phase margin) from an ac deck's record."""
    f, d = read_run(path, AC_WAVES, 10e9)
    return loop_margins(f, d["lr"] + 1j * d["li"])


def tran_figures(path, vdd):
    """(worst settling time, largest step, the PFD and pump's power) over the measured cycles."""
    t_stop = T_FIRST + NCYC * PER
    t, d = read_run(path, TRAN_WAVES, t_stop)
    t_from = t_stop - CYCLES * PER
    bounds = t_from + PER * np.arange(CYCLES + 1)
    times, steps = settling(t, d["v(vrep)"] - d["v(vctrl)"], bounds, BAND)
    power = mean_power(t, np.full(t.size, vdd), d["i(vsup)"], t_from=t_from)
    return float(times.max()), float(steps.max()), power


def main():
    so = signoff_env()
    with open(so.netlist) as f:
        cells = os.path.join(so.dir, "cp_open.sp")
        with open(cells, "w") as out:
            out.write(open_replica(f.read()))
    points = vctrl_points(so.vdd)
    decks = []
    for k, v in points.items():
        decks.append((f"ac_{k}", ac_deck(so, cells, v, f"ac_{k}"), [f"ac_{k}.txt"]))
        decks.append((f"tran_{k}", tran_deck(so, cells, v, f"tran_{k}"), [f"tran_{k}.txt"]))
    logs = run_decks(so.dir, decks)

    rows = {}
    for k, v in points.items():
        dc = log_values(logs[f"ac_{k}"], ["offset", "supply"])
        gain, ugf, margin = ac_figures(os.path.join(so.dir, f"ac_{k}.txt"))
        settle, step, power = tran_figures(os.path.join(so.dir, f"tran_{k}.txt"), so.vdd)
        rows[k] = dict(offset=dc["offset"], supply=dc["supply"], gain=gain, ugf=ugf,
                       margin=margin, settle=settle, step=step, power=power)
        print(f"# {k} ({v:.3f} V): offset {dc['offset'] * 1e3:+.3f} mV, supply "
              f"{dc['supply'] * 1e6:.1f} uA, loop gain {gain:.1f} dB, ugf {ugf / 1e6:.1f} MHz, "
              f"margin {margin:.1f} deg, step {step * 1e3:.2f} mV, settled in "
              f"{settle * 1e9:.3f} ns, PFD and pump {power * 1e3:.3f} mW", file=sys.stderr)
    if any(r["supply"] <= 0 for r in rows.values()):
        raise BenchError("the replica draws no current from vdd")

    for k, r in rows.items():
        print(f"offset_{k}_mv = {r['offset'] * 1e3:.4f}")
    print(f"offset_mv = {farthest([r['offset'] for r in rows.values()], 0.0) * 1e3:.4f}")
    print(f"loop_gain_db = {min(r['gain'] for r in rows.values()):.2f}")
    print(f"ugf_min_mhz = {min(r['ugf'] for r in rows.values()) / 1e6:.2f}")
    print(f"ugf_max_mhz = {max(r['ugf'] for r in rows.values()) / 1e6:.2f}")
    print(f"phase_margin_deg = {min(r['margin'] for r in rows.values()):.2f}")
    print(f"step_mv = {max(r['step'] for r in rows.values()) * 1e3:.3f}")
    print(f"settle_ns = {max(r['settle'] for r in rows.values()) * 1e9:.4f}")
    print(f"supply_ua = {max(r['supply'] for r in rows.values()) * 1e6:.2f}")
    print(f"power_mw = {max(r['power'] for r in rows.values()) * 1e3:.4f}")


if __name__ == "__main__":
    run_main("replica bench", main)
