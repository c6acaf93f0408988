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


# the VCO's tuning port

def test_lag_of_a_ramp_trails_it_by_tau():
    t = np.concatenate([np.linspace(0, 5e-9, 700), np.linspace(5e-9, 20e-9, 300)[1:]])
    v = 0.5 + 1e7 * t
    out = fit.lagged(t, v, 1.5e-9)
    assert out[0] == 0.5
    assert out[-1] == pytest.approx(0.5 + 1e7 * (20e-9 - 1.5e-9), abs=1e-6)
    assert np.array_equal(fit.lagged(t, v, 0.0), v)


def port_record(tau=1e-9, kvco=1e9, c_port=0.4e-12, drift=2e14, step=40e-3, t_stop=6.5e-9):
    """A tank whose frequency follows vctrl through a lag tau, vctrl stepping at 1.8 ns, and
    the current the port takes."""
    t = np.linspace(0, t_stop, int(t_stop / 1e-12) + 1)
    ts, v0 = 1.8e-9, 0.52
    after = np.clip(t - ts, 0, None)
    vctrl = v0 + step * (t > ts)
    lag = step * (-np.expm1(-after / tau))
    phase = 15.5e9 * t + 0.5 * drift * t**2 + kvco * (step * after - lag * tau)
    current = np.where(t > ts, c_port * step / tau * np.exp(-after / tau), 0.0)
    return t, 0.5 * np.sin(2 * np.pi * phase), vctrl, current


@pytest.mark.parametrize("tau", [0.5e-9, 1e-9, 2e-9])
def test_tuning_port_recovers_lag_gain_and_charge(tau):
    tau_got, k, c, rms = fit.tuning_port(*port_record(tau=tau), 0.8e-9, 1.8e-9)
    assert tau_got == pytest.approx(tau, abs=10e-12)
    assert k == pytest.approx(1e9, rel=2e-3)
    assert c == pytest.approx(0.4e-12, abs=0.005e-12)
    assert rms < 1e-4


def test_tuning_port_sees_no_lag_in_a_prompt_tank():
    tau_got, k, _, _ = fit.tuning_port(*port_record(tau=1e-13), 0.8e-9, 1.8e-9)
    assert tau_got < 20e-12
    assert k == pytest.approx(1e9, rel=2e-3)


@pytest.mark.parametrize("mangle", ["falling", "no step", "nan", "short", "late start",
                                    "stopped tank"])
def test_tuning_port_refuses_garbled_runs(mangle):
    t, tank, vctrl, current = port_record(kvco=-1e9 if mangle == "falling" else 1e9,
                                          step=0.0 if mangle == "no step" else 40e-3)
    t_from = 0.8e-9
    if mangle == "nan":
        tank[300] = np.nan
    elif mangle == "short":
        t, tank, vctrl, current = t[:1900], tank[:1900], vctrl[:1900], current[:1900]
    elif mangle == "late start":
        t_from = 2e-9
    elif mangle == "stopped tank":
        tank = np.where(t > 3e-9, 0.0, tank)
    with pytest.raises(MeasureError):
        fit.tuning_port(t, tank, vctrl, current, t_from, 1.8e-9)


# the PFD's delay

def pfd_record(d_up=200e-12, d_dn=230e-12, late=0.0):
    t = np.linspace(0, 6e-9, 6001)

    def square(delay, high=1.2):
        phase = ((t - 0.5e-9 - delay) % 2e-9) < 1e-9
        return np.where(t > 0.5e-9 + delay, high * phase, 0.0)

    ref, fb = square(0.0), square(late)
    upb = 1.2 - square(d_up) * (((t - 0.5e-9 - d_up) % 2e-9) < 0.15e-9)
    dn = square(late + d_dn) * (((t - 0.5e-9 - late - d_dn) % 2e-9) < 0.15e-9)
    return t, ref, fb, upb, dn


def test_pfd_delay_reads_each_side():
    up, dn = fit.pfd_delay(*pfd_record(), 1.2, 1.25e-9, 5.25e-9)
    assert up == pytest.approx(200e-12, abs=1.5e-12)
    assert dn == pytest.approx(230e-12, abs=1.5e-12)
    up, dn = fit.pfd_delay(*pfd_record(d_up=230e-12, d_dn=200e-12), 1.2, 1.25e-9, 5.25e-9)
    assert (up, dn) == (pytest.approx(230e-12, abs=1.5e-12), pytest.approx(200e-12, abs=1.5e-12))


def test_pfd_delay_refuses_a_pump_that_never_turns_on():
    t, ref, fb, upb, dn = pfd_record()
    with pytest.raises(MeasureError):
        fit.pfd_delay(t, ref, fb, upb, np.zeros_like(dn), 1.2, 1.25e-9, 5.25e-9)
    with pytest.raises(MeasureError):
        fit.pfd_delay(t, ref, fb, upb, dn, 1.2, 5.3e-9, 5.9e-9)


# settling figures

@pytest.mark.parametrize("final, start, ratio", [(12.8e-15, 13.9e-15, 0.45),
                                                 (-8.2e-15, -8.8e-15, 0.6),
                                                 (260.1e-12, 254.9e-12, 0.72)])
def test_settled_finds_where_a_geometric_sequence_goes(final, start, ratio):
    x = final + (start - final) * ratio ** np.arange(4)
    value, r = fit.settled(x[1:], resolution=abs(final) * 1e-6)
    assert value == pytest.approx(final, abs=abs(final) * 1e-9)
    assert r == pytest.approx(ratio, rel=1e-6)
    # the last value alone falls short by more than half its last step
    assert abs(x[-1] - final) > 0.5 * abs(x[-1] - x[-2])


def test_settled_follows_a_ringing_sequence():
    final = 23.1e-15
    x = final + (22.8e-15 - final) * (-0.4) ** np.arange(4)
    value, r = fit.settled(x[1:], resolution=0.001e-15)
    assert value == pytest.approx(final, abs=0.001e-15)
    assert r == pytest.approx(-0.4, abs=1e-6)


def test_settled_takes_a_settled_value():
    value, r = fit.settled([2.50e-15, 2.49e-15, 2.4901e-15], resolution=0.02e-15)
    assert value == 2.4901e-15 and r == 0.0


@pytest.mark.parametrize("values", [[1.0, 2.0, 1.0], [1.0, 2.0, 3.0], [1.0, 2.0],
                                    [1.0, np.nan, 2.0], [1.0, 1.5, 1.95]])
def test_settled_refuses_what_does_not_settle(values):
    with pytest.raises(MeasureError):
        fit.settled(values, resolution=1e-3)


# div4 delay
def div4_record(delay, t_stop=20e-9, period=2e-9, high=0.6e-9, vdd=1.2):
    """fb rising every period from 0.5 ns and high for `high`, and a Gray count on q_i, q_q
    that steps `delay` after each rising fb edge; every edge a 20 ps ramp centred on its time."""
    t = np.arange(0.0, t_stop, 1e-12)

    def wave(edges, start):
        x, y, level = [0.0], [start], start
        for e in edges:
            x += [e - 10e-12, e + 10e-12]
            y += [level, 1 - level]
            level = 1 - level
        x.append(t_stop)
        y.append(level)
        return vdd * np.interp(t, x, y)

    rises = np.arange(0.5e-9, t_stop - period, period)
    fb = wave(np.sort(np.concatenate([rises, rises + high])), 0)
    steps = rises + delay
    return t, fb, wave(steps[0::2], 0), wave(steps[1::2], 0)


def test_div4_delay_from_the_rising_clock():
    t, fb, q_i, q_q = div4_record(264e-12)
    d = fit.div4_delays(t, fb, q_i, q_q, 1.2, 12e-9)
    assert d.size == 3
    assert np.all(np.abs(d - 264e-12) < 0.5e-12)


def test_div4_delay_refuses_an_edge_far_from_its_clock():
    t, fb, q_i, q_q = div4_record(1.2e-9)
    with pytest.raises(MeasureError, match="half a period"):
        fit.div4_delays(t, fb, q_i, q_q, 1.2, 12e-9)


def test_div4_delay_refuses_a_stopped_divider():
    t, fb, q_i, q_q = div4_record(264e-12)
    with pytest.raises(MeasureError, match="output edges"):
        fit.div4_delays(t, fb, np.zeros_like(t), np.full_like(t, 1.2), 1.2, 12e-9)
