import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def merged():
    with open(CASE) as f:
        return mf.merge(f.read().splitlines())


def mos(lines):
    return [line.split() for line in lines if line.startswith("Xm")]


def params(words):
    return dict(w.split("=") for w in words[6:])


def test_fingers_merge_with_their_junctions_side_by_side():
    nmos = [w for w in mos(merged()) if w[5] == "sg13_lv_nmos"]
    assert len(nmos) == 1
    words = nmos[0]
    assert words[1:5] == ["a", "g", "b", "vss"]
    p = params(words)
    assert p["ng"] == "2"
    assert float(p["w"]) == pytest.approx(2e-6)
    # a's side: 0.2p (X0's drain) + 0.7p (X1's source); b's side: 0.3p + 0.5p
    assert float(p["ad"]) == pytest.approx(0.9e-12)
    assert float(p["as"]) == pytest.approx(0.8e-12)
    assert float(p["pd"]) == pytest.approx(9e-6)
    assert float(p["ps"]) == pytest.approx(8e-6)


def test_unlike_devices_and_other_lines_stay():
    lines = merged()
    assert len(mos(lines)) == 2
    pmos = [w for w in mos(lines) if w[5] == "sg13_lv_pmos"][0]
    assert params(pmos)["ng"] == "1" and float(params(pmos)["w"]) == pytest.approx(2e-6)
    assert "X4 a b vss rppd l=1u w=0.5u" in lines
    assert "Cw0 a b 1.5e-16" in lines
    assert not any(" vss vss vss vss " in line for line in lines)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p w=1u l=0.13u"])
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 a g b vss sg13_lv_nmos ad=0.2q pd=2u as=0.3p ps=3u w=1u l=0.13u"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(mf.NetlistError):
        mf.main(str(empty), str(tmp_path / "out.spice"))
    with pytest.raises(FileNotFoundError):
        mf.main(str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"))
