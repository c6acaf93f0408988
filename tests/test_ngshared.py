"""Tests of the shared-library runs: a pause, a read, and forked copies that go on apart."""

import os

import numpy as np
import pytest

from pllmeas.bench import BenchError
from pllmeas.ngshared import Branch, Session, pause_reached
from pllmeas.wave import read_wrdata

RC = """* rc step
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.end
"""


@pytest.fixture
def session(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    (tmp_path / "rc.sp").write_text(RC)
    s = Session(str(tmp_path / "rc.log"))
    s.source(str(tmp_path / "rc.sp"))
    yield s
    s.close()


def test_pause_then_two_copies_go_on_apart(session, tmp_path):
    session.start(10e-12, 20e-9, 2e-9, save=["v(out)"])
    assert 2e-9 < session.now() < 2.02e-9
    session.write(str(tmp_path / "held.txt"), ["v(out)"])
    t, v = read_wrdata(str(tmp_path / "held.txt"), ["v(out)"])
    # 1 ns into the step, a 1 ns time constant: 1 - 1/e
    assert np.interp(2.01e-9, t, v["v(out)"]) == pytest.approx(1 - np.exp(-1.0), abs=0.01)

    def copy(r, name):
        def work():
            session.cmd(f"alter r1 = {r}")
            session.go_on(6e-9)
            session.write(str(tmp_path / name), ["v(out)"])
        return work

    copies = [Branch(copy(r, f"b{r}.txt"), str(tmp_path / f"b{r}.err")) for r in (500, 4000)]
    results = [b.wait() for b in copies]
    assert [why for why, _ in results] == [None, None]
    ends = {}
    for r in (500, 4000):
        t, v = read_wrdata(str(tmp_path / f"b{r}.txt"), ["v(out)"])
        assert t[0] == 0.0 and t[-1] >= 6e-9
        ends[r] = np.interp(6e-9, t, v["v(out)"])
    # 0.5 ns against 4 ns after the pause: one has settled, the other has not
    assert ends[500] == pytest.approx(1.0, abs=0.001)
    v2 = 1 - np.exp(-1.0)
    assert ends[4000] == pytest.approx(1 - (1 - v2) * np.exp(-4e-9 / 4e-9), abs=0.01)


def test_failed_copy_reports_its_reason(session, tmp_path):
    session.start(10e-12, 20e-9, 2e-9)

    def work():
        raise BenchError("planted failure")

    why, _ = Branch(work, str(tmp_path / "bad.err")).wait()
    assert "planted failure" in why


def test_bad_command_fails(session):
    with pytest.raises(BenchError):
        session.cmd("tran 1p")


def test_missing_init_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(BenchError):
        Session(str(tmp_path / "x.log"))


def test_missing_library_fails(tmp_path, monkeypatch):
    import pllmeas.ngshared as ng
    monkeypatch.setattr(ng, "LIBRARY", "libnosuchngspice.so")
    with pytest.raises(BenchError):
        ng.Session(str(tmp_path / "x.log"))


def test_pause_reached_within_a_femtosecond():
    assert pause_reached(53.89897e-9 - 1e-20, 53.89897e-9)
    assert pause_reached(53.9e-9, 53.89897e-9)
    assert not pause_reached(53.89897e-9 - 1e-12, 53.89897e-9)
    assert not pause_reached(None, 1e-9)
