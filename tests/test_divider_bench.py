"""Tests of the divider bench's decks."""

import importlib.util
import os

import pytest

from pllmeas.bench import Signoff

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("divider_bench",
                                              os.path.join(ROOT, "benches", "divider.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SO = Signoff("/tmp/run", "/tmp/run/header.spice", "/tmp/run/cells.spice", "typ", 27.0, 1.2, 2.5)


def test_vco_deck_is_band_7_at_the_top_of_the_window():
    (name, text, outputs), run = bench.vco_deck(SO, [".nodeset v(xb.n1)=0.5"])
    assert name == "div_vco_fmax" and outputs == [run + ".txt"]
    assert "alter vb0 dc = 1.2" in text and "alter vb2 dc = 1.2" in text
    assert "alter vtune dc = 0.900000" in text
    assert ".nodeset v(xb.n1)=0.5" in text


@pytest.mark.parametrize("ratio, level", [(31, "vsel sel 0 0\n"),
                                          (32, "vsel sel 0 pwl(0 0 10p {vdd})\n")])
def test_sel32_follows_the_ratio_in_both_decks(ratio, level):
    _, chain = bench.chain_deck(SO, ratio, 16e9, "/tmp/run/x.txt", ["v(fb)"])
    toggle = bench.toggle_deck(SO, 4e9, ratio, "/tmp/run/y.txt", True)
    assert level in chain and level in toggle
    assert chain.count("vsel ") == 1 and toggle.count("vsel ") == 1


def test_chain_deck_runs_every_counted_period():
    t_stop, _ = bench.chain_deck(SO, 31, 15.5e9, "/tmp/run/x.txt", ["v(fb)"])
    assert t_stop == pytest.approx(bench.T_COUNT + (bench.N_FB + 1.5) * 31 / 15.5e9, abs=1e-15)


def test_only_the_real_clock_deck_takes_more_gmin_steps():
    real = bench.toggle_deck(SO, 4e9, 31, "/tmp/run/y.txt", True)
    pulse = bench.toggle_deck(SO, 4e9, 31, "/tmp/run/y.txt", False)
    assert ".options method=trap rshunt=1e8 gminsteps=100\n" in real
    assert ".options method=trap rshunt=1e8\n" in pulse
