import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from loop_choice import evaluate  # noqa: E402
from model.params import LoopParams  # noqa: E402
from model.zdomain import linear_loop  # noqa: E402


def test_unscaled_filter_is_the_model_loop():
    p = LoopParams.typical()
    bw, pm = evaluate(p, 32)
    loop = linear_loop(p, 32)
    assert bw == pytest.approx(loop.bw_hz() / 1e6, abs=1e-6)
    assert pm == pytest.approx(loop.pm_deg(), abs=1e-6)


def test_scaled_filter_scales_the_bandwidth():
    # R x2 with both capacitors / 4 is the same loop twice as fast; the sampling delay and the
    # tuning port's lag cost a few degrees at the higher crossover
    p = LoopParams.typical()
    bw1, pm1 = evaluate(p, 32)
    bw2, pm2 = evaluate(p, 32, r=2.0, c1=0.25, c2=0.25)
    assert bw2 == pytest.approx(2 * bw1, abs=0.1 * bw1)
    assert pm2 == pytest.approx(pm1, abs=5.0)
    assert pm2 < pm1


def test_missing_run_fails(tmp_path):
    rc = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loop_choice.py"),
                         str(tmp_path)], capture_output=True, text=True)
    assert rc.returncode != 0
    assert "is not there" in rc.stderr
