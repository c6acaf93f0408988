#!/usr/bin/env python3
"""pumpcheck: the charge pump and PFD at one corner (schematic, transistors)."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import (charge_per_cycle, charge_sign_ok, farthest, interpolated_zero,  # noqa: E402
                     mismatch_pct, pulse_widths)
from pllmeas.bench import read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.pfdcp import held_control, held_currents, held_sources, inner_net  # noqa: E402

FREF = 500e6
PER = 1.0 / FREF
TEDGE = 30e-12
RSRC = 1e3
VMID = 0.6
NCYC = 7                       # reference cycles a phase run
T0, CYCLES = 3 * PER, 4        # measure over cycles 4..7, after the start-up cycles
LEAD = 100e-12                 # the ref lead (and lag) of the two phase runs beside the in-phase one
WAVES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vct)"]
PUMP_NETS = ["vrep", "pu", "nd"]
PFDCP = "xpc ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0 pfdcp"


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


def held_deck(header, netlist, vctrl, vdd):
    """The pump held on up and then down by a long reference lead and lag, vctrl held."""
    lines = [head(header, netlist), *held_sources(vdd), f"vct vctrl 0 {vctrl:.4f}", PFDCP,
             ".options method=trap", ".control", *held_control("i(vct)"), ".endc", ".end", ""]
    return "\n".join(lines)


def tran_deck(header, netlist, lead_s, rundir, name, waves):
    """The PFD driving the pump for NCYC reference cycles with ref leading fb by lead_s (a
    negative lead is a lag); the record goes to rundir/name.txt."""
    pw = PER / 2 - TEDGE
    return head(header, netlist) + f"""vhold hold 0 0
* ref and fb: pulse sources through {RSRC:.0f} ohm, {TEDGE*1e12:.0f} ps edges
vrs rs 0 pulse(0 {{vdd}} {0.5e-9 + max(0.0, -lead_s):.4g} {TEDGE:.3g} {TEDGE:.3g} {pw:.5g} {PER:.5g})
vfs fs 0 pulse(0 {{vdd}} {0.5e-9 + max(0.0, lead_s):.4g} {TEDGE:.3g} {TEDGE:.3g} {pw:.5g} {PER:.5g})
rrs rs ref {RSRC:.0f}
rfs fs fb {RSRC:.0f}
{PFDCP}
vct vctrl 0 {VMID}
.options method=trap
.control
tran 1p {NCYC * PER:.5g} 0 1p
set wr_singlescale
set wr_vecnames
wrdata {os.path.join(rundir, name + ".txt")} {" ".join(waves)}
.endc
.end
"""


def phase_runs(so, runs, others=()):
    """Run the decks `others` ((name, text, outputs) triples) and a phase deck for each
    {name: lead_s} in runs, two at a time; return (logs, {name: (t, {vector: array})})."""
    with open(so.netlist) as f:
        text = f.read()
    waves = WAVES + [f"v({inner_net(text, 'xpc', 'xcp', n)})" for n in PUMP_NETS]
    logs = run_decks(so.dir, list(others)
                     + [(n, tran_deck(so.header, so.netlist, lead, so.dir, n, waves), [n + ".txt"])
                        for n, lead in runs.items()])
    return logs, {n: read_run(os.path.join(so.dir, n + ".txt"), waves, NCYC * PER) for n in runs}


def qcyc(record):
    """Net charge into vctrl a reference cycle (C): i(vct) is the current the pump drives
    into vctrl, > 0 for up."""
    t, d = record
    return charge_per_cycle(t, d["i(vct)"], T0, PER, CYCLES)


def main():
    so = signoff_env()
    vpoints = {"lo": 0.3, "mid": VMID, "hi": so.vdd - 0.3}

    runs = {"pfd_zero": 0.0, "pfd_lead": LEAD, "pfd_lag": -LEAD}
    held = [(f"pump_held_{k}", held_deck(so.header, so.netlist, v, so.vdd), [])
            for k, v in vpoints.items()]
    logs, rec = phase_runs(so, runs, held)
    icp = {k: held_currents(logs[f"pump_held_{k}"]) for k in vpoints}
    # i(vct) is the current the pump drives into vctrl: > 0 for up, < 0 for down
    mis = {k: mismatch_pct(icp[k]["up"], -icp[k]["dn"]) for k in vpoints}
    q = {n: qcyc(r) for n, r in rec.items()}

    # static offset: the zero of the net charge against the lead, refined by one run there
    leads = list(runs.values())
    charges = [q[n] for n in runs]
    est = interpolated_zero(leads, charges)
    leads.append(est)
    charges.append(qcyc(phase_runs(so, {"pfd_offset": est})[1]["pfd_offset"]))
    offset = interpolated_zero(leads, charges)

    t, d = rec["pfd_zero"]
    # the output switches' on-times, from crossing to crossing of each pair's gates
    w_up = np.mean(pulse_widths(t, d["v(up)"] - d["v(upb)"], 0.0, T0, T0 + CYCLES * PER))
    w_dn = np.mean(pulse_widths(t, d["v(dn)"] - d["v(dnb)"], 0.0, T0, T0 + CYCLES * PER))
    figs = {
        "icp_up_ua": icp["mid"]["up"] * 1e6,
        "icp_dn_ua": -icp["mid"]["dn"] * 1e6,
        "mismatch_lo_pct": mis["lo"],
        "mismatch_mid_pct": mis["mid"],
        "mismatch_hi_pct": mis["hi"],
        "mismatch_pct": abs(farthest(list(mis.values()), 0.0)),
        "reset_up_ps": w_up * 1e12,
        "reset_dn_ps": w_dn * 1e12,
        "reset_ps": 0.5 * (w_up + w_dn) * 1e12,
        "zero_charge_fc": q["pfd_zero"] * 1e15,
        "lead_charge_fc": q["pfd_lead"] * 1e15,
        "lag_charge_fc": q["pfd_lag"] * 1e15,
        "lead_sign_ok": charge_sign_ok(q["pfd_lag"], q["pfd_zero"], q["pfd_lead"]),
        "static_offset_ps": offset * 1e12,
    }
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    run_main("pumpcheck", main)
