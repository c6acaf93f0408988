"""Tests of pllmeas.pumpbench: known answers, both orders, missing and garbled input."""

import numpy as np
import pytest

from pllmeas import MeasureError
from pllmeas.pumpbench import (cycle_charges, edge_offsets, linear_zero, network_from,
                               ripple_amplitude, spur_dbc)

PS = 1e-12
NS = 1e-9
PER = 2 * NS


def near(x, rel=1e-6):
    return pytest.approx(x, rel=rel, abs=0)


def squares(t, rises, edge=40 * PS, high=1 * NS, vdd=1.2):
    """Square pulses rising linearly from each time in rises, falling `high` later."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / edge, 0, 1) - np.clip((t - r - high) / edge, 0, 1)
    return vdd * v


def axis(t_end, step=1 * PS):
    return np.arange(0, t_end + step / 2, step)


# edge offsets

def test_edge_offsets_known_per_cycle():
    t = axis(4 * PER)
    ref = [0.5 * NS + k * PER for k in range(3)]
    lag = [20 * PS, -35 * PS, 0.0]
    fb = [r + d for r, d in zip(ref, lag)]
    starts = np.array(ref) - PER / 4
    got = edge_offsets(t, squares(t, ref), squares(t, fb), 0.6, starts, PER)
    assert got == pytest.approx(lag, abs=0.01 * PS)


def test_edge_offsets_sign_follows_the_signals():
    t = axis(2 * PER)
    ref, fb = [0.5 * NS], [0.5 * NS + 30 * PS]
    starts = [0.5 * NS - PER / 4]
    a = edge_offsets(t, squares(t, ref), squares(t, fb), 0.6, starts, PER)
    b = edge_offsets(t, squares(t, fb), squares(t, ref), 0.6, starts, PER)
    assert a[0] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert b[0] == pytest.approx(-30 * PS, abs=0.01 * PS)


def test_edge_offsets_missing_edge_fails():
    t = axis(3 * PER)
    ref = [0.5 * NS, 0.5 * NS + PER]
    starts = np.array(ref) - PER / 4
    with pytest.raises(MeasureError, match="rising edges of fb"):
        edge_offsets(t, squares(t, ref), squares(t, ref[:1]), 0.6, starts, PER)


def test_edge_offsets_garbled_input_fails():
    t = axis(2 * PER)
    v = squares(t, [0.5 * NS])
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        edge_offsets(t, v, bad, 0.6, [0.0], PER)
    with pytest.raises(MeasureError, match="outside"):
        edge_offsets(t, v, v, 0.6, [1.5 * PER], PER)
    with pytest.raises(MeasureError, match="overlap"):
        edge_offsets(t, v, v, 0.6, [0.0, 0.5 * PER], PER)


# charges

def test_cycle_charges_known_and_in_window_order():
    t = axis(3 * PER)
    i = np.zeros_like(t)
    # 100 uA for 50 ps in the first cycle (+5 fC), -100 uA for 20 ps in the second (-2 fC)
    i[(t >= 0.5 * NS) & (t < 0.55 * NS)] = 100e-6
    i[(t >= 2.5 * NS) & (t < 2.52 * NS)] = -100e-6
    q = cycle_charges(t, i, [0.0, PER], PER)
    assert q == pytest.approx([5e-15, -2e-15], rel=0.03)
    q = cycle_charges(t, i, [PER, 2 * PER], PER)
    assert q[0] == pytest.approx(-2e-15, rel=0.03)
    assert q[1] == 0.0


def test_cycle_charges_window_past_record_fails():
    t = axis(PER)
    with pytest.raises(MeasureError):
        cycle_charges(t, np.zeros_like(t), [0.5 * PER], PER)


# zero of the charge

def test_linear_zero_known_and_order_free():
    x = np.array([-15, 15]) * PS
    y = 0.2e-15 / PS * (x - 7 * PS)
    z, res = linear_zero(x, y)
    assert z == pytest.approx(7 * PS, abs=1e-6 * PS)
    assert res == pytest.approx(0, abs=1e-12)
    z2, _ = linear_zero(x[::-1], y[::-1])
    assert z2 == pytest.approx(z, abs=1e-6 * PS)


def test_linear_zero_extrapolates_and_reports_bend():
    x = np.array([-15, 0, 15]) * PS
    y = np.array([-1.0, 1.0, 2.0])
    z, res = linear_zero(x, y)
    assert z == pytest.approx(-7.5 * PS, rel=1e-6)
    assert res > 0.05


def test_linear_zero_bad_input_fails():
    with pytest.raises(MeasureError):
        linear_zero([1.0], [1.0])
    with pytest.raises(MeasureError, match="equal"):
        linear_zero([1.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="flat"):
        linear_zero([0.0, 1.0], [2.0, 2.0])
    with pytest.raises(MeasureError):
        linear_zero([0.0, 1.0], [0.0, np.nan])


# ripple and spur

def test_ripple_amplitude_known_with_drift_and_harmonic():
    f = 500e6
    t = np.sort(np.concatenate([np.linspace(0, 8 * NS, 3001), np.linspace(3 * NS, 3.3 * NS, 500)]))
    v = 0.6 + 2e-3 * t / NS + 1e-3 * np.sin(2 * np.pi * f * t + 0.4) + 0.5e-3 * np.cos(4 * np.pi * f * t)
    assert ripple_amplitude(t, v, f, 1 * NS, 3) == pytest.approx(1e-3, rel=1e-3)
    assert ripple_amplitude(t, 2 * v, f, 1 * NS, 3) == pytest.approx(2e-3, rel=1e-3)


def test_ripple_amplitude_bad_window_fails():
    t = np.linspace(0, 4 * NS, 1001)
    v = np.sin(2 * np.pi * 500e6 * t)
    with pytest.raises(MeasureError, match="outside"):
        ripple_amplitude(t, v, 500e6, 1 * NS, 3)
    with pytest.raises(MeasureError, match="whole number"):
        ripple_amplitude(t, v, 500e6, 0.0, 1.5)


def test_spur_known_answer():
    assert spur_dbc(1e9, 1e-3, 500e6) == pytest.approx(-60.0, abs=1e-9)
    assert spur_dbc(1e9, 2e-3, 500e6) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-9)


def test_spur_bad_input_fails():
    for args in ((1e9, 0.0, 500e6), (-1e9, 1e-3, 500e6), (1e9, 1e-3, 0.0), (1e9, "x", 500e6)):
        with pytest.raises(MeasureError):
            spur_dbc(*args)


# the network behind a pin

NET = """* two cells
.subckt osc vctrl band tank_p tank_n vcc vss
xr1 a vctrl vss rppd w=0.5u l=38u
xr2 b vctrl vss rppd w=0.5u l=38u
xm1 a t a vss sg13_lv_nmos w=3u l=0.2u
+ ng=2
xc1 tank_p a cap_cmim w=4u l=4u
xc2 tank_n b cap_cmim w=4u l=4u
xrl vcc t vss rppd w=0.5u l=80u $ tap
xs tank_p band tank_n vss sg13_lv_nmos w=3u l=0.13u
xw1 vctrl vss cparasitic c=8f
xw2 band vss cparasitic c=5f
.ends osc
.subckt other x vss
xw x vss cparasitic c=1f
.ends other
"""


def test_network_from_known():
    ports, lines = network_from(NET, "osc", "vctrl", {"vss", "vcc", "tank_p", "tank_n"})
    assert ports == ["vctrl", "band", "tank_p", "tank_n", "vcc", "vss"]
    names = sorted(ln.split()[0] for ln in lines)
    assert names == ["xc1", "xc2", "xm1", "xr1", "xr2", "xrl", "xw1"]
    assert any("ng=2" in ln for ln in lines)


def test_network_from_missing_fails():
    with pytest.raises(MeasureError, match="definitions"):
        network_from(NET, "vco", "vctrl", {"vss"})
    with pytest.raises(MeasureError, match="no port"):
        network_from(NET, "osc", "ctl", {"vss"})
    with pytest.raises(MeasureError, match="no .ends"):
        network_from(NET[:NET.index(".ends osc")], "osc", "vctrl", {"vss"})
    with pytest.raises(MeasureError, match="cannot read"):
        network_from(NET.replace("xw1 vctrl", "bw1 vctrl"), "osc", "vctrl", {"vss"})
