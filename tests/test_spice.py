"""Tests of pllmeas.spice: values from an ngspice log, the header's temperature, one device of a
subcircuit."""

from pathlib import Path

import pytest

from pllmeas import MeasureError, header_at_temp, log_values, single_instance

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "ngspice_meas.log").read_text()


# ---------------------------------------------------------------------------------------------
# log_values


def test_log_values_measures_and_echo():
    v = log_values(LOG, ["vmax", "tup", "ia"])
    assert v == {"vmax": pytest.approx(1.0), "tup": pytest.approx(1.5e-9), "ia": pytest.approx(-1e-3)}
    assert log_values(LOG, "TUP") == {"TUP": pytest.approx(1.5e-9)}  # any case, one name


def test_log_values_failed_measure_is_missing():
    with pytest.raises(MeasureError, match="no line for tnever"):
        log_values(LOG, ["tup", "tnever"])
    with pytest.raises(MeasureError, match="no line for a"):  # a node listed by the op print
        log_values(LOG, ["a"])


def test_log_values_words_after_the_number():
    text = "t1                  =  7.097933e-07 targ=  1.7e-06 trig=  1.0e-06\n"
    assert log_values(text, ["t1"]) == {"t1": pytest.approx(7.097933e-07)}


@pytest.mark.parametrize(
    "text, message",
    [
        ("icp = 1e-4\nicp = 2e-4\n", "icp appears on 2 lines \\(1, 2\\)"),
        ("x = 1\nicp = failed\n", "line 2: icp = 'failed' is not a number"),
        ("icp = nan\n", "not finite"),
        ("icp =\n", "is not a number"),
        ("icp_ref = 2e-5\n", "no line for icp"),  # a longer name is another name
        ("", "no line for icp"),
    ],
)
def test_log_values_refuses(text, message):
    with pytest.raises(MeasureError, match=message):
        log_values(text, ["icp"])


def test_log_values_no_names():
    with pytest.raises(MeasureError, match="no names"):
        log_values(LOG, [])


# ---------------------------------------------------------------------------------------------
# header_at_temp

HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def test_header_at_temp_replaces_only_the_temperature():
    out = header_at_temp(HEADER, -40)
    assert out.splitlines() == ["* typ", ".lib /kit/cornerMOSlv.lib mos_tt", ".option seed=1",
                                ".temp -40", ".param vdd=1.2"]
    assert ".temp 125" in header_at_temp(HEADER.replace(".temp", "  .TEMP"), 125.0)


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 85\n"])
def test_header_at_temp_refuses_other_than_one(text):
    with pytest.raises(MeasureError, match="expected 1"):
        header_at_temp(text, 25)


def test_header_at_temp_refuses_bad_temperature():
    with pytest.raises(MeasureError, match="not a number"):
        header_at_temp(HEADER, "hot")


# ---------------------------------------------------------------------------------------------
# single_instance

LF = """* lf: loop filter
.subckt lf vctrl vss
* filter resistor
xr1 vctrl nz vss rppd w=1u l=17.6u
xc1a nz vss cap_cmim w=82u l=82u
xw1 vctrl vss cparasitic c=20f   $ 200 um of wire
.ends lf
"""
OTHER = """.subckt bias en icp_ref vss
xr2a a b vss rppd w=1u l=20u
.ends bias
"""


def test_single_instance_filter_resistor():
    assert single_instance(OTHER + LF, "lf", "rppd") == (("vctrl", "nz", "vss"), "w=1u l=17.6u")
    assert single_instance(OTHER + LF, "bias", "rppd") == (("a", "b", "vss"), "w=1u l=20u")
    assert single_instance(LF, "LF", "cparasitic") == (("vctrl", "vss"), "c=20f")  # comment dropped


def test_single_instance_continuation_and_spaced_parameters():
    text = ".SUBCKT lf vctrl vss\nxr1 vctrl nz\n+ vss rppd w = 1u ; width\n+ l=17.6u\n.ENDS\n"
    assert single_instance(text, "lf", "rppd") == (("vctrl", "nz", "vss"), "w=1u l=17.6u")


@pytest.mark.parametrize(
    "text, message",
    [
        (OTHER, "0 definitions of .subckt lf"),
        (LF + LF, "2 definitions of .subckt lf"),
        (LF.replace(".ends lf\n", ""), "has no .ends"),
        (LF.replace("rppd", "rsil"), "holds 0 rppd instances"),
        (LF.replace("xc1a", "xr2 vctrl nz vss rppd w=1u l=2u\nxc1a"), "holds 2 rppd instances"),
        ("+ w=1u\n" + LF, "continuation line"),
    ],
)
def test_single_instance_refuses(text, message):
    with pytest.raises(MeasureError, match=message):
        single_instance(text, "lf", "rppd")
