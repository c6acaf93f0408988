"""Mismatch in the kit's models: the seed alone sets the devices of a deck."""

import os
import subprocess

import pytest

from pllmeas.spice import log_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def header(seed):
    lib = os.path.join(MODELS, "models")
    return "\n".join([
        f".lib {lib}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {lib}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {lib}/cornerRES.lib res_typ_mismatch",
        f".lib {lib}/cornerCAP.lib cap_typ_mismatch",
        f".option seed={seed}", ".temp 27", ".param vdd=1.2", ""])


def offset(tmp_path, name, seed, vtap):
    """The pump's idle replica offset (vrep - vctrl at 0.6 V) in mV. vtap sets a source that
    the pump never sees: the bench's decks of one sample differ in such values only."""
    (tmp_path / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"]
        + [f"osdi {MODELS}/osdi/{m}.osdi" for m in ("psp103", "r3_cmc")]) + "\n")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""* replica offset, seed {seed}
{header(seed)}
.include {ROOT}/circuits/cp.sp
.include {ROOT}/benches/pump_bias.inc
vdd vdd 0 1.2
vx x 0 {vtap}
rx x 0 1k
xb icp_ref ib_cp 0 pump_bias
vup up 0 0
vupb upb 0 1.2
vdn dn 0 0
vdnb dnb 0 1.2
vc0 cp0 0 0
vc1 cp1 0 0
vc2 cp2 0 1.2
vlo loop_open 0 0
vct vctrl 0 0.6
xcp up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0 cp
.control
op
let off = 1000 * (v(xcp.vrep) - v(vctrl))
echo "offset_mv = $&off"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                         timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    return log_values(run.stdout, ["offset_mv"])["offset_mv"]


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("mismatch")
    return {"a1": offset(tmp, "a1", 1, 0.3), "b1": offset(tmp, "b1", 1, 0.9),
            "a2": offset(tmp, "a2", 2, 0.3), "a3": offset(tmp, "a3", 3, 0.3)}


def test_same_seed_same_devices(offsets):
    assert offsets["a1"] == offsets["b1"]


def test_seeds_draw_different_devices(offsets):
    values = [offsets["a1"], offsets["a2"], offsets["a3"]]
    assert min(abs(x - y) for x in values for y in values if x is not y) > 0.05
