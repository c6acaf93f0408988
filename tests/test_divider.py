"""Tests of pllmeas.divider on edge lists with known answers."""

import numpy as np
import pytest

from pllmeas.divider import (chain_lv_devices, divides, follow_back, high_fractions,
                             modulus_return, period_counts, sample_margin, settle_time)
from pllmeas.wave import MeasureError

F_IN = 15.5e9
T_IN = 1 / F_IN


# period counts

def test_counts_every_period():
    fb = np.cumsum([31, 31, 32, 31]) * T_IN + 1e-9
    got = period_counts(np.concatenate(([0.5e-9], fb)), F_IN, 0.8e-9)
    assert np.allclose(got, [31, 32, 31])


def test_counts_start_after_t_from():
    fb = 1e-9 + np.arange(5) * 31 * T_IN
    fb[1] += 5 * T_IN
    assert np.allclose(period_counts(fb, F_IN, 1.5e-9), [26, 31, 31])


def test_counts_too_few_edges_fail():
    with pytest.raises(MeasureError):
        period_counts([1e-9, 3e-9], F_IN, 0.0)


def test_counts_unsorted_edges_fail():
    with pytest.raises(MeasureError):
        period_counts([3e-9, 1e-9, 5e-9, 7e-9], F_IN, 0.0)


# modulus return

def loop_case(delay, width=258e-12, n=4, spacing=258e-12):
    """Cell 2's output falls every 2 ns; its sampling instants sit 110 ps and then every
    `spacing` after each fall; the modin pulse starts `delay` after the fall."""
    falls = 1e-9 + 2e-9 * np.arange(n)
    rises = np.sort(np.concatenate([falls + 129e-12 + k * spacing for k in range(4)]))
    ck = rises - 19e-12
    clk4 = falls + 80e-12
    m3 = clk4 + 30e-12
    on = falls + delay
    off = on + width
    return falls, rises, ck, clk4, m3, on, off


def test_return_delay_and_margin():
    delays, margin = modulus_return(*loop_case(240e-12), 0.0)
    assert np.allclose(delays, 240e-12)
    # instants at 110 and 368 ps: the start is 130 after one and 128 before the next
    assert margin == pytest.approx(128e-12, abs=1e-15)


def test_return_margin_takes_the_nearest_side_either_way():
    _, early = modulus_return(*loop_case(150e-12), 0.0)
    _, late = modulus_return(*loop_case(330e-12), 0.0)
    assert early == pytest.approx(40e-12, abs=1e-15)
    assert late == pytest.approx(38e-12, abs=1e-15)


def test_return_pulse_caught_twice_is_negative():
    _, margin = modulus_return(*loop_case(200e-12, width=450e-12), 0.0)
    assert margin < 0


def test_return_pulse_caught_by_none_is_negative():
    _, margin = modulus_return(*loop_case(200e-12, width=100e-12), 0.0)
    assert margin == pytest.approx(-68e-12, abs=1e-15)


def test_return_without_modin_fails():
    case = list(loop_case(240e-12))
    case[5] = np.array([0.1e-9])
    case[6] = np.array([0.2e-9])
    with pytest.raises(MeasureError):
        modulus_return(*case, 0.0)


# retiming margin

def test_sample_margin_least_side():
    ck = np.arange(10) * 250e-12
    d = np.array([560e-12, 1050e-12, 1690e-12])
    assert sample_margin(d, ck, 0.0) == pytest.approx(50e-12)
    assert sample_margin(d[::-1], ck, 0.0) == pytest.approx(50e-12)


def test_sample_margin_needs_a_bracketed_change():
    with pytest.raises(MeasureError):
        sample_margin([5e-9], np.arange(4) * 250e-12, 0.0)


# duty

def test_high_fractions():
    rise = np.array([0.0, 250e-12, 500e-12])
    fall = np.array([100e-12, 400e-12])
    assert np.allclose(high_fractions(rise, fall), [0.4, 0.6])


def test_high_fractions_missing_fall_fails():
    with pytest.raises(MeasureError):
        high_fractions([0.0, 250e-12, 500e-12], [100e-12])


# tank to fb

def test_follow_back_chain():
    fb = 10e-9
    clk4 = np.array([9.5e-9, 9.95e-9])
    o2 = np.array([9.3e-9, 9.88e-9])
    tank = np.array([9.8e-9, 9.86e-9, 9.9e-9])
    assert follow_back(fb, [clk4, o2, tank]) == pytest.approx(0.14e-9)


def test_follow_back_missing_stage_fails():
    with pytest.raises(MeasureError):
        follow_back(1e-9, [np.array([0.5e-9]), np.array([0.7e-9])])


# toggle check

def test_divides_by_n():
    period = 1 / 4.8e9
    out = np.arange(6) * 7 * period
    assert divides(out, period, 7, 0.0)
    assert not divides(out, period, 8, 0.0)


def test_divides_one_wrong_period_fails():
    period = 1 / 4.8e9
    out = (1 + np.cumsum([0, 8, 7, 7, 7])) * period
    assert not divides(out, period, 7, 0.0)
    assert divides(out, period, 7, 1.5 * period)


def test_divides_too_few_edges_is_false():
    assert not divides([1e-9], 1e-10, 7, 0.0)


# settling

def test_settle_time_after_the_last_wrong_period():
    fb = 1e-9 + np.cumsum([0, 28, 35, 31, 31, 31, 31]) * T_IN
    assert settle_time(fb, F_IN, 31) == pytest.approx(fb[2], abs=1e-15)


def test_settle_time_all_right_is_the_first_rise():
    fb = 2e-9 + np.arange(5) * 32 * T_IN
    assert settle_time(fb, F_IN, 32) == pytest.approx(2e-9, abs=1e-15)
    assert settle_time(fb, F_IN, 32) != settle_time(fb[1:], F_IN, 32)


def test_settle_time_wrong_ratio_or_last_period_fails():
    fb = 1e-9 + np.arange(6) * 31 * T_IN
    with pytest.raises(MeasureError):
        settle_time(fb, F_IN, 32)
    late = np.append(fb, fb[-1] + 30 * T_IN)
    with pytest.raises(MeasureError):
        settle_time(late, F_IN, 31)


def test_settle_time_too_few_edges_fails():
    with pytest.raises(MeasureError):
        settle_time([1e-9, 3e-9], F_IN, 31)


# thin-oxide devices of the chain's leaves

LEAVES = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xw y vss cparasitic c=1f
.ends inv
.subckt load a vss
xr a vss vss rppd w=0.5u l=2u
.ends load
"""
CHAIN = """
.subckt chain in out vdd vss
xi1 in mid vdd vss inv
xi2 mid out vdd vss inv
xl mid vss load
.ends chain
"""


def test_chain_lv_devices_maps_ports_and_inner_nets():
    devs = dict(chain_lv_devices(LEAVES, CHAIN, "chain", "xc", ["a", "b", "vd", "0"]))
    assert sorted(devs) == ["xc.xi1.xn", "xc.xi1.xp", "xc.xi2.xn", "xc.xi2.xp"]
    assert devs["xc.xi1.xp"] == {"d": "xc.mid", "g": "a", "s": "vd", "b": "vd"}
    assert devs["xc.xi2.xn"] == {"d": "b", "g": "xc.mid", "s": "0", "b": "0"}


def test_chain_lv_devices_unknown_leaf_fails():
    with pytest.raises(MeasureError):
        chain_lv_devices(LEAVES, CHAIN.replace("vss load", "vss loadx"), "chain", "xc",
                         ["a", "b", "vd", "0"])


def test_chain_lv_devices_wrong_nets_or_no_lv_fails():
    with pytest.raises(MeasureError):
        chain_lv_devices(LEAVES, CHAIN, "chain", "xc", ["a", "b", "vd"])
    only_load = ".subckt chain in vss\nxl in vss load\n.ends chain\n"
    with pytest.raises(MeasureError):
        chain_lv_devices(LEAVES, only_load, "chain", "xc", ["a", "0"])
    with pytest.raises(MeasureError):
        chain_lv_devices(LEAVES, CHAIN, "nochain", "xc", ["a", "b", "vd", "0"])

