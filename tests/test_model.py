import json

import numpy as np
import pytest

from model.params import LoopParams, dac_scale
from model.zdomain import LinearLoop, linear_loop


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
