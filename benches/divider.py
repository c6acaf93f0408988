"""Divider bench: the transistor divider chain at one corner (schematic)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.bench import BenchError, read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.divider import (divides, follow_back, high_fractions, modulus_return,  # noqa: E402
                             period_counts, sample_margin)
from pllmeas.wave import MeasureError, crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEPS_PER_CYCLE = 50
AMP = 0.5                # tank swing a side, V
T_COUNT = 1.5e-9         # vdd is up at 10 ps; every fb period from the first rise after this counts
N_FB = 8                 # fb periods simulated after T_COUNT
COUNT_TOL = 0.05         # a period within this of a whole count is that count
RUNS = {31: 15.5e9, 32: 16.0e9}
FMAX_LO, FMAX_HI = 3.0e9, 8.0e9
FMAX_STEP, FMAX_SPLITS = 0.25e9, 4
FMAX_PERIODS = 40        # clock periods in a toggle trial
FMAX_SKIP = 14           # of which the first are start-up

VECTORS = ["v(tank_p,tank_n)", "v(fb)", "v(clk4)", "v(xdiv.o1p,xdiv.o1n)",
           "v(xdiv.o2p,xdiv.o2n)", "v(xdiv.xc2.vref,xdiv.r2n)", "v(xdiv.m3)", "i(vcc)", "i(vdd)",
           "v(vdd)", "v(ib_cml1)", "v(ib_cml2)", "v(ib_c2c)", "v(ib_m2c)",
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


def preamble(title, so):
    # rshunt gives the TSPC nodes that a held stage leaves floating a dc path (12 nA at vdd),
    # because the kit's OSDI MOS models add no gmin. vdd steps up after the operating point,
    # because a TSPC chain has no unique one.
    return f"""* {title}
.include {so.header}
.include {so.netlist}
.include {ROOT}/benches/div_fbload.inc
.include {ROOT}/benches/pump_loads.inc
.options method=trap rshunt=1e8
vcc vcc 0 {{vcc}}
vdd vdd 0 pwl(0 0 10p {{vdd}})
"""


def tran(tstep, t_stop, out, vectors):
    return f""".control
set wr_singlescale
set wr_vecnames
tran {tstep:.6e} {t_stop:.9e} 0 {tstep:.6e}
wrdata {out} {' '.join(vectors)}
.endc
.end
"""


def chain_deck(so, ratio, out):
    f_in = RUNS[ratio]
    t_stop = T_COUNT + (N_FB + 1.5) * ratio / f_in
    sel = "{vdd}" if ratio == 32 else "0"
    return t_stop, (preamble(f"divider bench: chain at {f_in / 1e9:.2f} GHz, /{ratio}", so)
                    + f"vsel sel 0 {sel}\n" + BIAS + f"""
* tank stand-in, differential sine centred at vcc through 50 ohm a side
vtp sp 0 sin({{vcc}} {AMP} {f_in} 0 0 0)
vtn sn 0 sin({{vcc}} {AMP} {f_in} 0 0 180)
rsp sp tank_p 50
rsn sn tank_n 50
xdiv tank_p tank_n sel fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0 divchain
xld fb vdd 0 div_fbload
.include {ROOT}/circuits/divchain.sp
""" + tran(1.0 / f_in / STEPS_PER_CYCLE, t_stop, out, VECTORS))


def cells345(sel):
    return f"""x3 clk m4 {sel} o3 m3 vdd vdd 0 div23_tspc
x4 o3 m5 {sel} o4 m4 vdd vdd 0 div23_tspc
x5 o4 vdd vdd o5 m5 {sel} vdd 0 div23_tspc
"""


def toggle_deck(so, f_clk, ratio, out, real):
    """Cells 3-5 set for /31 (cells 3-4 divide by 7) or /32 (by 8). real: clocked by cml2cmos
    from cell 2 at /2, with cmos2cml and the retimer on cell 3's modout as in the chain; else
    by a pulse with 25 ps edges through 50 ohm and 10 fF on the modout."""
    period = 1.0 / f_clk
    sel = "{vdd}" if ratio == 32 else "0"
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
xm2c m3 sel r2p r2n dpp dpn ib_m2c vdd vcc 0 cmos2cml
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
    return (preamble(f"divider bench: cells 3-5 at {f_clk / 1e9:.3f} GHz, /{ratio}", so)
            + f"vsel sel 0 {sel}\n" + body + cells345("sel")
            + tran(period / STEPS_PER_CYCLE, FMAX_PERIODS * period, out, ["v(m3)", "v(vdd)"]))


def toggle_limit(so, real):
    """Highest clock up to which both copies divide right at every step: a scan upwards, then a
    bisection between the last pass and the first failure."""
    tag = "real" if real else "pulse"
    step = [0]

    def trial(f_clk):
        step[0] += 1
        decks, outs = [], {}
        for ratio in (31, 32):
            name = f"div_toggle_{tag}{step[0]}_{ratio}"
            outs[ratio] = f"{name}.txt"
            decks.append((name, toggle_deck(so, f_clk, ratio, Path(so.dir) / outs[ratio], real),
                          [outs[ratio]]))
        run_decks(so.dir, decks)
        period = 1.0 / f_clk
        ok = True
        for ratio, n in ((31, 7), (32, 8)):
            t, v = read_run(Path(so.dir) / outs[ratio], ["v(m3)", "v(vdd)"], FMAX_PERIODS * period)
            r = crossings(t, v["v(m3)"], v["v(vdd)"][-1] / 2, "rise", allow_none=True)
            ok &= divides(r, period, n, FMAX_SKIP * period)
        return ok

    # a scan first, because at slow the count fails in bands (4.4 GHz wrong, 4.8 right)
    lo = FMAX_LO
    if not trial(lo):
        raise MeasureError(f"cells 3-5 ({tag} clock) do not divide even at {lo / 1e9:.1f} GHz")
    hi = lo + FMAX_STEP
    while hi < FMAX_HI and trial(hi):
        lo, hi = hi, hi + FMAX_STEP
    if hi >= FMAX_HI:
        return lo
    for _ in range(FMAX_SPLITS):
        mid = 0.5 * (lo + hi)
        if trial(mid):
            lo = mid
        else:
            hi = mid
    return lo


def counts_text(cycles):
    return " ".join(f"{c:.2f}" for c in cycles)


def whole(cycles):
    """(min, max) count, each a whole number when every period is within COUNT_TOL of one."""
    near = np.abs(cycles - np.round(cycles)) <= COUNT_TOL
    lo, hi = float(np.min(cycles)), float(np.max(cycles))
    if np.all(near):
        return f"{round(lo)}", f"{round(hi)}"
    return f"{lo:.3f}", f"{hi:.3f}"


def main():
    so = signoff_env()
    rundir = Path(so.dir)
    rundir.mkdir(parents=True, exist_ok=True)

    decks, stops = [], {}
    for ratio in RUNS:
        name = f"div_chain{ratio}"
        stops[ratio], text = chain_deck(so, ratio, rundir / f"{name}.txt")
        decks.append((name, text, [f"{name}.txt"]))
    run_decks(so.dir, decks)

    res = {}
    for ratio, f_in in RUNS.items():
        t, v = read_run(rundir / f"div_chain{ratio}.txt", VECTORS, stops[ratio])
        vdd = float(v["v(vdd)"][-1])
        half = vdd / 2

        def edges(name, level, edge):
            return crossings(t, v[name], level, edge, allow_none=True)

        e = dict(fb=edges("v(fb)", half, "rise"), ck4=edges("v(clk4)", half, "rise"),
                 ck4_f=edges("v(clk4)", half, "fall"),
                 o1=edges("v(xdiv.o1p,xdiv.o1n)", 0.0, "rise"),
                 ck2=edges("v(xdiv.xc2.ckp,xdiv.xc2.ckn)", 0.0, "rise"),
                 o2_r=edges("v(xdiv.o2p,xdiv.o2n)", 0.0, "rise"),
                 o2_f=edges("v(xdiv.o2p,xdiv.o2n)", 0.0, "fall"),
                 mod_on=edges("v(xdiv.xc2.vref,xdiv.r2n)", 0.0, "rise"),
                 mod_off=edges("v(xdiv.xc2.vref,xdiv.r2n)", 0.0, "fall"),
                 m3_r=edges("v(xdiv.m3)", half, "rise"), m3_f=edges("v(xdiv.m3)", half, "fall"),
                 tank=edges("v(tank_p,tank_n)", 0.0, "rise"))
        cycles = period_counts(e["fb"], f_in, T_COUNT)
        fb = e["fb"][e["fb"] > T_COUNT]
        delays = [follow_back(x, [e["ck4"], e["o2_f"], e["o1"], e["tank"]]) for x in fb]
        d_edges = np.sort(np.concatenate([e["m3_r"], e["m3_f"]]))
        res[ratio] = dict(t=t, v=v, vdd=vdd, e=e, cycles=cycles, tank_fb=np.array(delays),
                          retime=sample_margin(d_edges, e["ck4"], T_COUNT) * f_in / 4,
                          duty=high_fractions(e["ck4"][e["ck4"] > T_COUNT], e["ck4_f"]))

    e = res[31]["e"]
    # cell 2 samples at its own clock pair, behind its followers and attenuator
    loop, f5 = modulus_return(e["o2_f"], e["o2_r"], e["ck2"], e["ck4"], e["m3_r"], e["mod_on"],
                              e["mod_off"], T_COUNT)

    r32 = res[32]
    t, v, vdd = r32["t"], r32["v"], r32["vdd"]
    m = t > T_COUNT
    span = t[m][-1] - t[m][0]
    p_vcc = -np.trapezoid(v["i(vcc)"][m], t[m]) / span * so.vcc
    p_vdd = -np.trapezoid(v["i(vdd)"][m], t[m]) / span * vdd

    for ratio in RUNS:
        lo, hi = whole(res[ratio]["cycles"])
        print(f"count_min_{ratio} = {lo}")
        print(f"count_max_{ratio} = {hi}")
    print(f"f5_margin_ps = {f5 * 1e12:.1f}")
    print(f"f5_delay_ps = {np.max(loop) * 1e12:.1f}")
    print(f"retime_margin_pct = {100 * min(r['retime'] for r in res.values()):.1f}")
    print(f"c2c_duty_pct = {100 * float(np.mean(r32['duty'])):.1f}")
    for ratio in RUNS:
        print(f"tank_to_fb_ps_{ratio} = {float(np.mean(res[ratio]['tank_fb'])) * 1e12:.1f}")
    print(f"power_mw = {1e3 * (p_vcc + p_vdd):.2f}", flush=True)

    for ratio in RUNS:
        r = res[ratio]
        print(f"info: /{ratio} periods from {T_COUNT * 1e9:.1f} ns: {counts_text(r['cycles'])}; "
              f"clk4 high {100 * r['duty'].min():.1f}-{100 * r['duty'].max():.1f}% a period; "
              f"tank to fb {1e12 * r['tank_fb'].min():.1f}-{1e12 * r['tank_fb'].max():.1f} ps",
              file=sys.stderr)
    print(f"info: modulus return {np.min(loop) * 1e12:.1f}-{np.max(loop) * 1e12:.1f} ps from "
          f"cell 2's fall; vcc {p_vcc * 1e3:.2f} mW, vdd {p_vdd * 1e3:.2f} mW; bias pins "
          + ", ".join(f"{n} {v[f'v(ib_{n})'][-1]:.3f}" for n in ("cml1", "cml2", "c2c", "m2c"))
          + " V", file=sys.stderr, flush=True)

    print(f"cell3_fmax_ghz = {toggle_limit(so, real=True) / 1e9:.3f}", flush=True)
    print(f"cell3_fmax_pulse_ghz = {toggle_limit(so, real=False) / 1e9:.3f}", flush=True)

    wrong = [f"/{n}" for n in RUNS if np.any(np.abs(res[n]["cycles"] - n) > COUNT_TOL)]
    if wrong:
        raise BenchError(f"the chain does not count {' and '.join(wrong)} in every period, so the "
                         "other figures describe a chain that does not divide")


if __name__ == "__main__":
    run_main("divider bench", main)
