"""Tests of pllmeas.pump: known answers, worst-picks in both orders, missing and garbled input."""

import numpy as np
import pytest

from pllmeas import (MeasureError, charge_per_cycle, charge_sign_ok, crossing_levels, farthest,
                     interpolated_zero, pulse_widths)
from test_pllmeas import nonuniform_axis

PS = 1e-12
NS = 1e-9
UA = 1e-6
FC = 1e-15
PER = 2 * NS   # one 500 MHz reference cycle


def near(x, rel=1e-6):
    """pytest.approx with a relative tolerance only (its default absolute one, 1e-12, would pass
    any charge in fC and any time in ps)."""
    return pytest.approx(x, rel=rel, abs=0)


def piecewise(corners, t_end, seed=1):
    """A piecewise-linear signal through (time, value) corners on a simulator-like time axis
    that holds every corner (so that the trapezoidal integral of it is exact)."""
    ct, cv = np.array(corners, dtype=float).T
    t = np.union1d(nonuniform_axis(t_end, 2 * PS, 7 * PS, seed),
                   np.append(ct[(ct >= 0) & (ct <= t_end)], t_end))
    return t, np.interp(t, ct, cv)


def pulse_corners(starts, high, rise_t, fall_t, lo=0.0, hi=1.0):
    """Trapezoid pulses from lo to hi: each starts rising at s, is at hi rise_t later, stays
    there for high[k], then falls in fall_t."""
    corners = [(-1.0, lo)]
    for s, h in zip(starts, high):
        corners += [(s, lo), (s + rise_t, hi), (s + rise_t + h, hi), (s + rise_t + h + fall_t, lo)]
    return corners + [(1.0, lo)]


# ---------------------------------------------------------------------------------------------
# pulse_widths


def test_pulse_widths_known_with_unequal_edges():
    # 1.2 V pulses, 20 ps rise and 40 ps fall, 100 ps flat top; at 0.3 V (a quarter of the
    # swing) the rise passes 5 ps in and the fall 30 ps in: 15 + 100 + 30 = 145 ps (the low time
    # between them is 2 ns - 145 ps; the width at half swing would be 10 + 100 + 20 = 130 ps)
    starts = 0.5 * NS + np.arange(4) * PER
    t, v = piecewise(pulse_corners(starts, [100 * PS] * 4, 20 * PS, 40 * PS, hi=1.2), 8 * NS)
    assert pulse_widths(t, v, 0.3) == near([145 * PS] * 4)
    assert pulse_widths(t, v, 0.6) == near([130 * PS] * 4)


def test_pulse_widths_window_leaves_cut_pulses_out():
    # flat tops of 100, 110, 120, 130 ps (widths at half swing 110 .. 140 ps), 10 ps edges
    starts = 0.5 * NS + np.arange(4) * PER
    t, v = piecewise(pulse_corners(starts, [100 * PS, 110 * PS, 120 * PS, 130 * PS], 10 * PS,
                                   10 * PS), 8 * NS)
    assert pulse_widths(t, v, 0.5) == near([110 * PS, 120 * PS, 130 * PS, 140 * PS])
    # the window opens inside the first pulse and closes inside the last: the middle two
    assert pulse_widths(t, v, 0.5, 0.55 * NS, 6.6 * NS) == near([120 * PS, 130 * PS])
    # a window that opens before a pulse and closes after it keeps it
    assert pulse_widths(t, v, 0.5, 2.4 * NS, 2.7 * NS) == near([120 * PS])


def test_pulse_widths_record_that_starts_and_ends_high():
    # high at the start (its fall has no rise) and rising at the end (its rise has no fall)
    t, v = piecewise([(0, 1.0), (0.2 * NS, 1.0), (0.21 * NS, 0.0), (1.0 * NS, 0.0),
                      (1.01 * NS, 1.0), (1.2 * NS, 1.0), (1.21 * NS, 0.0), (1.9 * NS, 0.0),
                      (1.91 * NS, 1.0), (2 * NS, 1.0)], 2 * NS)
    assert pulse_widths(t, v, 0.5) == near([200 * PS])


def test_pulse_widths_refuses():
    t, v = piecewise(pulse_corners([0.5 * NS], [100 * PS], 10 * PS, 10 * PS), 2 * NS)
    with pytest.raises(MeasureError, match="no whole pulse"):
        pulse_widths(t, np.zeros_like(t), 0.5)                 # no pulse at all
    with pytest.raises(MeasureError, match="no whole pulse"):
        pulse_widths(t, v, 0.5, 0.55 * NS, 2 * NS)             # the only pulse is cut
    with pytest.raises(MeasureError, match="empty window"):
        pulse_widths(t, v, 0.5, 1 * NS, 1 * NS)
    with pytest.raises(MeasureError, match="non-finite"):
        pulse_widths(t, np.where(t > 1 * NS, np.nan, v), 0.5)
    with pytest.raises(MeasureError, match="values but v has"):
        pulse_widths(t, v[:-1], 0.5)
    with pytest.raises(MeasureError, match="not a number"):
        pulse_widths(t, v, "half")


# ---------------------------------------------------------------------------------------------
# crossing_levels


def steering_pair(fast, slow, starts, high, t_end, vdd=1.2):
    """A gate pair driven as complements: `off` falls and `on` rises at each start, the other way
    round `high` later. The falling gate takes `fast`, the rising one `slow`."""
    on, off = [(-1.0, 0.0)], [(-1.0, vdd)]
    for s in starts:
        on += [(s, 0.0), (s + slow, vdd), (s + high, vdd), (s + high + fast, 0.0)]
        off += [(s, vdd), (s + fast, 0.0), (s + high, 0.0), (s + high + slow, vdd)]
    on.append((1.0, 0.0))
    off.append((1.0, vdd))
    # one axis through both signals' corners
    t, _ = piecewise(sorted(on + off), t_end)
    return t, np.interp(t, *np.array(on).T), np.interp(t, *np.array(off).T)


def test_crossing_levels_known_answer():
    # 10 ps falls against 30 ps rises from 1.2 V: 1.2 - 0.12 x = 0.04 x at x = 7.5 ps, 0.3 V,
    # at both ends of each pulse
    starts = 0.5 * NS + np.arange(3) * PER
    t, on, off = steering_pair(10 * PS, 30 * PS, starts, 120 * PS, 6 * NS)
    times, levels = crossing_levels(t, off, on)
    expect = np.sort(np.concatenate([starts, starts + 120 * PS])) + 7.5 * PS
    assert times == pytest.approx(expect, abs=0.01 * PS)
    assert levels == pytest.approx([0.3] * 6, abs=1e-6)
    # slow falls and fast rises cross high
    t, on, off = steering_pair(30 * PS, 10 * PS, starts, 120 * PS, 6 * NS)
    assert crossing_levels(t, on, off)[1] == pytest.approx([0.9] * 6, abs=1e-6)


def test_crossing_levels_window():
    starts = 0.5 * NS + np.arange(3) * PER
    t, on, off = steering_pair(10 * PS, 30 * PS, starts, 120 * PS, 6 * NS)
    times, _ = crossing_levels(t, on, off, 2.4 * NS, 2.6 * NS)
    assert times == pytest.approx([2.5075 * NS], abs=0.01 * PS)


def test_crossing_levels_refuses():
    starts = [0.5 * NS]
    t, on, off = steering_pair(10 * PS, 30 * PS, starts, 120 * PS, 2 * NS)
    with pytest.raises(MeasureError, match="do not cross"):
        crossing_levels(t, on, on + 0.1)
    with pytest.raises(MeasureError, match="do not cross"):
        crossing_levels(t, on, off, 1.0 * NS, 2.0 * NS)
    with pytest.raises(MeasureError):
        crossing_levels(t, on[:-1], off)
    bad = on.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        crossing_levels(t, bad, off)


# ---------------------------------------------------------------------------------------------
# charge_per_cycle


def pump_current(i_up, w_up, i_dn, w_dn, cycles=7, edge=5 * PS):
    """Up current pulses of i_up (> 0) for w_up and down pulses of -i_dn for w_dn at each
    reference edge (0.5 ns + k * 2 ns), with edges of `edge`: net i_up w_up - i_dn w_dn a cycle."""
    corners = [(-1.0, 0.0)]
    for k in range(cycles):
        s = 0.5 * NS + k * PER
        # the up pulse first, then the down pulse 300 ps later; each trapezoid holds w of charge
        corners += [(s, 0), (s + edge, i_up), (s + w_up, i_up), (s + w_up + edge, 0),
                    (s + 300 * PS, 0), (s + 300 * PS + edge, -i_dn), (s + 300 * PS + w_dn, -i_dn),
                    (s + 300 * PS + w_dn + edge, 0)]
    return piecewise(corners + [(1.0, 0.0)], cycles * PER)


def test_charge_per_cycle_known_and_signed():
    # 136 uA for 110 ps up and 136 uA for 100 ps down: +1.36 fC a cycle (a factor of 2 or the
    # lost sign shows)
    t, i = pump_current(136 * UA, 110 * PS, 136 * UA, 100 * PS)
    assert charge_per_cycle(t, i, 3 * PER, PER, 4) == near(1.36 * FC)
    t, i = pump_current(136 * UA, 100 * PS, 136 * UA, 110 * PS)
    assert charge_per_cycle(t, i, 3 * PER, PER, 4) == near(-1.36 * FC)
    # a constant 1 uA: 2 fC in each 2 ns cycle, whatever the count
    t = nonuniform_axis(14 * NS, 2 * PS, 7 * PS)
    assert charge_per_cycle(t, np.full(t.size, UA), 1 * NS, PER, 3) == near(2 * FC, rel=1e-9)


def test_charge_per_cycle_counts_the_window_only():
    # the cycles before t_from carry a large up charge; only cycles 4..7 count
    t, i = pump_current(136 * UA, 110 * PS, 136 * UA, 100 * PS)
    i = i + np.where(t < 2.95 * PER, 50 * UA, 0.0)
    assert charge_per_cycle(t, i, 3 * PER, PER, 4) == near(1.36 * FC)


def test_charge_per_cycle_rounding_is_no_cut():
    # the record's last time as wrdata writes it (1.40000000e-08) lies below 3 * 2 ns + 4 * 2 ns
    # by rounding
    t, i = pump_current(136 * UA, 110 * PS, 136 * UA, 100 * PS)
    t[-1] = float("1.40000000e-08")
    assert 3 * PER + 4 * PER > t[-1]
    assert charge_per_cycle(t, i, 3 * PER, PER, 4) == near(1.36 * FC)
    # and a first time just after t_from, likewise
    assert charge_per_cycle(t + 1e-24, i, 0.0, PER, 7) == near(1.36 * FC)


def test_charge_per_cycle_refuses():
    t, i = pump_current(136 * UA, 110 * PS, 136 * UA, 100 * PS)
    cut = t <= 13 * NS
    with pytest.raises(MeasureError, match="outside record"):
        charge_per_cycle(t[cut], i[cut], 3 * PER, PER, 4)       # a run cut short
    with pytest.raises(MeasureError, match="whole number"):
        charge_per_cycle(t, i, 3 * PER, PER, 2.5)
    with pytest.raises(MeasureError, match="whole number"):
        charge_per_cycle(t, i, 3 * PER, PER, 0)
    with pytest.raises(MeasureError, match="period must be > 0"):
        charge_per_cycle(t, i, 3 * PER, -PER, 4)
    with pytest.raises(MeasureError, match="non-finite"):
        charge_per_cycle(t, np.where(t > 9 * NS, np.nan, i), 3 * PER, PER, 4)
    with pytest.raises(MeasureError, match="values but i has"):
        charge_per_cycle(t, i[:-1], 3 * PER, PER, 4)
    with pytest.raises(MeasureError, match="time goes back"):
        charge_per_cycle(t[::-1], i, 3 * PER, PER, 4)


# ---------------------------------------------------------------------------------------------
# interpolated_zero


@pytest.mark.parametrize("x0", [-1.96 * PS, 30 * PS])
@pytest.mark.parametrize("slope", [0.17 * FC / PS, -0.17 * FC / PS])
def test_interpolated_zero_of_a_line(x0, slope):
    # q(lead) = slope (lead - x0): the zero is x0 exactly, with either slope
    x = np.array([-100 * PS, 0.0, 100 * PS])
    assert interpolated_zero(x, slope * (x - x0)) == pytest.approx(x0, abs=1e-6 * PS)
    # the points in any order
    assert interpolated_zero(x[::-1], slope * (x[::-1] - x0)) == pytest.approx(x0, abs=1e-6 * PS)
    xs = x[[1, 2, 0]]
    assert interpolated_zero(xs, slope * (xs - x0)) == pytest.approx(x0, abs=1e-6 * PS)


def test_interpolated_zero_refined_by_a_fourth_point():
    # a curved charge q = 0.1 fC/ps (x + 2 ps) + 5e-4 fC/ps^2 (x + 2 ps)^2: zero at -2 ps
    def q(x):
        d = x / PS + 2
        return (0.1 * d + 5e-4 * d * d) * FC
    x = [0.0, 100 * PS, -100 * PS]
    first = interpolated_zero(x, [q(v) for v in x])
    second = interpolated_zero(x + [first], [q(v) for v in x + [first]])
    assert abs(second + 2 * PS) < abs(first + 2 * PS)
    assert second == pytest.approx(-2 * PS, abs=0.05 * PS)


def test_interpolated_zero_closest_bracket_both_orders():
    # two sign changes: a wide bracket (100 ps) and a narrow one (10 ps); the narrow one wins,
    # on either side
    assert interpolated_zero([-100 * PS, 0.0, 10 * PS], [5.0, -5.0, 1.0]) == near(
        5 * 10 / 6 * PS, rel=1e-9)
    assert interpolated_zero([-10 * PS, 0.0, 100 * PS], [1.0, -5.0, 5.0]) == near(
        -10 * PS + 10 / 6 * PS, rel=1e-9)
    # a point on zero is the answer
    assert interpolated_zero([-100 * PS, 7 * PS, 100 * PS], [-3.0, 0.0, 2.0]) == near(7 * PS)


def test_interpolated_zero_refuses():
    with pytest.raises(MeasureError, match="does not change sign"):
        interpolated_zero([-100 * PS, 0.0, 100 * PS], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="does not change sign"):
        interpolated_zero([-100 * PS, 0.0, 100 * PS], [-1.0, -2.0, -3.0])
    with pytest.raises(MeasureError, match="at least 2"):
        interpolated_zero([0.0], [1.0])
    with pytest.raises(MeasureError, match="non-finite"):
        interpolated_zero([-100 * PS, 0.0, 100 * PS], [1.0, np.nan, -1.0])
    with pytest.raises(MeasureError, match="two points at one x"):
        interpolated_zero([-100 * PS, 0.0, 0.0], [1.0, 2.0, -1.0])
    with pytest.raises(MeasureError, match="has 3 values but y has 2"):
        interpolated_zero([-100 * PS, 0.0, 100 * PS], [1.0, -1.0])
    with pytest.raises(MeasureError, match="not numeric"):
        interpolated_zero([-100 * PS, 0.0], ["a", "b"])


# ---------------------------------------------------------------------------------------------
# charge_sign_ok and the worst mismatch


def test_charge_sign_ok():
    assert charge_sign_ok(-15.18 * FC, 0.47 * FC, 18.51 * FC) == 1
    assert charge_sign_ok(18.51 * FC, 0.47 * FC, -15.18 * FC) == 0     # lead and lag swapped
    assert charge_sign_ok(-15.18 * FC, 20 * FC, 18.51 * FC) == 0       # in phase above the lead
    assert charge_sign_ok(-15.18 * FC, -16 * FC, 18.51 * FC) == 0      # in phase below the lag
    assert charge_sign_ok(1 * FC, 2 * FC, 18.51 * FC) == 0             # lag charges up
    assert charge_sign_ok(-18.51 * FC, -2 * FC, -1 * FC) == 0          # lead charges down
    with pytest.raises(MeasureError, match="not finite"):
        charge_sign_ok(-15.18 * FC, np.nan, 18.51 * FC)
    with pytest.raises(MeasureError, match="not a number"):
        charge_sign_ok(None, 0.47 * FC, 18.51 * FC)


def test_worst_mismatch_magnitude_both_orders():
    # the pump bench's mismatch_pct: the magnitude of the value farthest from 0
    assert abs(farthest([1.458, 0.1366, -0.5744], 0.0)) == near(1.458)
    assert abs(farthest([-0.5744, 0.1366, 1.458], 0.0)) == near(1.458)
    assert abs(farthest([0.5, -1.9, 1.2], 0.0)) == near(1.9)
    assert abs(farthest([1.2, -1.9, 0.5], 0.0)) == near(1.9)
