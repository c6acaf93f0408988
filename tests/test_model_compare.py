import dataclasses

import numpy as np
import pytest

from model.compare import model_step, pair_compare, step_compare, step_err_pct
from model.params import LoopParams
from model.timeloop import Loop

TREF = 2e-9


@pytest.fixture(scope="module")
def typical():
    return LoopParams.typical()


@pytest.fixture(scope="module")
def response(typical):
    return model_step(typical, 31, -170e-12, 200)


def grid(n, t0=10.17e-9):
    return t0 + TREF * np.arange(n)


def test_own_response_gives_zero(typical, response):
    assert step_err_pct(grid(200), response, typical, 31) == pytest.approx(0, abs=1e-6)


def test_twice_the_error_gives_about_a_hundred(typical, response):
    trace = 2 * response
    trace[0] = response[0]
    assert step_err_pct(grid(200), trace, typical, 31) == pytest.approx(100, abs=3)


def test_slower_trace_is_caught_where_it_lags(typical, response):
    trace = np.concatenate([[response[0]], response[:-1]])
    res = step_compare(grid(200), trace, typical, 31)
    assert 1 < res["pct"] < 10
    assert res["cycle"] > 0


def test_other_ratio_differs(typical, response):
    assert step_err_pct(grid(200), response, typical, 32) > 0.5


def test_offset_shifts_the_settling_point(typical):
    shifted = model_step(typical, 32, -170e-12, 500, offset_s=5e-12)
    assert shifted[0] == pytest.approx(-170e-12, abs=1e-18)
    assert shifted[-1] == pytest.approx(5e-12 + typical.static_error(), abs=1e-12)
    assert step_err_pct(grid(500), shifted, typical, 32, offset_s=5e-12) < 1e-6


def test_sparse_trace_on_the_grid(typical, response):
    keep = np.arange(0, 200, 3)
    assert step_err_pct(grid(200)[keep], response[keep], typical, 31) < 1e-6


@pytest.mark.parametrize("mangle", ["nan", "short", "length", "off_grid", "backwards", "no_step"])
def test_garbled_trace_fails(typical, response, mangle):
    t, e = grid(200), response.copy()
    if mangle == "nan":
        e[50] = np.nan
    elif mangle == "short":
        t, e = t[:5], e[:5]
    elif mangle == "length":
        e = e[:-1]
    elif mangle == "off_grid":
        t = t.copy()
        t[40] += 0.4 * TREF
    elif mangle == "backwards":
        t = t[::-1]
    elif mangle == "no_step":
        e = e * 0.01
    with pytest.raises(ValueError):
        step_err_pct(t, e, typical, 31)


def scaled_gain(params, factor):
    return dataclasses.replace(params, icp=[x * factor for x in params.icp],
                               charge_q=[x * factor for x in params.charge_q])


@pytest.fixture(scope="module")
def pair(typical):
    return (model_step(typical, 31, 80e-12, 10), model_step(typical, 31, -80e-12, 10))


def test_pair_against_its_own_model_gives_zero(typical, pair):
    res = pair_compare(*pair, typical, 31)
    assert res["pct"] == pytest.approx(0.0, abs=1e-6)
    # the runs correct: the late run's error falls, the early run's rises
    assert pair[0][-1] < pair[0][0] and pair[1][-1] > pair[1][0]


def test_pair_a_factor_of_two_in_the_loop_gain(typical):
    # the model with half the gain of the runs reads 50%, with twice their gain 100%
    weak = scaled_gain(typical, 0.5)
    runs = (model_step(weak, 31, 80e-12, 10), model_step(weak, 31, -80e-12, 10))
    assert pair_compare(*runs, typical, 31)["pct"] == pytest.approx(100.0, abs=8.0)
    strong = scaled_gain(typical, 2.0)
    runs = (model_step(strong, 31, 80e-12, 10), model_step(strong, 31, -80e-12, 10))
    assert pair_compare(*runs, typical, 31)["pct"] == pytest.approx(50.0, abs=5.0)


def test_pair_a_shared_drift_cancels(typical, pair):
    drift = 0.7e-12 * np.arange(10)
    assert pair_compare(pair[0] + drift, pair[1] + drift, typical, 31)["pct"] == pytest.approx(
        0.0, abs=1e-6)


def test_pair_swapped_sign_of_the_correction_is_caught(typical, pair):
    lag, lead = pair
    flipped = (lag[0] - (lag - lag[0]), lead[0] - (lead - lead[0]))
    assert pair_compare(*flipped, typical, 31)["pct"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("mangle", ["nan", "short", "length", "swapped", "flat"])
def test_pair_garbled_fails(typical, pair, mangle):
    lag, lead = pair[0].copy(), pair[1].copy()
    if mangle == "nan":
        lag[3] = np.nan
    elif mangle == "short":
        lag, lead = lag[:2], lead[:2]
    elif mangle == "length":
        lead = lead[:-1]
    elif mangle == "swapped":
        lag, lead = lead, lag
    elif mangle == "flat":
        lag, lead = np.full(10, 80e-12), np.full(10, -80e-12)
    with pytest.raises(ValueError):
        pair_compare(lag, lead, typical, 31)


def grid_edges(n, shifts=None):
    t = (1 + np.arange(n)) * TREF
    return t if shifts is None else t + np.asarray(shifts)


def test_model_reference_edge_moved_by_its_shift(typical):
    # the fb edge of comparison 3 comes from the charges of comparisons 0-2 alone, so a
    # reference edge 3 ps late there reads 3 ps less error, and 3 ps early 3 ps more
    ideal = model_step(typical, 31, 80e-12, 6)
    for sign in (1, -1):
        shifts = np.zeros(6)
        shifts[3:] = sign * 3e-12
        moved = model_step(typical, 31, 80e-12, 6, ref_t=grid_edges(6, shifts))
        assert moved[:3] == pytest.approx(ideal[:3], abs=1e-16)
        assert (moved[3] - ideal[3]) * 1e12 == pytest.approx(-sign * 3.0, abs=0.01)
    # a grid of whole periods is the ideal reference
    assert model_step(typical, 31, 80e-12, 6, ref_t=grid_edges(6) + 5e-9) == pytest.approx(
        ideal, abs=1e-16)


def test_pair_follows_the_runs_reference_edges(typical):
    # runs whose reference edges drift apart by 0.12 ps a comparison: with the edges given the
    # model is the runs (0%); on a perfect grid the drift reads as a gap of 1.08 ps at the last
    drift_lag, drift_lead = -0.06e-12 * np.arange(10), 0.06e-12 * np.arange(10)
    ref_lag, ref_lead = grid_edges(10, drift_lag), grid_edges(10, drift_lead)
    lag = model_step(typical, 31, 80e-12, 10, ref_t=ref_lag)
    lead = model_step(typical, 31, -80e-12, 10, ref_t=ref_lead)
    res = pair_compare(lag, lead, typical, 31, ref_lag=ref_lag, ref_lead=ref_lead)
    assert res["pct"] == pytest.approx(0.0, abs=1e-6)
    grid = pair_compare(lag, lead, typical, 31)
    scale = np.max(np.abs(grid["change_runs"]))
    assert grid["pct"] * scale / 100 * 1e12 == pytest.approx(1.08, abs=0.1)
    # the edges given the other way round are wrong by twice the drift
    swapped = pair_compare(lag, lead, typical, 31, ref_lag=ref_lead, ref_lead=ref_lag)
    assert swapped["pct"] * scale / 100 * 1e12 == pytest.approx(2.16, abs=0.2)


@pytest.mark.parametrize("mangle", ["one", "short", "nan", "skipped", "far"])
def test_pair_garbled_reference_edges_fail(typical, pair, mangle):
    ref_lag, ref_lead = grid_edges(10), grid_edges(10)
    if mangle == "one":
        ref_lead = None
    elif mangle == "short":
        ref_lag = ref_lag[:-1]
    elif mangle == "nan":
        ref_lag[4] = np.nan
    elif mangle == "skipped":
        ref_lead = np.concatenate([ref_lead[:5], ref_lead[6:], [ref_lead[-1] + TREF]])
    elif mangle == "far":
        ref_lead[7] += 0.3 * TREF
    with pytest.raises(ValueError):
        pair_compare(*pair, typical, 31, ref_lag=ref_lag, ref_lead=ref_lead)


def test_locked_loop_refuses_a_moved_first_reference_edge(typical):
    # the start error is set against the first reference edge at Tref, so a shift there fails
    with pytest.raises(ValueError):
        Loop.locked(typical, 31, 80e-12, ref_shift=lambda grid: 1e-12)
    Loop.locked(typical, 31, 80e-12, ref_shift=lambda grid: 0.0 if grid < 1.5 * TREF else 1e-12)
