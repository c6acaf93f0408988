"""Tests of the vco bench's deck and figures."""

import importlib.util
import os

import numpy as np
import pytest

from pllmeas.bench import Signoff

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("vco_bench", os.path.join(ROOT, "benches", "vco.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SO = Signoff("/tmp/run", "/tmp/run/header.spice", "/tmp/run/cells.spice", "typ", 27.0, 1.2, 2.5)
GRID = np.linspace(0.3, 0.9, bench.NV)


def tank(f, amp=0.5, t_from=0.8e-9, t_stop=1.7e-9, step=1.1e-12):
    t = np.arange(t_from, t_stop + step / 2, step)
    return t, amp * np.sin(2 * np.pi * f * t + 0.3)


def table(shift=None, slope=1e9, bend=0.0):
    """Lines 300 MHz apart a band and 0.6 GHz across the window; shift {band: Hz} moves bands."""
    shift = shift or {}
    return {(b, k): 14.5e9 + 0.3e9 * b + shift.get(b, 0.0) + slope * (GRID[k] - 0.3)
            + bend * (GRID[k] - 0.6) ** 2
            for b in range(8) for k in bench.POINTS}


# tank frequency
def test_tank_frequency_reads_a_known_sine():
    t, v = tank(15.5e9)
    assert bench.tank_frequency(t, v, "x") == pytest.approx(15.5e9, abs=10e3)


@pytest.mark.parametrize("f, amp", [(15.5e9, 0.01), (8e9, 0.5)])
def test_tank_frequency_refuses_a_dead_or_slow_tank(f, amp):
    t, v = tank(f, amp=amp)
    with pytest.raises(bench.MeasureError, match="did not oscillate"):
        bench.tank_frequency(t, v, "x")


# figures
def test_figures_of_straight_bands():
    fig = bench.tuning_figures(table(), GRID)
    assert fig["fmin"] == pytest.approx(14.5e9, abs=1.0)
    assert fig["fmax"] == pytest.approx(14.5e9 + 2.1e9 + 0.6e9, abs=1.0)
    assert fig["overlap"] == pytest.approx(50.0, abs=1e-6)
    assert all(k == pytest.approx(1e9, abs=1.0) for k in fig["kvco"])
    assert max(fig["spreads"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("moved, pair", [({b: 0.1e9 for b in range(5, 8)}, 4),
                                         ({b: 0.1e9 for b in range(1, 8)}, 0)])
def test_overlap_is_the_least_pair_wherever_it_lies(moved, pair):
    fig = bench.tuning_figures(table(moved), GRID)
    assert fig["overlap"] == pytest.approx(100 * 0.2 / 0.6, abs=1e-6)
    assert fig["overlaps"][pair] == pytest.approx(fig["overlap"], abs=1e-9)
    others = [x for k, x in enumerate(fig["overlaps"]) if k != pair]
    assert min(others) == pytest.approx(50.0, abs=1e-6)


def test_kvco_is_the_chord_across_the_middle():
    fig = bench.tuning_figures(table(bend=-1e9), GRID)
    # the bend is symmetric about 0.6 V, so the middle chord keeps the slope
    assert all(k == pytest.approx(1e9, abs=1.0) for k in fig["kvco"])
    chords = [1e9 - 1e9 * (a + b - 1.2) for a, b in zip(GRID[[0, 3, 5]], GRID[[3, 5, 8]])]
    expect = 100 * (max(chords) - min(chords)) / np.mean(chords)
    assert max(fig["spreads"]) == pytest.approx(expect, abs=1e-6)


def test_figures_refuse_a_falling_band():
    freq = table()
    freq[(6, bench.POINTS[-1])] = freq[(6, bench.POINTS[-2])] - 1e6
    with pytest.raises(bench.MeasureError, match="band 6 does not rise"):
        bench.tuning_figures(freq, GRID)


def test_figures_refuse_a_missing_point():
    freq = table()
    del freq[(2, bench.POINTS[1])]
    with pytest.raises(bench.MeasureError, match="band 2 has no frequency"):
        bench.tuning_figures(freq, GRID)


# deck
def test_plan_covers_every_band_and_the_drift():
    runs = bench.plan(GRID, 27.0)
    main = sorted((b, k) for b, k, _, t in runs["a"] + runs["b"] if t is None)
    expect = sorted([(b, k) for b in range(8) for k in bench.POINTS] + [(bench.DRIFT_BAND,
                                                                          bench.KMID)])
    assert main == expect
    temps = [t for b, k, _, t in runs["b"] if t is not None]
    assert temps == list(bench.DRIFT_TEMPS)
    # at slow the corner's own run is the 125 C one
    runs = bench.plan(GRID, 125.0)
    assert [t for b, k, _, t in runs["b"] if t is not None] == [-40.0]


def test_deck_places_the_vco_with_its_bias_and_next_stages():
    runs = bench.plan(GRID, 27.0)["b"]
    text = bench.deck_text(SO, runs, [".nodeset v(o1p)=2.35"], "b")
    lines = text.splitlines()
    assert lines[0] == "* vco bench deck b"
    for start in ("xb en icp_ref ib_vco", "xc1 tank_p tank_n", "xob tank_p tank_n out_p out_n",
                  "xsl out_p out_n",
                  "xv vctrl band0 band1 band2 ib_vco tank_p tank_n vddv vccv 0 vco",
                  "xl tank_p tank_n vccv 0 coil", "vddv vddv 0 {vdd}", "vccv vccv 0 {vcc}",
                  ".nodeset v(o1p)=2.35"):
        assert any(line.startswith(start) for line in lines), start
    assert "vco_load" not in text and "iib" not in text
    assert text.count("\ntran ") == len(runs)
    assert text.index("option temp=-40.0") < text.index("option temp=125.0")
    assert "wrdata vco_b4_v4_t125.txt v(tank_p)-v(tank_n) i(vccv) i(vddv)" in text
