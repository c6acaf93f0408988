"""Tests of pllmeas.lock: known answers, both orders, bad input."""

import numpy as np
import pytest

from pllmeas import (MeasureError, correction_from_pair, cycles_between, cycles_per_period,
                     errors_from_first_pair,
                     corrections, first_comparison, lock_vctrl, next_edge, reference_delay,
                     release_edge, settled, source_moves)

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


def test_errors_from_first_pair_record_end():
    ref = np.arange(10) * 2 * NS + 1 * NS        # last reference edge at 19 ns
    fb = ref[:-1] + 150 * PS                      # its feedback edge would come at 19.15 ns
    # the record ends at 19.1 ns: the last reference edge is left out, the rest paired
    t, err = errors_from_first_pair(ref, fb, t_end=19.1 * NS)
    assert t.size == 9 and t[-1] == pytest.approx(17 * NS)
    assert np.allclose(err, 150 * PS, rtol=1e-6, atol=0)
    # without the record's end it is a missing feedback edge
    with pytest.raises(MeasureError):
        errors_from_first_pair(ref, fb)
    # a feedback edge missing mid-record still fails, record end or not
    with pytest.raises(MeasureError):
        errors_from_first_pair(ref, np.delete(fb, 5), t_end=19.1 * NS)
    # a record that ends long after the last reference edge excuses nothing
    with pytest.raises(MeasureError):
        errors_from_first_pair(ref, fb, t_end=30 * NS)


def test_cycles_between_counts_31_and_32():
    f = 16e9
    t = np.arange(0, 9 * NS, 1.0 / f / 50)
    d = np.sin(2 * np.pi * f * t + 0.3)
    edges = np.array([1.0, 3.0, 5.0]) * NS      # 2 ns = 32 cycles at 16 GHz
    assert list(cycles_between(t, d, edges)) == [32, 32]
    f31 = 15.5e9
    d31 = np.sin(2 * np.pi * f31 * t + 0.3)
    assert list(cycles_between(t, d31, edges)) == [31, 31]


def edges_on_crossings(f, n, periods, jitter):
    """Feedback edges every n cycles of f, each within `jitter` of a rising zero crossing of
    sin(2 pi f t), alternately before and after it."""
    base = (1.0 + np.arange(periods + 1) * n) / f
    return base + jitter * (-1.0) ** np.arange(periods + 1)


def test_cycles_per_period_ignores_edges_on_crossings():
    f = 16e9
    t = np.arange(0, 20 * NS, 1.0 / f / 50)
    d = np.sin(2 * np.pi * f * t)
    edges = edges_on_crossings(f, 32, 8, 0.5e-12)
    assert set(cycles_between(t, d, edges).tolist()) == {31, 33}
    assert list(cycles_per_period(t, d, edges)) == [32] * 8
    f31 = 15.5e9
    d31 = np.sin(2 * np.pi * f31 * t)
    assert list(cycles_per_period(t, d31, edges_on_crossings(f31, 31, 8, 0.5e-12))) == [31] * 8


def test_cycles_per_period_catches_a_swallowed_cycle():
    f = 16e9
    t = np.arange(0, 20 * NS, 1.0 / f / 50)
    d = np.sin(2 * np.pi * f * t)
    for offset in (0.0, 0.3 / f):
        edges = edges_on_crossings(f, 32, 8, 0.5e-12) + offset
        edges[4:] += 1.0 / f                  # one period of 33 cycles
        assert list(cycles_per_period(t, d, edges)) == [32, 32, 32, 33, 32, 32, 32, 32]
        edges[6:] -= 2.0 / f                  # and a later one of 30
        assert list(cycles_per_period(t, d, edges)) == [32, 32, 32, 33, 32, 30, 32, 32]


def test_cycles_per_period_bad_input():
    f = 16e9
    t = np.arange(0, 10 * NS, 1.0 / f / 50)
    d = np.sin(2 * np.pi * f * t)
    with pytest.raises(MeasureError):
        cycles_per_period(t, d, [1 * NS])                      # one edge
    with pytest.raises(MeasureError):
        cycles_per_period(t, d, [2 * NS, 1 * NS])              # out of order
    with pytest.raises(MeasureError):
        cycles_per_period(t, d, [1 * NS, 11 * NS])             # beyond the record
    with pytest.raises(MeasureError):
        cycles_per_period(t, d, [t[-1] - 2e-13, t[-1] - 1e-13])   # no crossing after the edges
    with pytest.raises(MeasureError):
        cycles_per_period(t, np.zeros_like(t), [1 * NS, 2 * NS])   # no crossing at all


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


def test_correction_from_pair_both_orders():
    # the lagging run puts in more charge than the leading one: right, whatever both share
    assert correction_from_pair(+80 * PS, 120e-15, -80 * PS, 40e-15) is True
    assert correction_from_pair(+80 * PS, -10e-15, -80 * PS, -90e-15) is True
    # swapped charges: wrong
    assert correction_from_pair(+80 * PS, 40e-15, -80 * PS, 120e-15) is False
    with pytest.raises(MeasureError):
        correction_from_pair(-80 * PS, 40e-15, +80 * PS, 120e-15)   # runs given the wrong way
    with pytest.raises(MeasureError):
        correction_from_pair(+80 * PS, 40e-15, +10 * PS, 10e-15)    # no leading run
    with pytest.raises(MeasureError):
        correction_from_pair(+80 * PS, 40e-15, -80 * PS, 40e-15)    # undecided
    with pytest.raises(MeasureError):
        correction_from_pair(+80 * PS, float("nan"), -80 * PS, 40e-15)


def pulses(t, starts, widths):
    v = np.zeros_like(t)
    for a, w in zip(starts, widths):
        v[(t >= a) & (t < a + w)] = 1.2
    return v


def test_first_comparison_widths_and_sign():
    t = np.arange(0, 10 * NS, 1 * PS)
    # fb lags by 80 ps: up from 3.00 ns for 80 + 110 ps, dn from 3.08 ns for 110 ps
    up = pulses(t, [3.0 * NS, 5.0 * NS], [190 * PS, 110 * PS])
    dn = pulses(t, [3.08 * NS, 5.0 * NS], [110 * PS, 110 * PS])
    wu, wd = first_comparison(t, up, dn, 0.6, 2 * NS, 1 * NS)
    assert wu == pytest.approx(190 * PS, abs=2 * PS)
    assert wd == pytest.approx(110 * PS, abs=2 * PS)
    assert wu - wd == pytest.approx(80 * PS, abs=2 * PS)
    # the same with up and dn swapped: fb leads, net -80 ps
    wu, wd = first_comparison(t, dn, up, 0.6, 2 * NS, 1 * NS)
    assert wu - wd == pytest.approx(-80 * PS, abs=2 * PS)
    # from 4 ns on, the second comparison
    wu, wd = first_comparison(t, up, dn, 0.6, 4 * NS, 1 * NS)
    assert wu - wd == pytest.approx(0.0, abs=2 * PS)


def test_first_comparison_fails():
    t = np.arange(0, 10 * NS, 1 * PS)
    up = pulses(t, [3.0 * NS], [190 * PS])
    dn = pulses(t, [6.0 * NS], [110 * PS])
    with pytest.raises(MeasureError):
        first_comparison(t, up, dn, 0.6, 2 * NS, 1 * NS)         # two comparisons apart
    with pytest.raises(MeasureError):
        first_comparison(t, up, np.zeros_like(t), 0.6, 2 * NS, 1 * NS)   # no dn pulse
    with pytest.raises(MeasureError):
        first_comparison(t, up, dn, 0.6, 2 * NS, 0.0)


def test_release_edge():
    e = np.arange(8) * 2.0 * NS + 9 * NS
    # the second period after the start counts 32 in /31
    c = [31, 32, 31, 31, 31, 31, 31]
    assert release_edge(e, c, 31, 0.0) == 4          # periods 2 and 3 count 31
    assert release_edge(e, c, 31, 20 * NS) == 6      # edge 6 is at 21 ns
    assert release_edge(e, c, 31, 0.0, settled=1) == 1
    with pytest.raises(MeasureError):
        release_edge(e, c, 32, 0.0)                  # never 32
    with pytest.raises(MeasureError):
        release_edge(e, c[:-1], 31, 0.0)             # counts do not match the edges
    with pytest.raises(MeasureError):
        release_edge(e, c, 31, 30 * NS)              # no edge after 30 ns


def test_reference_delay():
    per = 2 * NS
    src = 2.0 * NS
    ref = src + np.arange(10) * per + 95 * PS
    ref[:2] += 40 * PS                              # start-up edges, left out by t_from
    assert reference_delay(src, per, ref, 7 * NS) == pytest.approx(95 * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        reference_delay(src, per, ref, 50 * NS)      # nothing after 50 ns
    with pytest.raises(MeasureError):
        reference_delay(src, per, [float("nan")], 0.0)


PER, HIGH = 2e-9, 1.05e-9


def source_level(t, td):
    return ((t - td) % PER) <= HIGH


@pytest.mark.parametrize("td_old, td_new", [(2e-9, 2.08e-9), (2.08e-9, 2e-9), (2e-9, 2.9e-9),
                                            (2.9e-9, 2e-9), (2.3e-9, 3.3e-9)])
def test_source_moves_stay_low(td_old, td_new):
    moves = source_moves(td_old, td_new, PER, 30e-9, HIGH, guard=20e-12)
    assert moves
    td, t_prev = td_old, 30e-9
    for t, nxt in moves:
        assert t >= t_prev
        assert abs((nxt - td + PER / 2) % PER - PER / 2) <= PER / 4 + 1e-15
        for x in (t - 20e-12, t, t + 20e-12):
            assert not source_level(x, td) and not source_level(x, nxt)
        td, t_prev = nxt, t
    assert (td - td_new + PER / 2) % PER - PER / 2 == pytest.approx(0.0, abs=1e-15)
    # a half-period move takes two steps, each at most a quarter period
    if abs(td_new - td_old) > PER / 4:
        assert len(moves) >= 2


def test_source_moves_none_when_equal():
    assert source_moves(2e-9, 4e-9, PER, 10e-9, HIGH) == []


@pytest.mark.parametrize("high, guard", [(2.1e-9, 0.0), (0.0, 0.0), (1.05e-9, 0.5e-9)])
def test_source_moves_refuses(high, guard):
    with pytest.raises(MeasureError):
        source_moves(2e-9, 2.5e-9, PER, 10e-9, high, guard)


def test_next_edge():
    edges = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
    t, spacing = next_edge(edges, 8e-9)
    assert t == pytest.approx(9e-9, abs=1e-15) and spacing == pytest.approx(2e-9, abs=1e-15)
    t, _ = next_edge(edges, 9e-9)
    assert t == pytest.approx(9e-9, abs=1e-15)
    t, _ = next_edge(edges, 9.001e-9)
    assert t == pytest.approx(11e-9, abs=1e-15)
    t, _ = next_edge(edges, 2e-9)
    assert t == pytest.approx(7e-9, abs=1e-15)


@pytest.mark.parametrize("edges", [[1e-9, 3e-9], [1e-9, 3e-9, 5e-9, 7.2e-9], [1e-9, np.nan, 5e-9, 7e-9]])
def test_next_edge_refuses(edges):
    with pytest.raises(MeasureError):
        next_edge(np.array(edges), 8e-9)


def test_corrections_each_and_the_difference():
    assert corrections(+140e-15, -110e-15) == (True, True, True)
    # a charge common to both runs: the difference is right, the early run is not
    assert corrections(+200e-15, +50e-15) == (True, False, True)
    assert corrections(-50e-15, -200e-15) == (False, True, True)
    # lag and lead swapped
    assert corrections(-110e-15, +140e-15) == (False, False, False)
    with pytest.raises(MeasureError):
        corrections(float("nan"), 1e-15)


def test_next_edge_regularity_is_a_share_of_the_period():
    edges = np.array([1.0, 3.0, 5.05, 7.0]) * 1e-9          # periods spread by 2.5%
    with pytest.raises(MeasureError):
        next_edge(edges, 8e-9)
    t, spacing = next_edge(edges, 8e-9, regular=0.05)
    assert spacing == pytest.approx(2e-9, abs=1e-15) and t == pytest.approx(9e-9, abs=1e-15)


def test_settled_waits_past_an_overshoot():
    t = np.arange(500) * 2e-9
    # a second-order settling: 170 ps from below, overshoot, then a 2 ps static error
    e = 2e-12 - 172e-12 * np.exp(-t / 150e-9) * np.cos(2 * np.pi * t / 900e-9)
    flat_top = int(np.argmax(e[:300]))
    # at the overshoot's flat top the last 20 errors are within 2 ps but still moving
    assert np.ptp(e[flat_top - 19:flat_top + 1]) < 2e-12
    assert not settled(t[:flat_top + 1], e[:flat_top + 1], 20, 100e-9, 2e-12, 1e-12)
    assert settled(t, e, 20, 100e-9, 2e-12, 1e-12)
    # a slow ramp of 0.1 ps a cycle spans 1.9 ps over 20 cycles and moves 5 ps in 100 ns
    ramp = 1e-13 * np.arange(500)
    assert not settled(t, ramp, 20, 100e-9, 2e-12, 1e-12)


@pytest.mark.parametrize("n", [20, 60])
def test_settled_refuses_a_short_record(n):
    t = np.arange(50) * 2e-9
    with pytest.raises(MeasureError):
        settled(t, np.zeros(50), n, 100e-9 if n == 20 else 10e-9, 2e-12, 1e-12)
