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


def gate_pair(t, starts, width, fast, slow, vdd=1.2):
    """The gates of a steering pair: `on` rises and `off` falls at each start, the other way
    round `width` later; the falling gate takes `fast`, the rising one `slow`."""
    on, off = [(-1.0, 0.0)], [(-1.0, vdd)]
    for s in starts:
        on += [(s, 0.0), (s + slow, vdd), (s + width, vdd), (s + width + fast, 0.0)]
        off += [(s, vdd), (s + fast, 0.0), (s + width, 0.0), (s + width + slow, vdd)]
    on.append((1.0, 0.0))
    off.append((1.0, vdd))
    return np.interp(t, *np.array(on).T), np.interp(t, *np.array(off).T)


def write_drive(path, bench, width_up, width_dn, names=None):
    """A run whose pmos pair (upb falls fast, up rises slowly) is on for width_up after each
    reference edge and whose nmos pair (dn rises fast, dnb falls slowly) for width_dn."""
    t_stop = bench.T_FIRST + bench.NCYC * bench.PER
    t = np.arange(0.0, t_stop + STEP / 2, STEP)
    starts = bench.T_FIRST + np.arange(bench.NCYC) * bench.PER
    up, upb = gate_pair(t, starts, width_up, 10e-12, 30e-12)
    dn, dnb = gate_pair(t, starts, width_dn, 30e-12, 10e-12)
    cols = {"v(up)": up, "v(upb)": upb, "v(dn)": dn, "v(dnb)": dnb, "i(vq)": np.zeros_like(t)}
    names = list(cols) if names is None else names
    np.savetxt(path, np.column_stack([t] + [cols[n] for n in names]), fmt="%.8e",
               header="time " + " ".join(names), comments="")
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


# the switch drive and the gain near lock


def test_drive_figures_known_answer(tmp_path):
    bench = bench_module()
    figs = bench.drive_figures(write_drive(tmp_path / "drive.txt", bench, 110e-12, 100e-12))
    assert figs["width_up"] == pytest.approx(110e-12, abs=0.2e-12)
    assert figs["width_dn"] == pytest.approx(100e-12, abs=0.2e-12)
    # 10 ps falls against 30 ps rises cross a quarter of the way up, 30 ps falls against 10 ps
    # rises three quarters
    assert figs["cross_up"] == pytest.approx([0.3] * 8, abs=0.01)
    assert figs["cross_dn"] == pytest.approx([0.9] * 8, abs=0.01)


def test_drive_figures_tell_the_pairs_apart(tmp_path):
    """up and upb swapped: the pmos pair's on-time is the rest of the cycle."""
    bench = bench_module()
    path = write_drive(tmp_path / "drive.txt", bench, 110e-12, 100e-12)
    text = path.read_text().replace("v(up) v(upb)", "v(upb) v(up)", 1)
    path.write_text(text)
    figs = bench.drive_figures(path)
    assert figs["width_up"] == pytest.approx(bench.PER - 110e-12, abs=0.2e-12)


def test_drive_figures_need_the_gates(tmp_path):
    bench = bench_module()
    path = write_drive(tmp_path / "drive.txt", bench, 110e-12, 100e-12,
                       names=["v(up)", "v(upb)", "i(vq)"])
    with pytest.raises(MeasureError, match="v\\(dn\\)"):
        bench.drive_figures(path)


def test_drive_figures_in_the_printed_figures(tmp_path):
    bench = bench_module()
    offset = {"lo": -3e-12, "mid": 1e-12, "hi": 6e-12}
    drive = {k: bench.drive_figures(write_drive(tmp_path / f"{k}.txt", bench, w, 100e-12))
             for k, w in (("lo", 112e-12), ("mid", 110e-12), ("hi", 108e-12))}
    figs = bench.figures(offset, drive, 1.04)
    assert figs["width_up_ps"] == pytest.approx(110.0, abs=0.2)
    assert figs["width_diff_ps"] == pytest.approx(10.0, abs=0.2)
    assert figs["cross_up_v"] == pytest.approx(0.3, abs=0.01)
    assert figs["gain_near_lock"] == 1.04


def test_near_gain_known_answer():
    """+-100 ps at 135 uA; near lock 1.3 times that slope, with an offset charge."""
    bench = bench_module()
    charges = {x: ICP * x - 0.2e-15 for x in (-100e-12, 0.0, 100e-12)}
    charges.update({x: 1.3 * ICP * x - 0.2e-15 for x in (-10e-12, 10e-12)})
    assert bench.near_gain(charges, 10e-12, 100e-12) == pytest.approx(1.3, abs=1e-3)


def test_near_gain_refuses():
    bench = bench_module()
    with pytest.raises(BenchError, match="no run"):
        bench.near_gain({-100e-12: -13e-15, 100e-12: 13e-15, 10e-12: 1e-15}, 10e-12, 100e-12)
    with pytest.raises(BenchError, match="does not rise"):
        bench.near_gain({-100e-12: 13e-15, 100e-12: -13e-15, -10e-12: 0.0, 10e-12: 0.0},
                        10e-12, 100e-12)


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
