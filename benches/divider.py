"""Divider bench (transistors, schematic): the whole divider chain at one corner.

Runs, in $SIGNOFF_DIR, three plain ngspice decks on the leaves in $SIGNOFF_NETLIST (bias,
div23_cml, cml2cmos, cmos2cml, div23_tspc, retime) joined by circuits/divchain.sp:
  1. /32: the tank driven at 16.0 GHz, sel32 = 1;
  2. /31: the tank driven at 15.5 GHz, sel32 = 0;
  3. cell 3's toggle limit: cells 3-5 alone, clocked from a pulse source (25 ps edges) through
     50 ohm, one copy set for /31 (cells 3-4 divide by 7) and one for /32 (by 8), in a short
     bisection on the clock frequency.
The tank is a differential sine centred at vcc, 0.5 V a side, through 50 ohm a side (a stand-in
for the VCO). The bias block itself feeds the chain's four bias pins (en at 1.2 V through
1 kohm; its other outputs loaded by resistors and npn13G2 diode stand-ins). vcc and the bias
block are on at the operating point; vdd steps up in 10 ps at t = 0, so the CMOS side starts
from an arbitrary state; the first 12 ns are excluded from every figure. fb drives
benches/div_fbload.inc (two small inverters, the PFD's and div4's clock inputs). Decks 1 and 2
run side by side.
Prints, each once:
  count_31, count_32   input cycles per fb period (mean of the periods after start-up; every
                       period must agree within 0.05 cycle or the count is printed as
                       measured, not rounded)
  f5_margin_ps         the modulus return's timing margin in /31 (F5): clk4 rises where cell
                       2's output falls, and cell 2 samples modin at the clock edges where
                       its output rises; each modin pulse (modin_p - modin_n > 0) must start
                       after one sampling instant and before the next, and end after that
                       one and before the one after it. The figure is the least of those
                       four distances over the pulses (negative: a pulse caught by the wrong
                       instant or by none). The loop delay itself goes to stderr.
  cell3_fmax_ghz       highest clock at which both cell-3 copies divide correctly
  retime_margin_pct    least setup or hold time of d (cell 3's modout, vdd/2) against the
                       retimer's sampling edge, over both ratios, in % of the shortest clk4 period
  c2c_duty_pct         clk4's duty cycle in /32, over whole periods (vdd/2 crossings), %
  power_mw             the chain's power from vcc and vdd in /32 (bias block and pins
                       excluded), mW
Extra lines on stderr: the loop delay (cell 2's output fall to the modin rise that it causes,
followed edge by edge through clk4 and cell 3), the delay from a tank edge to the fb edge, fb's
duty, the bias pins' voltages.
Exits non-zero when a simulation fails or a figure can't be measured.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STEPS_PER_CYCLE = 50
AMP = 0.5                # tank swing a side, V
T_SETTLE = 12e-9         # start-up (vdd step, cml2cmos's coupling settles), excluded
N_FB = 5                 # fb periods simulated after T_SETTLE


def fail(msg):
    print(f"divider bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    val = os.environ.get(name)
    if not val:
        fail(f"{name} is not set (run through signoff or scripts/devrun)")
    return val


def run_deck(path):
    r = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                       capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "simulation(s) aborted" in r.stdout + r.stderr:
        fail(f"ngspice failed on {path.name} (see {log})")


def chain_deck(header, netlist, f_in, sel32, out):
    tstep = 1.0 / f_in / STEPS_PER_CYCLE
    ratio = 32 if sel32 else 31
    t_stop = T_SETTLE + (N_FB + 0.5) * ratio / f_in
    sel = "{vdd}" if sel32 else "0"
    return f"""* divider bench: chain at {f_in/1e9:.2f} GHz, sel32 = {sel32}
.include {header}
.include {netlist}
.include {ROOT}/circuits/divchain.sp
.include {ROOT}/benches/div_fbload.inc
.include {ROOT}/benches/pump_loads.inc
* rshunt: 100 Mohm from every node to ground (12 nA at vdd): a defined DC path for the TSPC
* nodes that a held stage leaves floating (the kit's OSDI MOS models add no gmin)
.options method=trap rshunt=1e8
* vcc and the bias block are on at the operating point; vdd steps up in 10 ps at t = 0, so the
* CMOS side (cml2cmos's inverters, the TSPC cells, cmos2cml's gates, the retimer) starts from an
* arbitrary state and must sort itself out (a TSPC chain has no unique operating point). With
* vdd on at the operating point too, ngspice 45 does not converge on bias + chain (gmin and
* source stepping and the transient operating point fail; see the block notes)
vcc vcc 0 {{vcc}}
vdd vdd 0 pwl(0 0 10p {{vdd}})
ven ven 0 {{vdd}}
vsel sel 0 {sel}
* the bias block itself feeds the chain, en at 1.2 V through 1 kohm (from its own source: the
* bias block is on at the operating point); its other outputs are loaded as in the PLL: the
* pump's two pins by 20 kohm, the vco and outbuf pins by npn13G2 diode stand-ins
* (benches/pump_loads.inc); its own vcc source, so that i(vcc) is the chain's current alone
vccb vccb 0 {{vcc}}
ren ven en 1k
xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vccb 0 bias
ricp icp_ref 0 20k
ricpb ib_cp 0 20k
xlvco ib_vco 0 npn_load re=500 nx=2
xlob ib_ob 0 npn_load re=1k nx=1
* tank stand-in: differential sine centred at vcc through 50 ohm a side
vtp sp 0 sin({{vcc}} {AMP} {f_in} 0 0 0)
vtn sn 0 sin({{vcc}} {AMP} {f_in} 0 0 180)
rsp sp tank_p 50
rsn sn tank_n 50
xdiv tank_p tank_n sel fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc 0 divchain
xld fb vdd 0 div_fbload
.control
set wr_singlescale
set wr_vecnames
tran {tstep:.4e} {t_stop:.4e} 0 {tstep:.4e}
wrdata {out} v(tank_p,tank_n) v(fb) v(clk4) v(xdiv.o2p,xdiv.o2n) v(xdiv.r2p,xdiv.r2n) v(xdiv.m3) v(clk4) i(vcc) i(vdd) v(ib_cml1) v(ib_c2c) v(ib_m2c) v(vdd) v(xdiv.o1p,xdiv.o1n) v(ib_cml2)
.endc
.end
"""


def cell3_deck(header, netlist, f_clk, out):
    period = 1.0 / f_clk
    tstep = period / STEPS_PER_CYCLE
    t_stop = 44 * period
    return f"""* divider bench: cells 3-5 at {f_clk/1e9:.3f} GHz
.include {header}
.include {netlist}
.options method=trap
vdd vdd 0 pwl(0 0 50p {{vdd}})
* clock: pulse with 25 ps edges through 50 ohm
vck ck 0 pulse(0 {{vdd}} 100p 25p 25p {period/2 - 25e-12:.4e} {period:.4e})
rck ck clk 50
* /31 copy: cells 3 and 4 divide by 3 once a cycle, cell 5 out (ext = 0): cells 3-4 give 7
xa3 clk am4 0 ao3 am3 vdd vdd 0 div23_tspc
xa4 ao3 am5 0 ao4 am4 vdd vdd 0 div23_tspc
xa5 ao4 vdd vdd ao5 am5 0 vdd 0 div23_tspc
* /32 copy: cells 3-5 divide by 2: 8
xb3 clk bm4 vdd bo3 bm3 vdd vdd 0 div23_tspc
xb4 bo3 bm5 vdd bo4 bm4 vdd vdd 0 div23_tspc
xb5 bo4 vdd vdd bo5 bm5 vdd vdd 0 div23_tspc
* cell 3's modout load in the chain: cmos2cml's input and the retimer's (about 10 fF)
cla am3 0 10f
clb bm3 0 10f
.control
set wr_singlescale
set wr_vecnames
tran {tstep:.4e} {t_stop:.4e} 0 {tstep:.4e}
wrdata {out} v(am3) v(bm3) v(vdd)
.endc
.end
"""


def load(path):
    try:
        a = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as exc:
        fail(f"cannot read {path}: {exc}")
    if a.ndim != 2 or len(a) < 100:
        fail(f"{path} holds no usable waveform")
    return a


def crossings(t, x, level=0.0, rising=True):
    """Interpolated times at which x crosses level upwards (or downwards)."""
    y = x - level
    if rising:
        idx = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        idx = np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    return t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def count_of(t, fb, vdd, f_in):
    """Input cycles per fb period from fb's rising edges after start-up."""
    r = crossings(t, fb, vdd / 2)
    r = r[r > T_SETTLE]
    if len(r) < 4:
        fail(f"fb shows {len(r)} rising edges after start-up, need at least 4")
    cycles = np.diff(r) * f_in
    if np.ptp(cycles) > 0.05:
        print(f"divider bench: fb periods disagree: {np.round(cycles, 3)}", file=sys.stderr)
        return float(np.mean(cycles))
    return float(np.round(np.mean(cycles), 3))


def duty_of(t, x, level):
    """Mean duty cycle (fraction) of x about level over whole periods."""
    r = crossings(t, x, level, True)
    f = crossings(t, x, level, False)
    r = r[r > T_SETTLE]
    if len(r) < 3:
        fail("too few clock edges for a duty cycle")
    highs, periods = [], []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            fail("clock has no single falling edge inside a period")
        highs.append(fall[0] - a)
        periods.append(b - a)
    return float(np.sum(highs) / np.sum(periods))


def retime_margin(t, d, ck, vdd, t_min):
    """Least distance (s) from a d transition to the retimer's sampling edges either side."""
    edges = crossings(t, ck, vdd / 2, True)
    trans = np.sort(np.concatenate([crossings(t, d, vdd / 2, True),
                                    crossings(t, d, vdd / 2, False)]))
    trans = trans[trans > T_SETTLE]
    if len(trans) < 4 or len(edges) < 10:
        fail("too few d transitions or retimer clock edges")
    worst = np.inf
    for td in trans:
        before = edges[edges <= td]
        after = edges[edges > td]
        if len(before) == 0 or len(after) == 0:
            continue
        worst = min(worst, td - before[-1], after[0] - td)
    if not np.isfinite(worst):
        fail("no d transition between two sampling edges")
    return worst


def loop_window(t, q2, ck2, clk4, m3, mod2, vdd):
    """F5 in /31, followed edge by edge. clk4 rises where cell 2's output (out_p - out_n) falls,
    and cell 2 samples modin at the clock edges where its output rises. For each rise of cell
    3's modout after start-up: its cause is the clk4 rise before it and the fall of cell 2's
    output before that; the modin pulse it makes (modin_p - modin_n above 0) starts at the first
    modin rise after it and ends at the next modin fall. Sampling instants: for each rise of
    cell 2's output, the last rise of its clock (ck2 = cell 1's output) before it.
    Returns (longest loop delay, shortest loop delay, margin): the margin is the least of, over
    the pulses, the pulse's start to the sampling instant after it (setup), the sampling
    instant before its start to its start (the previous instant must not see it), the sampling
    instant that caught it to its end (hold) and its end to the next instant; negative when a
    pulse is caught by the wrong instant or by none."""
    q_r = crossings(t, q2, 0.0, True)
    q_f = crossings(t, q2, 0.0, False)
    k_r = crossings(t, ck2, 0.0, True)
    c_r = crossings(t, clk4, vdd / 2, True)
    m3_r = crossings(t, m3, vdd / 2, True)
    md_r = crossings(t, mod2, 0.0, True)
    md_f = crossings(t, mod2, 0.0, False)
    samp = np.array([k_r[k_r < tq][-1] for tq in q_r if np.any(k_r < tq)])
    m3_r = m3_r[m3_r > T_SETTLE]
    if len(m3_r) < 3 or len(samp) < 10:
        fail("cell 3's modout or cell 2's output shows too few edges in /31")
    delays, margin = [], np.inf
    for tm in m3_r:
        ck = c_r[c_r < tm]
        ta = md_r[md_r > tm]
        if len(ck) == 0 or len(ta) == 0:
            continue
        ta = ta[0]
        tf = md_f[md_f > ta]
        q_before = q_f[q_f < ck[-1]]
        s_b = samp[samp < ta]
        s_a = samp[samp > ta]
        if len(tf) == 0 or len(q_before) == 0 or len(s_b) == 0 or len(s_a) < 2:
            continue
        tf = tf[0]
        delays.append(ta - q_before[-1])
        caught = s_a[0]
        s_end = samp[samp < tf]
        if s_end[-1] != caught:
            # ended before its sampling instant, or still high at the next one
            margin = min(margin, -abs(tf - caught) if tf < caught else -(tf - s_end[-1]))
            continue
        margin = min(margin, caught - ta, ta - s_b[-1], tf - caught, s_a[1] - tf)
    if not delays or not np.isfinite(margin):
        fail("could not follow the modulus loop edge by edge")
    return max(delays), min(delays), margin


def cell3_ok(path, f_clk):
    a = load(path)
    t, vdd = a[:, 0], a[-1, 3]
    period = 1.0 / f_clk
    ok = True
    for col, n in ((1, 7), (2, 8)):
        r = crossings(t, a[:, col], vdd / 2)
        r = r[r > 12 * period]
        cycles = np.diff(r) / period
        ok &= bool(len(cycles) >= 2 and np.all(np.abs(cycles - n) < 0.25))
    return ok


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    rundir.mkdir(parents=True, exist_ok=True)

    runs = {32: 16.0e9, 31: 15.5e9}
    decks = {}
    for ratio, f_in in runs.items():
        deck = rundir / f"div_chain{ratio}.sp"
        deck.write_text(chain_deck(header, netlist, f_in, ratio == 32,
                                   rundir / f"div_chain{ratio}.txt"))
        decks[ratio] = deck
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run_deck, decks.values()))

    # cell 3's toggle limit: bisection on the clock
    def trial(f_clk, tag):
        deck = rundir / f"div_cell3_{tag}.sp"
        out = rundir / f"div_cell3_{tag}.txt"
        deck.write_text(cell3_deck(header, netlist, f_clk, out))
        run_deck(deck)
        return cell3_ok(out, f_clk)

    lo, hi = 3.0e9, 8.0e9
    if not trial(lo, "lo"):
        fail(f"cell 3 does not divide correctly even at {lo/1e9:.1f} GHz")
    for k in range(7):
        mid = 0.5 * (lo + hi)
        if trial(mid, f"b{k}"):
            lo = mid
        else:
            hi = mid
    print(f"cell3_fmax_ghz = {lo/1e9:.3f}", flush=True)

    res = {}
    for ratio, f_in in runs.items():
        a = load(rundir / f"div_chain{ratio}.txt")
        t = a[:, 0]
        vdd = float(a[-1, 13])
        res[ratio] = dict(t=t, a=a, vdd=vdd, f_in=f_in,
                          count=count_of(t, a[:, 2], vdd, f_in))

    # F5: loop delay in /31
    r31 = res[31]
    t, a = r31["t"], r31["a"]
    delay, delay_min, f5_margin = loop_window(t, a[:, 4], a[:, 14], a[:, 3], a[:, 6], a[:, 5],
                                              r31["vdd"])

    # retimer margin over both ratios, against the shortest clk4 period (4 input cycles)
    margins = []
    for ratio, r in res.items():
        t, a, vdd = r["t"], r["a"], r["vdd"]
        t_min = 4.0 / r["f_in"]
        margins.append(retime_margin(t, a[:, 6], a[:, 7], vdd, t_min) / t_min)
    retime_pct = 100.0 * min(margins)

    # clk4 duty in /32, and the chain's power
    r32 = res[32]
    t, a, vdd = r32["t"], r32["a"], r32["vdd"]
    duty = duty_of(t, a[:, 3], vdd / 2)
    m = t > T_SETTLE
    vcc_v = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    p_vcc = -np.trapezoid(a[m, 8], t[m]) / (t[m][-1] - t[m][0]) * vcc_v
    p_vdd = -np.trapezoid(a[m, 9], t[m]) / (t[m][-1] - t[m][0]) * vdd
    power = 1e3 * (p_vcc + p_vdd)

    # informative: fb duty, tank-to-fb delay, bias pins
    fb_duty = duty_of(t, a[:, 2], vdd / 2)
    # tank edge -> fb edge, followed back edge by edge: fb <- clk4 (retimer) <- cell 2's output
    # (cml2cmos) <- cell 1's output (cell 2) <- the tank (cell 1); each step is under a period
    def before(edges, tx):
        e = edges[edges < tx]
        if len(e) == 0:
            fail("an fb edge with no cause before it")
        return e[-1]
    fb_r = crossings(t, a[:, 2], vdd / 2, True)
    fb_r = fb_r[fb_r > T_SETTLE]
    if len(fb_r) == 0:
        fail("no fb edge after start-up")
    t_ck = before(crossings(t, a[:, 3], vdd / 2, True), fb_r[0])
    t_o2 = before(crossings(t, a[:, 4], 0.0, False), t_ck)
    t_o1 = before(crossings(t, a[:, 14], 0.0, True), t_o2)
    t_tank = before(crossings(t, a[:, 1], 0.0, True), t_o1)
    tank_to_fb = fb_r[0] - t_tank

    print(f"count_31 = {res[31]['count']:.3f}")
    print(f"count_32 = {res[32]['count']:.3f}")
    print(f"f5_margin_ps = {f5_margin*1e12:.1f}")
    print(f"retime_margin_pct = {retime_pct:.1f}")
    print(f"c2c_duty_pct = {100*duty:.1f}")
    print(f"power_mw = {power:.2f}")
    print(f"info: loop delay {delay_min*1e12:.1f}-{delay*1e12:.1f} ps (window about 124-372 ps); "
          f"tank-to-fb delay {tank_to_fb*1e12:.1f} ps; fb duty "
          f"{100*fb_duty:.1f}%; vcc power {p_vcc*1e3:.2f} mW, vdd power {p_vdd*1e3:.2f} mW; "
          f"ib pins cml1 {a[-1, 10]:.3f}, cml2 {a[-1, 15]:.3f}, c2c {a[-1, 11]:.3f}, "
          f"m2c {a[-1, 12]:.3f} V", file=sys.stderr)


if __name__ == "__main__":
    main()
