import json

import pytest

from benches.logic.measure import entered, read_records, read_results, settled, summary
from benches.logic.monitor import LIMIT_COUNTS, WINDOW, exact_counts


def test_entered_first_time_after():
    states = [(0.0, 0), (1.0, 2), (2.0, 5), (3.0, 2), (4.0, 5)]
    assert entered(states, 5) == 2.0
    assert entered(states, 5, after=2.5) == 4.0
    assert entered(states, 6) is None


def test_settled_known_answer():
    t = [0, 1, 2, 3, 4, 5]
    e = [100e-12, -50e-12, 30e-12, -10e-12, 5e-12, 3e-12]
    assert settled(t, e, 40e-12) == 2
    # a limit half as wide settles one step later
    assert settled(t, e, 20e-12) == 3


def test_settled_late_excursion_restarts_either_sign():
    t = [0, 1, 2, 3, 4]
    assert settled(t, [10e-12, 50e-12, 10e-12, 10e-12, 10e-12], 40e-12) == 2
    assert settled(t, [10e-12, -50e-12, 10e-12, 10e-12, 10e-12], 40e-12) == 2


def test_settled_ignores_before_after_and_fails_unsettled():
    t = [0, 1, 2, 3]
    assert settled(t, [90e-12, 1e-12, 1e-12, 1e-12], 40e-12, after=1) == 1
    assert settled(t, [1e-12, 1e-12, 1e-12, 45e-12], 40e-12) is None
    assert settled(t, [1e-12, None, 1e-12, 1e-12], 40e-12) == 2
    assert settled([], [], 40e-12) is None


def test_settled_garbled_input():
    with pytest.raises(ValueError):
        settled([0, 1], [1e-12], 40e-12)
    assert settled([0, 1], [float("nan"), float("nan")], 40e-12) is None


def write_records(path, rows):
    path.write_text("".join(json.dumps(r) + "\n" for r in rows))


def test_read_records(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_records(path, [{"case": "a", "misses": [], "figures": {"x": 1}},
                         {"case": "b", "misses": ["late"], "figures": {}}])
    r = read_records(path)
    assert r["a"]["figures"] == {"x": 1}
    assert r["b"]["misses"] == ["late"]


@pytest.mark.parametrize("text", ['{"case": "a", "misses": []}\n', '{"case": "a"\n',
                                  '{"case": "a", "misses": [], "figures": {}}\n' * 2])
def test_read_records_garbled(tmp_path, text):
    path = tmp_path / "cases.jsonl"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_records(path)


RESULTS = """<testsuites><testsuite name="t">
<testcase name="good" classname="m"/>
<testcase name="bad" classname="m"><failure message="x"/></testcase>
<testcase name="broken" classname="m"><error message="y"/></testcase>
<testcase name="skipped" classname="m"><skipped/></testcase>
</testsuite></testsuites>"""


def test_read_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == {"good": True, "bad": False, "broken": False, "skipped": False}


def test_read_results_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_results(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:60])
    with pytest.raises(Exception):
        read_results(path)


def test_summary_counts_every_kind_of_miss():
    results = {"a": True, "b": False, "c": True, "d": True}
    records = {"a": {"misses": [], "figures": {"x": 1}},
               "b": {"misses": [], "figures": {}},
               "c": {"misses": ["late"], "figures": {"y": 2}}}
    misses, figures = summary(["a", "b", "c", "d", "e"], results, records)
    assert sorted(misses) == ["b", "c", "d", "e"]
    assert misses["d"] == ["no record"]
    assert "no result from the simulator" in misses["e"]
    assert figures == {"x": 1, "y": 2}
    assert summary(["a"], results, records)[0] == {}


def test_monitor_exact_counts_and_limit():
    assert exact_counts(0.002) == {32833, 32834}
    assert exact_counts(-0.002) == {32702, 32703}
    assert exact_counts(0.0005) == {32784, 32785}
    # a window four feedback cycles short (a clk_fb4 count read apart from its pair) is a miss
    assert 32829 not in exact_counts(0.002)
    nominal = 4 * WINDOW
    assert abs(32833 - nominal) > LIMIT_COUNTS > abs(32785 - nominal)
    assert abs(32751 - nominal) < LIMIT_COUNTS < abs(32702 - nominal)


def test_cold_start_rejects_a_wrong_ratio(tmp_path):
    from model.params import LoopParams
    from benches.logic.coldstart import cold_start
    with pytest.raises(ValueError):
        cold_start(LoopParams.typical(), 30, tmp_path)
