"""Tests of pllmeas.pfdcp: inner net names on either netlist, and the held pump currents."""

from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasureError
from pllmeas.pfdcp import (HELD_STOP, HELD_WINDOWS, held_control, held_currents, held_sources,
                           inner_net)

ROOT = Path(__file__).resolve().parent.parent
PORTS = "ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss"
FLAT = f"""* pfdcp, as a flat extraction names it
.subckt pfdcp {PORTS}
xm1 xpfd_yr xpfd_xr vdd vdd sg13_lv_pmos w=8u l=0.13u
xm2 xcp_vrep vctrl xcp_tn vss sg13_lv_nmos w=4u l=0.5u
c1 xpfd_yr vss 1.2f
.ends pfdcp
"""


def schematic():
    return "\n".join((ROOT / "circuits" / f"{name}.sp").read_text()
                     for name in ("pfd", "cp", "pfdcp"))


def test_pfdcp_ports_as_the_layout_expects():
    text = (ROOT / "circuits" / "pfdcp.sp").read_text()
    assert f".subckt pfdcp {PORTS}\n" in text


def test_drawn_blocks_have_no_wire_loads():
    for name in ("pfd", "cp", "pfdcp"):
        assert "cparasitic" not in (ROOT / "circuits" / f"{name}.sp").read_text()


def test_inner_net_on_the_schematic():
    text = schematic()
    assert inner_net(text, "xpll.xpfdcp", "xpfd", "yr") == "xpll.xpfdcp.xpfd.yr"
    assert inner_net(text, "xpc", "xcp", "vrep") == "xpc.xcp.vrep"


def test_inner_net_on_the_flat_extraction():
    assert inner_net(FLAT, "xpll.xpfdcp", "xpfd", "yr") == "xpll.xpfdcp.xpfd_yr"
    assert inner_net(FLAT, "xpc", "xcp", "vrep") == "xpc.xcp_vrep"


@pytest.mark.parametrize("text", [schematic(), FLAT])
def test_inner_net_refuses_a_net_that_is_not_there(text):
    with pytest.raises(MeasureError, match="no net"):
        inner_net(text, "x", "xpfd", "nothere")


def test_inner_net_needs_pfdcp():
    with pytest.raises(MeasureError, match="no .subckt pfdcp"):
        inner_net((ROOT / "circuits" / "pfd.sp").read_text(), "x", "xpfd", "yr")


def pwl(line):
    values = [float(x) for x in line.split("pwl(", 1)[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_held_sources_lead_then_lag():
    lines = {ln.split()[0]: ln for ln in held_sources(1.2)}
    t_ref, v_ref = pwl(lines["vh_ref"])
    t_fb, v_fb = pwl(lines["vh_fb"])
    t_hold, v_hold = pwl(lines["vh_hold"])
    assert np.all(np.diff(t_ref) >= 0) and np.all(np.diff(t_fb) >= 0)
    level = {n: (lambda t, tt=tt, vv=vv: np.interp(t, tt, vv))
             for n, (tt, vv) in (("ref", (t_ref, v_ref)), ("fb", (t_fb, v_fb)),
                                 ("hold", (t_hold, v_hold)))}
    assert level["hold"](0.0) == 1.2 and level["hold"](HELD_WINDOWS["up"][0]) == 0.0
    # up window: ref high, fb low; dn window: fb high, ref low
    for t in np.linspace(*HELD_WINDOWS["up"], 5):
        assert level["ref"](t) == 1.2 and level["fb"](t) == 0.0
    for t in np.linspace(*HELD_WINDOWS["dn"], 5):
        assert level["ref"](t) == 0.0 and level["fb"](t) == 1.2
    assert max(t_ref[-1], t_fb[-1]) < HELD_STOP


def test_held_control_names_keep_off_the_nets():
    lines = held_control("i(vct)")
    names = [ln.split()[2] for ln in lines if ln.startswith("meas")]
    assert sorted(names) == ["held_dn", "held_dn_early", "held_up", "held_up_early"]
    assert lines[:2] == ["option method=gear", lines[1]] and lines[1].startswith("tran ")


def log(up, up_early, dn, dn_early, tag="held_"):
    return "\n".join([f"{tag}up = {up:.6e} from= 6.1e-08 to= 8.0e-08",
                      f"{tag}up_early = {up_early:.6e} from= 4.1e-08 to= 6.0e-08",
                      f"{tag}dn = {dn:.6e} from= 1.51e-07 to= 1.70e-07",
                      f"{tag}dn_early = {dn_early:.6e} from= 1.31e-07 to= 1.50e-07"])


def test_held_currents_read_both_sides():
    got = held_currents(log(136.2e-6, 136.1e-6, -136.0e-6, -136.2e-6, "held4_"), "held4_")
    assert got == pytest.approx({"up": 136.2e-6, "dn": -136.0e-6})


def test_held_currents_refuse_a_side_still_moving():
    with pytest.raises(MeasureError, match="not settled"):
        held_currents(log(136.2e-6, 130.0e-6, -136.0e-6, -136.0e-6))


def test_held_currents_refuse_a_missing_measure():
    with pytest.raises(MeasureError):
        held_currents(log(136.2e-6, 136.2e-6, -136.0e-6, -136.0e-6).rsplit("\n", 1)[0])


def test_pfd_nodes_alike_on_either_netlist():
    from model.noise import pfd_nodes
    on_schematic = pfd_nodes(schematic(), "xpc")
    assert "xpc.xpfd.yr" in on_schematic and "up" in on_schematic and "hold" not in on_schematic
    assert not [n for n in on_schematic if n.startswith("xpc.xcp")]
    assert sorted(pfd_nodes(FLAT, "xpc")) == ["xpc.xpfd_xr", "xpc.xpfd_yr"]
