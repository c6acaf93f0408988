"""Tests of the div4 netlist's wiring rules and of the refbuf bench's div4 runs."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasureError
from pllmeas.refbuf import lv_terminals

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.26


def bench_module():
    spec = importlib.util.spec_from_file_location("refbuf_bench", ROOT / "benches" / "refbuf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_points(text):
    values = [float(x) for x in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


# ---------------------------------------------------------------------------------------------
# the netlist


def div4_lines():
    text = (ROOT / "circuits" / "div4.sp").read_text()
    body = text.split(".subckt div4", 1)[1].split(".ends", 1)[0]
    return text, [ln for ln in body.splitlines()[1:] if ln.strip() and not ln.startswith("*")]


def test_div4_ports_kept():
    text, _ = div4_lines()
    assert re.search(r"^\.subckt div4 clk q_i q_q vdd vss\s*$", text, re.M)


def test_div4_devices_have_junctions_and_nets_have_wire_loads():
    text, lines = div4_lines()
    devices = lv_terminals(text, "div4", "x", ["clk", "q_i", "q_q", "vdd", "vss"])
    assert len(devices) >= 20
    for ln in lines:
        if "sg13_lv_" in ln:
            for key in ("as=", "ad=", "ps=", "pd=", "ng="):
                assert key in ln, ln
    loaded = {ln.split()[1] for ln in lines if "cparasitic" in ln}
    nets = {n for _, terms in devices for n in terms.values()} - {"vdd", "vss"}
    nets = {n[2:] if n.startswith("x.") else n for n in nets}
    nets |= {n for ln in lines if " rhigh " in ln for n in ln.split()[1:3]}
    assert nets <= loaded, sorted(nets - loaded)


# ---------------------------------------------------------------------------------------------
# the bench's div4 runs


@pytest.mark.parametrize("state", [(0, 0), (1, 0), (1, 1), (0, 1)])
def test_start_state_reads_each_state(state):
    bench = bench_module()
    q_i = np.array([state[0] * VDD + (0.05 if state[0] == 0 else -0.05), 0.6])
    q_q = np.array([state[1] * VDD, 0.6])
    assert bench.start_state(q_i, q_q, VDD) == state


@pytest.mark.parametrize("q_i, q_q", [
    ([0.63], [0.0]),          # between the rails
    ([1.26], [0.2]),          # 16% of vdd off the rail
    ([], [0.0]),              # empty
    ([np.nan], [0.0]),        # not a number
])
def test_start_state_refuses(q_i, q_q):
    bench = bench_module()
    with pytest.raises(MeasureError):
        bench.start_state(q_i, q_q, VDD)


def test_refbuf_drive_at_the_fastest_clock():
    bench = bench_module()
    text = bench.refbuf_drive(VDD, 1.0 / bench.F_DIV4_MAX)
    source = re.search(r"pwl\([^)]*\)", text).group(0)
    t, v = pwl_points(source)
    rises = t[1:][np.diff(v) > 0]
    assert np.allclose(np.diff(rises), 1.0 / 600e6)
    assert rises[-1] + 1.0 / 600e6 >= bench.DIV4_TSTOP
    assert "xdv ref q_i q_q vddd 0 div4" in text


def test_retime_drive_periods_and_include():
    bench = bench_module()
    plain = bench.retime_drive(None)
    assert ".include" not in plain
    assert ".include /x/retime.sp" in bench.retime_drive("/x/retime.sp")
    pulses = dict(re.findall(r"^(v\w+) \S+ 0 pulse\(([^)]*)\)", plain, re.M))
    clock = [float(x) for x in pulses["vck"].split()[2:]]
    data = [float(x) for x in pulses["vds"].split()[2:]]
    assert clock[-1] == pytest.approx(250e-12)
    assert data[-1] == pytest.approx(2e-9)
    # d moves half a clock period after a clock edge
    assert data[0] == pytest.approx(125e-12)
    assert "xdv fb q_i q_q vddd 0 div4" in plain
