"""The loop parameters that the logic bench runs on: one LoopParams a ratio, in a TOML file whose
first line names the script and the model bench run that wrote it."""
import json
import math
import tomllib
from pathlib import Path

from model.params import RATIOS, LoopParams

PATH = Path(__file__).with_name("loop_params.toml")
MADE_BY = "# written by scripts/logic_params.py from "


def _value(x):
    if isinstance(x, bool):
        return "true" if x else "false"
    if isinstance(x, int):
        return str(x)
    if isinstance(x, float):
        if not math.isfinite(x):
            raise ValueError(f"{x!r} is not a figure")
        return repr(x)
    if isinstance(x, str):
        return json.dumps(x)
    if isinstance(x, (list, tuple)):
        if x and isinstance(x[0], (list, tuple)):
            return "[\n" + "".join(f"  {_value(row)},\n" for row in x) + "]"
        return "[" + ", ".join(_value(v) for v in x) + "]"
    raise ValueError(f"{x!r} has no TOML form here")


def text(params, origin):
    """The file's text: origin (the run, in words) on the first line, then a table a ratio."""
    if sorted(params) != sorted(RATIOS):
        raise ValueError(f"parameters for ratios {sorted(params)}, not {list(RATIOS)}")
    lines = [MADE_BY + origin]
    for n in RATIOS:
        d = params[n].to_dict()
        codes = d.pop("cp_default")
        lines += ["", f"[{n}]"]
        lines += [f"{key} = {_value(value)}" for key, value in d.items() if value is not None]
        lines += [f"[{n}.cp_default]"] + [f"{k} = {v}" for k, v in codes.items()]
    return "\n".join(lines) + "\n"


def read(path=PATH):
    """{ratio: LoopParams} from the file; ValueError when its first line does not say where it
    came from, a ratio is missing or a figure is missing or out of range."""
    path = Path(path)
    body = path.read_text()
    if not body.startswith(MADE_BY):
        raise ValueError(f"{path}: the first line does not name the script and run that wrote it")
    try:
        tables = tomllib.loads(body)
    except tomllib.TOMLDecodeError as exc:
        raise ValueError(f"{path}: {exc}") from None
    if sorted(tables) != sorted(str(n) for n in RATIOS):
        raise ValueError(f"{path}: tables {sorted(tables)}, not one a ratio {list(RATIOS)}")
    params = {n: LoopParams.from_dict(tables[str(n)]) for n in RATIOS}
    for n, p in params.items():
        if p.t_div4 is None:
            raise ValueError(f"{path}: /{n} gives no div4 delay (t_div4)")
    return params


def origin(path=PATH):
    """The file's first line, without its leading words."""
    return Path(path).read_text().splitlines()[0][len(MADE_BY):]
