"""Running a command bench: its environment, its ngspice decks, its records and its exit status.

A bench that meets a failed simulation, a missing variable or an unmeasurable figure raises
BenchError or MeasureError; run_main turns either into a one-line message on stderr and exit
status 1.
"""

from __future__ import annotations

import importlib.util
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

from .cores import machine_pool
from .wave import MeasureError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bench_module(name):
    """benches/<name>.py loaded as a module of its own, so that one bench can use another's
    decks and measurements."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}",
                                                  os.path.join(ROOT, "benches", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

POLL_S = 0.05

__all__ = ["BenchError", "Signoff", "env", "signoff_env", "run_decks", "read_run", "run_main",
           "FATAL_LINE", "fatal_line"]


class BenchError(RuntimeError):
    """A bench cannot go on: a missing variable or a failed simulation."""


def env(name):
    """The value of the environment variable `name`; BenchError when it is unset or empty."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (run through signoff or scripts/devrun)")
    return value


@dataclass(frozen=True)
class Signoff:
    """What the sign-off environment gives a command bench."""

    dir: str        # $SIGNOFF_DIR, the run folder: every file the bench writes goes there
    header: str     # $SIGNOFF_HEADER: the corner's models, .temp, .param vdd and vcc
    netlist: str    # $SIGNOFF_NETLIST: the listed cells' subcircuits
    corner: str     # $SIGNOFF_CORNER
    temp: float     # $SIGNOFF_TEMP, degrees C
    vdd: float      # $SIGNOFF_VDD, V
    vcc: float      # $SIGNOFF_VCC, V


def signoff_env():
    """The sign-off environment as a Signoff; BenchError when a variable is unset, empty or (for
    temp, vdd, vcc) not a number."""
    def number(name):
        text = env(name)
        try:
            return float(text)
        except ValueError:
            raise BenchError(f"${name} is not a number: {text!r}") from None

    return Signoff(env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                   env("SIGNOFF_CORNER"), number("SIGNOFF_TEMP"), number("SIGNOFF_VDD"),
                   number("SIGNOFF_VCC"))


# lines by which ngspice reports a failed run even when it exits 0 (batch runs from .control);
# a failed measure (`Error: measure ...`) is not one: the value's absence is the caller's to judge
FATAL_LINE = re.compile(
    r"^\s*error\b(?!:\s*measure\b).*$"
    r"|^.*\b(timestep too small|simulation interrupted|aborted|singular matrix)\b.*$",
    re.I | re.M)

# a singular matrix met inside a gmin or source stepping that then completes is recovered, and so
# is one met by the first Newton attempt of an operating point when the stepping that follows it
# completes
RECOVERED = re.compile(
    r"^\s*warning: singular matrix:[^\n]*\n(?:\s*\n)*"
    r"(?:\s*note: starting (?:dynamic gmin|true gmin|source) stepping\s*\n(?:\s*\n)*)?"
    r"\s*note: (?:dynamic gmin|true gmin|source) stepping completed", re.I | re.M)


def fatal_line(text):
    """The first line of an ngspice log that reports a failed run (FATAL_LINE), leaving out a
    singular-matrix warning that the gmin or source stepping it arose in recovered from; None
    when there is none."""
    m = FATAL_LINE.search(RECOVERED.sub("", text))
    return m.group(0).strip() if m else None


def run_decks(rundir, decks, at_once=2, simulator=("ngspice", "-b"), pool=None, walls=None):
    """Write the decks into rundir and run each, at most `at_once` at a time, each in a slot of
    the machine's pool (pllmeas.cores), so that benches running side by side never ask for more
    simulators than the machine has cores.

    decks: (name, text, outputs) triples. The deck is written to rundir/name.sp and run there;
    its stdout goes to name.log and its stderr to name.err (ngspice writes its error messages
    there). outputs names the files (in rundir) that the deck must write: any left from an
    earlier run is removed first. walls, a dict, receives each run's wall seconds.

    Returns {name: stdout text}. Once every run has ended, raises BenchError naming each run
    that exited non-zero, printed a fatal line (fatal_line: an error, a time step too small, an
    aborted run, a singular matrix) or left an output unwritten.
    """
    if at_once < 1:
        raise BenchError(f"run_decks: at_once must be >= 1, got {at_once}")
    pool = pool or machine_pool()
    jobs = []
    for name, text, outputs in decks:
        deck = os.path.join(rundir, name + ".sp")
        with open(deck, "w") as fh:
            fh.write(text)
        outs = [os.path.join(rundir, o) for o in outputs]
        for o in outs:
            if os.path.exists(o):
                os.remove(o)
        jobs.append((name, deck, outs))
    if len({j[0] for j in jobs}) != len(jobs):
        raise BenchError("run_decks: two decks with one name")

    logs, problems, running, waiting, ended = {}, [], [], list(jobs), []
    try:
        while waiting or running:
            while waiting and len(running) < at_once:
                # wait for a slot only when nothing of ours runs, so that a slot is never held idle
                slot = pool.take(wait=not running)
                if slot is None:
                    break
                name, deck, outs = waiting.pop(0)
                out = open(os.path.join(rundir, name + ".log"), "w")
                err = open(os.path.join(rundir, name + ".err"), "w")
                proc = subprocess.Popen([*simulator, deck], stdout=out, stderr=err, cwd=rundir)
                running.append((name, outs, proc, out, err, slot, time.time()))
            for job in [j for j in running if j[2].poll() is not None]:
                running.remove(job)
                pool.give(job[5])
                ended.append(job)
            if running and not ended:
                time.sleep(POLL_S)
            while ended:
                name, outs, proc, out, err, _, t0 = ended.pop(0)
                if walls is not None:
                    walls[name] = time.time() - t0
                _judge(name, outs, proc.returncode, out, err, logs, problems)
    finally:
        for name, outs, proc, out, err, slot, _ in running:
            proc.kill()
            proc.wait()
            pool.give(slot)
    if problems:
        raise BenchError("simulation failed: " + "; ".join(problems))
    return logs


def _judge(name, outs, rc, out, err, logs, problems):
    out.close()
    err.close()
    with open(out.name) as fh:
        logs[name] = fh.read()
    with open(err.name) as fh:
        text_err = fh.read()
    fatal = fatal_line(logs[name] + "\n" + text_err)
    if rc != 0:
        problems.append(f"{name}: ngspice exited {rc} (see {name}.log, {name}.err)")
    elif fatal:
        problems.append(f"{name}: {fatal} (see {name}.log)")
    else:
        absent = [os.path.basename(o) for o in outs if not os.path.exists(o)]
        if absent:
            problems.append(f"{name}: wrote no {', '.join(absent)} (see {name}.log)")


def read_run(path, names, t_stop):
    """read_wrdata(path, names), refusing a record that ends before t_stop (a run cut short):
    its last time must be within 1 ppm of t_stop."""
    t, data = read_wrdata(path, names)
    if t[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"{path}: record ends at {t[-1]:.6g}, the run stops at {t_stop:.6g}")
    return t, data


def run_main(label, main):
    """Run main(); on BenchError or MeasureError print `label: message` on stderr and exit 1.
    Either way the bench's wall time and CPU time (its own and its simulators') go on stderr."""
    t0 = time.time()
    try:
        main()
    except (BenchError, MeasureError) as exc:
        sys.stdout.flush()
        print(f"{label}: {exc}", file=sys.stderr)
        _times(label, t0)
        sys.exit(1)
    _times(label, t0)


def _times(label, t0):
    t = os.times()
    cpu = t.user + t.system + t.children_user + t.children_system
    print(f"{label}: {time.time() - t0:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr, flush=True)
