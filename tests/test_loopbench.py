"""Tests of the loop bench's own decisions: which rows it prints, when a ratio qualifies, and
where it places a release."""

import importlib.util
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

PS, FC = 1e-12, 1e-15


def qualified(n):
    return dict(ok=True, why="", phase_err_ps=5.8 + n / 100, start_err_ps=170.2,
                step_err_pct=4.0, power_mw=47.7)


def test_rows_printed_when_both_ratios_qualify():
    lines = loop.row_lines([31, 32], {31: qualified(31), 32: qualified(32)})
    names = [line.split(" = ")[0] for line in lines]
    assert names.count("phase_err_ps") == 2 and names.count("step_err_pct") == 2
    assert names.count("start_err_ps") == 2 and names.count("power_mw") == 2
    assert "phase_err_ps = 6.11" in lines and "phase_err_ps = 6.12" in lines


@pytest.mark.parametrize("failed", [31, 32])
def test_a_failed_ratio_leaves_every_row_unprinted(failed):
    results = {31: qualified(31), 32: qualified(32)}
    results[failed] = dict(ok=False, why="ten_lead run: the record ends before the last comparison")
    lines = loop.row_lines([31, 32], results)
    assert not any(" = " in line for line in lines)
    assert lines == [f"# /{failed}: no row is printed at this corner: ten_lead run: the record "
                     "ends before the last comparison"]


def run(err0, q, counts=31, ferr=0.6e6, first_ok=True):
    return dict(err0=err0, q=q, counts=np.full(9, counts), ferr=ferr, first_ok=first_ok)


HELD = dict(ferr=0.5e6)
SETTLE = dict(first_ok=True, settled=True)


def test_qualify_a_right_pair():
    ok, why = loop.qualify(31, HELD, run(80.3 * PS, 145.6 * FC), run(-79.5 * PS, -91.9 * FC), SETTLE)
    assert ok and why == ""


@pytest.mark.parametrize("lag, lead, word", [
    # a charge common to both runs reads as a correction only in the difference
    (run(80 * PS, 200 * FC), run(-80 * PS, 50 * FC), "early run's charge"),
    (run(80 * PS, -50 * FC), run(-80 * PS, -200 * FC), "late run's charge"),
    (run(80 * PS, -100 * FC), run(-80 * PS, 100 * FC), "charges less"),
    (run(80 * PS, 140 * FC, counts=30), run(-80 * PS, -90 * FC), "counts"),
    (run(80 * PS, 140 * FC, ferr=5.5e6), run(-80 * PS, -90 * FC), "MHz off"),
    (run(80 * PS, 140 * FC, first_ok=False), run(-80 * PS, -90 * FC), "first comparison"),
    (run(120 * PS, 140 * FC), run(-80 * PS, -90 * FC), "starts at"),
])
def test_qualify_refuses(lag, lead, word):
    ok, why = loop.qualify(31, HELD, lag, lead, SETTLE)
    assert not ok and word in why


def test_placement_aims_the_first_comparison():
    fb = 1.7e-9 + loop.TREF * np.arange(12)          # a regular feedback run to 23.7 ns
    dref = 243.6 * PS
    for err in (80 * PS, -80 * PS):
        p = loop.placement(fb, dref, loop.T_REF0, err, 24e-9, 32e-9)
        # the source's edge, through refbuf, comes err before the release's feedback edge
        ref_edge = p["td"] + dref
        phase = (p["fb_rel"] - err - ref_edge) % loop.TREF
        assert min(phase, loop.TREF - phase) == pytest.approx(0.0, abs=0.01 * PS)
        assert p["t_rel"] == pytest.approx(p["fb_rel"] - loop.TREF / 2, abs=0.01 * PS)
        assert p["t_rel"] >= 32e-9 - 1e-15
        t_last = p["moves"][-1][0] if p["moves"] else 24e-9
        assert p["t_rel"] >= t_last + loop.TREF
        # the release's feedback edge continues the run
        k = (p["fb_rel"] - fb[-1]) / loop.TREF
        assert k == pytest.approx(round(k), abs=1e-6)


def write_record(path, t, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    with open(path, "w") as fh:
        fh.write(" time " + " ".join(names) + "\n")
        for k in range(t.size):
            fh.write(f" {t[k]:.12e} " + " ".join(f"{columns[n][k]:.12e}" for n in names) + "\n")


def square(t, period, t0, vdd=1.2, edge=20e-12):
    phase = np.mod(t - t0, period)
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * np.where(t >= t0, v, 0.0)


def test_preset_error_takes_the_step_and_the_shared_charge(tmp_path):
    # 15.5 GHz + 3 MHz on the tank, vctrl 12 mV above C1 after a step at power-up: once the
    # step has shared itself with C1 the frequency falls by Kvco times vctrl's fall
    t = np.arange(0, 5e-9, 1e-12)
    f = 31 * 500e6 + 3e6
    vc = 0.540 + 0.012 * np.clip(t / 0.1e-9, 0, 1)
    v1 = np.full_like(t, 0.540)
    cols = {"v(xpll.ref)": square(t, 2e-9, 2e-9), "v(xpll.fb)": square(t, 2e-9, 1e-9),
            "v(xpll.vctrl)": vc, f"v(xpll.xlf.{loop.LF_C1_NODE})": v1,
            "v(xpll.tank_p)": 2.5 + 0.4 * np.sin(2 * np.pi * f * t),
            "v(xpll.tank_n)": 2.5 - 0.4 * np.sin(2 * np.pi * f * t)}
    write_record(tmp_path / "probe.txt", t, cols)
    rec = loop.Record(str(tmp_path / "probe.txt"), list(cols), 1.2)
    est = loop.preset_error(rec, 31, 1e9)
    assert est["glitch"] == pytest.approx(0.012, abs=1e-5)
    shared = (loop.C1_TYP * 0.540 + loop.C2_TYP * 0.552) / (loop.C1_TYP + loop.C2_TYP)
    assert est["v_shared"] == pytest.approx(shared, abs=1e-6)
    assert est["ferr"] == pytest.approx(3e6 + 1e9 * (shared - 0.552), abs=0.05e6)


def test_divider_fit_reads_the_chain_back_to_the_tank(tmp_path):
    # tank at 16 GHz; each stage's edge a fixed delay after its cause: o1 on the tank's rise
    # (+30 ps), o2 falling on o1 (+40 ps), clk4 on o2's fall (+90 ps), fb on clk4 (+100 ps)
    t = np.arange(0, 12e-9, 0.5e-12)
    fv = 16e9
    tank = np.sin(2 * np.pi * fv * t)
    rises = np.arange(1, 192) / fv
    o1 = square(t, 2 / fv, rises[0] + 30e-12, vdd=0.4, edge=5e-12) - 0.2
    o2 = -(square(t, 4 / fv, rises[0] + 30e-12 + 40e-12, vdd=0.4, edge=5e-12) - 0.2)
    clk4 = square(t, 16 / fv, rises[0] + 70e-12 + 90e-12, edge=10e-12)
    fb = square(t, 2e-9, rises[0] + 160e-12 + 100e-12, edge=30e-12)
    cols = {"v(xpll.ref)": square(t, 2e-9, 0.5e-9), "v(xpll.fb)": fb,
            "v(xpll.tank_p)": 2.5 + 0.2 * tank, "v(xpll.tank_n)": 2.5 - 0.2 * tank,
            "v(xpll.xdiv.o1p)": o1 / 2, "v(xpll.xdiv.o1n)": -o1 / 2,
            "v(xpll.xdiv.o2p)": o2 / 2, "v(xpll.xdiv.o2n)": -o2 / 2, "v(xpll.clk4)": clk4}
    write_record(tmp_path / "held.txt", t, cols)
    rec = loop.Record(str(tmp_path / "held.txt"), list(cols), 1.2)
    fit = loop.divider_fit(rec, 32, 2e-9)
    # fb's ramp starts 260 ps after the tank's rise and crosses vdd/2 half its 30 ps later
    assert fit["delay"] == pytest.approx(275e-12, abs=1e-12)
    # a straight 30 ps ramp: 20-80% in 18 ps
    assert fit["edge"] == pytest.approx(18e-12, abs=0.5e-12)
    slope = 0.8 * 2 * np.pi * 500e6
    assert fit["k"] == pytest.approx(2 * np.arctanh(0.6) / (slope * 18e-12), rel=0.03)


def test_qualify_refuses_an_unsettled_settling_run():
    ok, why = loop.qualify(31, HELD, run(80 * PS, 140 * FC), run(-80 * PS, -90 * FC),
                           dict(first_ok=True, settled=False))
    assert not ok and "had not settled" in why


def clamp_deck(tmp_path, monkeypatch):
    for k, v in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2",
                 "SIGNOFF_VCC": "2.5"}.items():
        monkeypatch.setenv(k, v)
    return loop.Deck(str(tmp_path))


def test_clamp_holds_vctrl_until_its_time(tmp_path, monkeypatch):
    dk = clamp_deck(tmp_path, monkeypatch)
    text = open(dk.pll_with("c", {}, clamp=(0.5407, 28e-9))).read()
    body = text[:text.index(".ends pll")]
    assert "sclamp vctrl clamp_v clamp_on 0 bench_clamp" in body
    assert "vclamp_v clamp_v 0 0.5407" in body
    # on (1) until 28 ns, off (0) 50 ps later: a swapped pwl would hold it after the release
    pwl = re.search(r"vclamp_on clamp_on 0 pwl\(([^)]*)\)", body).group(1).split()
    assert [float(x) for x in pwl] == pytest.approx([0, 1, 28e-9, 1, 28.05e-9, 0], abs=1e-15)
    assert "sclamp" not in open(dk.pll_with("n", {})).read()


def test_clamp_needs_the_pll_subcircuit_end(tmp_path, monkeypatch):
    dk = clamp_deck(tmp_path, monkeypatch)
    dk.pll_text = dk.pll_text.replace(".ends pll", ".ends")
    with pytest.raises(loop.BenchError):
        dk.pll_with("c", {}, clamp=(0.5, 28e-9))
