#!/usr/bin/env python3
"""logic: the control logic in Icarus, its loops closed around the loop model."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.logic import parameters, runner  # noqa: E402
from benches.logic.measure import read_records, read_results, summary  # noqa: E402

MODEL_CASES = ["reset", "cold_start_31", "cold_start_32", "cal_fail", "temperature_ramp",
               "residual_offset", "sel32_write", "reference_off", "registers", "monitor_locked"]
CASES = MODEL_CASES + ["monitor", "synthesis"]
REQUIRED = ["unknown_outputs", "mon_flag_020_pct", "mon_flag_005_pct"]


def synthesis(out):
    """Yosys on rtl/: no error and no latch."""
    script = (f"read_slang {' '.join(str(p) for p in runner.RTL)} --top pll_ctrl; "
              "synth -top pll_ctrl; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH_* t:$sr t:$_SR_*")
    log = out / "yosys.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["yosys", "-p", script], stdout=fh, stderr=subprocess.STDOUT).returncode
    return [] if rc == 0 else [f"yosys exited {rc} (no errors and no latches expected; {log})"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR is not set (run it through signoff sim)")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        parameters.read()
    except (OSError, ValueError) as exc:
        sys.exit(f"logic: loop parameters: {exc}")
    print(f"# loop parameters: {parameters.origin()}")
    out.mkdir(parents=True, exist_ok=True)
    record = out / "cases.jsonl"
    record.unlink(missing_ok=True)
    env = {"LOGIC_RECORD": str(record)}
    for top in ("pll_ctrl", "tb_monitor"):
        (out / top / "results.xml").unlink(missing_ok=True)

    sim = runner.build("pll_ctrl", out / "pll_ctrl", log_file=out / "build_pll_ctrl.log")
    runner.run(sim, "pll_ctrl", "cases", out / "pll_ctrl", "results.xml", env=env,
               log_file=out / "cases.log")
    sim = runner.build("tb_monitor", out / "tb_monitor", extra=["tb_monitor.sv"],
                       log_file=out / "build_tb_monitor.log")
    runner.run(sim, "tb_monitor", "monitor", out / "tb_monitor", "results.xml", env=env,
               log_file=out / "monitor.log")

    results = {}
    for top in ("pll_ctrl", "tb_monitor"):
        path = out / top / "results.xml"
        if not path.exists():
            sys.exit(f"logic: {path} missing, the simulation did not run")
        results.update(read_results(path))
    records = read_records(record) if record.exists() else {}

    yosys_misses = synthesis(out)
    results["synthesis"] = True
    records["synthesis"] = {"misses": yosys_misses, "figures": {}}

    misses, figures = summary(CASES, results, records)
    for name, why in misses.items():
        print(f"miss: {name}: {'; '.join(why)}".replace("=", ":"))
    ran = [name for name in CASES if name in results]
    print(f"failures = {len(misses)}")
    print(f"cases = {len(ran)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        sys.exit(f"logic: no figure for {', '.join(missing)}")


if __name__ == "__main__":
    main()
