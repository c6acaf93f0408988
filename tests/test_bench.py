"""Tests of pllmeas.bench with a stand-in simulator: a Python script that does what each deck's
lines tell it (print a line, write a file, print to stderr, exit with a code)."""

import re
import sys

import pytest

from pllmeas import MeasureError
from pllmeas.cores import SlotPool
from pllmeas.bench import (BenchError, Signoff, env, fatal_line, read_run, run_decks, run_main,
                           signoff_env)

FAKE = '''
import sys, time
for line in open(sys.argv[1]).read().splitlines():
    word, _, rest = line.partition(" ")
    if word == "PRINT":
        print(rest)
    elif word == "STDERR":
        print(rest, file=sys.stderr)
    elif word == "WRITE":
        open(rest, "w").write(" time v(a)\\n 0.0 0.0\\n 1e-9 1.0\\n")
    elif word == "SLEEP":
        t0 = time.time()
        time.sleep(float(rest))
        open(sys.argv[1] + ".span", "w").write(f"{t0} {time.time()}")
    elif word == "EXIT":
        sys.exit(int(rest))
'''


@pytest.fixture
def sim(tmp_path, monkeypatch):
    # a pool of its own, so that benches running on the machine meanwhile take no slot from it
    monkeypatch.setenv("NEWTXPLL_SLOTS", str(tmp_path / "machine-slots"))
    monkeypatch.setenv("NEWTXPLL_CORES", "4")
    script = tmp_path / "fake_sim.py"
    script.write_text(FAKE)
    run = tmp_path / "run"
    run.mkdir()
    return run, (sys.executable, str(script))


def test_run_decks_logs_and_outputs(sim):
    run, simulator = sim
    logs = run_decks(run, [("a", "PRINT x = 1\nWRITE a.txt\n", ["a.txt"]),
                           ("b", "PRINT y = 2\nSTDERR Note: fine\n", [])], simulator=simulator)
    assert logs == {"a": "x = 1\n", "b": "y = 2\n"}
    assert (run / "a.sp").read_text().startswith("PRINT x = 1")
    assert (run / "b.err").read_text() == "Note: fine\n"
    assert (run / "a.txt").exists()


def test_run_decks_two_at_once(sim):
    run, simulator = sim
    run_decks(run, [(f"d{k}", "SLEEP 0.3\n", []) for k in range(5)], at_once=2, simulator=simulator)
    spans = [tuple(map(float, (run / f"d{k}.sp.span").read_text().split())) for k in range(5)]
    # how many runs were sleeping at each run's start
    overlap = [sum(1 for a, b in spans if a <= t0 < b) for t0, _ in spans]
    assert max(overlap) == 2


@pytest.mark.parametrize(
    "deck, message",
    [
        ("EXIT 1\n", "bad: ngspice exited 1"),
        ("STDERR Error: unknown subckt: x1 a 0 nosuch\n", "bad: Error: unknown subckt"),
        ("PRINT doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
        ("PRINT tran simulation(s) aborted\n", "aborted"),
        ("PRINT no output\n", "bad: wrote no bad.txt"),
    ],
)
def test_run_decks_failures(sim, deck, message):
    run, simulator = sim
    with pytest.raises(BenchError, match=message) as exc:
        run_decks(run, [("good", "WRITE good.txt\n", ["good.txt"]), ("bad", deck, ["bad.txt"])],
                  simulator=simulator)
    assert "good" not in str(exc.value)  # only the failed run is named


def test_run_decks_failed_measure_is_not_fatal(sim):
    run, simulator = sim
    logs = run_decks(run, [("m", "STDERR Error: measure  t1  when(WHEN) : out of interval\n", [])],
                     simulator=simulator)
    assert logs == {"m": ""}


def test_run_decks_removes_stale_output(sim):
    run, simulator = sim
    (run / "old.txt").write_text("from an earlier run")
    with pytest.raises(BenchError, match="wrote no old.txt"):
        run_decks(run, [("d", "PRINT nothing\n", ["old.txt"])], simulator=simulator)


def test_run_decks_refuses(sim):
    run, simulator = sim
    with pytest.raises(BenchError, match="two decks with one name"):
        run_decks(run, [("d", "", []), ("d", "", [])], simulator=simulator)
    with pytest.raises(BenchError, match="at_once"):
        run_decks(run, [("d", "", [])], at_once=0, simulator=simulator)


def test_read_run_refuses_a_run_cut_short(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text(" time v(a)\n 0.0 0.0\n 1e-9 1.0\n")
    t, d = read_run(p, ["v(a)"], 1e-9)
    assert list(d["v(a)"]) == [0.0, 1.0]
    with pytest.raises(MeasureError, match="record ends at 1e-09, the run stops at 2e-09"):
        read_run(p, ["v(a)"], 2e-9)


def test_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/x")
    assert env("SIGNOFF_DIR") == "/tmp/x"
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        env("SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        env("SIGNOFF_DIR")


SIGNOFF = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice",
           "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "125",
           "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "2.375"}


def test_signoff_env(monkeypatch):
    for k, v in SIGNOFF.items():
        monkeypatch.setenv(k, v)
    assert signoff_env() == Signoff("/run", "/run/header.spice", "/run/cells.spice", "slow",
                                    125.0, 1.14, 2.375)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VCC", "", "SIGNOFF_VCC is not set"),
    ("SIGNOFF_VDD", "1,2", "SIGNOFF_VDD is not a number: '1,2'"),
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
])
def test_signoff_env_refuses(monkeypatch, name, value, message):
    for k, v in SIGNOFF.items():
        monkeypatch.setenv(k, v)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(BenchError, match=message):
        signoff_env()


@pytest.mark.parametrize("error", [BenchError("a run failed"), MeasureError("no crossing")])
def test_run_main_exits_1(capsys, error):
    def main():
        print("icp_ua = 136.3")
        raise error

    with pytest.raises(SystemExit) as exc:
        run_main("bias bench", main)
    assert exc.value.code == 1
    out, err = capsys.readouterr()
    lines = err.splitlines()
    assert out == "icp_ua = 136.3\n" and lines[0] == f"bias bench: {error}"
    assert re.fullmatch(r"bias bench: \d+\.\d s wall, \d+\.\d s CPU", lines[1])


def test_run_main_passes_other_errors_and_success():
    run_main("x", lambda: None)
    with pytest.raises(ZeroDivisionError):  # a bug in the bench is not hidden
        run_main("x", lambda: 1 / 0)


def test_fatal_line_recovered_singular_matrix():
    recovered = ("Note: Starting dynamic gmin stepping\n"
                 "Warning: singular matrix:  check node q.x1.base\n\n"
                 "Note: Dynamic gmin stepping completed\n")
    assert fatal_line(recovered) is None
    # the same warning with no completion after it, or in transient, is a failure
    bare = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node q.x1.base\n"
    assert "singular matrix" in fatal_line(bare)
    assert "singular matrix" in fatal_line(recovered + "\n" + bare)
    assert "singular matrix" in fatal_line(bare + recovered)
    assert fatal_line("doAnalyses: TRAN:  Timestep too small\n").startswith("doAnalyses")


def test_fatal_line_singular_matrix_inside_true_gmin_stepping():
    # as the loaded VCO's runs print it at slow
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Warning: singular matrix:  check node n.xv.xrb2.nr1#i2\n\n")
    assert fatal_line(text + "Note: True gmin stepping completed\n") is None
    assert "singular matrix" in fatal_line(text + "Warning: True gmin stepping failed\n")
    assert fatal_line("Error: measure  tdel  : out of interval\n") is None
    assert fatal_line("Error: unknown subckt: x1 a b c\n").startswith("Error")


def test_run_decks_waits_for_the_machine_pool(sim, tmp_path):
    run, simulator = sim
    pool = SlotPool(tmp_path / "slots", 1)
    walls = {}
    run_decks(run, [(f"d{k}", "SLEEP 0.3\n", []) for k in range(3)], at_once=3,
              simulator=simulator, pool=pool, walls=walls)
    spans = [tuple(map(float, (run / f"d{k}.sp.span").read_text().split())) for k in range(3)]
    overlap = [sum(1 for a, b in spans if a <= t0 < b) for t0, _ in spans]
    assert max(overlap) == 1
    assert sorted(walls) == ["d0", "d1", "d2"]
    assert all(0.3 <= w < 3 for w in walls.values())
    # every slot is given back
    fd = pool.take(wait=False)
    assert fd is not None
    pool.give(fd)
