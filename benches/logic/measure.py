"""Figures of the logic bench taken from its traces and records."""
import json
import math
import xml.etree.ElementTree as ET


def entered(states, state, after=0.0):
    """First time at or after `after` that the sequencer entered `state`, or None."""
    for t, s in states:
        if t >= after and s == state:
            return t
    return None


def settled(times, errors, limit, after=0.0):
    """Earliest time at or after `after` from which every |error| stays within limit to the
    end of the record, or None when the last one is outside or the record is empty."""
    if len(times) != len(errors):
        raise ValueError("times and errors differ in length")
    start = None
    for t, e in zip(times, errors):
        if t < after:
            continue
        if e is None or not math.isfinite(e) or abs(e) > limit:
            start = None
        elif start is None:
            start = t
    return start


def read_records(path):
    """The bench's case records: {case: {"misses": [...], "figures": {...}}}."""
    records = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip():
                continue
            try:
                r = json.loads(line)
                name, misses, figures = r["case"], r["misses"], r["figures"]
            except (ValueError, KeyError, TypeError) as err:
                raise ValueError(f"{path}:{n}: unreadable record ({err})") from None
            if name in records:
                raise ValueError(f"{path}:{n}: case {name} recorded twice")
            records[name] = {"misses": list(misses), "figures": dict(figures)}
    return records


def read_results(path):
    """{test name: passed} from a cocotb results file."""
    root = ET.parse(path).getroot()
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise ValueError(f"{path}: a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        results[name] = not failed and not skipped
    return results


def summary(expected, results, records):
    """Bench figures from the expected case names, the simulator's pass/fail and the records.
    A case passes only when the simulator passed it and its record holds no miss; a case with
    no result or no record is a miss."""
    misses = {}
    for name in expected:
        why = []
        if name not in results:
            why.append("no result from the simulator")
        elif not results[name]:
            why.append("failed in the simulator")
        if name not in records:
            why.append("no record")
        else:
            why += records[name]["misses"]
        if why:
            misses[name] = why
    figures = {}
    for name in expected:
        figures.update(records.get(name, {}).get("figures", {}))
    return misses, figures
