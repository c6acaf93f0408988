"""Divider bench: the transistor divider chain at one corner (schematic)."""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import vco  # noqa: E402
from pllmeas.bench import BenchError, read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.divider import (chain_lv_devices, divides, follow_back, high_fractions,  # noqa: E402
                             modulus_return, period_counts, sample_margin, settle_time)
from pllmeas.refbuf import max_terminal_voltage  # noqa: E402
from pllmeas.wave import MeasureError, crossings  # noqa: E402

STEPS_PER_CYCLE = 50
AMP = 0.5                # tank swing a side, V
T_COUNT = 10e-9          # vdd rises at 10 ps; every fb period from the first rise after this counts
N_FB = 8                 # fb periods simulated after T_COUNT
COUNT_TOL = 0.05         # a period within this of a whole count is that count
FIXED = (15.5e9, 16.0e9)
TOP = 1.05               # the chain must count to this times the vco's highest frequency
AT_ONCE = 4
DUTY_BAND = 0.05         # clk4 has settled once every period's duty is this close to half
FMAX_LO, FMAX_HI = 3.0e9, 8.0e9
FMAX_STEP, FMAX_SPLITS = 0.25e9, 4
FMAX_PERIODS = 90        # clock periods in a toggle trial
FMAX_SKIP = 45           # of which the first are start-up, cml2cmos's settling included

CHAIN_NETS = "tank_p tank_n sel fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0".split()
# cell 3 asserts cell 2's modulus on the fall of its mb, which cmos2cml follows. mb dips at
# every clock edge and drifts while it floats, so an assertion is a fall from above half vdd
# to below a fifth of it, timed where it passes the middle of that band.
MOD3 = "v(xdiv.mb3)"
MOD3_BAND = (0.2, 0.5)
VECTORS = ["v(tank_p,tank_n)", "v(fb)", "v(clk4)", "v(xdiv.o1p,xdiv.o1n)",
           "v(xdiv.o2p,xdiv.o2n)", "v(xdiv.xc2.vref,xdiv.r2n)", "v(xdiv.m3)", MOD3, "i(vcc)",
           "i(vdd)", "v(vdd)", "v(ib_cml1)", "v(ib_cml2)", "v(ib_c2c)", "v(ib_m2c)",
           "v(xdiv.xc2.ckp,xdiv.xc2.ckn)"]

BIAS = """vccb vccb 0 {vcc}
ven ven 0 {vdd}
ren ven en 1k
xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vccb 0 bias
ricp icp_ref 0 20k
ricpb ib_cp 0 20k
xlvco ib_vco 0 npn_load re=500 nx=2
xlob ib_ob 0 npn_load re=1k nx=1
"""


def preamble(title, so, options=""):
    # rshunt gives the TSPC nodes that a held stage leaves floating a dc path (12 nA at vdd),
    # because the kit's OSDI MOS models add no gmin. vdd steps up after the operating point,
    # because a TSPC chain has no unique one.
    return f"""* {title}
.include {so.header}
.include {so.netlist}
.include {ROOT}/benches/div_fbload.inc
.include {ROOT}/benches/pump_loads.inc
.options method=trap rshunt=1e8{options}
vcc vcc 0 {{vcc}}
vdd vdd 0 pwl(0 0 10p {{vdd}})
"""


def sel_source(ratio):
    # sel32 rises with vdd: held at vdd while vdd is still 0, the toggle deck's operating point
    # for /32 found no solution with slow transistors at -40 C
    level = "pwl(0 0 10p {vdd})" if ratio == 32 else "0"
    return f"vsel sel 0 {level}\n"


def tran(tstep, t_stop, out, vectors):
    return f""".control
set wr_singlescale
set wr_vecnames
tran {tstep:.6e} {t_stop:.9e} 0 {tstep:.6e}
wrdata {out} {' '.join(vectors)}
.endc
.end
"""


def vco_deck(so, nodeset):
    """The vco bench's deck for band 7 at vctrl = vdd - 0.3 V, where it finds fmax_ghz."""
    k = vco.NV - 1
    name = vco.run_name(7, k, None)
    deck = vco.deck_text(so, [(7, k, so.vdd - 0.3, None)], nodeset, "fmax")
    return ("div_vco_fmax", deck, [name + ".txt"]), name


def chain_deck(so, ratio, f_in, out, vectors):
    t_stop = T_COUNT + (N_FB + 1.5) * ratio / f_in
    return t_stop, (preamble(f"divider bench: chain at {f_in / 1e9:.3f} GHz, /{ratio}", so)
                    + sel_source(ratio) + BIAS + f"""
* tank stand-in, differential sine centred at vcc through 50 ohm a side
vtp sp 0 sin({{vcc}} {AMP} {f_in} 0 0 0)
vtn sn 0 sin({{vcc}} {AMP} {f_in} 0 0 180)
rsp sp tank_p 50
rsn sn tank_n 50
xdiv {' '.join(CHAIN_NETS)} divchain
xld fb vdd 0 div_fbload
.include {ROOT}/circuits/divchain.sp
""" + tran(1.0 / f_in / STEPS_PER_CYCLE, t_stop, out, vectors))


def cells345(sel):
    return f"""x3 clk m4 {sel} o3 m3 mb3 vdd 0 div23_tspc_fast
x4 o3 m5 {sel} o4 m4 vdd vdd 0 div23_tspc
x5 o4 vdd vdd o5 m5 {sel} vdd 0 div23_tspc
"""


def toggle_deck(so, f_clk, ratio, out, real):
    """Cells 3-5 set for /31 (cells 3-4 divide by 7) or /32 (by 8). real: clocked by cml2cmos
    from cell 2 at /2, with cmos2cml and the retimer on cell 3 as in the chain; else by a
    pulse with 25 ps edges through 50 ohm and 10 fF on the modout."""
    period = 1.0 / f_clk
    if real:
        # cell 1's output stand-in, 0.32 V peak to peak a side through its 500 ohm load
        # p_n high holds cell 2 at /2 whatever its modin
        body = BIAS + f"""xlc1 ib_cml1 0 npn_load re=1k nx=1
vkp kp 0 sin({{vcc-0.17}} 0.16 {2 * f_clk} 0 0 0)
vkn kn 0 sin({{vcc-0.17}} 0.16 {2 * f_clk} 0 0 180)
rkp kp ckp 500
rkn kn ckn 500
vpp pp 0 {{vcc-0.4}}
vpn pn 0 {{vcc}}
xc2 ckp ckn r2p r2n pp pn o2p o2n m2p m2n ib_cml2 vcc 0 div23_cml
xc2c o2n o2p clk ib_c2c vdd vcc 0 cml2cmos
xm2c mb3 sel r2p r2n dpp dpn ib_m2c vdd vcc 0 cmos2cml
* without a start value here the operating point meets a singular matrix at the cascode base
.nodeset v(xm2c.vcas)={{vcc-0.85}}
xrt m3 clk fb vdd 0 retime
xld fb vdd 0 div_fbload
"""
    else:
        body = f"""vck ck 0 pulse(0 {{vdd}} 100p 25p 25p {period / 2 - 25e-12:.4e} {period:.4e})
rck ck clk 50
cm3 m3 0 10f
"""
    # with slow transistors at -40 C the real clock's operating point fails gmin stepping in
    # ngspice's default ten steps, and completes in a hundred
    options = " gminsteps=100" if real else ""
    return (preamble(f"divider bench: cells 3-5 at {f_clk / 1e9:.3f} GHz, /{ratio}", so, options)
            + sel_source(ratio) + body + cells345("sel")
            + tran(period / STEPS_PER_CYCLE, FMAX_PERIODS * period, out, ["v(m3)", "v(vdd)"]))


class ToggleSearch:
    """Highest clock up to which both ratios divide right at every step: a scan upwards, then
    a bisection between the last pass and the first failure. A scan first, because at slow
    the count can fail in bands."""

    def __init__(self, tag):
        self.tag, self.lo, self.hi, self.splits = tag, None, None, 0
        self.next, self.result = FMAX_LO, None

    def update(self, f_clk, ok):
        if self.lo is None and not ok:
            raise MeasureError(f"cells 3-5 ({self.tag} clock) do not divide even at "
                               f"{f_clk / 1e9:.2f} GHz")
        if self.hi is None:
            if ok:
                self.lo = f_clk
                if f_clk + FMAX_STEP >= FMAX_HI:
                    self.result, self.next = self.lo, None
                else:
                    self.next = f_clk + FMAX_STEP
                return
            self.hi = f_clk
        elif ok:
            self.lo = f_clk
            self.splits += 1
        else:
            self.hi = f_clk
            self.splits += 1
        if self.splits >= FMAX_SPLITS:
            self.result, self.next = self.lo, None
        else:
            self.next = 0.5 * (self.lo + self.hi)


def toggle_round(so, searches, step, extra=()):
    """One trial of each search still running (both ratios each), with `extra` decks beside
    them, at most AT_ONCE at a time."""
    decks, trials = list(extra), []
    for s in searches:
        if s.next is None:
            continue
        outs = {}
        for ratio in (31, 32):
            name = f"div_toggle_{s.tag}{step}_{ratio}"
            outs[ratio] = Path(so.dir) / f"{name}.txt"
            decks.append((name, toggle_deck(so, s.next, ratio, outs[ratio], s.tag == "real"),
                          [outs[ratio].name]))
        trials.append((s, s.next, outs))
    run_decks(so.dir, decks, at_once=AT_ONCE)
    for s, f_clk, outs in trials:
        period = 1.0 / f_clk
        ok = True
        for ratio, n in ((31, 7), (32, 8)):
            t, v = read_run(outs[ratio], ["v(m3)", "v(vdd)"], FMAX_PERIODS * period)
            r = crossings(t, v["v(m3)"], v["v(vdd)"][-1] / 2, "rise", allow_none=True)
            ok &= divides(r, period, n, FMAX_SKIP * period)
        s.update(f_clk, ok)


def counts_text(cycles):
    return " ".join(f"{c:.2f}" for c in cycles)


def whole(cycles):
    """(min, max) count, each a whole number when every period is within COUNT_TOL of one."""
    near = np.abs(cycles - np.round(cycles)) <= COUNT_TOL
    lo, hi = float(np.min(cycles)), float(np.max(cycles))
    if np.all(near):
        return f"{round(lo)}", f"{round(hi)}"
    return f"{lo:.3f}", f"{hi:.3f}"


def freq_tag(f_in, top):
    return "top" if f_in == top else f"{f_in / 1e9:.1f}".replace(".", "p")


def analyse(rundir, name, ratio, f_in, t_stop, vectors, devices):
    """Counts of one chain run, and its other figures when every period counts right."""
    t, v = read_run(rundir / f"{name}.txt", vectors, t_stop)
    vdd = float(v["v(vdd)"][-1])
    half = vdd / 2

    def edges(vec, level, edge):
        return crossings(t, v[vec], level, edge, allow_none=True)

    e = dict(fb=edges("v(fb)", half, "rise"))
    try:
        cycles = period_counts(e["fb"], f_in, T_COUNT)
    except MeasureError as err:
        # a chain that gives fb too few edges to count is a wrong count, printed as such
        cycles, missing = None, str(err)
    volts = {n[2:-1]: w for n, w in v.items() if n.startswith("v(")}
    leaves = {}
    for dev, terms in devices:
        leaves.setdefault(dev.rsplit(".", 1)[0], []).append((dev, terms))
    res = dict(ratio=ratio, f_in=f_in, cycles=cycles, v=v,
               right=cycles is not None and bool(np.all(np.abs(cycles - ratio) <= COUNT_TOL)),
               leaves={leaf: max_terminal_voltage(t, volts, d) for leaf, d in leaves.items()})
    res["stress"] = max(res["leaves"].values(), key=lambda s: s[0])
    if cycles is None:
        res["missing"] = missing
    if not res["right"]:
        return res

    e.update(ck4=edges("v(clk4)", half, "rise"), ck4_f=edges("v(clk4)", half, "fall"),
             o1=edges("v(xdiv.o1p,xdiv.o1n)", 0.0, "rise"),
             ck2=edges("v(xdiv.xc2.ckp,xdiv.xc2.ckn)", 0.0, "rise"),
             o2_r=edges("v(xdiv.o2p,xdiv.o2n)", 0.0, "rise"),
             o2_f=edges("v(xdiv.o2p,xdiv.o2n)", 0.0, "fall"),
             mod_on=edges("v(xdiv.xc2.vref,xdiv.r2n)", 0.0, "rise"),
             mod_off=edges("v(xdiv.xc2.vref,xdiv.r2n)", 0.0, "fall"),
             mod3=crossings(t, v[MOD3], vdd * sum(MOD3_BAND) / 2, "fall",
                            hyst=vdd * (MOD3_BAND[1] - MOD3_BAND[0]), allow_none=True),
             m3_r=edges("v(xdiv.m3)", half, "rise"), m3_f=edges("v(xdiv.m3)", half, "fall"),
             tank=edges("v(tank_p,tank_n)", 0.0, "rise"))
    fb = e["fb"][e["fb"] > T_COUNT]
    res["tank_fb"] = np.array([follow_back(x, [e["ck4"], e["o2_f"], e["o1"], e["tank"]])
                               for x in fb])
    res["settle"] = settle_time(e["fb"], f_in, ratio, COUNT_TOL)
    d_edges = np.sort(np.concatenate([e["m3_r"], e["m3_f"]]))
    res["retime"] = sample_margin(d_edges, e["ck4"], T_COUNT) * f_in / 4
    if ratio == 32:
        duty = high_fractions(e["ck4"], e["ck4_f"])
        res["duty"] = duty[e["ck4"][:-1] > T_COUNT]
        off = np.flatnonzero(np.abs(duty - 0.5) > DUTY_BAND)
        res["duty_settle"] = e["ck4"][off[-1] + 1] if off.size else e["ck4"][0]
    else:
        # the return loop is judged once every period counts right
        res["loop"], res["f5"] = modulus_return(e["o2_f"], e["o2_r"], e["ck2"], e["ck4"],
                                                e["mod3"], e["mod_on"], e["mod_off"],
                                                max(T_COUNT, res["settle"]))
    m = t > T_COUNT
    span = t[m][-1] - t[m][0]
    res["i_vcc"] = -np.trapezoid(v["i(vcc)"][m], t[m]) / span
    res["p_vdd"] = -np.trapezoid(v["i(vdd)"][m], t[m]) / span * vdd
    return res


def figures(so, res):
    """The figures of a chain that counts right in every run."""
    loops = [r for r in res if r["ratio"] == 31]
    delays = np.concatenate([r["loop"] for r in loops])
    print(f"f5_delay_ps = {np.max(delays) * 1e12:.1f}")
    print(f"f5_delay_min_ps = {np.min(delays) * 1e12:.1f}")
    print(f"f5_margin_ps = {min(r['f5'] for r in loops) * 1e12:.1f}")
    print(f"retime_margin_pct = {100 * min(r['retime'] for r in res):.1f}")

    regular = [r for r in res if r["ratio"] == 32]
    at16 = next(r for r in regular if r["f_in"] == 16.0e9)
    duty = np.concatenate([r["duty"] for r in regular])
    print(f"c2c_duty_pct = {100 * float(np.mean(at16['duty'])):.1f}")
    print(f"c2c_duty_min_pct = {100 * float(np.min(duty)):.1f}")
    print(f"c2c_duty_max_pct = {100 * float(np.max(duty)):.1f}")
    print(f"c2c_settle_ns = {max(r['duty_settle'] for r in regular) * 1e9:.2f}")
    print(f"settle_ns = {max(r['settle'] for r in res) * 1e9:.2f}")

    for ratio, f_in in ((31, 15.5e9), (32, 16.0e9)):
        r = next(x for x in res if x["ratio"] == ratio and x["f_in"] == f_in)
        print(f"tank_to_fb_ps_{ratio} = {float(np.mean(r['tank_fb'])) * 1e12:.1f}")

    print(f"power_mw = {1e3 * (at16['i_vcc'] * so.vcc + at16['p_vdd']):.2f}")

    for r in res:
        print(f"info: /{r['ratio']} at {r['f_in'] / 1e9:.3f} GHz: tank to fb "
              f"{1e12 * r['tank_fb'].min():.1f}-{1e12 * r['tank_fb'].max():.1f} ps, vcc "
              f"{r['i_vcc'] * so.vcc * 1e3:.2f} mW, vdd {r['p_vdd'] * 1e3:.2f} mW, lv "
              f"{r['stress'][0]:.3f} V ({r['stress'][1]})"
              + (f", modulus return {np.min(r['loop']) * 1e12:.1f}-"
                 f"{np.max(r['loop']) * 1e12:.1f} ps, margin {r['f5'] * 1e12:.1f} ps"
                 if r["ratio"] == 31 else ""), file=sys.stderr)
    v = res[0]["v"]
    print("info: bias pins " + ", ".join(f"{n} {v[f'v(ib_{n})'][-1]:.3f}"
                                         for n in ("cml1", "cml2", "c2c", "m2c")) + " V",
          file=sys.stderr, flush=True)


def main():
    wall = time.time()
    so = signoff_env()
    rundir = Path(so.dir)
    rundir.mkdir(parents=True, exist_ok=True)

    netlist = Path(so.netlist).read_text()
    devices = chain_lv_devices(netlist, (ROOT / "circuits" / "divchain.sp").read_text(),
                               "divchain", "xdiv", CHAIN_NETS)
    lv_nodes = sorted({n for _, terms in devices for n in terms.values()} - {"0"})
    vectors = VECTORS + [f"v({n})" for n in lv_nodes if f"v({n})" not in VECTORS]

    # the vco's highest frequency and the chain at the fixed frequencies
    logs = run_decks(so.dir, [("div_vco_op", vco.MODEL.vco_op_deck(so), [])], at_once=1)
    vdeck, vname = vco_deck(so, vco.MODEL.vco_nodeset(logs["div_vco_op"]))
    decks, plan = [vdeck], []
    for f_in in FIXED:
        for ratio in (31, 32):
            name = f"div_chain{ratio}_{freq_tag(f_in, None)}"
            t_stop, text = chain_deck(so, ratio, f_in, rundir / f"{name}.txt", vectors)
            decks.append((name, text, [f"{name}.txt"]))
            plan.append((name, ratio, f_in, t_stop))
    run_decks(so.dir, decks, at_once=AT_ONCE)
    t, d = read_run(rundir / f"{vname}.txt", [vco.VDIFF], vco.MODEL.VCO_STOP)
    fmax = vco.tank_frequency(t, d[vco.VDIFF], vname)
    top = TOP * fmax
    print(f"vco_fmax_ghz = {fmax / 1e9:.4f}")
    print(f"f_top_ghz = {top / 1e9:.4f}", flush=True)

    # the chain at 1.05 fmax, beside the first round of the toggle searches
    decks = []
    for ratio in (31, 32):
        name = f"div_chain{ratio}_top"
        t_stop, text = chain_deck(so, ratio, top, rundir / f"{name}.txt", vectors)
        decks.append((name, text, [f"{name}.txt"]))
        plan.append((name, ratio, top, t_stop))
    searches = [ToggleSearch("real"), ToggleSearch("pulse")]
    step = 1
    # a toggle deck that fails still leaves the chain's counts to be printed
    toggle_error = None
    try:
        toggle_round(so, searches, step, extra=decks)
    except BenchError as err:
        toggle_error = err

    res = [analyse(rundir, name, ratio, f_in, t_stop, vectors, devices)
           for name, ratio, f_in, t_stop in plan]

    for r in res:
        tag = f"{r['ratio']}_{freq_tag(r['f_in'], top)}"
        if r["cycles"] is None:
            # no count figure: its rows fail as missing, never on a made-up number
            print(f"counts /{r['ratio']} at {r['f_in'] / 1e9:.3f} GHz from "
                  f"{T_COUNT * 1e9:.0f} ns: none, {r['missing']}")
            continue
        lo, hi = whole(r["cycles"])
        print(f"counts /{r['ratio']} at {r['f_in'] / 1e9:.3f} GHz from {T_COUNT * 1e9:.0f} ns: "
              f"{counts_text(r['cycles'])}")
        print(f"count_min_{tag} = {lo}")
        print(f"count_max_{tag} = {hi}")

    for leaf in sorted({dev.rsplit(".", 1)[0] for dev, _ in devices}):
        worst = max((r for r in res), key=lambda r: r["leaves"][leaf][0])
        volts, dev, pair, when = worst["leaves"][leaf]
        print(f"info: largest lv voltage in {leaf}: {volts:.3f} V, {dev} {pair[0]}-{pair[1]} at "
              f"{when * 1e9:.3f} ns (/{worst['ratio']} at {worst['f_in'] / 1e9:.3f} GHz)",
              file=sys.stderr)
    worst = max(res, key=lambda r: r["stress"][0])
    volts, dev, pair, when = worst["stress"]
    print(f"lv_max_v = {volts:.4f}")
    print(f"lv_max: {dev} {pair[0]}-{pair[1]} at {when * 1e9:.3f} ns in the /{worst['ratio']} "
          f"run at {worst['f_in'] / 1e9:.3f} GHz", flush=True)
    wrong = [f"/{r['ratio']} at {r['f_in'] / 1e9:.3f} GHz" for r in res if not r["right"]]
    if not wrong:
        figures(so, res)

    if toggle_error is not None:
        raise toggle_error
    while any(s.next is not None for s in searches):
        step += 1
        toggle_round(so, searches, step)
    print(f"cell3_fmax_ghz = {searches[0].result / 1e9:.3f}")
    print(f"cell3_fmax_pulse_ghz = {searches[1].result / 1e9:.3f}")
    print(f"wall_time_s = {time.time() - wall:.0f}", flush=True)

    if wrong:
        raise BenchError(f"the chain does not count {', '.join(wrong)} in every period from "
                         f"{T_COUNT * 1e9:.0f} ns")


if __name__ == "__main__":
    run_main("divider bench", main)
