"""Cold start of pll_ctrl around the loop model, from reset to lock."""
import json
import os
import tempfile
from pathlib import Path

import cocotb

from benches.logic import regmap as rm
from benches.logic.measure import entered, settled

PHASE_SETTLED = 40e-12
CONFIRM = 2e-6
CONFIRM_MAX = 12e-6


async def run_cold_start(h, ratio, limit=20e-6):
    """Writes en and the ratio, waits for lock and for the model's phase to settle. Times in
    seconds from the write."""
    t_en = await h.write(rm.CTRL, rm.EN | (rm.SEL32 if ratio == 32 else 0))
    t_lock = await h.until(lambda o: o["state"] == rm.LOCKED, limit)
    result = dict(t_en=t_en, t_lock=t_lock, t_settled=None, lock_s=None)
    if t_lock is None:
        return result

    t_close = entered(h.states, rm.ACQUIRE, t_en)
    waited = 0.0
    while waited < CONFIRM_MAX:
        await h.run_for(CONFIRM)
        waited += CONFIRM
        times = [r["t"] for r in h.trace]
        errors = [r["phase_err"] if r["state"] in (rm.ACQUIRE, rm.LOCKED) else None
                  for r in h.trace]
        t_settled = settled(times, errors, PHASE_SETTLED, t_close)
        if t_settled is not None and times[-1] - t_settled >= CONFIRM / 2:
            result["t_settled"] = t_settled
            break

    status = await h.read(rm.STATUS)
    result.update(
        lock_end=bool(status & rm.LOCK), cal_fail=bool(status & rm.CAL_FAIL),
        band=h.last["band"], cp_code=h.last["cp_code"], vctrl_land=h.link.loop.vctrl,
        relocked=[t for t, s in h.states if t > t_lock and s != rm.LOCKED])
    if result["t_settled"] is not None:
        result["lock_s"] = max(t_lock, result["t_settled"]) - t_en
    return result


@cocotb.test()
async def cold_start_run(dut):
    from model.params import LoopParams
    from benches.logic.cosim import Harness

    params = LoopParams.from_json(os.environ["LOGIC_PARAMS"])
    ratio = int(os.environ["LOGIC_RATIO"])
    h = Harness(dut, params, ratio=32)
    await h.begin()
    await h.run_for(100e-9)
    r = await run_cold_start(h, ratio)
    h.stop()
    with open(os.environ["LOGIC_RESULT"], "w") as fh:
        json.dump(dict(r, count_errors=len(h.count_errors)), fh)


def cold_start(params, ratio, workdir):
    """The RTL in Icarus around model.timeloop.Loop from reset to lock. Returns lock_us (from
    the register write that enables the loop to the later of the lock flag and the model's
    phase settling within 40 ps), band, vctrl_land (V), cal_fail and the pump code in use;
    raises RuntimeError when the loop does not lock."""
    from benches.logic import runner

    if ratio not in (31, 32):
        raise ValueError(f"ratio must be 31 or 32, not {ratio}")
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"cold{ratio}_", dir=work))
    params_path = run_dir / "params.json"
    result_path = run_dir / "result.json"
    params.to_json(params_path)
    log = run_dir / "sim.log"

    sim = runner.build("pll_ctrl", run_dir / "sim_build", log_file=log)
    runner.run(sim, "pll_ctrl", "coldstart", run_dir / "sim_build", "results.xml",
               env={"LOGIC_PARAMS": str(params_path), "LOGIC_RATIO": str(ratio),
                    "LOGIC_RESULT": str(result_path)}, log_file=log)
    if not result_path.exists():
        raise RuntimeError(f"cold start /{ratio}: the simulation wrote no result (see {log})")
    r = json.loads(result_path.read_text())
    if r["cal_fail"]:
        raise RuntimeError(f"cold start /{ratio}: calibration failed, band {r['band']}")
    if r["t_lock"] is None or r["lock_s"] is None or not r["lock_end"]:
        raise RuntimeError(f"cold start /{ratio}: no lock (declared {r['t_lock']}, phase "
                           f"settled {r['t_settled']}; see {log})")
    if r["count_errors"]:
        raise RuntimeError(f"cold start /{ratio}: {r['count_errors']} window counts differ "
                           "from the feedback edges applied")
    return dict(lock_us=r["lock_s"] * 1e6, band=r["band"], vctrl_land=r["vctrl_land"],
                cal_fail=r["cal_fail"], cp_code=r["cp_code"])
