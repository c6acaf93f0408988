"""Reference buffer bench (transistors, schematic): refbuf with a div4 clocked from its output."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllmeas import MeasureError, div4_check, duty_cycle, edge_times, frequency, mean_power  # noqa: E402
from pllmeas.bench import read_run, run_decks, run_main, signoff_env  # noqa: E402
from pllmeas.refbuf import (edge_delay, lv_terminals, max_terminal_voltage,  # noqa: E402
                            static_level)

F_REF = 500e6
T_REF = 1.0 / F_REF
TMAX = 2e-12
EDGE = 50e-12
N_MEAS = 8
# supply ramps: (start, end)
POWER_UP = (0.0, 1e-9)
LATE_POWER_UP = (20e-9, 40e-9)

# the coupling's time constant, feedback resistor times the divider, about 20 ns
TAU = 20e-9
HOLD = 10 * TAU
N_BEFORE = 8
N_AFTER = 12

# refbuf's ports on the deck's nets, in the subcircuit's order
REFBUF_NETS = ("ref_in", "ref", "vddr", "0")
DIV4_NETS = ("ref", "q_i", "q_q", "vddd", "0")
DIV4_FB_NETS = ("fb", "q_i", "q_q", "vddd", "0")
RETIME_NETS = ("d", "clk4", "fb", "vddr", "0")

# div4 runs
DIV4_STATES = ((0, 0), (1, 0), (1, 1), (0, 1))
F_DIV4_MAX = 600e6
F_CLK4 = 8 * F_REF
DIV4_TSTOP = 40e-9
DIV4_SETTLE = 8e-9


def square_edges(duty, n, t0=0.0, period=T_REF):
    """Start times of the rising and falling edges of n square cycles from t0."""
    rises = t0 + period * np.arange(n)
    return rises, rises + duty * period


def pwl(v_high, rises, falls):
    """PWL text of a 0 to v_high square with 50 ps edges, low at first."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points, level = [(0.0, 0.0)], 0.0
    for t, up in events:
        new = v_high if up else 0.0
        points += [(t, level), (t + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def stopped_source(vdd, high):
    """A square of N_BEFORE cycles that stops high or low for HOLD, then N_AFTER cycles."""
    rises, falls = square_edges(0.5, N_BEFORE)
    if high:
        rises = np.append(rises, N_BEFORE * T_REF)
        stop = N_BEFORE * T_REF + EDGE
        restart = stop + HOLD
        r2, f2 = square_edges(0.5, N_AFTER, restart - T_REF / 2)
        r2 = r2[1:]
    else:
        stop = falls[-1] + EDGE
        restart = stop + HOLD
        r2, f2 = square_edges(0.5, N_AFTER, restart)
    tstop = restart + (N_AFTER + 0.25) * T_REF
    return pwl(vdd, np.append(rises, r2), np.append(falls, f2)), tstop, (stop, restart)


def runs(vdd):
    """name: (source, supply ramp or None, stop time, hold window or None)."""
    out = {}
    rises, falls = square_edges(0.5, 24, 0.5e-9)
    out["startup"] = (pwl(vdd, rises, falls), POWER_UP, 48e-9, None)
    # the input runs before the supply, so the coupling starts far from its bias
    rises, falls = square_edges(0.5, 44)
    out["early"] = (pwl(vdd, rises, falls), LATE_POWER_UP, 88e-9, None)
    out["sine"] = (f"sin(0 0.15 {F_REF:.4g} 0 0 0)", None, 48e-9, None)
    for name, high in (("stop_high", True), ("stop_low", False)):
        src, tstop, hold = stopped_source(vdd, high)
        out[name] = (src, None, tstop, hold)
    for duty in (0.4, 0.6):
        rises, falls = square_edges(duty, 24)
        out[f"duty{int(duty * 100)}"] = (pwl(vdd, rises, falls), None, 48e-9, None)
    out["noinput"] = ("dc 0", POWER_UP, 40e-9, None)
    return out


def deck_text(header, netlist, source, ramp, tstop, nodes, out):
    supply = f"pwl(0 0 {ramp[0]:.3e} 0 {ramp[1]:.3e} {{vdd}})" if ramp else "{vdd}"
    saves = " ".join(f"v({n})" for n in nodes)
    return f"""* refbuf bench: ref_in from 50 ohm, ref loaded by the PFD stand-in and a div4
.include {header}
.include {netlist}
.options method=trap
vddr vddr 0 {supply}
vddd vddd 0 {{vdd}}
vs src 0 {source}
rs src ref_in 50
xrb ref_in ref vddr 0 refbuf
* PFD TSPC clock input stand-in
cpfd ref 0 5f
xdv ref q_i q_q vddd 0 div4
* logic synchroniser inputs stand-in
cqi q_i 0 2f
cqq q_q 0 2f
.control
set wr_singlescale
set wr_vecnames
tran {TMAX:.3e} {tstop:.4e} 0 {TMAX:.3e}
wrdata {out} i(vddr) {saves}
.endc
.end
"""


def div4_deck_text(header, netlist, drive, clock, ic, tstop, nodes, out):
    """A div4 deck: `drive` puts its clock on net `clock` (ref from refbuf or fb from the
    retimer)."""
    saves = " ".join(f"v({n})" for n in nodes)
    return f"""* div4 clocked from {clock}
.include {header}
.include {netlist}
{drive}
.options method=trap
vddr vddr 0 {{vdd}}
vddd vddd 0 {{vdd}}
* PFD TSPC clock input stand-in
cpfd {clock} 0 5f
* logic synchroniser inputs stand-in
cqi q_i 0 2f
cqq q_q 0 2f
{ic}
.control
set wr_singlescale
set wr_vecnames
tran {TMAX:.3e} {tstop:.4e} 0 {TMAX:.3e}
wrdata {out} i(vddd) {saves}
.endc
.end
"""


def refbuf_drive(vdd, period):
    """refbuf from a square of the given period through 50 ohm; ref clocks the div4."""
    rises, falls = square_edges(0.5, int(DIV4_TSTOP / period) + 1, period=period)
    return "\n".join([f"vs src 0 {pwl(vdd, rises, falls)}", "rs src ref_in 50",
                      "xrb ref_in ref vddr 0 refbuf", "xdv ref q_i q_q vddd 0 div4"])


def retime_drive(retime_file):
    """The retimer clocked at 4 GHz through 100 ohm, its d a 500 MHz square through 1 kohm
    that moves half a clock period after a clock edge; fb clocks the div4."""
    t_clk = 1.0 / F_CLK4
    lines = [] if retime_file is None else [f".include {retime_file}"]
    return "\n".join(lines + [
        f"vck ck 0 pulse(0 {{vdd}} 0 {EDGE / 2:.3e} {EDGE / 2:.3e} {t_clk / 2 - EDGE / 2:.4e} "
        f"{t_clk:.4e})",
        "rck ck clk4 100",
        f"vds ds 0 pulse(0 {{vdd}} {t_clk / 2:.4e} {EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.4e} "
        f"{T_REF:.4e})",
        "rd ds d 1k",
        "xrt d clk4 fb vddr 0 retime",
        "xdv fb q_i q_q vddd 0 div4"])


def start_state(q_i, q_q, vdd):
    """The (q_i, q_q) state, 1 or 0 each, of a div4 record's first sample. Raises MeasureError
    when either output starts more than 10% of vdd from a rail or the record is empty."""
    state = []
    for name, wave in (("q_i", q_i), ("q_q", q_q)):
        wave = np.asarray(wave, dtype=float)
        if wave.size == 0 or not np.isfinite(wave[0]):
            raise MeasureError(f"start_state: no first sample of {name}")
        level = int(wave[0] > vdd / 2)
        if abs(wave[0] - level * vdd) > 0.1 * vdd:
            raise MeasureError(f"start_state: {name} starts at {wave[0]:.3f} V, between the rails")
        state.append(level)
    return tuple(state)


def div4_runs(so, text, rundir):
    """div4 from each start state and at F_DIV4_MAX behind refbuf, and behind the retimer.
    Returns the figures as a dict; raises MeasureError when a run did not start in its state."""
    vdd = so.vdd
    # the retimer is not one of this bench's cells unless the netlist already defines it
    retime_file = None
    if not re.search(r"^\s*\.subckt\s+retime\s", text, re.I | re.M):
        retime_file = ROOT / "circuits" / "retime.sp"
        text = text + "\n" + retime_file.read_text()
    ref_devices = lv_terminals(text, "div4", "xdv", DIV4_NETS)
    fb_devices = lv_terminals(text, "div4", "xdv", DIV4_FB_NETS)
    rt_devices = lv_terminals(text, "retime", "xrt", RETIME_NETS)

    # name: (drive, .ic line, input period, clock net, div4 devices, start state or None)
    plan = {}
    for q_i, q_q in DIV4_STATES:
        ic = f".ic v(q_i)={q_i * vdd:.4g} v(q_q)={q_q * vdd:.4g}"
        plan[f"div4_start{q_i}{q_q}"] = (refbuf_drive(vdd, T_REF), ic, T_REF, "ref",
                                         ref_devices, (q_i, q_q))
    t_fast = 1.0 / F_DIV4_MAX
    plan["div4_fmax"] = (refbuf_drive(vdd, t_fast), "", t_fast, "ref", ref_devices, None)
    plan["div4_fb"] = (retime_drive(retime_file), "", T_REF, "fb", fb_devices, None)

    nodes, decks = {}, []
    for name, (drive, ic, _, clock, devices, _) in plan.items():
        groups = [devices, rt_devices] if clock == "fb" else [devices]
        found = {n for group in groups for _, terms in group for n in terms.values()}
        nodes[name] = sorted((found - {"0"}) | {clock, "q_i", "q_q"})
        out = rundir / f"refbuf_{name}.dat"
        decks.append((f"refbuf_{name}", div4_deck_text(so.header, so.netlist, drive, clock, ic,
                                                       DIV4_TSTOP, nodes[name], out), [out.name]))
    run_decks(rundir, decks, at_once=1)

    res = {"states": [], "fmax": 0, "fb": 0, "stress": [], "power": []}
    for name, (_, _, t_in, clock, devices, start) in plan.items():
        t, d = read_run(rundir / f"refbuf_{name}.dat", ["i(vddd)"] + nodes[name], DIV4_TSTOP)
        if start is not None and start_state(d["q_i"], d["q_q"], vdd) != start:
            raise MeasureError(f"{name}: starts at q_i {d['q_i'][0]:.3f} V, q_q "
                               f"{d['q_q'][0]:.3f} V, not in state {start}")
        v, dev, pair, when = max_terminal_voltage(t, d, devices)
        res["stress"].append((v, name, dev, pair, when))
        print(f"{name}: largest lv terminal voltage in div4 {v:.3f} V, {dev} {pair[0]}-{pair[1]} "
              f"at {when * 1e9:.2f} ns", file=sys.stderr)
        if clock == "fb":
            v, dev, pair, when = max_terminal_voltage(t, d, rt_devices)
            print(f"{name}: largest lv terminal voltage in retime {v:.3f} V, {dev} "
                  f"{pair[0]}-{pair[1]} at {when * 1e9:.2f} ns", file=sys.stderr)
        late = t >= DIV4_SETTLE
        ok, note = div4_check(t[late], d["q_i"][late], d["q_q"][late], vdd / 2, t_in)
        print(f"{name}: div4 {note}", file=sys.stderr)
        if start is not None:
            res["states"].append(ok)
            res["power"].append(mean_power(t, np.full(t.size, vdd), d["i(vddd)"],
                                           t_from=DIV4_SETTLE))
        else:
            res["fmax" if name == "div4_fmax" else "fb"] = ok
    return res


def clocked(t, d, vdd, tstop, source_level):
    """Edges, duty, delay and power over the last N_MEAS cycles of a running output."""
    t0 = tstop - N_MEAS * T_REF
    win = t >= t0
    tw, rw = t[win], d["ref"][win]
    rise = edge_times(tw, rw, 0.2 * vdd, 0.8 * vdd, "rise")
    fall = edge_times(tw, rw, 0.2 * vdd, 0.8 * vdd, "fall")
    if len(rise) < N_MEAS - 1 or len(fall) < N_MEAS - 1:
        raise MeasureError(f"ref has {len(rise)} rising and {len(fall)} falling edges, "
                           f"expected {N_MEAS}")
    period = 1.0 / frequency(tw, rw, vdd / 2)
    if abs(period / T_REF - 1) > 0.01:
        raise MeasureError(f"ref period {period:.4e} s is not the reference's")
    return {
        "rise": float(rise.max()),
        "fall": float(fall.max()),
        "duty": duty_cycle(tw, rw, vdd / 2),
        "delay": edge_delay(t, d["src"], source_level, d["ref"], vdd / 2, t0),
        "power": mean_power(t, np.full(t.size, vdd), d["i(vddr)"], t_from=t0),
    }


def main():
    so = signoff_env()
    rundir, vdd = Path(so.dir), so.vdd
    text = Path(so.netlist).read_text()
    cells = {"refbuf": lv_terminals(text, "refbuf", "xrb", REFBUF_NETS),
             "div4": lv_terminals(text, "div4", "xdv", DIV4_NETS)}
    nodes = {n for devices in cells.values() for _, terms in devices for n in terms.values()}
    nodes = sorted((nodes - {"0"}) | {"ref", "src", "q_i", "q_q", "xrb.a", "vddr"})

    plan = runs(vdd)
    decks = []
    for name, (src, ramp, tstop, _) in plan.items():
        out = rundir / f"refbuf_{name}.dat"
        decks.append((f"refbuf_{name}",
                      deck_text(so.header, so.netlist, src, ramp, tstop, nodes, out), [out.name]))
    run_decks(rundir, decks, at_once=1)

    stress, res, static, resumed = {cell: [] for cell in cells}, {}, {}, {}
    gate_low, gate_high, outside = [], [], []
    for name, (src, ramp, tstop, hold) in plan.items():
        t, d = read_run(rundir / f"refbuf_{name}.dat", ["i(vddr)"] + nodes, tstop)
        for cell, devices in cells.items():
            v, dev, pair, when = max_terminal_voltage(t, d, devices)
            stress[cell].append((v, name, dev, pair, when))
            print(f"{name}: largest lv terminal voltage in {cell} {v:.3f} V, {dev} "
                  f"{pair[0]}-{pair[1]} at {when * 1e9:.2f} ns", file=sys.stderr)
        gate, settled = d["xrb.a"], t >= (ramp[1] if ramp else 0.0)
        gate_low.append(float(gate[settled].min()))
        gate_high.append(float(gate[settled].max()))
        outside.append(max(0.0, -gate_low[-1], float((gate - d["vddr"])[settled].max())))
        print(f"{name}: first gate {gate_low[-1]:.3f} to {gate_high[-1]:.3f} V with the supply "
              f"up, {gate.min():.3f} V lowest in the run", file=sys.stderr)
        if name == "noinput":
            static[name] = static_level(t, d["ref"], vdd, tstop - 20e-9)
        elif hold is not None:
            inside = t <= hold[1]
            static[name] = static_level(t[inside], d["ref"][inside], vdd, hold[0] + HOLD / 2)
            resumed[name] = clocked(t, d, vdd, tstop, vdd / 2)
        else:
            level = 0.0 if name == "sine" else vdd / 2
            res[name] = clocked(t, d, vdd, tstop, level)
        if name == "sine":
            half = t >= tstop / 2
            res[name]["div4"] = div4_check(t[half], d["q_i"][half], d["q_q"][half], vdd / 2, T_REF)
    for name, r in {**res, **resumed}.items():
        print(f"{name}: rise {r['rise'] * 1e12:.1f} ps, fall {r['fall'] * 1e12:.1f} ps, duty "
              f"{r['duty'] * 100:.2f} %, delay {r['delay'] * 1e12:.1f} ps, power "
              f"{r['power'] * 1e3:.3f} mW", file=sys.stderr)
    for name, (ok, level) in static.items():
        print(f"{name}: output static {ok} ({level})", file=sys.stderr)
    print(f"sine: div4 {res['sine']['div4'][1]}", file=sys.stderr)
    div4 = div4_runs(so, text, rundir)

    main_runs = [res["sine"], res["startup"]]
    for cell in cells:
        v, name, dev, pair, when = max(stress[cell])
        print(f"{cell} worst: {v:.3f} V in {name}, {dev} {pair[0]}-{pair[1]} at "
              f"{when * 1e9:.2f} ns", file=sys.stderr)
    print(f"max_lv_stress_v = {max(stress['refbuf'])[0]:.4f}")
    print(f"div4_lv_stress_v = {max(stress['div4'])[0]:.4f}")
    print(f"gate1_min_v = {min(gate_low):.4f}")
    print(f"gate1_max_v = {max(gate_high):.4f}")
    print(f"gate1_outside_v = {max(outside):.4f}")
    print(f"rise_ps = {max(r['rise'] for r in main_runs) * 1e12:.2f}")
    print(f"fall_ps = {max(r['fall'] for r in main_runs) * 1e12:.2f}")
    print(f"edge_ps = {max(max(r['rise'], r['fall']) for r in main_runs) * 1e12:.2f}")
    print(f"delay_sine_ps = {res['sine']['delay'] * 1e12:.2f}")
    print(f"delay_square_ps = {res['startup']['delay'] * 1e12:.2f}")
    print(f"duty_sine_pct = {res['sine']['duty'] * 100:.2f}")
    print(f"duty_square_pct = {res['startup']['duty'] * 100:.2f}")
    print(f"duty_in40_pct = {res['duty40']['duty'] * 100:.2f}")
    print(f"duty_in60_pct = {res['duty60']['duty'] * 100:.2f}")
    print(f"power_mw = {max(r['power'] for r in res.values()) * 1e3:.4f}")
    print(f"div4_ok = {res['sine']['div4'][0]}")
    print(f"resume_ok = {int(all(abs(r['duty'] - 0.5) < 0.1 for r in resumed.values()))}")
    print(f"static_noinput = {static['noinput'][0]}")
    print(f"static_stopped = {int(all(static[k][0] for k in ('stop_high', 'stop_low')))}")
    v, name, dev, pair, when = max(div4["stress"])
    print(f"div4 runs worst: {v:.3f} V in {name}, {dev} {pair[0]}-{pair[1]} at "
          f"{when * 1e9:.2f} ns", file=sys.stderr)
    print(f"div4_runs_lv_stress_v = {v:.4f}")
    print(f"div4_states_ok = {int(all(div4['states']))}")
    print(f"div4_fmax_ok = {div4['fmax']}")
    print(f"div4_fb_ok = {div4['fb']}")
    print(f"div4_power_mw = {max(div4['power']) * 1e3:.4f}")


if __name__ == "__main__":
    run_main("refbuf bench", main)
