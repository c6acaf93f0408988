"""Tests of the logic bench's loop parameters: the committed file and its writer."""

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import parameters
from benches.logic import regmap as rm
from model.params import RATIOS, LoopParams

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_params.py"


def pair():
    p = LoopParams.typical()
    return {31: dataclasses.replace(p, t_div=255.0e-12),
            32: dataclasses.replace(p, t_div=259.3e-12)}


def test_committed_file_is_the_model_benchs_at_typ_with_the_default_code():
    first = parameters.PATH.read_text().splitlines()[0]
    assert first.startswith("# written by scripts/logic_params.py from ")
    assert "model bench at typ" in first
    params = parameters.read()
    assert sorted(params) == sorted(RATIOS)
    for n, p in params.items():
        assert p.corner == "typ"
        assert p.cp_default == rm.CP_DEFAULT
        assert p.charge_code == rm.CP_DEFAULT[n]
        assert 100e-12 < p.t_div4 < 1e-9


def test_text_reads_back_as_written(tmp_path):
    path = tmp_path / "loop_params.toml"
    path.write_text(parameters.text(pair(), "build/m/spec/model/typ (model bench at typ)"))
    back = parameters.read(path)
    assert back == pair()
    assert back[31].t_div == 255.0e-12 and back[32].t_div == 259.3e-12
    assert parameters.origin(path) == "build/m/spec/model/typ (model bench at typ)"


@pytest.mark.parametrize("mangle, why", [
    (lambda s: s.split("\n", 1)[1], "first line"),
    (lambda s: s.replace("[32]", "[33]"), "one a ratio"),
    (lambda s: s.replace("r_tap = ", "r_tap = = "), "loop_params"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("t_div4")), "div4"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("c1 =")), "missing"),
])
def test_read_refuses_a_garbled_file(tmp_path, mangle, why):
    path = tmp_path / "loop_params.toml"
    path.write_text(mangle(parameters.text(pair(), "a run (model bench at typ)")))
    with pytest.raises(ValueError, match=why):
        parameters.read(path)


def test_script_writes_the_file_from_a_run_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    for n, p in pair().items():
        p.to_json(run / f"params_{n}.json")
    out = tmp_path / "out.toml"
    subprocess.run([sys.executable, str(SCRIPT), str(run), str(out)], check=True, cwd=ROOT,
                   capture_output=True)
    assert parameters.read(out) == pair()
    assert str(run) in parameters.origin(out)


def test_script_refuses_a_folder_without_both_ratios(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    pair()[31].to_json(run / "params_31.json")
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), str(tmp_path / "out.toml")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "params_32.json" in done.stderr
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("bad", [-1e-12, 0.0, 2.5e-9, float("nan")])
def test_params_refuse_a_div4_delay_outside_a_period(bad):
    with pytest.raises(ValueError, match="t_div4"):
        dataclasses.replace(LoopParams.typical(), t_div4=bad)


def test_harness_refuses_parameters_without_a_div4_delay():
    from benches.logic.cosim import Harness

    with pytest.raises(ValueError, match="div4"):
        Harness(None, dataclasses.replace(LoopParams.typical(), t_div4=None))
    assert Harness(None, LoopParams.typical()).div4_delay == 264e-12
