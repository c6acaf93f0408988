"""Tests of the measurement functions: known answers, worst-picks in both orders, bad input."""

from pathlib import Path

import numpy as np
import pytest

from pllmeas import (
    MeasureError,
    band_overlap_pct,
    crossings,
    duty_cycle,
    edge_pairs_error,
    frequency,
    kvco,
    mean_power,
    phase_error_stats,
    read_wrdata,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
F16 = 16.0e9


def nonuniform_axis(t_end, step_min=0.6 * PS, step_max=1.9 * PS, seed=1):
    """Time axis from 0 to t_end with random steps (fixed seed), like a simulator's."""
    rng = np.random.default_rng(seed)
    n = int(t_end / step_min) + 2
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(step_min, step_max, n))))
    return t[t <= t_end]


# ---------------------------------------------------------------------------------------------
# read_wrdata


def test_read_wrdata_small_case():
    t, d = read_wrdata(CASES / "wrdata_small.txt", ["v(ref)", "v(fb)", "v(vdd)", "i(vdd)"])
    assert t.size == 7
    assert t[2] == t[3] == pytest.approx(20 * PS, rel=1e-9, abs=0)  # breakpoint written twice, kept
    assert list(d) == ["v(ref)", "v(fb)", "v(vdd)", "i(vdd)"]
    assert d["i(vdd)"][2] == pytest.approx(-1e-3) and d["i(vdd)"][3] == pytest.approx(-3e-3)
    # end to end with the measurements (answers in tests/cases/README.md)
    assert crossings(t, d["v(ref)"], 0.6, "rise") == pytest.approx([15 * PS], abs=1e-16)
    assert crossings(t, d["v(fb)"], 0.6, "fall") == pytest.approx([35 * PS], abs=1e-16)
    assert mean_power(t, d["v(vdd)"], d["i(vdd)"]) == pytest.approx(2.64e-3, rel=1e-9)


def test_read_wrdata_name_matching():
    t, d = read_wrdata(CASES / "wrdata_small.txt", "V(FB)")  # one name as a string, any case
    assert list(d) == ["V(FB)"] and d["V(FB)"][-1] == 0.0
    t, d = read_wrdata(CASES / "wrdata_small.txt", ["ref"])  # bare node name -> v(ref)
    assert d["ref"][1] == pytest.approx(0.3)


def test_read_wrdata_garbled_line_names_the_line():
    with pytest.raises(MeasureError, match=r"wrdata_garbled.txt:6: not a number"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(ref)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(ref)"])


def test_read_wrdata_missing_name():
    with pytest.raises(MeasureError, match="no vector 'v\\(out\\)'"):
        read_wrdata(CASES / "wrdata_small.txt", ["v(ref)", "v(out)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_small.txt", [])


def _write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


HEAD = " time            v(a)            \n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n  \n", "empty file"),
        (HEAD, "0 data lines"),
        (HEAD + " 0.0 1.0\n", "1 data lines"),
        (" 0.0 1.0\n 1.0 2.0\n", "header holds a number"),  # wr_vecnames not set
        (HEAD + " 0.0 1.0\n 1.0 2.0 3.0\n", "3 columns, header has 2"),
        (HEAD + " 0.0 1.0 0.0 1.0\n 1.0 2.0 1.0 2.0\n", "4 columns"),  # wr_singlescale not set
        (HEAD + " 0.0 1.0\n 2.0 2.0\n 1.0 3.0\n", ":4: time goes back"),
        (HEAD + " 0.0 1.0\n 1.0 nan\n", "non-finite"),
        (HEAD + " 0.0 1.0\n 0.0 2.0\n", "zero time span"),
    ],
)
def test_read_wrdata_refuses(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(_write(tmp_path, text), ["v(a)"])


def test_read_wrdata_equal_times_kept(tmp_path):
    t, d = read_wrdata(_write(tmp_path, HEAD + " 0.0 1.0\n 1.0 2.0\n 1.0 5.0\n 2.0 5.0\n"), ["a"])
    assert list(t) == [0.0, 1.0, 1.0, 2.0] and list(d["a"]) == [1.0, 2.0, 5.0, 5.0]


# ---------------------------------------------------------------------------------------------
# crossings


T0 = 7 * PS  # sine phase offset so that no sample sits on a crossing by construction


def sine16(t_end=12.5 * NS, seed=1):
    t = nonuniform_axis(t_end, seed=seed)
    return t, np.sin(2 * np.pi * F16 * (t - T0))


def test_crossings_sine_rise_and_fall_times():
    t, v = sine16(2 * NS)
    per = 1 / F16
    r = crossings(t, v, 0.0, "rise")
    f = crossings(t, v, 0.0, "fall")
    k = np.arange(r.size)
    assert r == pytest.approx(T0 + k * per, abs=0.05 * PS)
    assert f == pytest.approx(T0 + (np.arange(f.size) + 0.5) * per, abs=0.05 * PS)
    assert r.size == 32 and f.size == 32  # 2 ns at 16 GHz
    # the two lists differ by half a period: a swapped edge is caught
    assert np.all(np.abs(r[: f.size] - f) > 0.4 * per)


def test_crossings_off_centre_level():
    t, v = sine16(1 * NS)
    per = 1 / F16
    r = crossings(t, v, 0.5, "rise")  # sin = 0.5 rising at 1/12 of a period
    f = crossings(t, v, 0.5, "fall")  # falling at 5/12
    assert r == pytest.approx(T0 + (np.arange(r.size) + 1 / 12) * per, abs=0.1 * PS)
    assert f == pytest.approx(T0 + (np.arange(f.size) + 5 / 12) * per, abs=0.1 * PS)


def test_crossings_interpolation_and_equal_times():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([1.25])
    assert crossings(t, 1 - v, 0.25, "fall") == pytest.approx([1.75])
    # ngspice breakpoint: two samples at one time with a step between them
    t2 = np.array([0.0, 1.0, 1.0, 2.0])
    assert crossings(t2, np.array([-1.0, -1.0, 1.0, 1.0]), 0.0, "rise") == pytest.approx([1.0])


def test_crossings_touch_is_not_a_pass():
    t = np.arange(7.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 1.5, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([4 + 2 / 3])  # only the real pass
    assert crossings(t, v, 1.0, "fall") == pytest.approx([5 + 1 / 3])
    # a record that starts on the level has no crossing there
    assert crossings(np.arange(3.0), np.array([1.0, 2.0, 0.0]), 1.0, "rise", allow_none=True).size == 0


def test_crossings_hysteresis_rejects_chatter():
    t = np.arange(8.0)
    v = np.array([-1.0, -0.5, 0.01, -0.01, 0.02, -0.005, 0.5, 1.0])
    assert crossings(t, v, 0.0, "rise").size == 3
    r = crossings(t, v, 0.0, "rise", hyst=0.1)
    assert r == pytest.approx([5 + 0.005 / 0.505])  # last pass of the level before clearing it
    assert crossings(t, v, 0.0, "fall", hyst=0.1, allow_none=True).size == 0


@pytest.mark.parametrize(
    "args, kwargs, message",
    [
        (([0, 1, 2], [0, 1, 0], 0.5, "up"), {}, "edge must be"),
        (([0, 1, 2], [0, 1], 0.5, "rise"), {}, "t has 3 values but v has 2"),
        (([0, 1, 2], [0, np.nan, 1], 0.5, "rise"), {}, "non-finite"),
        (([0, 2, 1], [0, 1, 2], 0.5, "rise"), {}, "time goes back"),
        (([0, 1, 2], [0, 1, 2], 0.5, "rise"), {"hyst": -0.1}, "hyst must be"),
        (([0, 1, 2], [0, 0.2, 0.4], 0.5, "rise"), {}, "no rise crossing"),
        (([0, 1, 2], [0, 1, 2], 0.5, "fall"), {}, "no fall crossing"),
        (([0], [0], 0.5, "rise"), {}, "at least 2"),
        (([0, 1, 2], ["a", "b", "c"], 0.5, "rise"), {}, "not numeric"),
    ],
)
def test_crossings_refuses(args, kwargs, message):
    with pytest.raises(MeasureError, match=message):
        crossings(*args, **kwargs)


# ---------------------------------------------------------------------------------------------
# frequency


def test_frequency_16ghz_nonuniform():
    t, v = sine16()
    assert frequency(t, v, 0.0) == pytest.approx(F16, rel=1e-3)
    assert frequency(t, v, 0.3) == pytest.approx(F16, rel=1e-3)


def test_frequency_t_from_skips_the_start():
    # 8 GHz up to 2 ns, then 16 GHz: the whole record reads low, the tail reads 16 GHz
    t = nonuniform_axis(6 * NS, seed=2)
    f_inst = np.where(t < 2 * NS, F16 / 2, F16)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f_inst[1:] + f_inst[:-1]) * np.diff(t))))
    v = np.sin(2 * np.pi * phase + 0.3)
    assert frequency(t, v, 0.0, t_from=2.1 * NS) == pytest.approx(F16, rel=1e-3)
    assert frequency(t, v, 0.0) < 0.9 * F16
    # and t_to keeps the head alone: 8 GHz
    assert frequency(t, v, 0.0, t_to=1.9 * NS) == pytest.approx(F16 / 2, rel=1e-3)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency(t, v, 0.0, t_from=2.1 * NS, t_to=2.15 * NS)


def test_frequency_refuses_short_record():
    t = nonuniform_axis(1.9 / F16)  # under 2 periods: 2 rising crossings at most
    with pytest.raises(MeasureError, match="at least 3"):
        frequency(t, np.sin(2 * np.pi * F16 * (t - T0)), 0.0)
    t, v = sine16(2 * NS)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency(t, v, 0.0, t_from=1.95 * NS)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.0)


# ---------------------------------------------------------------------------------------------
# edge pairs and phase error


REF = np.arange(20) * 2 * NS + 1 * NS  # 500 MHz reference edges


def test_edge_pairs_sign():
    t_ref, err = edge_pairs_error(REF, REF + 150 * PS)  # feedback late
    assert np.array_equal(t_ref, REF)
    assert err == pytest.approx(np.full(REF.size, 150 * PS), abs=1e-15)
    t_ref, err = edge_pairs_error(REF, REF - 150 * PS)  # feedback early
    assert err == pytest.approx(np.full(REF.size, -150 * PS), abs=1e-15)


def test_edge_pairs_nearest_edge():
    # extra feedback edges 700 ps after each reference: the 150 ps ones are nearer
    fb = np.sort(np.concatenate((REF + 150 * PS, REF + 700 * PS)))
    _, err = edge_pairs_error(REF, fb)
    assert err == pytest.approx(np.full(REF.size, 150 * PS), abs=1e-15)
    # early feedback nearer than a late one
    fb = np.sort(np.concatenate((REF - 100 * PS, REF + 400 * PS)))
    _, err = edge_pairs_error(REF, fb)
    assert err == pytest.approx(np.full(REF.size, -100 * PS), abs=1e-15)


def test_edge_pairs_refuses():
    with pytest.raises(MeasureError, match="no feedback edge within"):
        edge_pairs_error(REF, np.delete(REF + 150 * PS, 5))  # one cycle slipped
    with pytest.raises(MeasureError, match="no feedback edge within"):
        edge_pairs_error(REF, REF + 1.1 * NS)  # first ref edge: nearest fb is 1.1 ns away
    with pytest.raises(MeasureError, match="at least 2"):
        edge_pairs_error(REF[:1], REF[:1])
    with pytest.raises(MeasureError, match="at least 1"):
        edge_pairs_error(REF, [])
    with pytest.raises(MeasureError, match="increasing"):
        edge_pairs_error(REF[::-1], REF)


def test_phase_error_stats_both_orders():
    t = np.arange(6.0)
    # the early 5 ps values are outside the last 3 cycles and must not count
    worst, mean = phase_error_stats(t, np.array([5, 5, 5, -4.0, 1.0, 0.5]) * PS, 3)
    assert worst == pytest.approx(4 * PS, rel=1e-9, abs=0) and mean == pytest.approx(-2.5 / 3 * PS, rel=1e-9, abs=0)
    worst, mean = phase_error_stats(t, np.array([5, 5, 5, 0.5, 1.0, -4.0]) * PS, 3)
    assert worst == pytest.approx(4 * PS, rel=1e-9, abs=0) and mean == pytest.approx(-2.5 / 3 * PS, rel=1e-9, abs=0)
    worst, mean = phase_error_stats(t, np.array([-9, -9, 3.0, -1.0, 2.0, 0.5]) * PS, 4)
    assert worst == pytest.approx(3 * PS, rel=1e-9, abs=0) and mean == pytest.approx(4.5 / 4 * PS, rel=1e-9, abs=0)
    worst, mean = phase_error_stats(t, np.array([-9, -9, 0.5, 2.0, -1.0, 3.0]) * PS, 4)
    assert worst == pytest.approx(3 * PS, rel=1e-9, abs=0) and mean == pytest.approx(4.5 / 4 * PS, rel=1e-9, abs=0)


def test_phase_error_stats_refuses():
    with pytest.raises(MeasureError, match="3 pairs, 4 asked"):
        phase_error_stats([0, 1, 2], [0, 0, 0], 4)
    with pytest.raises(MeasureError, match="last_n"):
        phase_error_stats([0, 1, 2], [0, 0, 0], 0)
    with pytest.raises(MeasureError, match="has 3 values but"):
        phase_error_stats([0, 1, 2], [0, 0], 1)


# ---------------------------------------------------------------------------------------------
# band overlap


def test_band_overlap_both_orders():
    up = [(10.0, 12.0), (11.5, 14.0), (13.0, 16.0)]  # 0.5/2 = 25 %, 1/2.5 = 40 %
    assert band_overlap_pct(up) == (pytest.approx(25.0), 0)
    assert band_overlap_pct(up[::-1]) == (pytest.approx(25.0), 1)
    up2 = [(10.0, 12.0), (11.0, 14.0), (13.8, 16.0)]  # 1/2 = 50 %, 0.2/2.2 = 9.09 %
    assert band_overlap_pct(up2) == (pytest.approx(100 * 0.2 / 2.2), 1)
    assert band_overlap_pct(up2[::-1]) == (pytest.approx(100 * 0.2 / 2.2), 0)


def test_band_overlap_gap_is_negative():
    pct, i = band_overlap_pct([(10e9, 12e9), (12.5e9, 14e9), (13e9, 16e9)])
    assert (pct, i) == (pytest.approx(-100 * 0.5 / 1.5), 0)


def test_band_overlap_refuses():
    with pytest.raises(MeasureError, match="at least 2"):
        band_overlap_pct([(10.0, 12.0)])
    with pytest.raises(MeasureError, match="fmax 10 <= fmin 12"):
        band_overlap_pct([(12.0, 10.0), (11.0, 14.0)])
    with pytest.raises(MeasureError, match="fmax"):
        band_overlap_pct([(10.0, 12.0), (11.0, 11.0)])
    with pytest.raises(MeasureError, match="not monotonic"):
        band_overlap_pct([(10.0, 12.0), (13.0, 15.0), (11.0, 13.5)])
    with pytest.raises(MeasureError, match="pairs"):
        band_overlap_pct([10.0, 12.0, 14.0])


# ---------------------------------------------------------------------------------------------
# mean power


def test_mean_power_sign_and_value():
    t = nonuniform_axis(2.1 * NS, seed=3)
    v = np.full(t.size, 1.2)
    i = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * F16 * t))  # supply delivers: current negative
    t_end = 32 / F16
    assert mean_power(t, v, i, t_to=t_end) == pytest.approx(1.2e-3, rel=1e-3)
    assert mean_power(t, v, -i, t_to=t_end) == pytest.approx(-1.2e-3, rel=1e-3)


def test_mean_power_window_interpolated():
    t = nonuniform_axis(1 * NS, seed=4)
    t[-1] = 1 * NS
    v = np.full(t.size, 1.2)
    i = -2e-3 * t / NS  # ramp 0 -> -2 mA
    assert mean_power(t, v, i, t_to=1 * NS) == pytest.approx(1.2e-3, rel=1e-9)
    assert mean_power(t, v, i, t_from=0.5003 * NS) == pytest.approx(1.2 * 1.5003e-3, rel=1e-9)
    assert mean_power(t, v, i, 0.2 * NS, 0.4 * NS) == pytest.approx(1.2 * 0.6e-3, rel=1e-9)


def test_mean_power_refuses():
    t = np.linspace(0, 1e-9, 11)
    v = np.full(11, 1.2)
    i = np.full(11, -1e-3)
    with pytest.raises(MeasureError, match="has 11 values but i has 10"):
        mean_power(t, v, i[:10])
    with pytest.raises(MeasureError, match="empty window"):
        mean_power(t, v, i, t_from=0.5e-9, t_to=0.5e-9)
    with pytest.raises(MeasureError, match="empty window"):
        mean_power(t, v, i, t_from=0.6e-9, t_to=0.5e-9)
    with pytest.raises(MeasureError, match="outside record"):
        mean_power(t, v, i, t_from=2e-9, t_to=3e-9)


# ---------------------------------------------------------------------------------------------
# kvco


def test_kvco_slope_and_sign():
    vc = np.array([0.3, 0.5, 0.6, 0.9])
    assert kvco(vc, 16e9 + 2e9 * (vc - 0.6)) == pytest.approx(2e9)
    assert kvco(vc[::-1], (16e9 - 2e9 * (vc - 0.6))[::-1]) == pytest.approx(-2e9)
    # least squares through scattered points: slope of the fit, not of the end points
    assert kvco([0, 1, 2], [0, 3, 2]) == pytest.approx(1.0)


def test_kvco_refuses():
    with pytest.raises(MeasureError, match="at least 2"):
        kvco([0.5], [16e9])
    with pytest.raises(MeasureError, match="all vctrl values are equal"):
        kvco([0.5, 0.5, 0.5], [15e9, 16e9, 17e9])
    with pytest.raises(MeasureError, match="has 3 values but f has 2"):
        kvco([0.4, 0.5, 0.6], [15e9, 16e9])


# ---------------------------------------------------------------------------------------------
# duty cycle


def test_duty_cycle_trapezoid_wave():
    per, edge = 2 * NS, 30 * PS
    rises = np.arange(5) * per + 0.1 * NS
    corners = []
    for r in rises:
        f = r + 0.3 * per
        corners += [(r - edge / 2, 0), (r + edge / 2, 1.2), (f - edge / 2, 1.2), (f + edge / 2, 0)]
    ct, cv = np.array(corners).T
    t = nonuniform_axis(9.5 * NS, seed=5)
    v = np.interp(t, ct, cv)
    assert duty_cycle(t, v, 0.6) == pytest.approx(0.3, abs=1e-4)
    assert duty_cycle(t, 1.2 - v, 0.6) == pytest.approx(0.7, abs=1e-4)


def test_duty_cycle_sine_level():
    t, v = sine16(2 * NS)
    assert duty_cycle(t, v, 0.0) == pytest.approx(0.5, abs=1e-3)
    assert duty_cycle(t, v, 0.5) == pytest.approx(1 / 3, abs=1e-3)  # above 0.5 a third of the time


def test_duty_cycle_refuses():
    t = nonuniform_axis(1.0 / F16)  # one rising crossing, no whole period
    with pytest.raises(MeasureError, match="at least 2"):
        duty_cycle(t, np.sin(2 * np.pi * F16 * (t - T0)), 0.0)
