"""Tests of pllmeas.refbuf and of the refbuf bench's input waveforms."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasureError
from pllmeas.refbuf import edge_delay, lv_terminals, max_terminal_voltage, static_level

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9

NETLIST = """* two cells
.subckt inner p q vdd vss
xn p q vss vss sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt cell in out vdd vss
* coupling
xc in a cap_cmim w=10u l=10u
xr a out vss rhigh w=0.5u l=2u
xn1 out a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ first
xp1 out a
+ vdd vdd sg13_lv_pmos w = 2.0u l=0.13u
xh out a vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends cell
"""


# ---------------------------------------------------------------------------------------------
# lv_terminals


def test_lv_terminals_known_netlist():
    devices = lv_terminals(NETLIST, "cell", "x1", ["src", "ref", "vddr", "0"])
    assert devices == [
        ("xn1", {"d": "ref", "g": "x1.a", "s": "0", "b": "0"}),
        ("xp1", {"d": "ref", "g": "x1.a", "s": "vddr", "b": "vddr"}),
    ]


def test_lv_terminals_ground_spelled_gnd_and_other_models():
    devices = lv_terminals(NETLIST, "cell", "XB", ["src", "ref", "vddr", "GND"],
                           models=["sg13_hv_pmos"])
    assert devices == [("xh", {"d": "ref", "g": "xb.a", "s": "vddr", "b": "vddr"})]


def test_lv_terminals_reads_the_refbuf_netlist():
    text = (ROOT / "circuits" / "refbuf.sp").read_text()
    devices = lv_terminals(text, "refbuf", "xrb", ["ref_in", "ref", "vddr", "0"])
    names = [d for d, _ in devices]
    assert len(names) == len(set(names)) >= 8
    gates = {d: t["g"] for d, t in devices}
    assert gates["xn1"] == gates["xp1"] == "xrb.a"
    assert all(t["s"] in ("0", "vddr") for _, t in devices)


@pytest.mark.parametrize(
    "text, subckt, nets, message",
    [
        (NETLIST, "missing", ["a", "b", "c", "d"], "0 definitions"),
        (NETLIST + NETLIST, "cell", ["a", "b", "c", "d"], "2 definitions"),
        (NETLIST, "cell", ["a", "b", "c"], "4 ports, 3 nets"),
        (NETLIST.replace("xn1 out a vss vss", "xn1 out a vss"), "cell", ["a", "b", "c", "d"],
         "cannot read device line"),
        (NETLIST.replace(".ends cell", ""), "cell", ["a", "b", "c", "d"], "no .ends"),
        (NETLIST.replace("sg13_lv", "sg13_hv"), "cell", ["a", "b", "c", "d"], "holds no"),
        (NETLIST.replace("xn1", "mn1"), "cell", ["a", "b", "c", "d"], "cannot read device line"),
    ],
)
def test_lv_terminals_refuses(text, subckt, nets, message):
    with pytest.raises(MeasureError, match=message):
        lv_terminals(text, subckt, "x1", nets)


# ---------------------------------------------------------------------------------------------
# max_terminal_voltage

T = np.linspace(0, 10 * NS, 1001)


def bump(t_peak, height, base=0.0):
    """A triangle of `height` on `base` peaking at t_peak, 1 ns wide at its foot."""
    return base + height * np.clip(1 - np.abs(T - t_peak) / (0.5 * NS), 0, None)


DEV_A = ("xa", {"d": "na", "g": "ga", "s": "sa", "b": "0"})
DEV_B = ("xb", {"d": "nb", "g": "gb", "s": "vdd", "b": "wb"})


def volts(gate_peak, well_dip):
    """xa's g - b peaks at gate_peak at 3 ns; xb's s - b peaks at well_dip at 6 ns."""
    return {
        "na": np.full(T.size, 0.2),
        "ga": bump(3 * NS, gate_peak),
        "sa": np.full(T.size, 0.1),
        "nb": np.full(T.size, 1.1),
        "gb": np.zeros(T.size),
        "vdd": np.full(T.size, 1.2),
        "wb": np.full(T.size, 1.2) - bump(6 * NS, well_dip),
    }


def test_max_terminal_voltage_known_answer():
    v, dev, pair, when = max_terminal_voltage(T, volts(1.5, 0.85), [DEV_A, DEV_B])
    assert v == pytest.approx(1.5, abs=1e-9)
    assert dev == "xa" and pair == ("g", "b")
    assert when == pytest.approx(3 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_max_terminal_voltage_picks_the_worst_in_either_order(order):
    # xb's well dips 1.7 V below its source, the first of the pair being the higher
    v, dev, pair, when = max_terminal_voltage(T, volts(1.5, 1.7), [DEV_A, DEV_B][::order])
    assert v == pytest.approx(1.7, abs=1e-9)
    assert dev == "xb" and pair == ("s", "b")
    assert when == pytest.approx(6 * NS)
    v, dev, _, _ = max_terminal_voltage(T, volts(1.9, 1.7), [DEV_A, DEV_B][::order])
    assert (v, dev) == (pytest.approx(1.9, abs=1e-9), "xa")


def test_max_terminal_voltage_refuses_a_missing_or_bad_record():
    data = volts(1.5, 0.8)
    del data["wb"]
    with pytest.raises(MeasureError, match="no record of node 'wb'"):
        max_terminal_voltage(T, data, [DEV_A, DEV_B])
    data = volts(1.5, 0.8)
    data["ga"] = data["ga"][:-1]
    with pytest.raises(MeasureError):
        max_terminal_voltage(T, data, [DEV_A])
    data = volts(1.5, 0.8)
    data["na"][10] = np.nan
    with pytest.raises(MeasureError):
        max_terminal_voltage(T, data, [DEV_A])
    with pytest.raises(MeasureError, match="no devices"):
        max_terminal_voltage(T, volts(1.5, 0.8), [])


# ---------------------------------------------------------------------------------------------
# static_level


def test_static_level():
    high = np.full(T.size, 1.19)
    assert static_level(T, high, 1.2, 0.0) == (1, "high")
    assert static_level(T, 1.2 - high, 1.2, 0.0) == (1, "low")
    assert static_level(T, np.full(T.size, 0.6), 1.2, 0.0) == (0, "none")
    # falls at 5 ns: static from 6 ns, not from 4 ns
    step = np.where(T < 5 * NS, 1.2, 0.0)
    assert static_level(T, step, 1.2, 6 * NS) == (1, "low")
    assert static_level(T, step, 1.2, 4 * NS) == (0, "none")
    # a 0.2 V dip late in the window is not static at 10% of vdd
    assert static_level(T, 1.2 - bump(8 * NS, 0.2), 1.2, 6 * NS) == (0, "none")


def test_static_level_refuses():
    with pytest.raises(MeasureError, match="samples after"):
        static_level(T, np.zeros(T.size), 1.2, 11 * NS)
    with pytest.raises(MeasureError, match="vdd must be positive"):
        static_level(T, np.zeros(T.size), 0.0, 0.0)
    with pytest.raises(MeasureError):
        static_level(T, np.zeros(T.size - 1), 1.2, 0.0)


# ---------------------------------------------------------------------------------------------
# edge_delay

TD = np.arange(0, 20 * NS, 1 * PS)


def square(t, period, delay, invert=False):
    phase = np.mod(t - delay, period) / period
    high = (phase < 0.5) & (t >= delay)
    return np.where(high != invert, 1.0, 0.0)


def test_edge_delay_known_answer():
    src = square(TD, 2 * NS, 0.1 * NS)
    out = square(TD, 2 * NS, 0.35 * NS)
    assert edge_delay(TD, src, 0.5, out, 0.5, 0.0) == pytest.approx(250 * PS, abs=1.5 * PS)


def test_edge_delay_is_rising_to_rising():
    # an inverted output rises half a period after the source's rising edge
    src = square(TD, 2 * NS, 0.1 * NS)
    out = square(TD, 2 * NS, 0.35 * NS, invert=True)
    assert edge_delay(TD, src, 0.5, out, 0.5, 2 * NS) == pytest.approx(1250 * PS, abs=1.5 * PS)


def test_edge_delay_refuses_no_edges():
    src = square(TD, 2 * NS, 0.1 * NS)
    with pytest.raises(MeasureError, match="no output edge"):
        edge_delay(TD, src, 0.5, np.zeros(TD.size), 0.5, 0.0)
    with pytest.raises(MeasureError, match="no output edge"):
        edge_delay(TD, np.zeros(TD.size), 0.5, src, 0.5, 0.0)


# ---------------------------------------------------------------------------------------------
# the bench's sources and its exit without the sign-off environment


def bench_module():
    spec = importlib.util.spec_from_file_location("refbuf_bench", ROOT / "benches" / "refbuf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_points(text):
    values = [float(x) for x in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("high", [True, False])
def test_stopped_source_holds_for_ten_time_constants(high):
    bench = bench_module()
    text, tstop, (stop, restart) = bench.stopped_source(1.26, high)
    t, v = pwl_points(text)
    assert np.all(np.diff(t) >= 0)
    assert restart - stop == pytest.approx(10 * bench.TAU)
    level = np.interp(np.linspace(stop, restart, 101), t, v)
    assert np.all(level == (1.26 if high else 0.0))
    # the square runs before the stop and after the restart
    assert np.sum(np.diff(v[t < stop]) > 0) == bench.N_BEFORE
    rises_after = np.sum(np.diff(v[t >= restart]) > 0)
    assert rises_after >= bench.N_AFTER - 1
    assert t[-1] < tstop


def test_square_duty():
    bench = bench_module()
    rises, falls = bench.square_edges(0.4, 3)
    assert np.allclose(falls - rises, 0.4 * bench.T_REF)
    assert np.allclose(np.diff(rises), bench.T_REF)


def test_bench_fails_without_signoff_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "refbuf.py")], env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr and run.stdout == ""
