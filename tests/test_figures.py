"""Tests of pllmeas.figures: known answers, worst-picks in both orders, bad input."""

import numpy as np
import pytest

from pllmeas import (
    MeasureError,
    div4_check,
    edge_charge,
    edge_times,
    farthest,
    frequency,
    frequency_fit,
    least_peak,
    mismatch_pct,
    spread_pct,
    up_down_mean,
)
from test_pllmeas import nonuniform_axis

PS = 1e-12
NS = 1e-9
F16 = 16.0e9


def axis(t_end, step_min=0.6 * PS, step_max=1.9 * PS, seed=1):
    """A simulator-like time axis (random steps, fixed seed) that ends exactly at t_end."""
    t = nonuniform_axis(t_end, step_min, step_max, seed)
    return t if t[-1] == t_end else np.append(t, t_end)


def wave_from_corners(t, corners):
    """Piecewise-linear signal through (time, value) corners, sampled on t."""
    ct, cv = np.array(corners).T
    return np.interp(t, ct, cv)


def pulses(t, rises, high, rise_t, fall_t, lo=0.0, hi=1.2):
    """Trapezoid pulses from lo to hi: each starts rising at r (0 -> 100 % in rise_t), stays at hi
    for `high`, then falls in fall_t."""
    corners = [(-1.0, lo)]
    for r in rises:
        corners += [(r, lo), (r + rise_t, hi), (r + rise_t + high, hi), (r + rise_t + high + fall_t, lo)]
    corners.append((1.0, lo))
    return wave_from_corners(t, corners)


# ---------------------------------------------------------------------------------------------
# frequency_fit


def test_frequency_fit_16ghz():
    t = axis(2 * NS)
    v = np.sin(2 * np.pi * F16 * (t - 7 * PS))
    assert frequency_fit(t, v, 0.0) == pytest.approx(F16, rel=1e-4)
    assert frequency_fit(t, v, 0.0) == pytest.approx(frequency(t, v, 0.0), rel=1e-5)


def test_frequency_fit_weighs_every_crossing():
    # rises every 100 ps but the last one 10 ps late: the end points give 9 periods in 910 ps;
    # the least-squares line through the 10 times (0, 100, ..., 800, 910 ps) has slope
    # 100 + 10 * 4.5 / 82.5 ps (sum of n^2 about the mean: 82.5)
    t = np.linspace(0, 1.0 * NS, 20001)
    rises = np.arange(10) * 100 * PS + 20 * PS
    rises[-1] += 10 * PS
    v = pulses(t, rises, 30 * PS, 10 * PS, 10 * PS)
    period = (100 + 10 * 4.5 / 82.5) * PS
    assert frequency_fit(t, v, 0.6) == pytest.approx(1 / period, rel=1e-6)
    assert frequency(t, v, 0.6) == pytest.approx(9 / (910 * PS), rel=1e-6)


def test_frequency_fit_t_from():
    t = axis(4 * NS, seed=2)
    f_inst = np.where(t < 2 * NS, F16 / 2, F16)  # 8 GHz, then 16 GHz
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f_inst[1:] + f_inst[:-1]) * np.diff(t))))
    v = np.sin(2 * np.pi * phase + 0.3)
    assert frequency_fit(t, v, 0.0, t_from=2.1 * NS) == pytest.approx(F16, rel=1e-4)
    assert frequency_fit(t, v, 0.0) < 0.9 * F16


def test_frequency_fit_refuses():
    t = axis(1.9 / F16)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency_fit(t, np.sin(2 * np.pi * F16 * (t - 7 * PS)), 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        frequency_fit([0, 1, 2, 3], [0, np.nan, 1, 0], 0.5)


# ---------------------------------------------------------------------------------------------
# least_peak


def sine_envelope(t, amps, offset=2.0, f=F16, t0=0.0):
    """Sine at f from t0 whose amplitude is amps[k] in whole period k (the envelope steps where
    the sine is zero)."""
    k = np.clip(np.floor((t - t0) * f).astype(int), 0, len(amps) - 1)
    return offset + np.asarray(amps)[k] * np.sin(2 * np.pi * f * (t - t0))


def test_least_peak_sine():
    per = 1 / F16
    t = axis(10 * per, 0.1 * PS, 0.3 * PS)
    v = sine_envelope(t, [0.3] * 10)
    assert least_peak(t, v, per) == pytest.approx(0.3, abs=1e-4)  # a peak, not peak to peak
    assert least_peak(t, -v, per) == pytest.approx(0.3, abs=1e-4)


def test_least_peak_weak_period_both_orders():
    per = 1 / F16
    t = axis(10 * per, 0.1 * PS, 0.3 * PS, seed=3)
    early = [0.3, 0.3, 0.2] + [0.3] * 7
    late = [0.3] * 7 + [0.2, 0.3, 0.3]
    assert least_peak(t, sine_envelope(t, early), per) == pytest.approx(0.2, abs=1e-4)
    assert least_peak(t, sine_envelope(t, late), per) == pytest.approx(0.2, abs=1e-4)
    # a weak period before t_from is outside the window
    assert least_peak(t, sine_envelope(t, early), per, t_from=3 * per) == pytest.approx(0.3, abs=1e-4)


def test_least_peak_asymmetric_side():
    # pulses 0 -> 1 V: 10 % rise, 20 % high, 10 % fall in a 1 ns period; mean 0.3 V, so the
    # peak above the mean is 0.7 V and below it 0.3 V: the least is the lower side
    t = np.linspace(0, 5 * NS, 50001)
    v = pulses(t, np.arange(-1, 6) * NS, 0.2 * NS, 0.1 * NS, 0.1 * NS, lo=0.0, hi=1.0)
    assert least_peak(t, v, 1 * NS) == pytest.approx(0.3, abs=1e-6)
    assert least_peak(t, 1.0 - v, 1 * NS) == pytest.approx(0.3, abs=1e-6)  # mirrored: upper side
    assert least_peak(t, 0.5 * v, 1 * NS) == pytest.approx(0.15, abs=1e-6)


def test_least_peak_refuses():
    t = np.linspace(0, 1 * NS, 101)
    v = np.sin(2 * np.pi * 2e9 * t)
    with pytest.raises(MeasureError, match="shorter than one period"):
        least_peak(t, v, 2 * NS)
    with pytest.raises(MeasureError, match="period must be > 0"):
        least_peak(t, v, 0.0)
    with pytest.raises(MeasureError, match="has 101 values but v has 100"):
        least_peak(t, v[:100], 0.5 * NS)
    with pytest.raises(MeasureError, match="non-finite"):
        least_peak(t, np.where(t > 0.5 * NS, np.nan, v), 0.5 * NS)


# ---------------------------------------------------------------------------------------------
# edge_times


def test_edge_times_rise_and_fall_differ():
    # 0-1.2 V pulses with 30 ps rises and 50 ps falls: 20-80 % takes 18 ps up, 30 ps down
    t = axis(10 * NS, 0.5 * PS, 2 * PS, seed=4)
    v = pulses(t, np.arange(5) * 2 * NS + 0.3 * NS, 1 * NS, 30 * PS, 50 * PS)
    rise = edge_times(t, v, 0.24, 0.96, "rise")
    fall = edge_times(t, v, 0.24, 0.96, "fall")
    assert rise == pytest.approx(np.full(5, 18 * PS), abs=1e-15)
    assert fall == pytest.approx(np.full(5, 30 * PS), abs=1e-15)


def test_edge_times_leaves_out_cut_and_runt_edges():
    t = np.linspace(0, 10 * NS, 100001)
    rises = [-0.01 * NS, 2 * NS, 4 * NS, 7 * NS, 9.99 * NS]  # the first and last cut by the record
    v = pulses(t, rises, 1 * NS, 40 * PS, 40 * PS)
    # a runt at 5.5 ns: up to 0.7 V (past 20 %, short of 80 %) and back down
    v = np.maximum(v, wave_from_corners(t, [(0, 0), (5.5 * NS, 0), (5.52 * NS, 0.7), (5.54 * NS, 0), (1, 0)]))
    assert edge_times(t, v, 0.24, 0.96, "rise") == pytest.approx([24 * PS] * 3, abs=1e-15)
    assert edge_times(t, v, 0.24, 0.96, "fall") == pytest.approx([24 * PS] * 4, abs=1e-15)


def test_edge_times_refuses():
    t = np.linspace(0, 1 * NS, 1001)
    v = pulses(t, [0.2 * NS], 0.3 * NS, 30 * PS, 30 * PS)
    with pytest.raises(MeasureError, match="lo 0.96 must be below hi 0.24"):
        edge_times(t, v, 0.96, 0.24, "rise")
    with pytest.raises(MeasureError, match="edge must be"):
        edge_times(t, v, 0.24, 0.96, "up")
    with pytest.raises(MeasureError, match="no complete rise edge"):
        edge_times(t, 0.5 * v, 0.24, 0.96, "rise")  # never reaches 0.96
    with pytest.raises(MeasureError, match="has 1001 values but v has 1000"):
        edge_times(t, v[:-1], 0.24, 0.96, "rise")


# ---------------------------------------------------------------------------------------------
# spread_pct, farthest


def test_spread_pct_known_and_orders():
    values = [621.4, 625.7, 634.0]
    expect = 100 * 12.6 / 625.7
    for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
        assert spread_pct(np.array(values)[order], 625.7) == pytest.approx(expect)
    assert spread_pct([-1.0, 1.0], 4.0) == pytest.approx(50.0)


def test_spread_pct_refuses():
    with pytest.raises(MeasureError, match="at least 2"):
        spread_pct([1.0], 1.0)
    with pytest.raises(MeasureError, match="nominal must be > 0"):
        spread_pct([1.0, 2.0], 0.0)
    with pytest.raises(MeasureError, match="nominal must be > 0"):
        spread_pct([1.0, 2.0], -1.5)
    with pytest.raises(MeasureError, match="non-finite"):
        spread_pct([1.0, np.inf], 1.0)


def test_farthest_both_orders_and_sides():
    assert farthest([0.49, 0.505], 0.5) == pytest.approx(0.49)
    assert farthest([0.505, 0.49], 0.5) == pytest.approx(0.49)
    assert farthest([0.515, 0.49], 0.5) == pytest.approx(0.515)
    assert farthest([0.49, 0.515], 0.5) == pytest.approx(0.515)
    assert farthest([0.6, 0.4], 0.5) == pytest.approx(0.6)  # a tie: the first


def test_farthest_refuses():
    with pytest.raises(MeasureError, match="at least 1"):
        farthest([], 0.5)
    with pytest.raises(MeasureError, match="non-finite"):
        farthest([0.5, np.nan], 0.5)


# ---------------------------------------------------------------------------------------------
# pump currents


def test_up_down_mean():
    assert up_down_mean(136.4e-6, -136.2e-6) == pytest.approx(136.3e-6)
    assert up_down_mean(100e-6, -140e-6) == pytest.approx(120e-6)


@pytest.mark.parametrize("i_up, i_dn", [(-136e-6, 136e-6), (136e-6, 136e-6), (-1e-6, -1e-6), (0.0, -1e-6)])
def test_up_down_mean_refuses_wrong_signs(i_up, i_dn):
    with pytest.raises(MeasureError, match="up must charge"):
        up_down_mean(i_up, i_dn)


def test_mismatch_pct_sign():
    assert mismatch_pct(102.0, 98.0) == pytest.approx(4.0)
    assert mismatch_pct(98.0, 102.0) == pytest.approx(-4.0)
    with pytest.raises(MeasureError, match="must be > 0"):
        mismatch_pct(100.0, -100.0)
    with pytest.raises(MeasureError, match="not a number"):
        mismatch_pct("x", 1.0)


# ---------------------------------------------------------------------------------------------
# div4_check


T_IN = 2 * NS


def div4_pair(t, lag=T_IN, period=4 * T_IN, duty=0.5):
    first = 1 * NS + np.arange(-1, 12) * period
    q_i = pulses(t, first, duty * period - 30 * PS, 30 * PS, 30 * PS)
    q_q = pulses(t, first + lag, duty * period - 30 * PS, 30 * PS, 30 * PS)
    return q_i, q_q


def test_div4_check_quadrature_passes():
    t = axis(48 * NS, 5 * PS, 20 * PS, seed=6)
    q_i, q_q = div4_pair(t)
    ok, note = div4_check(t, q_i, q_q, 0.6, T_IN)
    assert ok == 1
    assert "lag 0.250" in note and "period 8.000/8.000 ns" in note


@pytest.mark.parametrize(
    "kwargs, swap, shown",
    [
        ({"lag": 3 * T_IN}, False, "lag 0.750"),        # q_q leads by a quarter
        ({}, True, "lag 0.750"),                        # q_i and q_q swapped
        ({"lag": 0.5 * T_IN}, False, "lag 0.125"),      # an eighth, not a quarter
        ({"period": 2 * T_IN, "lag": 0.5 * T_IN}, False, "period 4.000/4.000"),  # divides by 2
        ({"duty": 0.3}, False, "duty 30.0/30.0"),
    ],
)
def test_div4_check_fails(kwargs, swap, shown):
    t = axis(48 * NS, 5 * PS, 20 * PS, seed=7)
    q_i, q_q = div4_pair(t, **kwargs)
    if swap:
        q_i, q_q = q_q, q_i
    ok, note = div4_check(t, q_i, q_q, 0.6, T_IN)
    assert ok == 0 and shown in note


def test_div4_check_stopped_divider_is_a_zero():
    t = axis(48 * NS, 5 * PS, 20 * PS, seed=8)
    q_i, _ = div4_pair(t)
    ok, note = div4_check(t, q_i, np.zeros_like(t), 0.6, T_IN)
    assert ok == 0 and "too few output edges" in note


def test_div4_check_refuses_bad_input():
    t = axis(48 * NS, 5 * PS, 20 * PS, seed=9)
    q_i, q_q = div4_pair(t)
    with pytest.raises(MeasureError, match="but q_q has"):
        div4_check(t, q_i, q_q[:-1], 0.6, T_IN)
    with pytest.raises(MeasureError, match="non-finite"):
        div4_check(t, q_i, np.where(t > 20 * NS, np.nan, q_q), 0.6, T_IN)
    with pytest.raises(MeasureError, match="t_in must be > 0"):
        div4_check(t, q_i, q_q, 0.6, 0.0)


def test_edge_charge_of_a_capacitor():
    # a 20 fF load driven by 1.2 V edges of 40 ps: 24 fC a rising edge, -24 fC a falling one
    t = np.linspace(0, 4e-9, 40001)
    rise, fall = np.array([0.5e-9, 2.5e-9]), np.array([1.5e-9, 3.5e-9])
    v = np.zeros_like(t)
    for a in rise:
        v += 1.2 * np.clip((t - a) / 40e-12, 0, 1)
    for a in fall:
        v -= 1.2 * np.clip((t - a) / 40e-12, 0, 1)
    i = 20e-15 * np.gradient(v, t)
    assert edge_charge(t, i, rise, 0.2e-9) == pytest.approx(24e-15, abs=0.1e-15)
    assert edge_charge(t, i, fall, 0.2e-9) == pytest.approx(-24e-15, abs=0.1e-15)


@pytest.mark.parametrize("edges, span", [([3.9e-9], 0.2e-9), ([0.5e-9], 0.0), ([], 0.2e-9),
                                         ([np.nan], 0.2e-9)])
def test_edge_charge_refuses(edges, span):
    t = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasureError):
        edge_charge(t, np.zeros_like(t), np.array(edges), span)
