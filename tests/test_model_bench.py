"""Tests of the model bench's own steps: the operating point that seeds the VCO's runs and the
tuning table that it builds from measured and interpolated points."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches",
                                                                          "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OP_LOG = """No. of Data Rows : 1
vdd = 1.200000e+00
tune = 6.000000e-01
vctrl = 6.000000e-01
xv.vp1 = 6.000000e-01
xc1.mqp = 2.349920e+00
xb.pg = 1.553400e+00
o1p = 2.355960e+00
vdd#branch = -3.11998e-04
Note: Simulation executed from .control section
"""


def test_nodeset_keeps_the_loads_and_leaves_the_vco():
    lines = bench.vco_nodeset(OP_LOG)
    text = " ".join(lines)
    assert all(line.startswith(".nodeset ") for line in lines)
    assert "v(xc1.mqp)=2.34992" in text and "v(xb.pg)=1.5534" in text
    assert "v(o1p)=2.35596" in text and "v(vdd)=1.2" in text
    assert "xv." not in text and "v(vctrl)" not in text and "v(tune)" not in text
    assert "#branch" not in text


def test_nodeset_refuses_a_log_without_the_loads():
    with pytest.raises(bench.BenchError):
        bench.vco_nodeset(OP_LOG.replace("xc1.mqp", "xq.mqp"))
    with pytest.raises(bench.BenchError):
        bench.vco_nodeset("")


def test_table_keeps_measured_points_and_fills_the_rest():
    grid = np.linspace(0.3, 0.9, bench.NV)
    curve = [14.5e9 + 0.3e9 * b + 1e9 * (grid - 0.3) - 0.4e9 * (grid - 0.6) ** 3
             for b in range(8)]
    freq = {(b, k): curve[b][k] for b in range(8) for k in bench.COARSE}
    freq.update({(3, k): curve[3][k] + 1e6 for k in range(bench.NV) if k not in bench.COARSE})
    table = bench.vco_table(freq, grid)
    assert table[3, 1] == curve[3][1] + 1e6
    for k in bench.COARSE:
        assert table[0, k] == curve[0][k]
    # the spline through four points of a cubic is the cubic
    assert np.max(np.abs(table[5] - curve[5])) < 1e3


def test_table_refuses_a_band_short_of_points():
    grid = np.linspace(0.3, 0.9, bench.NV)
    freq = {(b, k): 15e9 + 1e8 * b + 1e9 * grid[k] for b in range(8) for k in bench.COARSE}
    del freq[(6, bench.COARSE[1])]
    with pytest.raises(bench.BenchError, match="band 6"):
        bench.vco_table(freq, grid)


def test_a_ratio_without_a_divider_delay_takes_the_others(monkeypatch):
    def fake(path, vdd):
        if "31" in path:
            raise bench.MeasureError("divider delay: 1 fb edges after 1.2e-08 s")
        return 259.3e-12

    monkeypatch.setattr(bench, "measure_divider", fake)
    delays, notes = bench.divider_delays({31: "model_div31.txt", 32: "model_div32.txt"}, 1.2)
    assert delays == {31: 259.3e-12, 32: 259.3e-12}
    assert list(notes) == [31] and "/31 takes /32's" in notes[31]
    monkeypatch.setattr(bench, "measure_divider", lambda path, vdd: fake("31", vdd))
    with pytest.raises(bench.BenchError):
        bench.divider_delays({31: "a", 32: "b"}, 1.2)


def test_div4_delay_is_the_mean_of_both_runs_and_says_what_it_left_out(monkeypatch):
    runs = {"model_div31.txt": [250e-12, 254e-12], "model_div32.txt": [262e-12, 266e-12]}
    monkeypatch.setattr(bench, "measure_div4", lambda path, vdd: runs[path])
    delay, notes = bench.div4_delay({31: "model_div31.txt", 32: "model_div32.txt"}, 1.2)
    assert delay == pytest.approx(258e-12, abs=0.01e-12)
    assert notes == []

    def fake(path, vdd):
        if "31" in path:
            raise bench.MeasureError("div4 delay: 0 output edges after 1.2e-08 s")
        return runs[path]

    monkeypatch.setattr(bench, "measure_div4", fake)
    delay, notes = bench.div4_delay({31: "model_div31.txt", 32: "model_div32.txt"}, 1.2)
    assert delay == pytest.approx(264e-12, abs=0.01e-12)
    assert len(notes) == 1 and "/31" in notes[0]
    monkeypatch.setattr(bench, "measure_div4", lambda path, vdd: fake("31", vdd))
    with pytest.raises(bench.BenchError, match="div4 delay"):
        bench.div4_delay({31: "a", 32: "b"}, 1.2)


def test_netlist_source_names_the_extracted_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench model\n* pfdcp, extracted by the project\n* pfdcp\n"
                    ".subckt pfdcp a b\n.ends pfdcp\n* vco\n.subckt vco a b\n.ends vco\n")
    assert bench.netlist_source(path) == "schematic with the extracted pfdcp"
    path.write_text("* The cells of bench model\n* vco\n.subckt vco a b\n.ends vco\n")
    assert bench.netlist_source(path) == "schematic"


def fb_wave(t, edge):
    return 0.6 * (1 + np.tanh((t - edge) / 15e-12)) - 0.02 * np.exp(-(t - edge) / 1e-9) * (t > edge)


def fb_record(path, t_stop=17e-9, edge=12.5e-9):
    t = np.arange(0.0, t_stop, 1e-12)
    fb = fb_wave(t, edge)
    with open(path, "w") as fh:
        fh.write(" time v(fb)\n")
        for x, v in zip(t, fb):
            fh.write(f" {x:.8e} {v:.8e}\n")


def test_div4_deck_replays_fb_from_its_lead(tmp_path):
    from pllmeas.bench import Signoff
    so = Signoff(str(tmp_path), "h.spice", "n.spice", "typ", 27.0, 1.2, 2.5)
    fb_record(tmp_path / "div.txt")
    text = bench.div4_deck(so, str(tmp_path / "div.txt"), "out.txt")
    assert "xd4 fb q_i q_q vdd 0 div4" in text
    points = " ".join(line[1:] for line in text.splitlines() if line.startswith("+ "))
    head = text.split("vfb fb 0 pwl(")[1].split("\n")[0].split()
    values = [float(x) for x in (" ".join(head) + " " + points.replace(")", "")).split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    # the edge at 12.5 ns is 4.5 ns into the replay, and fb is kept within 10 mV throughout
    assert np.interp(4.5e-9, times, volts) == pytest.approx(0.6, abs=0.005)
    t = np.arange(0.0, times[-1], 1e-12)
    assert np.max(np.abs(np.interp(t, times, volts) - fb_wave(t + 8e-9, 12.5e-9))) < 0.01
    assert times.size < 1500


def test_div4_deck_refuses_a_short_record(tmp_path):
    from pllmeas.bench import Signoff
    so = Signoff(str(tmp_path), "h.spice", "n.spice", "typ", 27.0, 1.2, 2.5)
    fb_record(tmp_path / "div.txt", t_stop=12.2e-9, edge=10e-9)
    with pytest.raises(bench.BenchError, match="not recorded"):
        bench.div4_deck(so, str(tmp_path / "div.txt"), "out.txt")

# the loaded VCO's short runs, as the pump bench reads them

class Run:
    def __init__(self, folder):
        self.dir = str(folder)


def tank_record(folder, band, k, f, t_from, t_stop, step=1.1e-12, phase=0.3):
    t = np.arange(t_from, t_stop + step / 2, step)
    rows = [" time              v(tank_p)-v(tank_n)"]
    rows += [f" {x:.10e}  {0.5 * np.sin(2 * np.pi * f * x + phase):.10e}" for x in t]
    (folder / f"{bench.vco_run(band, k)}.txt").write_text("\n".join(rows) + "\n")


def test_short_runs_read_their_frequency(tmp_path):
    tank_record(tmp_path, 3, 0, 15.5e9, 0.5e-9, 0.9e-9)
    tank_record(tmp_path, 4, 1, 14.0e9, 0.5e-9, 0.9e-9)
    freq = {}
    bench.read_vco(Run(tmp_path), [(3, 0), (4, 1)], freq, t_stop=0.9e-9, min_cycles=5)
    assert freq[(3, 0)] == pytest.approx(15.5e9, abs=0.2e6, rel=0)
    assert freq[(4, 1)] == pytest.approx(14.0e9, abs=0.2e6, rel=0)


def test_short_runs_need_their_own_least_count_and_stop(tmp_path):
    tank_record(tmp_path, 3, 0, 15.5e9, 0.5e-9, 0.9e-9)
    with pytest.raises(bench.MeasureError, match="did not oscillate"):
        bench.read_vco(Run(tmp_path), [(3, 0)], {}, t_stop=0.9e-9)
    with pytest.raises(bench.MeasureError, match="record ends"):
        bench.read_vco(Run(tmp_path), [(3, 0)], {}, t_stop=1.0e-9, min_cycles=5)
    with pytest.raises(bench.MeasureError, match="no such file"):
        bench.read_vco(Run(tmp_path), [(3, 1)], {}, t_stop=0.9e-9, min_cycles=5)


def test_table_deck_records_the_window_asked_for():
    class Corner:
        header, netlist, vdd, corner = "h.spice", "n.spice", 1.2, "typ"

    short = bench.vco_table_deck(Corner(), [(3, 0, 0.55)], [], "x", t_from=0.5e-9, t_stop=0.9e-9)
    assert "tran 1.1e-12 9e-10 5e-10 1.1e-12" in short
    assert f"tran 1.1e-12 {bench.VCO_STOP:.4g} {bench.VCO_FROM:.4g} 1.1e-12" in (
        bench.vco_table_deck(Corner(), [(3, 0, 0.55)], [], "x"))


def test_operating_point_deck_takes_extra_lines_before_its_control():
    class Corner:
        header, netlist, vdd, corner = "h.spice", "n.spice", 1.2, "typ"

    text = bench.vco_op_deck(Corner(), [".options rshunt=1e12"])
    assert text.index(".options rshunt=1e12") < text.index(".control")
    assert ".options rshunt" not in bench.vco_op_deck(Corner())
