import dataclasses

import numpy as np
import pytest

from model.params import LoopParams
from model.timeloop import Loop
from model.zdomain import linear_loop

TREF = 2e-9


def plain():
    """Typical figures with a pump of plain current pulses."""
    return dataclasses.replace(LoopParams.typical(), charge_e=None, charge_q=None,
                               charge_code=None)


def linear_params(icp, r, c1, c2, kvco=1e9):
    """Plain pump figures with straight tuning lines of slope kvco, 250 MHz apart."""
    p = plain()
    v = np.array(p.tune_v)
    table = [list(15.0e9 + 250e6 * b + kvco * (v - 0.6)) for b in range(8)]
    return dataclasses.replace(p, tune_f=table, icp=[icp] * 8, r=r, c1=c1, c2=c2, t_div=0.0)


def errors(loop, cycles):
    out = []
    for k in range(1, cycles + 1):
        loop.advance_to(k * TREF + TREF / 2)
        out.append(loop.phase_err_s)
    return np.array(out)


def second_order_error(e0, wn, zeta, t):
    wd = wn * np.sqrt(1 - zeta**2)
    return e0 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))


# step responses

def slow_loop(scale=1.0):
    wn, zeta, n, c1, kv = 2 * np.pi * 0.3e6, 0.8, 32, 200e-12, 1e9
    icp = wn**2 * n * c1 / kv
    r = 2 * zeta / (wn * c1)
    return linear_params(icp * scale, r, c1, 0.1e-12, kv), wn, zeta


def test_step_matches_the_second_order_response():
    p, wn, zeta = slow_loop()
    loop = Loop.locked(p, 32, -100e-12)
    e = errors(loop, 1600)
    t = np.arange(1600) * TREF
    want = second_order_error(-100e-12, wn, zeta, t)
    assert np.max(np.abs(e - want)) < 0.03 * 100e-12


def test_step_tells_a_loop_twice_as_fast():
    p, wn, zeta = slow_loop(scale=2.0)
    e = errors(Loop.locked(p, 32, -100e-12), 1600)
    want = second_order_error(-100e-12, wn, zeta, np.arange(1600) * TREF)
    assert np.max(np.abs(e - want)) > 0.1 * 100e-12


@pytest.mark.parametrize("n", [31, 32])
def test_time_model_agrees_with_the_sampled_linear_loop(n):
    p = plain()
    want = linear_loop(p, n).step_response(-170e-12, 250)
    e = errors(Loop.locked(p, n, -170e-12), 250)
    assert np.max(np.abs(e - want)) < 0.03 * 170e-12


@pytest.mark.parametrize("err, sign", [(60e-12, 1), (-60e-12, -1)])
def test_late_feedback_raises_vctrl(err, sign):
    p = LoopParams.typical()
    loop = Loop.locked(p, 31, err)
    v0 = loop.vctrl
    loop.advance_to(1.5 * TREF + 0.4e-9)
    assert sign * (loop.vctrl - v0) > 1e-3


# controls

@pytest.mark.parametrize("n", [31, 32])
def test_held_loop_divides_by_its_ratio(n):
    p = LoopParams.typical()
    loop = Loop(p, n, band=4, vctrl=0.5, loop_open=False, hold=True)
    edges = np.array(loop.advance_to(200e-9))
    period = np.diff(edges)
    f = p.f_vco(4, 0.5)
    assert np.allclose(period, n / f, rtol=1e-9)
    assert loop.vctrl == pytest.approx(0.5, abs=1e-12)


def test_open_loop_settles_at_the_tap():
    p = LoopParams.typical()
    loop = Loop(p, 31, band=3, vctrl=0.4, loop_open=True, hold=True)
    # c1 charges through r and the tap in series
    tau = (p.r + p.r_tap) * (p.c1 + p.c2)
    loop.advance_to(tau / 2)
    assert 0.4 < loop.vctrl < p.v_tap - 0.05 * (p.v_tap - 0.4)
    loop.advance_to(15 * tau)
    assert loop.vctrl == pytest.approx(p.v_tap, abs=1e-4)


def test_lost_reference_drives_vctrl_to_the_compliance_floor():
    p = LoopParams.typical()
    loop = Loop.locked(p, 31, 0.0)
    loop.advance_to(20 * TREF)
    loop.set_reference(False)
    loop.advance_to(200e-9)
    assert loop.dn and not loop.up
    assert loop.vctrl == pytest.approx(p.v_lo, abs=1e-6)
    loop.advance_to(400e-9)
    assert loop.vctrl >= p.v_lo - 1e-9


def test_acquisition_with_cycle_slips():
    p = LoopParams.typical()
    band, v_lock = p.lock_point(31)
    loop = Loop(p, 31, band=band, vctrl=p.v_hi, loop_open=False, hold=False)
    errs = []
    for k in range(1, 2001):
        loop.advance_to(k * TREF + TREF / 2)
        errs.append(loop.phase_err_s)
    errs = np.array(errs)
    assert np.max(np.abs(errs[:200])) > 0.45 * TREF
    assert np.max(np.abs(errs[-100:] - p.static_error())) < 1e-12
    assert loop.vctrl == pytest.approx(v_lock, abs=1e-4)


def test_drift_moves_the_lock_point():
    p = LoopParams.typical()
    band, v_lock = p.lock_point(32)
    loop = Loop.locked(p, 32, 0.0)
    loop.set_drift_hz(20e6)
    loop.advance_to(3e-6)
    assert loop.vctrl == pytest.approx(v_lock - 20e6 / p.kvco(band, v_lock), abs=2e-3)
    assert loop.phase_err_s == pytest.approx(p.static_error(), abs=1e-12)


def test_bad_controls_fail():
    p = LoopParams.typical()
    with pytest.raises(ValueError):
        Loop(p, 30)
    loop = Loop(p, 31)
    with pytest.raises(ValueError):
        loop.set_controls(8, 4, True, True)
    with pytest.raises(ValueError):
        loop.set_controls(3, -1, True, True)
    with pytest.raises(ValueError):
        Loop.locked(p, 31, 2.5e-9)


# the VCO's tuning port

def with_port(tau, c_port):
    """Plain pump figures with the given port and no PFD delay."""
    return dataclasses.replace(plain(), tau_tune=tau, c_tune=c_port, t_pfd=0.0)


def bare():
    return with_port(0.0, 0.0)


def test_tuning_node_follows_vctrl_by_its_lag():
    loop = Loop(with_port(1e-9, 0.0), 31, band=3, vctrl=0.6, loop_open=False, hold=True)
    loop.vt = 0.5
    loop.advance_to(1e-9)
    assert loop.v_tune == pytest.approx(0.6 - 0.1 / np.e, abs=1e-6)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-9)


def test_tuning_port_takes_its_share_of_the_charge():
    p = with_port(1e-9, 0.4e-12)
    loop = Loop(p, 31, band=3, vctrl=0.6, loop_open=False, hold=True)
    loop.vt = 0.0
    loop.advance_to(300e-9)
    want = 0.6 * (p.c1 + p.c2) / (p.c1 + p.c2 + 0.4e-12)
    assert loop.vctrl == pytest.approx(want, abs=1e-6)
    assert loop.v_tune == pytest.approx(want, abs=1e-6)


def test_vco_runs_on_the_tuning_node():
    loop = Loop(with_port(1e-9, 0.0), 31, band=3, vctrl=0.6, loop_open=False, hold=True)
    loop.vt = 0.5
    assert loop.f_vco == pytest.approx(loop.tuning.f(0.5), abs=1.0)


@pytest.mark.parametrize("n", [31, 32])
def test_time_model_with_port_agrees_with_the_sampled_linear_loop(n):
    p = with_port(1e-9, 0.4e-12)
    want = linear_loop(p, n).step_response(-170e-12, 250)
    e = errors(Loop.locked(p, n, -170e-12), 250)
    assert np.max(np.abs(e - want)) < 0.03 * 170e-12
    # the port's own part of the first ten corrections, in both forms
    e_bare = errors(Loop.locked(bare(), n, -170e-12), 10)
    bare_linear = linear_loop(bare(), n).step_response(-170e-12, 10)
    assert np.max(np.abs((e[:10] - e_bare) - (want[:10] - bare_linear))) < 0.06e-12
    assert np.max(np.abs(e[:10] - e_bare)) > 0.3e-12


def test_port_slows_the_first_corrections():
    plainer = Loop.locked(bare(), 31, 80e-12)
    lagged = Loop.locked(with_port(1e-9, 0.0), 31, 80e-12)
    first = [errors(x, 2) for x in (plainer, lagged)]
    step_plain = first[0][1] - first[0][0]
    step_lag = first[1][1] - first[1][0]
    assert step_plain < 0 and step_lag < 0
    assert 0.3 < step_lag / step_plain < 0.75


# the PFD's delay

def test_pump_waits_for_the_pfd():
    p = dataclasses.replace(bare(), t_pfd=200e-12)
    loop = Loop.locked(p, 31, 60e-12)
    v0 = loop.vctrl
    loop.advance_to(TREF + 150e-12)
    assert loop.vctrl == pytest.approx(v0, abs=1e-9)
    loop.advance_to(TREF + 250e-12)
    assert loop.vctrl - v0 > 1e-3
    loop.advance_to(1.5 * TREF)
    assert loop.phase_err_s == pytest.approx(60e-12, abs=0.01e-12)


def test_time_model_with_pfd_delay_agrees_with_the_sampled_linear_loop():
    p = dataclasses.replace(with_port(1e-9, 0.4e-12), t_pfd=200e-12)
    want = linear_loop(p, 31).step_response(-170e-12, 250)
    e = errors(Loop.locked(p, 31, -170e-12), 250)
    assert np.max(np.abs(e - want)) < 0.03 * 170e-12
    e_prompt = errors(Loop.locked(with_port(1e-9, 0.4e-12), 31, -170e-12), 10)
    assert np.max(np.abs(e[:10] - e_prompt)) > 0.1e-12
