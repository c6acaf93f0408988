"""Tests of pllmeas.replica: the opened pump cell, the loop's margins, vrep's settling."""

import numpy as np
import pytest

from pllmeas import MeasureError
from pllmeas.replica import loop_margins, open_replica, settling

NS = 1e-9
MV = 1e-3

CELL = """* two cells
.subckt other a vdd vss
xm1 a vrep vss vss sg13_lv_nmos w=1u l=1u
.ends other
.subckt cp vctrl ib vdd vss
* sources
xmp pu bias vdd vdd sg13_lv_pmos w=8u l=1u
xsw vrep up pu vdd sg13_lv_pmos w=8u l=0.13u

* replica amplifier
xmi1 o vctrl t vss sg13_lv_nmos w=4u l=1u $ input
xmi2 m vrep t vss sg13_lv_nmos w = 4u l=1u
xml1 m m vdd vdd sg13_lv_pmos w=4u l=1u
xml2 o m vdd vdd sg13_lv_pmos w=4u l=1u
xmo vrep o vss vss sg13_lv_nmos w=4u l=1u
xmt t ib vss vss sg13_lv_nmos w=4u l=1u
xc vrep vss cap_cmim w=10u l=10u

* after the group
xmk k vrep vdd vdd sg13_lv_pmos w=1u l=1u
.ends cp
"""


def devices(text):
    return {ln.split()[0]: ln.split()[1:5] for ln in text.splitlines() if ln.startswith("x")}


# open_replica


def test_open_replica_moves_the_feedback_gates_and_the_group_supply():
    text = open_replica(CELL)
    assert text.splitlines()[0] == ".subckt cp_open vctrl ib vdd vss vrep vfb vddr"
    d = devices(text)
    assert d["xmi2"] == ["m", "vfb", "t", "vss"]
    assert d["xmk"] == ["k", "vfb", "vdd", "vdd"]
    assert d["xmi1"] == ["o", "vctrl", "t", "vss"]
    assert d["xml1"] == ["m", "m", "vddr", "vddr"]
    assert d["xml2"] == ["o", "m", "vddr", "vddr"]
    assert d["xmo"] == ["vrep", "o", "vss", "vss"]
    assert d["xc"] == ["vrep", "vss", "cap_cmim", "w=10u"]
    assert d["xmp"] == ["pu", "bias", "vdd", "vdd"]
    assert d["xsw"] == ["vrep", "up", "pu", "vdd"]
    assert text.count(".ends cp_open") == 1
    assert "xm1 a vrep vss vss" not in text


def test_open_replica_reads_the_pump():
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "circuits" / "cp.sp").read_text()
    d = devices(open_replica(text))
    assert any(nodes[1] == "vfb" for nodes in d.values())
    assert any("vddr" in nodes for nodes in d.values())
    assert d["xmpup"][2] == "vdd" and d["xmpswi"][0] == "vrep"


@pytest.mark.parametrize("text, words", [
    (CELL.replace(".subckt cp ", ".subckt cq "), "0 definitions"),
    (CELL + CELL, "2 definitions"),
    (CELL.replace(".ends cp", ""), "no .ends"),
    (CELL.replace("* replica amplifier", "* amplifier"), "no group"),
    (CELL.replace("m vrep t", "m vctrl t").replace("k vrep vdd", "k vctrl vdd"),
     "no MOS gate"),
    (CELL.replace("vdd vdd sg13_lv_pmos w=4u", "vss vss sg13_lv_pmos w=4u"), "no device on vdd"),
    (CELL.replace("xmo vrep o vss vss", "xmo vrep o vss\n+ vss"), "continuation"),
])
def test_open_replica_refuses_a_cell_it_cannot_read(text, words):
    with pytest.raises(MeasureError, match=words):
        open_replica(text)


# loop_margins


def two_poles(f, gain, p1, p2):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_loop_margins_two_poles_known_answer():
    f = np.logspace(0, 10, 401)
    db, ugf, margin = loop_margins(f, two_poles(f, 1000.0, 1e4, 2e7))
    # |T| = 1 where (1 + u/p1^2)(1 + u/p2^2) = gain^2, u = f^2: f = 9.1018 MHz
    a, b = 1e4 ** 2, 2e7 ** 2
    u = (-(1 / a + 1 / b) + np.sqrt((1 / a + 1 / b) ** 2 + 4 * (1e6 - 1) / (a * b))) / (2 / (a * b))
    x = np.sqrt(u)
    assert x == pytest.approx(9.1018e6, abs=1e2)
    assert db == pytest.approx(60.0, abs=1e-3)
    assert ugf == pytest.approx(x, abs=0.01e6)
    expected = 180 - np.degrees(np.arctan(x / 1e4) + np.arctan(x / 2e7))
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin == pytest.approx(65.59, abs=0.3)


def test_loop_margins_a_third_pole_takes_margin():
    f = np.logspace(0, 10, 401)
    loop = two_poles(f, 1000.0, 1e4, 2e7) / (1 + 2j * np.pi * f / (2 * np.pi * 9e6))
    _, ugf, margin = loop_margins(f, loop)
    assert ugf < 9e6
    assert margin < 65.59 - 30


def test_loop_margins_refuses_a_swapped_sign_and_a_loop_without_gain():
    f = np.logspace(0, 10, 201)
    with pytest.raises(MeasureError, match="swapped sign"):
        loop_margins(f, -two_poles(f, 1000.0, 1e4, 2e7))
    with pytest.raises(MeasureError, match="no gain"):
        loop_margins(f, two_poles(f, 0.5, 1e4, 2e7))
    with pytest.raises(MeasureError, match="never falls"):
        loop_margins(f, np.full(f.size, 100.0 + 0j))


def test_loop_margins_refuses_garbled_input():
    f = np.logspace(0, 10, 201)
    loop = two_poles(f, 1000.0, 1e4, 2e7)
    with pytest.raises(MeasureError):
        loop_margins(f[::-1], loop)
    with pytest.raises(MeasureError):
        loop_margins(f[:-1], loop)
    bad = loop.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        loop_margins(f, bad)
    with pytest.raises(MeasureError):
        loop_margins([], [])


# settling


def decays(t, edges, step, tau):
    err = np.zeros_like(t)
    for e in edges:
        on = t >= e
        err[on] = step * np.exp(-(t[on] - e) / tau)
    return err


def test_settling_known_answer():
    t = np.linspace(0, 6 * NS, 60001)
    edges = [0.0, 2 * NS, 4 * NS]
    err = 0.4 * MV + decays(t, edges, 5 * MV, 0.3 * NS)
    times, steps = settling(t, err, edges + [6 * NS], 1 * MV)
    # exp(-t/tau) of a 5 mV step falls to 1 mV at tau ln 5 = 0.4828 ns
    assert times == pytest.approx([0.3 * np.log(5) * NS] * 3, abs=2e-12)
    assert steps == pytest.approx([5 * MV] * 3, abs=0.01 * MV)


def test_settling_takes_each_window_alone_and_knows_the_sign():
    t = np.linspace(0, 4 * NS, 40001)
    err = decays(t, [0.0], -3 * MV, 0.2 * NS) + decays(t, [2 * NS], 2 * MV, 0.25 * NS)
    times, steps = settling(t, err, [0.0, 2 * NS, 4 * NS], 1 * MV)
    assert times == pytest.approx([0.2 * np.log(3) * NS, 0.25 * np.log(2) * NS], abs=2e-12)
    assert steps == pytest.approx([3 * MV, 2 * MV], abs=0.01 * MV)


def test_settling_within_the_band_is_zero():
    t = np.linspace(0, 2 * NS, 2001)
    times, steps = settling(t, 0.3 * MV * np.sin(t / NS), [0.0, 2 * NS], 1 * MV)
    assert times == pytest.approx([0.0], abs=0)
    assert steps[0] < 1 * MV


def test_settling_refuses_bad_input():
    t = np.linspace(0, 2 * NS, 2001)
    err = np.zeros_like(t)
    with pytest.raises(MeasureError):
        settling(t, err, [0.0, 3 * NS], 1 * MV)
    with pytest.raises(MeasureError):
        settling(t, err, [1 * NS, 0.5 * NS], 1 * MV)
    with pytest.raises(MeasureError):
        settling(t, err, [0.0], 1 * MV)
    with pytest.raises(MeasureError):
        settling(t, err, [0.0, 2 * NS], 0.0)
    with pytest.raises(MeasureError):
        settling(t, err[:-1], [0.0, 2 * NS], 1 * MV)


def test_settling_takes_a_rounded_end_as_the_record_end():
    t = np.linspace(0, 2 * NS * (1 - 1e-9), 2001)
    times, _ = settling(t, decays(t, [0.0], 3 * MV, 0.2 * NS), [0.0, 2 * NS], 1 * MV)
    assert times == pytest.approx([0.2 * np.log(3) * NS], abs=2e-12)
