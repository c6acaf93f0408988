"""Builds and runs the logic's cocotb tests in Icarus."""
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HERE = Path(__file__).resolve().parent
TIMESCALE = ("1ps", "1fs")

# the runner hands its own sys.path to the simulator's Python
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def build(top, build_dir, extra=(), log_file=None):
    runner = get_runner("icarus")
    sources = [*RTL, *[HERE / name for name in extra]]
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, build_args=["-g2012"],
                 timescale=TIMESCALE, always=True, log_file=log_file)
    return runner


def run(runner, top, module, build_dir, results_xml, env=None, log_file=None, testcase=None):
    """Runs the tests of one module; returns the results file."""
    extra_env = {"PYTHONDONTWRITEBYTECODE": "1", **(env or {})}
    return runner.test(test_module=f"benches.logic.{module}", hdl_toplevel=top,
                       build_dir=build_dir, test_dir=build_dir, results_xml=results_xml,
                       extra_env=extra_env, timescale=TIMESCALE, log_file=log_file,
                       testcase=testcase, seed=1)
