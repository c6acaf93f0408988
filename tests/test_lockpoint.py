"""Tests of pllmeas.lockpoint on a tank of known capacitances: known answers, a factor of 2, the
band chosen on either side of a midpoint, missing and garbled input."""

import math

import numpy as np
import pytest

from model.fit import search_band
from pllmeas.lockpoint import LockPoint, lock_search, next_vctrl, band_line
from pllmeas.wave import MeasureError

GHZ = 1e9
MHZ = 1e6
WINDOW = (0.3, 0.9)
V_PROBE = 0.6
L_TANK = 300e-12


class Tank:
    """f(band, vctrl) of a coil on a fixed capacitor less a bank of equal steps switched off by
    the band code and a varactor that falls with vctrl along a gentle curve; `gain` scales the
    varactor's swing. Bands 0 to 7 span about 14.8 to 16.8 GHz, 1 GHz/V."""

    def __init__(self, step=12.3e-15, gain=1.0, msb=0.0):
        self.step, self.gain, self.msb = step, gain, msb
        self.runs, self.calls = [], []

    def capacitance(self, band, v):
        swing = self.gain * (44e-15 * (v - V_PROBE) - 15e-15 * (v - V_PROBE) ** 2)
        return 385e-15 - band * self.step - (band >= 4) * self.msb - swing

    def f(self, band, v):
        return 1 / (2 * math.pi * math.sqrt(L_TANK * self.capacitance(band, v)))

    def measure(self, asks):
        self.runs += asks
        self.calls.append(list(asks))
        return [self.f(b, v) for b, v in asks]

    def lock_vctrl(self, band, target):
        lo, hi = 0.0, 1.2
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if self.f(band, mid) < target else (lo, mid)
        return 0.5 * (lo + hi)


def search(tank, targets=(15.5 * GHZ, 16.0 * GHZ), slope=1 * GHZ, runs=4, tolerance=2 * MHZ,
           window=WINDOW, doubt=0.0):
    return lock_search(tank.measure, list(targets), V_PROBE, (0, 7), 8, search_band, slope,
                       window, tolerance, runs, doubt)


# the band line

def test_band_line_gives_every_band_of_an_equal_step_bank():
    tank = Tank()
    got = band_line([0, 7], [tank.f(0, V_PROBE), tank.f(7, V_PROBE)], 8)
    want = [tank.f(b, V_PROBE) for b in range(8)]
    assert got == pytest.approx(want, abs=1e3, rel=0)


def test_band_line_is_a_line_in_one_over_f_squared_not_in_f():
    # a line in f itself would miss band 3 by many MHz
    tank = Tank()
    f0, f7 = tank.f(0, V_PROBE), tank.f(7, V_PROBE)
    assert abs(f0 + 3 / 7 * (f7 - f0) - tank.f(3, V_PROBE)) > 10 * MHZ
    assert band_line([0, 7], [f0, f7], 8)[3] == pytest.approx(tank.f(3, V_PROBE), abs=1e3, rel=0)


def test_band_line_follows_a_bank_of_twice_the_step():
    tank, double = Tank(), Tank(step=24.6e-15)
    got = band_line([0, 7], [double.f(0, V_PROBE), double.f(7, V_PROBE)], 8)
    assert got[4] == pytest.approx(double.f(4, V_PROBE), abs=1e3, rel=0)
    assert abs(got[4] - tank.f(4, V_PROBE)) > 100 * MHZ


def test_band_line_keeps_the_measured_probes():
    tank = Tank()
    f = [tank.f(b, V_PROBE) + 5 * MHZ * (b == 4) for b in (0, 4, 7)]
    got = band_line([0, 4, 7], f, 8)
    assert got[4] == f[1]


@pytest.mark.parametrize("bands, freqs", [
    ([0], [15 * GHZ]),
    ([0, 7], [15 * GHZ]),
    ([0, 7], [15 * GHZ, float("nan")]),
    ([0, 7], [15 * GHZ, -16 * GHZ]),
    ([3, 3], [15 * GHZ, 16 * GHZ]),
    ([0, 8], [15 * GHZ, 16 * GHZ]),
    ([0, 2.5], [15 * GHZ, 16 * GHZ]),
    ([0, 7], [16 * GHZ, 15 * GHZ]),
])
def test_band_line_refuses_missing_or_garbled_probes(bands, freqs):
    with pytest.raises(MeasureError):
        band_line(bands, freqs, 8)


# the secant

def test_next_vctrl_from_a_lone_point_goes_along_the_slope():
    assert next_vctrl([(0.6, 15.4 * GHZ)], 15.5 * GHZ, 1 * GHZ, WINDOW) == pytest.approx(
        0.7, abs=1e-9)
    assert next_vctrl([(0.6, 15.4 * GHZ)], 15.5 * GHZ, 2 * GHZ, WINDOW) == pytest.approx(
        0.65, abs=1e-9)
    assert next_vctrl([(0.6, 15.6 * GHZ)], 15.5 * GHZ, 1 * GHZ, WINDOW) == pytest.approx(
        0.5, abs=1e-9)


def test_next_vctrl_takes_the_chord_of_the_last_two_runs():
    # the start's slope is ignored once two runs exist; an earlier run is ignored too
    points = [(0.4, 1 * GHZ), (0.6, 15.4 * GHZ), (0.7, 15.6 * GHZ)]
    assert next_vctrl(points, 15.5 * GHZ, 7 * GHZ, WINDOW) == pytest.approx(0.65, abs=1e-9)
    assert next_vctrl(points[::-1][1:][::-1][1:], 15.5 * GHZ, 7 * GHZ, WINDOW) == pytest.approx(
        0.6 + 0.1 / 7, abs=1e-9)


def test_next_vctrl_is_held_inside_the_window():
    assert next_vctrl([(0.6, 15.0 * GHZ)], 16 * GHZ, 1 * GHZ, WINDOW) == 0.9
    assert next_vctrl([(0.6, 16.0 * GHZ)], 15 * GHZ, 1 * GHZ, WINDOW) == 0.3


@pytest.mark.parametrize("points, slope", [
    ([], 1 * GHZ),
    ([(0.6, 15.4 * GHZ)], -1 * GHZ),
    ([(0.6, 15.4 * GHZ)], float("nan")),
    ([(0.5, 15.6 * GHZ), (0.6, 15.4 * GHZ)], 1 * GHZ),
    ([(0.6, 15.4 * GHZ), (0.6, 15.5 * GHZ)], 1 * GHZ),
])
def test_next_vctrl_refuses_no_start_a_falling_slope_or_one_vctrl_twice(points, slope):
    with pytest.raises(MeasureError):
        next_vctrl(points, 15.5 * GHZ, slope, WINDOW)


def test_lock_point_error_is_frequency_minus_target():
    p = LockPoint(15.5 * GHZ, 3, 15.56 * GHZ, [(0.55, 15.49 * GHZ), (0.56, 15.503 * GHZ)])
    assert (p.vctrl, p.freq) == (0.56, 15.503 * GHZ)
    assert p.error == pytest.approx(3 * MHZ, abs=1)


# the whole search

def brute(tank, target):
    band = int(np.argmin([abs(tank.f(b, V_PROBE) - target) for b in range(8)]))
    return band, tank.lock_vctrl(band, target)


@pytest.mark.parametrize("gain", [0.5, 1.0, 2.0])
def test_lock_search_finds_the_band_and_vctrl_of_a_known_tank(gain):
    # a tank of half or twice the tuning gain of the start's slope lands on the same answer
    tank = Tank(gain=gain)
    found, f_probe, measured = search(tank, targets=(tank.f(3, 0.55), tank.f(5, 0.66)))
    assert measured == [0, 7]
    assert f_probe == pytest.approx([tank.f(b, V_PROBE) for b in range(8)], abs=1e3, rel=0)
    for (target, p), want in zip(found.items(), (3, 5)):
        band, v = brute(tank, target)
        assert p.band == band == want
        assert abs(p.error) <= 2 * MHZ
        assert p.freq == tank.f(band, p.vctrl)
        assert p.vctrl == pytest.approx(v, abs=2e-3 / gain)
    assert tank.runs[:2] == [(0, V_PROBE), (7, V_PROBE)]
    assert len(tank.runs) <= 2 + 2 * 4


def test_lock_search_is_the_same_for_either_order_of_targets():
    a, b = search(Tank())[0], search(Tank(), targets=(16.0 * GHZ, 15.5 * GHZ))[0]
    for target in a:
        assert (a[target].band, a[target].vctrl) == (b[target].band, b[target].vctrl)


def test_lock_search_chooses_the_nearer_band_on_either_side_of_a_midpoint():
    tank = Tank()
    middle = 0.5 * (tank.f(3, V_PROBE) + tank.f(4, V_PROBE))
    found, _, _ = search(tank, targets=(middle - 3 * MHZ, middle + 3 * MHZ))
    assert found[middle - 3 * MHZ].band == 3
    assert found[middle + 3 * MHZ].band == 4


def test_lock_search_fails_when_the_target_lies_beyond_the_window():
    tank = Tank()
    with pytest.raises(MeasureError, match="beyond band"):
        search(tank, targets=(tank.f(7, 0.9) + 50 * MHZ,))


def test_lock_search_fails_when_the_runs_run_out():
    with pytest.raises(MeasureError, match="after 1 runs"):
        search(Tank(), runs=1, tolerance=1e3)


@pytest.mark.parametrize("reply", [lambda asks: [], lambda asks: [float("nan")] * len(asks),
                                   lambda asks: [0.0] * len(asks)])
def test_lock_search_refuses_missing_or_garbled_runs(reply):
    with pytest.raises(MeasureError):
        lock_search(reply, [15.5 * GHZ], V_PROBE, (0, 7), 8, search_band, 1 * GHZ, WINDOW,
                    2 * MHZ, 4)


@pytest.mark.parametrize("v_probe, tolerance, runs, doubt", [
    (0.2, 2 * MHZ, 4, 0.0), (0.6, 0.0, 4, 0.0), (0.6, 2 * MHZ, 0, 0.0), (0.6, 2 * MHZ, 4, -1.0)])
def test_lock_search_refuses_probes_outside_the_window_or_no_tolerance(v_probe, tolerance, runs,
                                                                        doubt):
    with pytest.raises(MeasureError):
        lock_search(Tank().measure, [15.5 * GHZ], v_probe, (0, 7), 8, search_band, 1 * GHZ,
                    WINDOW, tolerance, runs, doubt)


# the neighbour compare

def skewed():
    """A bank whose step from band 3 to 4 is 2 fF larger than the others, so the line through
    bands 0 and 7 puts the midpoint of bands 4 and 5 about 17 MHz low."""
    return Tank(msb=2e-15)


def test_the_line_alone_misses_a_skewed_bank_near_a_midpoint():
    tank = skewed()
    line = band_line([0, 7], [tank.f(0, V_PROBE), tank.f(7, V_PROBE)], 8)
    true_middle = 0.5 * (tank.f(4, V_PROBE) + tank.f(5, V_PROBE))
    assert 0.5 * (line[4] + line[5]) < true_middle - 15 * MHZ
    found, _, measured = search(tank, targets=(true_middle - 5 * MHZ,))
    assert found[true_middle - 5 * MHZ].band == 5
    assert measured == [0, 7]


@pytest.mark.parametrize("side, band", [(-5 * MHZ, 4), (5 * MHZ, 5)])
def test_the_neighbour_compare_takes_the_measured_nearer_band(side, band):
    tank = skewed()
    target = 0.5 * (tank.f(4, V_PROBE) + tank.f(5, V_PROBE)) + side
    found, f_probe, measured = search(tank, targets=(target,), doubt=25 * MHZ)
    assert found[target].band == band
    assert measured == [0, 4, 5, 7]
    assert sorted(tank.runs[2:4]) == [(4, V_PROBE), (5, V_PROBE)]
    assert f_probe[4] == tank.f(4, V_PROBE) and f_probe[5] == tank.f(5, V_PROBE)
    assert found[target].f_probe == tank.f(band, V_PROBE)
    assert abs(found[target].error) <= 2 * MHZ


def test_no_neighbour_compare_far_from_a_midpoint():
    tank = skewed()
    target = tank.f(3, V_PROBE) + 20 * MHZ
    found, _, measured = search(tank, targets=(target,), doubt=25 * MHZ)
    assert found[target].band == 3 and measured == [0, 7]


def test_the_compare_runs_beside_the_first_run_of_a_target_in_no_doubt():
    tank = skewed()
    near = 0.5 * (tank.f(4, V_PROBE) + tank.f(5, V_PROBE)) - 5 * MHZ
    far = tank.f(2, V_PROBE) - 30 * MHZ
    found, _, _ = search(tank, targets=(near, far), doubt=25 * MHZ)
    assert sorted(b for b, _ in tank.calls[1][:2]) == [4, 5] and tank.calls[1][2][0] == 2
    assert found[near].band == 4 and found[far].band == 2
    assert all(abs(p.error) <= 2 * MHZ for p in found.values())
