#!/usr/bin/env python3
"""bias: the bias block loaded by the charge pump and by stand-ins of the other blocks.

Schematic (transistors) at one corner: $SIGNOFF_HEADER gives the corner's models, temperature
and supplies, $SIGNOFF_NETLIST the cells bias, pfdcp and lf. The HBT blocks' bias pins are loaded
by benches/pump_loads.inc (diode-connected npn13G2 with emitter degeneration, pins near 0.95 V);
the pump takes icp_ref and ib_cp itself. Its PFD holds it on up and then down at code 4 with
vctrl = vdd/2 (mid-window), by a long reference lead and lag, so Icp is its output current.

R_filter is the lf cell's rppd resistor, taken out of the lf subcircuit in $SIGNOFF_NETLIST and
measured alone at the same corner and temperature. The same decks are rerun at -40 C and 125 C
(same process and supplies) for the temperature spread.

Prints (name = number):
  icp_ua            Icp at code 4: the mean magnitude of the up and down currents
  icp_up_ua, icp_dn_ua
  icp_ref_ua        the pump reference current from bias
  rfilt_ohm         R of the filter resistor
  icpr_mv           Icp * R_filter at this corner
  icpr_cold_mv      the same at -40 C
  icpr_hot_mv       the same at 125 C
  icpr_spread_pct   (max - min) / icpr_mv of the three
  ib_vco_ua, ib_cml1_ua, ib_cml2_ua, ib_c2c_ua, ib_m2c_ua, ib_ob_ua, ib_cp_ua
  pin_max_v         highest voltage of an HBT block's bias pin (stand-in loads)
  power_mw          power drawn by the bias block from vdd, vcc and en
  startup_us        time for icp_ref and ib_vco to reach 90% of their final value, from the
                    start of a 1 us ramp of vdd, vcc and en (worst of the three temperatures)
Exits non-zero when a simulation fails or a figure can't be measured.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from pllmeas import header_at_temp, log_values, single_instance, spread_pct, up_down_mean  # noqa: E402
from pllmeas.bench import BenchError, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.pfdcp import held_control, held_currents, held_sources  # noqa: E402

# HBT-block pins: (name, nominal uA, emitter degeneration in ohm for ~0.95 V at the pin)
HBT_PINS = [("ib_vco", 200, 500), ("ib_cml1", 100, 1000), ("ib_cml2", 100, 1000),
            ("ib_c2c", 50, 2000), ("ib_m2c", 50, 2000), ("ib_ob", 100, 1000)]
COLD, HOT = -40.0, 125.0
OP_NAMES = (["rf", "p", "icp_ref", "ib_cp"] + [p for p, _, _ in HBT_PINS]
            + [f"v_{p}" for p, _, _ in HBT_PINS])
START_NAMES = ["iref_end", "ivco_end", "t1", "t2"]


def echo(name, expr):
    """Deck lines that print `name = value` for the log (through a vector of another name, so
    that no node's vector is overwritten)."""
    return f"let r_{name} = {expr}\necho \"{name} = $&r_{name}\""


def head(title, header_path, netlist):
    """First lines of either deck: models and corner, the cells, the HBT pins' stand-in loads."""
    loads = "\n".join(f"vm_{p} {p} {p}_l 0\nxl_{p} {p}_l 0 npn_load re={re_}"
                      for p, _, re_ in HBT_PINS)
    return f"""* {title}
.include {header_path}
.include {netlist}
.include {ROOT}/benches/pump_loads.inc
{loads}
"""


def deck(header_path, netlist, vdd):
    """Bias, pump at code 4, stand-in loads, filter resistor: the operating point with the PFD
    held, then the pump held on up and down."""
    values = [echo("rf", "-1/i(vr)"),
              echo("p", "-(i(vddb)*v(vddb) + i(vccb)*v(vccb) + i(ven)*v(en))"),
              echo("icp_ref", "i(vm_icp_ref)"), echo("ib_cp", "i(vm_ib_cp)")]
    values += [echo(p, f"i(vm_{p})") + "\n" + echo(f"v_{p}", f"v({p})") for p, _, _ in HBT_PINS]
    return head("bias bench", header_path, netlist) + f"""vddb vddb 0 {{vdd}}
vccb vccb 0 {{vcc}}
ven en 0 {{vdd}}
vddp vddp 0 {{vdd}}
xb en icp_ref_b ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp_b vddb vccb 0 bias
vm_icp_ref icp_ref_b icp_ref 0
vm_ib_cp ib_cp_b ib_cp 0
* pump at code 4, loop closed; vctrl held mid-window
{chr(10).join(held_sources(vdd))}
vc0 cp0 0 0
vc1 cp1 0 0
vc2 cp2 0 {{vdd}}
vlo loop_open 0 0
vct vctrl 0 {{vdd/2}}
xpc ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vddp 0 pfdcp
* the filter's resistor alone, 1 V across it
vr rr 0 1
xrf rr 0 0 lf_r
.options method=trap
.control
op
""" + "\n".join(values + held_control("i(vct)")) + """
.endc
.end
"""


def startup_deck(header_path, netlist):
    """Transient: supplies and en ramp up in 1 us; 90% times of icp_ref and ib_vco (the
    measures print iref_end, ivco_end, t1 and t2 as `name = value`)."""
    return head("bias start-up", header_path, netlist) + """vddb vddb 0 pwl(0 0 1u {vdd})
vccb vccb 0 pwl(0 0 1u {vcc})
ven en 0 pwl(0 0 1u {vdd})
xb en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vddb vccb 0 bias
* the pump's input diodes as loads of icp_ref and ib_cp
vm_ref icp_ref icp_ref_d 0
xnr icp_ref_d icp_ref_d 0 0 sg13_lv_nmos w=12u l=1u ng=12
xnc ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u
.options method=trap
.control
tran 2n 6u 0 5n
meas tran iref_end find i(vm_ref) at=6u
meas tran ivco_end find i(vm_ib_vco) at=6u
let th1 = 0.9*iref_end
let th2 = 0.9*ivco_end
meas tran t1 when i(vm_ref)=$&th1 cross=last
meas tran t2 when i(vm_ib_vco)=$&th2 cross=last
.endc
.end
"""


def main():
    so = signoff_env()
    rundir, header, netlist, temp = so.dir, so.header, so.netlist, so.temp
    with open(header) as f:
        header_text = f.read()
    with open(netlist) as f:
        net_text = f.read()
    (a, b, bn), params = single_instance(net_text, "lf", "rppd")
    lfr = os.path.join(rundir, "lf_r.sp")
    with open(lfr, "w") as f:
        f.write(f"* the lf cell's filter resistor alone (copied from lf)\n"
                f".subckt lf_r {a} {b} {bn}\nxr {a} {b} {bn} rppd {params}\n.ends lf_r\n")
    net_all = os.path.join(rundir, "bias_netlist.sp")
    with open(net_all, "w") as f:
        f.write(f".include {netlist}\n.include {lfr}\n")

    temps = {"nom": temp, "cold": COLD, "hot": HOT}
    decks = []
    for key, t in temps.items():
        hp = os.path.join(rundir, f"header_{key}.spice")
        with open(hp, "w") as f:
            f.write(header_at_temp(header_text, t))
        decks += [(f"bias_{key}", deck(hp, net_all, so.vdd), []),
                  (f"bias_{key}_start", startup_deck(hp, net_all), [])]
    logs = run_decks(rundir, decks)
    res, icpr, start_us = {}, {}, []
    for key in temps:
        op = log_values(logs[f"bias_{key}"], OP_NAMES)
        icp = held_currents(logs[f"bias_{key}"])
        res[key] = (op, icp)
        icpr[key] = up_down_mean(icp["up"], icp["dn"]) * op["rf"] * 1e3
        st = log_values(logs[f"bias_{key}_start"], START_NAMES)
        if st["iref_end"] < 0.5 * op["icp_ref"] or abs(st["ivco_end"]) < 0.5 * abs(op["ib_vco"]):
            raise BenchError(f"{key}: bias did not start (icp_ref {st['iref_end']})")
        start_us.append(max(st["t1"], st["t2"]) * 1e6)

    op, icp = res["nom"]
    figs = {
        "icp_ua": up_down_mean(icp["up"], icp["dn"]) * 1e6,
        "icp_up_ua": icp["up"] * 1e6,
        "icp_dn_ua": -icp["dn"] * 1e6,
        "icp_ref_ua": op["icp_ref"] * 1e6,
        "rfilt_ohm": op["rf"],
        "icpr_mv": icpr["nom"],
        "icpr_cold_mv": icpr["cold"],
        "icpr_hot_mv": icpr["hot"],
        "icpr_spread_pct": spread_pct(list(icpr.values()), icpr["nom"]),
    }
    for p, _, _ in HBT_PINS:
        figs[f"{p}_ua"] = abs(op[p]) * 1e6
    figs["ib_cp_ua"] = op["ib_cp"] * 1e6
    figs["pin_max_v"] = max(op[f"v_{p}"] for p, _, _ in HBT_PINS)
    figs["power_mw"] = op["p"] * 1e3
    figs["startup_us"] = max(start_us)
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    run_main("bias bench", main)
