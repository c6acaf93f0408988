import json

import numpy as np
import pytest

from model.params import LoopParams, dac_scale
from model.zdomain import LinearLoop, linear_loop, tuning_modes


def textbook(icp=100e-6, kvco=1e9, n=32, r=5e3, c1=40e-12):
    """Type-II loop with a zero: wn^2 = Icp Kvco / (N C1), zeta = R C1 wn / 2."""
    wn = np.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * wn / 2
    bw = wn * np.sqrt(1 + 2 * zeta**2 + np.sqrt((1 + 2 * zeta**2) ** 2 + 1)) / (2 * np.pi)
    x = 2 * zeta**2 + np.sqrt(4 * zeta**4 + 1)
    pm = np.degrees(np.arctan(2 * zeta * np.sqrt(x)))
    return bw, pm


# bandwidth and phase margin against the closed forms

@pytest.mark.parametrize("r, c1", [(5e3, 40e-12), (2e3, 40e-12), (10e3, 20e-12)])
def test_textbook_bandwidth_and_margin(r, c1):
    bw, pm = textbook(r=r, c1=c1)
    # no C2 to speak of and a reference far above the loop: the continuous second order
    loop = LinearLoop(100e-6, 1e9, 32, r, c1, 1e-18, 1e12)
    assert loop.bw_hz() == pytest.approx(bw, rel=2e-3)
    assert loop.pm_deg() == pytest.approx(pm, abs=0.2)


def test_bandwidth_follows_the_loop_gain():
    slow = LinearLoop(50e-6, 1e9, 32, 5e3, 40e-12, 1e-18, 1e12)
    fast = LinearLoop(200e-6, 1e9, 32, 5e3, 40e-12, 1e-18, 1e12)
    assert fast.bw_hz() / slow.bw_hz() == pytest.approx(
        textbook(icp=200e-6)[0] / textbook(icp=50e-6)[0], rel=5e-3)
    assert fast.bw_hz() > 2.5 * slow.bw_hz()


def test_sampling_costs_margin():
    held = LinearLoop(136e-6, 1e9, 32, 4.6e3, 40e-12, 2.7e-12, 500e6)
    fast = LinearLoop(136e-6, 1e9, 32, 4.6e3, 40e-12, 2.7e-12, 500e9)
    late = LinearLoop(136e-6, 1e9, 32, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=1e-9)
    assert held.pm_deg() < fast.pm_deg()
    assert late.pm_deg() < held.pm_deg() - 1.0


def test_sampled_loop_is_the_continuous_one_at_low_frequency():
    loop = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=200e-12)
    f = np.array([1e4, 1e5, 1e6])
    ratio = loop.open_loop(f) / loop.continuous(f, delay=loop.t_div)
    assert np.allclose(np.abs(ratio), 1, atol=1e-3)
    assert np.allclose(np.angle(ratio), 0, atol=1e-3)


def test_closed_loop_pair():
    loop = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6)
    f = np.geomspace(1e4, 2e8, 50)
    assert np.allclose(loop.closed_loop(f) + loop.error_transfer(f), 1)


def test_step_response_settles_with_the_right_sign():
    loop = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=200e-12)
    e = loop.step_response(-170e-12, 400)
    assert e[0] == -170e-12
    assert -170e-12 < e[1] < e[0] + 5e-12
    assert abs(e[-1]) < 2e-12


def test_linear_loop_rejects_garbled_figures():
    with pytest.raises(ValueError):
        LinearLoop(-1e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6)
    with pytest.raises(ValueError):
        LinearLoop(136e-6, 1e9, 31, 4.6e3, float("nan"), 2.7e-12, 500e6)
    with pytest.raises(ValueError):
        LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=3e-9)


# block figures

def test_typical_lock_points():
    p = LoopParams.typical()
    for n in (31, 32):
        band, v = p.lock_point(n)
        assert p.f_vco(band, v) == pytest.approx(n * p.fref, rel=1e-9)
        assert p.v_lo < v < p.v_hi
        assert 0.8e9 < p.kvco(band, v) < 1.2e9


def test_typical_loop_sits_in_the_window():
    p = LoopParams.typical()
    for n in (31, 32):
        loop = linear_loop(p, n)
        assert 3e6 < loop.bw_hz() < 6e6
        assert loop.pm_deg() > 55


def test_dac_scale():
    assert dac_scale(0) == 0.75
    assert dac_scale(4) == 1.0
    assert dac_scale(7) == pytest.approx(19 / 16)


def test_json_round_trip(tmp_path):
    p = LoopParams.typical()
    path = tmp_path / "p.json"
    p.to_json(path)
    q = LoopParams.from_json(path)
    assert q == p
    assert q.cp_default == {31: 2, 32: 2}


@pytest.mark.parametrize("key", ["r", "tune_f", "t_div", "icp"])
def test_missing_block_figure_fails(tmp_path, key):
    d = LoopParams.typical().to_dict()
    del d[key]
    with pytest.raises(ValueError, match=key):
        LoopParams.from_dict(d)


@pytest.mark.parametrize("key, value", [
    ("r", -4.6e3), ("c1", float("nan")), ("c2", "2.7p"), ("t_reset", 0.0),
    ("icp", [136e-6] * 7), ("tune_v", [0.3, 0.2, 0.4, 0.5]), ("cp_default", {"31": 9}),
])
def test_garbled_block_figure_fails(key, value):
    d = LoopParams.typical().to_dict()
    d[key] = value
    with pytest.raises(ValueError):
        LoopParams.from_dict(d)


def test_garbled_tuning_table_fails(tmp_path):
    d = LoopParams.typical().to_dict()
    d["tune_f"][3][4] = d["tune_f"][3][2]
    with pytest.raises(ValueError, match="rising"):
        LoopParams.from_dict(d)
    d = LoopParams.typical().to_dict()
    d["tune_f"] = [[f / 1e9 for f in row] for row in d["tune_f"]]
    with pytest.raises(ValueError, match="Hz"):
        LoopParams.from_dict(d)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(LoopParams.typical().to_dict())[:-40])
    with pytest.raises(ValueError):
        LoopParams.from_json(path)


def test_unknown_figure_fails():
    d = LoopParams.typical().to_dict()
    d["kvco"] = 1e9
    with pytest.raises(ValueError, match="kvco"):
        LoopParams.from_dict(d)


# the VCO's tuning port

def test_port_modes_carry_the_charge():
    # a charge into vctrl lifts vctrl at once by Q / C2 and the tuning node not at all, and
    # settles on C1 + C2 + Ct
    plain = tuning_modes(2.25e3, 90e-12, 5.5e-12)
    assert sum(a for a, _ in plain) == pytest.approx(1 / 5.5e-12, rel=1e-9)
    port = tuning_modes(2.25e3, 90e-12, 5.5e-12, 1e-9, 0.4e-12)
    assert abs(sum(a for a, _ in port)) < 1e-6 / 5.5e-12
    assert port[0] == (pytest.approx(1 / 95.9e-12, rel=1e-9), 0.0)
    assert min(mu for _, mu in port) == pytest.approx(-1 / 1e-9 * (1 + 0.4 / 5.5), rel=0.02)


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
def test_port_lag_in_the_open_loop(tau):
    plain = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=200e-12)
    port = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=200e-12,
                      tau_tune=tau)
    f = np.array([2e6, 10e6])
    ratio = port.open_loop(f) / plain.open_loop(f)
    want = 1 / (1 + 2j * np.pi * f * tau)
    assert np.max(np.abs(ratio - want)) < 2e-3
    assert port.pm_deg() < plain.pm_deg() - np.degrees(np.arctan(2 * np.pi * 2e6 * tau))


def test_port_load_takes_from_the_proportional_kick():
    # a port of 1 pF behind a lag far shorter than a period only adds to C2
    loaded = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, tau_tune=1e-13,
                        c_tune=1e-12)
    wider = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 3.7e-12, 500e6)
    f = np.geomspace(1e5, 1e8, 7)
    assert np.max(np.abs(loaded.open_loop(f) / wider.open_loop(f) - 1)) < 1e-3
    assert loaded.kick(2e-9) == pytest.approx(wider.kick(2e-9), rel=1e-3)


def test_resistor_noise_through_the_port():
    loop = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, tau_tune=1e-9,
                      c_tune=0.4e-12)
    f = 20e6
    s = 2j * np.pi * f
    # the noise voltage in series with R divides onto C2 and the port, and the port lags it
    y_port = s * 0.4e-12 / (1 + s * 1e-9)
    z_shunt = 1 / (s * 2.7e-12 + y_port)
    vt = z_shunt / (4.6e3 + 1 / (s * 40e-12) + z_shunt) / (1 + s * 1e-9)
    want = 2 * np.pi * 1e9 / s * vt * loop.error_transfer(f)
    assert loop.resistor_transfer(f) == pytest.approx(want, rel=1e-9)


@pytest.mark.parametrize("tau, c", [(-1e-9, 0.0), (float("nan"), 0.0), (0.0, 0.4e-12),
                                    (1e-9, -0.4e-12)])
def test_garbled_port_fails(tau, c):
    with pytest.raises(ValueError):
        LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, tau_tune=tau, c_tune=c)
    d = LoopParams.typical().to_dict()
    d.update(tau_tune=tau, c_tune=c)
    with pytest.raises(ValueError):
        LoopParams.from_dict(d)


def test_linear_loop_takes_the_port_from_the_figures():
    p = LoopParams.typical()
    loop = linear_loop(p, 31)
    assert (loop.tau_tune, loop.c_tune) == (p.tau_tune, p.c_tune)
    assert p.tau_tune > 0 and p.c_tune > 0


def test_pfd_delay_adds_to_the_divider_delay():
    split = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=200e-12,
                       t_pfd=300e-12, tau_tune=1e-9)
    joined = LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=500e-12,
                        tau_tune=1e-9)
    f = np.geomspace(1e5, 2e8, 9)
    assert np.max(np.abs(split.open_loop(f) - joined.open_loop(f))) < 1e-12
    assert split.pm_deg() < LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6,
                                       t_div=200e-12, tau_tune=1e-9).pm_deg() - 0.2
    with pytest.raises(ValueError):
        LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_div=1e-9, t_pfd=1.1e-9)
    with pytest.raises(ValueError):
        LinearLoop(136e-6, 1e9, 31, 4.6e3, 40e-12, 2.7e-12, 500e6, t_pfd=-1e-12)


@pytest.mark.parametrize("t_pfd", [-1e-12, float("nan"), 1.9e-9])
def test_garbled_pfd_delay_fails(t_pfd):
    d = LoopParams.typical().to_dict()
    d["t_pfd"] = t_pfd
    with pytest.raises(ValueError):
        LoopParams.from_dict(d)
