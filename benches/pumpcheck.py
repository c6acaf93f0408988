#!/usr/bin/env python3
"""pumpcheck: the charge pump and PFD at one corner (schematic, transistors).

Runs plain ngspice decks in $SIGNOFF_DIR that include $SIGNOFF_HEADER (the corner's models,
temperature, vdd, vcc) and $SIGNOFF_NETLIST (cells pfd and cp), with the pump's two bias
currents from the bench stand-in benches/pump_bias.inc (20 uA each, ideal).

Prints (name = number):
  icp_up_ua, icp_dn_ua        pump current at code 4 in a steady up / down state, vctrl = 0.6 V
  mismatch_lo_pct, mismatch_mid_pct, mismatch_hi_pct
                              (Iup - Idn)/mean at vctrl = 0.3 V, 0.6 V and vdd - 0.3 V
  mismatch_pct                the worst magnitude of the three
  reset_up_ps, reset_dn_ps    width of the up and dn pulses with ref and fb in phase
  reset_ps                    their mean: the PFD's reset pulse
  zero_charge_fc              net charge into vctrl a reference cycle, ref and fb in phase
  lead_charge_fc              the same with ref leading fb by 100 ps (must be > 0: up raises vctrl)
  lag_charge_fc               the same with ref lagging fb by 100 ps (must be < 0)
  lead_sign_ok                1 when lead > 0 > lag and lead > zero > lag, else 0
  static_offset_ps            the ref lead (signed: > 0 when ref must lead fb) at which the net
                              charge a cycle is zero: linear interpolation between the bracketing
                              pair of the runs above, refined by one more run at that estimate
ref and fb come from pulse sources through 1 kohm with 30 ps edges at 500 MHz; the PFD drives
the pump, whose vctrl is held by a voltage source at 0.6 V (the charge is its current's integral).
Exits non-zero when a simulation fails or a figure can't be measured.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 500e6
TEDGE = 30e-12
RSRC = 1e3
VMID = 0.6


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run through signoff or scripts/devrun)")
    return v


def parse_results(text):
    """Return {name: value} from lines 'RESULT name value' printed by the decks."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*RESULT\s+(\S+)\s+(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise BenchError(f"garbled result line: {line!r}") from exc
    return out


def run_deck(rundir, name, text, expect):
    """Write and run one deck; return its results, which must hold every name in expect."""
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=rundir)
    with open(os.path.join(rundir, name + ".log"), "w") as f:
        f.write(r.stdout + "\n---- stderr ----\n" + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {r.returncode}")
    res = parse_results(r.stdout)
    missing = [k for k in expect if k not in res]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)} (see {name}.log)")
    return res


def mismatch_pct(i_up, i_dn):
    """Signed up/down mismatch in percent of the mean of the two magnitudes."""
    if i_up <= 0 or i_dn <= 0:
        raise BenchError(f"pump current not positive: up {i_up}, dn {i_dn}")
    return 200.0 * (i_up - i_dn) / (i_up + i_dn)


def worst_abs(values):
    """The value of largest magnitude, returned as a magnitude."""
    if not values:
        raise BenchError("no values")
    return max(abs(v) for v in values)


def zero_crossing(points):
    """Lead (s) at which the charge is zero, by linear interpolation between the closest pair
    of runs whose charges have opposite signs (points: {lead_s: charge_c})."""
    leads = sorted(points)
    pairs = [(a, b) for a, b in zip(leads, leads[1:]) if points[a] * points[b] <= 0]
    if not pairs:
        raise BenchError("net charge does not change sign over the swept leads: "
                         + ", ".join(f"{a*1e12:+.1f} ps: {points[a]*1e15:+.2f} fC" for a in leads))
    a, b = min(pairs, key=lambda p: p[1] - p[0])
    qa, qb = points[a], points[b]
    return a if qa == qb else a - qa * (b - a) / (qb - qa)


def head(header, netlist):
    return f"""* pumpcheck
.include {header}
.include {netlist}
.include {ROOT}/benches/pump_bias.inc
vdd vdd 0 {{vdd}}
xbias icp_ref ib_cp 0 pump_bias
* code 4 (cp2 = 1): 135 uA nominal; loop closed
vc0 cp0 0 0
vc1 cp1 0 0
vc2 cp2 0 {{vdd}}
vlo loop_open 0 0
"""


def dc_deck(header, netlist, state, vpoints):
    lv = {"up": ("{vdd}", "0", "0", "{vdd}"), "dn": ("0", "{vdd}", "{vdd}", "0")}[state]
    lines = [head(header, netlist)]
    lines.append(f"vup up 0 {lv[0]}\nvupb upb 0 {lv[1]}\nvdn dn 0 {lv[2]}\nvdnb dnb 0 {lv[3]}")
    lines.append(f"vct vctrl 0 {VMID}")
    lines.append("xcp up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0 cp")
    lines.append(".options savecurrents=0\n.control")
    for k, v in vpoints.items():
        lines.append(f"alter vct dc = {v:.4f}\nop\nlet ival = i(vct)\necho RESULT {state}_{k} $&ival")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def tran_deck(header, netlist, lead_s, vdd):
    per = 1.0 / FREF
    pw = per / 2 - TEDGE
    ncyc = 7
    t0, t1 = 3 * per, 7 * per      # measure over cycles 4..7, after the start-up cycles
    return head(header, netlist) + f"""
* ref and fb: pulse sources through {RSRC:.0f} ohm, {TEDGE*1e12:.0f} ps edges
vrs rs 0 pulse(0 {{vdd}} {0.5e-9 + max(0.0, -lead_s):.4g} {TEDGE:.3g} {TEDGE:.3g} {pw:.5g} {per:.5g})
vfs fs 0 pulse(0 {{vdd}} {0.5e-9 + max(0.0, lead_s):.4g} {TEDGE:.3g} {TEDGE:.3g} {pw:.5g} {per:.5g})
rrs rs ref {RSRC:.0f}
rfs fs fb {RSRC:.0f}
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0 cp
vct vctrl 0 {VMID}
.options method=trap
.control
tran 1p {ncyc * per:.5g} 0 1p
meas tran wup trig v(up) val={vdd/2:.4f} td={t0:.5g} rise=1 targ v(up) val={vdd/2:.4f} td={t0:.5g} fall=1
meas tran wdn trig v(dn) val={vdd/2:.4f} td={t0:.5g} rise=1 targ v(dn) val={vdd/2:.4f} td={t0:.5g} fall=1
meas tran qnet integ i(vct) from={t0:.5g} to={t1:.5g}
let qcyc = qnet/{(t1 - t0) * FREF:.0f}
echo RESULT wup $&wup
echo RESULT wdn $&wdn
echo RESULT qcyc $&qcyc
set filetype=ascii
write {{raw}} v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) i(vct) v(xcp.vrep) v(xcp.pu) v(xcp.nd)
.endc
.end
""".replace("{raw}", os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"pfd_{lead_s*1e12:+.1f}.raw"))


def main():
    rundir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    vpoints = {"lo": 0.3, "mid": VMID, "hi": vdd - 0.3}

    up = run_deck(rundir, "pump_dc_up", dc_deck(header, netlist, "up", vpoints),
                  [f"up_{k}" for k in vpoints])
    dn = run_deck(rundir, "pump_dc_dn", dc_deck(header, netlist, "dn", vpoints),
                  [f"dn_{k}" for k in vpoints])
    # i(vct) is the current the pump drives into vctrl: > 0 for up, < 0 for down
    mis = {k: mismatch_pct(up[f"up_{k}"], -dn[f"dn_{k}"]) for k in vpoints}

    # the three phase runs are independent: two ngspice processes at a time
    runs = [("pfd_zero", 0.0, ["wup", "wdn", "qcyc"]), ("pfd_lead", 100e-12, ["qcyc"]),
            ("pfd_lag", -100e-12, ["qcyc"])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        zero, lead, lag = pool.map(
            lambda r: run_deck(rundir, r[0], tran_deck(header, netlist, r[1], vdd), r[2]), runs)
    points = {0.0: zero["qcyc"], 100e-12: lead["qcyc"], -100e-12: lag["qcyc"]}
    est = zero_crossing(points)
    points[est] = run_deck(rundir, "pfd_offset", tran_deck(header, netlist, est, vdd), ["qcyc"])["qcyc"]
    offset = zero_crossing(points)

    figs = {
        "icp_up_ua": up["up_mid"] * 1e6,
        "icp_dn_ua": -dn["dn_mid"] * 1e6,
        "mismatch_lo_pct": mis["lo"],
        "mismatch_mid_pct": mis["mid"],
        "mismatch_hi_pct": mis["hi"],
        "mismatch_pct": worst_abs(list(mis.values())),
        "reset_up_ps": zero["wup"] * 1e12,
        "reset_dn_ps": zero["wdn"] * 1e12,
        "reset_ps": 0.5 * (zero["wup"] + zero["wdn"]) * 1e12,
        "zero_charge_fc": zero["qcyc"] * 1e15,
        "lead_charge_fc": lead["qcyc"] * 1e15,
        "lag_charge_fc": lag["qcyc"] * 1e15,
    }
    figs["lead_sign_ok"] = 1 if (lead["qcyc"] > 0 and lead["qcyc"] > zero["qcyc"] > lag["qcyc"]
                                 and lag["qcyc"] < 0) else 0
    figs["static_offset_ps"] = offset * 1e12
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"pumpcheck: {exc}", file=sys.stderr)
        sys.exit(1)
