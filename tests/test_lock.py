"""Tests of pllmeas.lock: known answers, both orders, bad input."""

import numpy as np
import pytest

from pllmeas import (MeasureError, correction_ok, cycles_between, errors_from_first_pair,
                     lock_vctrl)

PS = 1e-12
NS = 1e-9


def test_lock_vctrl_linear_and_quadratic():
    # f = 15 GHz + 1 GHz/V * v: 15.5 GHz at 0.5 V (a factor of 2 in the slope gives 0.25 V)
    assert lock_vctrl([0.0, 1e9, 15e9], 15.5e9, 0.3, 0.9) == pytest.approx(0.5, abs=1e-9)
    # f(v) = 2 GHz/V^2 (v - 0.45)(v - 0.8) + 15 GHz: 15 GHz at 0.45 and 0.8 V; 0.45 V is nearer 0.6 V
    coef = [2e9, -2e9 * 1.25, 2e9 * 0.36 + 15e9]
    assert lock_vctrl(coef, 15e9, 0.3, 0.9) == pytest.approx(0.45, abs=1e-9)
    # in a window holding only the other root, that one
    assert lock_vctrl(coef, 15e9, 0.6, 0.9) == pytest.approx(0.8, abs=1e-9)
    # a falling curve keeps its sign: 16 GHz - 1 GHz/V * v reaches 15.5 GHz at 0.5 V
    assert lock_vctrl([0.0, -1e9, 16e9], 15.5e9, 0.3, 0.9) == pytest.approx(0.5, abs=1e-9)


def test_lock_vctrl_out_of_window_and_bad_input():
    with pytest.raises(MeasureError):
        lock_vctrl([0.0, 1e9, 15e9], 16.5e9, 0.3, 0.9)      # needs 1.5 V
    with pytest.raises(MeasureError):
        lock_vctrl([1e9, 15e9], 15.5e9, 0.3, 0.9)            # two coefficients
    with pytest.raises(MeasureError):
        lock_vctrl([0.0, 1e9, 15e9], 15.5e9, 0.9, 0.3)       # empty window
    with pytest.raises(MeasureError):
        lock_vctrl([0.0, 1e9, float("nan")], 15.5e9, 0.3, 0.9)


def test_errors_from_first_pair_skips_start_up_and_keeps_sign():
    ref = np.arange(10) * 2 * NS + 1 * NS
    # feedback edges start at the fourth reference edge, 150 ps late (fb lags: +150 ps)
    fb = ref[3:] + 150 * PS
    t, err = errors_from_first_pair(ref, fb)
    assert t[0] == pytest.approx(ref[3])
    assert np.allclose(err, 150 * PS, rtol=1e-6, atol=0)
    # 150 ps early: -150 ps
    t, err = errors_from_first_pair(ref, ref[3:] - 150 * PS)
    assert np.allclose(err, -150 * PS, rtol=1e-6, atol=0)


def test_errors_from_first_pair_fails_without_pairs():
    ref = np.arange(10) * 2 * NS
    with pytest.raises(MeasureError):
        errors_from_first_pair(ref, np.array([100 * NS]))      # no feedback edge near any
    with pytest.raises(MeasureError):
        errors_from_first_pair(ref, ref[-1:] + 10 * PS)        # only the last pairs
    with pytest.raises(MeasureError):
        # a later reference edge with no feedback edge near it
        errors_from_first_pair(ref, np.concatenate([ref[2:5], ref[6:]]) + 10 * PS)


def test_cycles_between_counts_31_and_32():
    f = 16e9
    t = np.arange(0, 9 * NS, 1.0 / f / 50)
    d = np.sin(2 * np.pi * f * t + 0.3)
    edges = np.array([1.0, 3.0, 5.0]) * NS      # 2 ns = 32 cycles at 16 GHz
    assert list(cycles_between(t, d, edges)) == [32, 32]
    f31 = 15.5e9
    d31 = np.sin(2 * np.pi * f31 * t + 0.3)
    assert list(cycles_between(t, d31, edges)) == [31, 31]


def test_cycles_between_bad_input():
    t = np.linspace(0, 4 * NS, 1000)
    d = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError):
        cycles_between(t, d, [1 * NS])                     # one edge
    with pytest.raises(MeasureError):
        cycles_between(t, d, [2 * NS, 1 * NS])             # out of order
    with pytest.raises(MeasureError):
        cycles_between(t, d, [1 * NS, 5 * NS])             # beyond the record
    with pytest.raises(MeasureError):
        cycles_between(t, np.zeros_like(t), [1 * NS, 2 * NS])   # no crossing at all


def test_correction_ok_both_signs():
    assert correction_ok(+20 * PS, +1e-3) is True       # fb lags, node rises: right
    assert correction_ok(-20 * PS, -1e-3) is True       # fb leads, node falls: right
    assert correction_ok(+20 * PS, -1e-3) is False      # swapped sign: wrong
    assert correction_ok(-20 * PS, +1e-3) is False
    with pytest.raises(MeasureError):
        correction_ok(0.0, 1e-3)
    with pytest.raises(MeasureError):
        correction_ok(20 * PS, 0.0)
