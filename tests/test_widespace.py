import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import widespace as ws  # noqa: E402

# the figures of the kit's rule table that these cases need (um)
TABLE = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0,
         "M1_f_cr": 10.0, "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6,
         "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
LAYER = dict(ws.METALS)
TOL = 0.001  # um


@pytest.fixture
def rules(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": TABLE}))
    return str(path)


def gds(tmp_path, boxes, name="t.gds"):
    """A cell 'top' of boxes (metal, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for metal, *xy in boxes:
        top.shapes(layout.layer(LAYER[metal], 0)).insert(db.DBox(*xy))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(tmp_path, rules, boxes):
    return ws.check(gds(tmp_path, boxes), "top", ws.read_rules(rules))[0]


def two_lines(metal, width, gap, run_um, width2=None):
    """Two horizontal lines, the lower one width wide, the upper one width2."""
    width2 = width if width2 is None else width2
    return [(metal, 0, 0, run_um, width), (metal, 0, width + gap, run_um, width + gap + width2)]


def test_two_wide_lines_too_close_give_one_space_with_its_figures(tmp_path, rules):
    found = run(tmp_path, rules, two_lines("M2", 0.40, 0.22, 2.0))
    assert len(found) == 1
    name, space, run_um, x, y = found[0]
    assert name == "M2.e"
    assert space == pytest.approx(0.22, abs=TOL)
    assert run_um == pytest.approx(2.0, abs=TOL)
    assert (x, y) == (pytest.approx(1.0, abs=TOL), pytest.approx(0.51, abs=TOL))


def test_the_rule_space_itself_passes(tmp_path, rules):
    assert run(tmp_path, rules, two_lines("M2", 0.40, 0.24, 2.0)) == []


def test_lines_no_wider_than_the_rule_width_pass(tmp_path, rules):
    assert run(tmp_path, rules, two_lines("M2", 0.38, 0.22, 2.0)) == []
    assert run(tmp_path, rules, two_lines("M2", 0.39, 0.22, 2.0)) == []


@pytest.mark.parametrize("lower, upper", [(0.40, 0.20), (0.20, 0.40)])
def test_one_wide_line_is_enough_on_either_side(tmp_path, rules, lower, upper):
    found = run(tmp_path, rules, two_lines("M3", lower, 0.22, 2.0, upper))
    assert [f[0] for f in found] == ["M3.e"]
    assert found[0][1] == pytest.approx(0.22, abs=TOL)


@pytest.mark.parametrize("run_um, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_the_run_must_be_more_than_one_um(tmp_path, rules, run_um, count):
    assert len(run(tmp_path, rules, two_lines("M2", 0.40, 0.22, run_um))) == count


def test_vertical_lines_give_their_run_along_y(tmp_path, rules):
    boxes = [("M4", 0, 0, 0.40, 1.5), ("M4", 0.62, 0, 1.02, 1.5)]
    found = run(tmp_path, rules, boxes)
    assert [f[0] for f in found] == ["M4.e"]
    assert found[0][1] == pytest.approx(0.22, abs=TOL)
    assert found[0][2] == pytest.approx(1.5, abs=TOL)
    assert found[0][3:] == (pytest.approx(0.51, abs=TOL), pytest.approx(0.75, abs=TOL))


def test_metal1_has_its_own_figures(tmp_path, rules):
    # 0.31 um lines 0.21 um apart: M1.e (wider than 0.30, under 0.22)
    assert [f[0] for f in run(tmp_path, rules, two_lines("M1", 0.31, 0.21, 2.0))] == ["M1.e"]
    # 0.40 um lines 0.23 um apart: within M1.e, not within Mn.e
    assert run(tmp_path, rules, two_lines("M1", 0.40, 0.23, 2.0)) == []
    assert [f[0] for f in run(tmp_path, rules, two_lines("M5", 0.40, 0.23, 2.0))] == ["M5.e"]


def test_a_line_beside_a_ten_um_plate_keeps_0_6_um(tmp_path, rules):
    boxes = [("M2", 0, 0, 12, 10.5), ("M2", 0, 11.0, 12, 11.4)]
    found = run(tmp_path, rules, boxes)
    assert [f[0] for f in found] == ["M2.f"]
    assert found[0][1] == pytest.approx(0.5, abs=TOL)
    assert found[0][2] == pytest.approx(12.0, abs=TOL)
    boxes[1] = ("M2", 0, 11.1, 12, 11.5)
    assert run(tmp_path, rules, boxes) == []


def test_the_kit_table_is_read(rules):
    table = {r[0]: r[3:] for r in ws.read_rules(rules)}
    assert table["M1.e"] == (0.22, 0.3, 1.0)
    assert table["M3.e"] == (0.24, 0.39, 1.0)
    assert table["M5.f"] == (0.6, 10.0, 10.0)
    assert len(table) == 10


def test_main_prints_each_space_and_fails(tmp_path, rules, capsys):
    path = gds(tmp_path, two_lines("M2", 0.40, 0.22, 2.0))
    assert ws.main([path, "--cell", "top", "--rules", rules]) == 1
    out = capsys.readouterr().out
    assert "M2.e: 0.220 um over 2.000 um at (1.000, 0.510)" in out
    assert "widespace: 1 spaces below" in out


def test_main_passes_a_clean_cell(tmp_path, rules, capsys):
    path = gds(tmp_path, two_lines("M2", 0.40, 0.24, 2.0))
    assert ws.main([path, "--rules", rules]) == 0
    assert "widespace: 0 spaces below" in capsys.readouterr().out


def test_a_missing_or_garbled_input_can_not_be_checked(tmp_path, rules, capsys):
    good = gds(tmp_path, two_lines("M2", 0.40, 0.24, 2.0))
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    empty = gds(tmp_path, [], name="empty.gds")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": {"Mn_e": 0.24,')
    short = dict(TABLE)
    del short["Mn_e_cr"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"drc_rules": short}))
    wordy = tmp_path / "wordy.json"
    wordy.write_text(json.dumps({"drc_rules": dict(TABLE, Mn_e="wide")}))
    cases = [
        [str(tmp_path / "none.gds"), "--rules", rules],
        [str(text), "--rules", rules],
        [good, "--cell", "nocell", "--rules", rules],
        [empty, "--cell", "top", "--rules", rules],
        [good, "--rules", str(tmp_path / "none.json")],
        [good, "--rules", str(garbled)],
        [good, "--rules", str(partial)],
        [good, "--rules", str(wordy)],
    ]
    for argv in cases:
        assert ws.main(argv) == 2, argv
        assert "widespace: can't check:" in capsys.readouterr().out


def make_widespace(tmp_path, patch):
    """`make widespace` in a copy of the Makefile and the layout scripts, patched: Magic draws
    pfdcp, EXTBlock goes on, and the check runs, all as in `make test`."""
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "layout"), copy / "layout")
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(os.path.join(ROOT, name), copy / name)
    # the set-up's stamp, newer than requirements.txt, so that make installs nothing
    (copy / ".venv").mkdir()
    (copy / ".venv" / "ok").touch()
    subprocess.run(["git", "apply", "--directory", "copy", os.path.join(ROOT, patch)],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["make", "-C", str(copy), "widespace", f"PY={sys.executable}"],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    return done, str(copy / "build" / "gds" / "pfdcp.gds")


def test_the_planted_strap_pitch_fails_make_widespace_at_the_two_straps(tmp_path):
    done, gds_path = make_widespace(tmp_path, "tests/faults/layout_strap_pitch.patch")
    assert done.returncode != 0
    assert "M2.e: 0.220 um over 1.930 um at (175.095, 75.710)" in done.stdout
    assert "M2.e: 0.220 um over 1.930 um at (182.425, 75.710)" in done.stdout
    assert "widespace: 2 spaces below" in done.stdout
    found = ws.check(gds_path, "pfdcp", ws.read_rules(ws.kit_rules_path()))[0]
    # the reset stacks' two 4-finger pmos, xm16 and xm18, each carry two straps
    assert [f[0] for f in found] == ["M2.e", "M2.e"]
    for f, x in zip(found, (175.095, 182.425)):
        assert f[1] == pytest.approx(0.22, abs=TOL)
        assert f[2] == pytest.approx(1.93, abs=TOL)
        assert f[3:] == (pytest.approx(x, abs=TOL), pytest.approx(75.71, abs=TOL))


def test_a_file_of_two_top_cells_needs_the_cell_named(tmp_path, rules, capsys):
    path = gds(tmp_path, two_lines("M2", 0.40, 0.22, 2.0))
    layout = db.Layout()
    layout.read(path)
    layout.create_cell("other")
    layout.write(path)
    assert ws.main([path, "--rules", rules]) == 2
    assert "no single top cell" in capsys.readouterr().out
    assert ws.main([path, "--cell", "top", "--rules", rules]) == 1
