"""Tests of the pumpcell bench's measurement: the charge a cycle, the zero-charge lead, the worst
point, its sources' lead, and its failures on missing or bad input."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasureError
from pllmeas.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
ICP = 135e-6
STEP = 1e-12


def bench_module():
    spec = importlib.util.spec_from_file_location("pumpcell_bench", ROOT / "benches" / "pumpcell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_record(path, bench, net_width, t_stop=None):
    """A run whose pump puts ICP into vctrl for net_width after each reference edge (out of
    it for a negative width): the net charge a cycle is ICP * net_width."""
    t_stop = bench.T_FIRST + bench.NCYC * bench.PER if t_stop is None else t_stop
    t = np.arange(0.0, t_stop + STEP / 2, STEP)
    i = np.zeros_like(t)
    for k in range(bench.NCYC):
        edge = bench.T_FIRST + k * bench.PER
        on = (t >= edge) & (t < edge + abs(net_width))
        i[on] = np.sign(net_width) * ICP
    columns = np.column_stack([t, np.full_like(t, 0.6), i, np.zeros_like(t), np.zeros_like(t)])
    np.savetxt(path, columns, fmt="%.8e", header="time v(vctrl) i(vq) v(ref) v(fb)", comments="")
    return path


def pwl_first_rise(line):
    values = [float(x) for x in line.split("pwl(", 1)[1].rstrip(")").split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    k = int(np.flatnonzero(np.diff(v) > 0)[0])
    return t[k]


# the charge a cycle and the zero-charge lead


def test_cycle_charge_known_answer(tmp_path):
    bench = bench_module()
    path = write_record(tmp_path / "up.txt", bench, 104e-12)
    assert bench.cycle_charge(path) == pytest.approx(ICP * 104e-12, rel=2e-2)
    path = write_record(tmp_path / "dn.txt", bench, -40e-12)
    assert bench.cycle_charge(path) == pytest.approx(-ICP * 40e-12, rel=5e-2)


def test_zero_lead_known_answer(tmp_path):
    """A pump that needs the reference 4 ps late for zero charge: offset -4 ps."""
    bench = bench_module()
    offset = -4e-12
    charges = {}
    for lead in (-bench.LEAD, 0.0, bench.LEAD):
        path = write_record(tmp_path / f"run{lead:+.0e}.txt", bench, lead - offset)
        charges[lead] = bench.cycle_charge(path)
    assert bench.zero_lead(charges) == pytest.approx(offset, abs=0.5e-12)


def test_zero_lead_takes_the_closest_bracket():
    bench = bench_module()
    charges = {-100e-12: -13e-15, 0.0: 1e-15, 100e-12: 15e-15, -8e-12: -0.1e-15}
    assert bench.zero_lead(charges) == pytest.approx(-8e-12 + 8e-12 * 0.1 / 1.1)


def test_zero_lead_refuses_a_pump_the_wrong_way_round():
    bench = bench_module()
    with pytest.raises(BenchError, match="does not rise"):
        bench.zero_lead({-100e-12: 13e-15, 0.0: 0.5e-15, 100e-12: -13e-15})


def test_zero_lead_refuses_a_pump_that_never_answers():
    bench = bench_module()
    with pytest.raises(BenchError):
        bench.zero_lead({-100e-12: 0.0, 0.0: 0.0, 100e-12: 0.0})


def test_zero_lead_needs_the_in_phase_run():
    bench = bench_module()
    with pytest.raises(BenchError, match="in-phase"):
        bench.zero_lead({-100e-12: -13e-15, 100e-12: 13e-15})


# the worst point


@pytest.mark.parametrize("offset, worst", [
    ({"lo": -3e-12, "mid": 1e-12, "hi": 6e-12}, 6.0),
    ({"lo": 6e-12, "mid": 1e-12, "hi": -3e-12}, 6.0),
    ({"lo": -7e-12, "mid": 1e-12, "hi": 6e-12}, -7.0),
    ({"lo": 6e-12, "mid": 1e-12, "hi": -7e-12}, -7.0),
])
def test_figures_keep_the_worst_with_its_sign(offset, worst):
    bench = bench_module()
    figs = bench.figures(offset)
    assert figs["offset_ps"] == pytest.approx(worst)
    for k, v in offset.items():
        assert figs[f"offset_{k}_ps"] == pytest.approx(v * 1e12)


# the deck's sources


@pytest.mark.parametrize("lead", [30e-12, -30e-12])
def test_deck_lead_puts_ref_first(tmp_path, lead):
    bench = bench_module()

    class Env:
        header, netlist, vdd, vcc = "h.spice", "cells.spice", 1.2, 2.5

    text = bench.deck(Env, tmp_path / "load.sp", 0.6, lead, "run")
    sources = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith(("vref", "vfb"))}
    assert pwl_first_rise(sources["vfb"]) - pwl_first_rise(sources["vref"]) == pytest.approx(lead)
    assert ".ic v(vctrl)=0.6000 v(xlf.nz)=0.6000" in text
    assert " pfdcp" in text and "vq vcp vctrl 0" in text


def test_points_span_the_window():
    bench = bench_module()
    assert bench.vctrl_points(1.14) == pytest.approx({"lo": 0.3, "mid": 0.57, "hi": 0.84})


# missing and bad input


def test_cycle_charge_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench_module().cycle_charge(tmp_path / "absent.txt")


def test_cycle_charge_refuses_a_garbled_record():
    with pytest.raises(MeasureError):
        bench_module().cycle_charge(ROOT / "tests" / "cases" / "wrdata_garbled.txt")


def test_cycle_charge_refuses_a_run_cut_short(tmp_path):
    bench = bench_module()
    path = write_record(tmp_path / "short.txt", bench, 50e-12, t_stop=9e-9)
    with pytest.raises(MeasureError, match="ends at"):
        bench.cycle_charge(path)


def test_bench_fails_without_signoff_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "pumpcell.py")], env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr and run.stdout == ""
