import dataclasses

import numpy as np
import pytest

from model import fit
from model.params import LoopParams
from model.timeloop import Loop
from model.zdomain import linear_loop
from pllmeas.wave import MeasureError


def impedance(f, r, c1, c2, r_bias=np.inf):
    s = 2j * np.pi * f
    y = s * c2 + s * c1 / (1 + s * r * c1) + 1 / r_bias
    return 1 / y


F = np.geomspace(1e4, 1e9, 51)


# filter

@pytest.mark.parametrize("r, c1, c2", [(4.6e3, 40e-12, 2.7e-12), (2.3e3, 80e-12, 1.2e-12),
                                       (9.2e3, 20e-12, 5.4e-12)])
def test_filter_fit_recovers_its_elements(r, c1, c2):
    got = fit.filter_from_impedance(F, impedance(F, r, c1, c2, 1e9), 1e9)
    assert got[0] == pytest.approx(r, rel=1e-4)
    assert got[1] == pytest.approx(c1, rel=1e-4)
    assert got[2] == pytest.approx(c2, rel=1e-4)
    assert got[3] < 1e-6


def test_filter_fit_needs_the_bias_resistor():
    with pytest.raises(MeasureError, match="misfit"):
        fit.filter_from_impedance(F, impedance(F, 4.6e3, 40e-12, 2.7e-12, 1e5))


@pytest.mark.parametrize("mangle", ["nan", "short", "inductive", "unsorted"])
def test_filter_fit_refuses_garbled_input(mangle):
    f, z = F.copy(), impedance(F, 4.6e3, 40e-12, 2.7e-12)
    if mangle == "nan":
        z[7] = np.nan
    elif mangle == "short":
        f, z = f[:3], z[:3]
    elif mangle == "inductive":
        z = np.conj(z)
    elif mangle == "unsorted":
        f = f[::-1]
    with pytest.raises(MeasureError):
        fit.filter_from_impedance(f, z)


# pump

def test_pump_gain_sides():
    eff, up, dn = fit.pump_gain(15e-15, 1e-15, -11e-15, 100e-12)
    assert up == pytest.approx(140e-6)
    assert dn == pytest.approx(120e-6)
    assert eff == pytest.approx(130e-6)


def test_pump_gain_refuses_the_wrong_sign():
    with pytest.raises(MeasureError):
        fit.pump_gain(-11e-15, 1e-15, 15e-15, 100e-12)


def test_charge_cycles():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where((t % 2e-9) < 0.2e-9, 100e-6, 0.0)
    assert fit.charge_cycles(t, i, 1e-9, 2e-9, 3) == pytest.approx(20e-15, rel=1e-2)
    with pytest.raises(MeasureError):
        fit.charge_cycles(t, i, 1e-9, 2e-9, 6)


# divider delay

def square(t, f, delay, level):
    return level * (np.sin(2 * np.pi * f * (t - delay)) > 0)


def test_divider_delay_follows_the_chain():
    t = np.arange(0, 40e-9, 0.5e-12)
    f = 16e9
    tank = np.sin(2 * np.pi * f * t)
    o1 = np.sin(2 * np.pi * f / 2 * (t - 30e-12))
    # cell 2 falls where clk4 rises; clk4 and fb from that fall on
    o2 = -np.sin(2 * np.pi * f / 4 * (t - 30e-12 - 40e-12))
    clk4 = square(t, f / 4, 30e-12 + 40e-12 + 50e-12, 1.2)
    fb = square(t, f / 32, 30e-12 + 40e-12 + 50e-12 + 60e-12, 1.2)
    mean, spread = fit.divider_delay(t, tank, o1, o2, clk4, fb, 1.2, 5e-9)
    assert mean == pytest.approx(180e-12, abs=1e-12)
    assert spread < 1e-12


def test_divider_delay_needs_edges():
    t = np.arange(0, 10e-9, 1e-12)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError):
        fit.divider_delay(t, np.sin(1e11 * t), flat, flat, flat, flat, 1.2, 1e-9)


# band search and margins

def test_search_band_picks_the_nearest_tap():
    taps = [15.0e9, 15.3e9, 15.6e9, 15.9e9]
    assert fit.search_band(taps, 15.5e9) == 2
    assert fit.search_band(taps, 15.4e9) == 1
    with pytest.raises(MeasureError):
        fit.search_band(taps[::-1], 15.5e9)


def test_margin_takes_the_nearer_limit():
    assert fit.margin(4.0, 3, 6) == pytest.approx(1.0)
    assert fit.margin(5.5, 3, 6) == pytest.approx(0.5)
    assert fit.margin(6.5, 3, 6) == pytest.approx(-0.5)
    assert fit.margin(50, lo=55) == pytest.approx(-5)


# the measured charge curve in the model

def curved(scale=1.0):
    e = [-170e-12, -60e-12, -15e-12, 0.0, 15e-12, 60e-12, 170e-12]
    q = [x * scale for x in (-24e-15, -9.8e-15, -2.1e-15, 1.4e-15, 5.0e-15, 14e-15, 28.8e-15)]
    return dataclasses.replace(LoopParams.typical(), charge_e=e, charge_q=q, charge_code=5)


def test_curve_sets_gain_and_static_error():
    p = curved()
    assert p.static_error() == pytest.approx(-6e-12, abs=0.1e-12)
    assert p.pump_gain(5) == pytest.approx(3.5e-15 / 15e-12)
    assert p.pump_gain(4) == pytest.approx(p.pump_gain(5) * p.icp[4] / p.icp[5])
    assert p.pump_charge(400e-12, 5) == pytest.approx(28.8e-15 + p.icp[5] * 230e-12)


def test_curve_gain_raises_the_bandwidth():
    plain = linear_loop(dataclasses.replace(LoopParams.typical(), charge_e=None, charge_q=None,
                                            charge_code=None), 31, cp_code=5)
    steep = linear_loop(curved(), 31, cp_code=5)
    assert steep.icp == pytest.approx(233.3e-6, rel=1e-3)
    assert steep.bw_hz() > 1.4 * plain.bw_hz()


def test_comparison_delivers_the_curve_charge():
    p = curved()
    loop = Loop.locked(p, 31, 60e-12)
    q0 = p.c1 * loop.v1 + p.c2 * loop.v2
    loop.advance_to(p.tref + 0.6e-9)
    assert not loop.up and not loop.dn
    assert p.c1 * loop.v1 + p.c2 * loop.v2 - q0 == pytest.approx(14e-15, rel=1e-6)


def test_time_model_settles_at_the_static_error():
    p = curved()
    loop = Loop.locked(p, 31, -100e-12)
    loop.advance_to(3e-6)
    assert loop.phase_err_s == pytest.approx(p.static_error(), abs=0.2e-12)


def test_garbled_curve_fails():
    d = curved().to_dict()
    d["charge_q"] = d["charge_q"][::-1]
    with pytest.raises(ValueError):
        LoopParams.from_dict(d)
    d = curved().to_dict()
    d["charge_code"] = None
    with pytest.raises(ValueError):
        LoopParams.from_dict(d)
    d = curved().to_dict()
    d["charge_q"] = [abs(x) + 1e-15 * k for k, x in enumerate(d["charge_q"])]
    with pytest.raises(ValueError):
        LoopParams.from_dict(d)
