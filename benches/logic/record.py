"""Figures and misses of each case, one JSON line each, for benches/logic.py."""
import json
import os


def record(case, misses, **figures):
    path = os.environ.get("LOGIC_RECORD")
    if not path:
        return
    with open(path, "a") as fh:
        fh.write(json.dumps({"case": case, "misses": list(misses), "figures": figures}) + "\n")
