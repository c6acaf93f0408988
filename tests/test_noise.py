import numpy as np
import pytest

from model import noise
from model.noise import NoiseError
from model.zdomain import LinearLoop

GOLDEN = 0.618034


# figure of merit

def test_fom_of_the_ring_example():
    assert noise.fom_db(-91.0, 5e9, 1e6, 1e-3) == pytest.approx(164.98, abs=0.005)


def test_fom_scales_with_power_and_offset():
    base = noise.fom_db(-100.0, 16e9, 1e6, 1e-3)
    assert noise.fom_db(-100.0, 16e9, 1e6, 2e-3) == pytest.approx(base - 3.0103, abs=1e-3)
    assert noise.fom_db(-100.0, 16e9, 2e6, 1e-3) == pytest.approx(base - 6.0206, abs=1e-3)


def test_phase_noise_inverts_fom():
    assert noise.phase_noise_dbc_hz(164.98, 5e9, 1e6, 1e-3) == pytest.approx(-91.0, abs=0.005)
    assert noise.phase_noise_dbc_hz(180.0, 16e9, 1e6, 2.9e-3) == pytest.approx(
        -180.0 + 84.082 - 4.624, abs=0.005)


def test_ceiling_and_feff():
    assert noise.ceiling_db(10) == pytest.approx(196.8)
    assert noise.feff_db(196.8) == pytest.approx(0.0)
    assert noise.feff_db(186.8) == pytest.approx(10.0)
    assert noise.feff_db(186.8, q=20) == pytest.approx(16.0206, abs=1e-3)


@pytest.mark.parametrize("args", [(0.0, 5e9, 1e6, 1e-3), (-91.0, 5e9, 1e6, 0.0),
                                  (-91.0, -5e9, 1e6, 1e-3), (float("nan"), 5e9, 1e6, 1e-3),
                                  ("-91 dBc", 5e9, 1e6, 1e-3)])
def test_fom_refuses_bad_input(args):
    with pytest.raises(NoiseError):
        noise.fom_db(*args)


# impulse sensitivity function

def golden_phases(n):
    return np.mod(2 * np.pi * GOLDEN * np.arange(n), 2 * np.pi)


def test_isf_of_an_ideal_tank():
    x = golden_phases(32)
    dq, q_max = 2e-15, 100e-15
    isf = noise.isf_from_kicks(x, -np.sin(x) * dq / q_max, dq, q_max)
    assert isf.rms == pytest.approx(0.7071, abs=1e-3)
    assert isf.dc == pytest.approx(0.0, abs=1e-9)
    assert isf.b[0] == pytest.approx(-1.0, abs=1e-6)
    assert isf(np.pi / 2) == pytest.approx(-1.0, abs=1e-6)


def test_isf_catches_a_factor_of_two():
    x = golden_phases(32)
    isf = noise.isf_from_kicks(x, -2 * np.sin(x) * 1e-2, 1e-15, 100e-15)
    assert isf.rms == pytest.approx(1.4142, abs=2e-3)
    half = noise.isf_from_kicks(x, -np.sin(x) * 1e-2, 2e-15, 100e-15)
    assert half.rms == pytest.approx(0.3536, abs=1e-3)


def test_isf_dc_and_shift():
    x = golden_phases(40)
    isf = noise.fit_isf(x, 0.1 + np.cos(2 * x))
    assert isf.dc == pytest.approx(0.1, abs=1e-9)
    assert isf.rms == pytest.approx(np.sqrt(0.01 + 0.5), abs=1e-6)
    other = isf.shifted(np.pi / 4)
    assert other(0.3) == pytest.approx(isf(0.3 + np.pi / 4), abs=1e-9)


def synthetic_tank(f0, kicks, dq, q_max, gamma, t_end):
    """Crossings of cos(w t + phi) for a kick-free and a kicked tank, each kick advancing the
    phase by gamma(x) dq / q_max."""
    w = 2 * np.pi * f0
    k = np.arange(int(t_end * f0) + 2)
    rise_ref = (k + 0.75) / f0
    fall_ref = (k + 0.25) / f0
    x = np.mod(w * kicks, 2 * np.pi)
    steps = gamma(x) * dq / q_max

    def shifted(t):
        phi = np.array([np.sum(steps[kicks < ti]) for ti in t])
        return t - phi / w

    keep = lambda t: t[t < t_end]
    return (keep(rise_ref), keep(fall_ref), keep(shifted(rise_ref)), keep(shifted(fall_ref)), x)


def test_kick_response_gives_the_isf():
    f0, spacing = 16e9, (12 + GOLDEN) / 16e9
    kicks = 1e-9 + spacing * np.arange(32)
    rr, rf, kr, kf, x_true = synthetic_tank(f0, kicks, 2e-15, 100e-15, lambda x: -np.sin(x),
                                            kicks[-1] + spacing)
    x = noise.kick_phases(rr, kicks)
    assert np.allclose(np.exp(1j * x), np.exp(1j * x_true), atol=1e-6)
    dphi = noise.kick_phase_shifts((rr, rf), (kr, kf), f0, kicks, 0.25e-9)
    isf = noise.isf_from_kicks(x, dphi, 2e-15, 100e-15)
    assert isf.rms == pytest.approx(0.7071, abs=2e-3)
    assert isf.b[0] == pytest.approx(-1.0, abs=5e-3)


def test_kick_phase_zero_is_the_positive_peak():
    f0 = 1e9
    rise = (np.arange(10) + 0.75) / f0
    assert noise.kick_phases(rise, [3.0 / f0])[0] == pytest.approx(0.0, abs=1e-9)
    assert noise.kick_phases(rise, [3.25 / f0])[0] == pytest.approx(np.pi / 2, abs=1e-9)


def test_isf_refuses_sparse_or_bad_samples():
    x = golden_phases(32)
    with pytest.raises(NoiseError):
        noise.fit_isf(x[:8], -np.sin(x[:8]))
    crowded = np.linspace(0, np.pi, 32)
    with pytest.raises(NoiseError):
        noise.fit_isf(crowded, -np.sin(crowded))
    bad = -np.sin(x)
    bad[3] = np.nan
    with pytest.raises(NoiseError):
        noise.fit_isf(x, bad)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(x, -np.sin(x), 0.0, 1e-13)
    with pytest.raises(NoiseError):
        noise.kick_phases([1e-9], [0.5e-9])


def test_kick_shifts_refuse_a_lost_tank():
    f0 = 16e9
    ref = (np.arange(200) + 0.75) / f0
    kicked = ref + 0.3 / f0
    kicks = np.array([2e-9, 4e-9])
    with pytest.raises(NoiseError):
        noise.kick_phase_shifts((ref, ref), (kicked, kicked), f0, kicks, 0.25e-9)


# phase noise from device noise

def test_ltv_example_b():
    # Gamma_rms 0.5, q_max 1 pC, 1e-24 A^2/Hz, 1 MHz. "LC vs ring oscillator through the ISF
    # lens", Worked numerical examples, example 2, gives -148.0 dBc/Hz by dividing by
    # 4 q_max^2 dw^2; the one-sided density takes 2, which is 3.01 dB more.
    l_lin = noise.ltv_phase_noise(0.25 * 1e-24, 1e-12, 1e6)
    assert noise.dbc(l_lin) == pytest.approx(-148.0 + 3.01, abs=0.05)


def test_ideal_tank_reaches_the_ceiling():
    # 16 GHz, 1 nH, Q = 10 from a parallel R alone, sinusoidal ISF, 1 V peak, 300 K
    f0, l_tank, q, v_peak = 16e9, 1e-9, 10.0, 1.0
    w0 = 2 * np.pi * f0
    r = q * w0 * l_tank
    q_max = v_peak / (w0 ** 2 * l_tank)
    s_i = 4 * noise.K_BOLTZMANN * 300.0 / r
    l_1m = noise.dbc(noise.ltv_phase_noise(0.5 * s_i, q_max, 1e6))
    fom = noise.fom_db(l_1m, f0, 1e6, v_peak ** 2 / (2 * r))
    assert l_1m == pytest.approx(-109.72, abs=0.05)
    assert fom == pytest.approx(196.8, abs=0.1)
    assert noise.feff_db(fom, q) == pytest.approx(0.0, abs=0.1)


def test_fm_phase_noise():
    assert noise.dbc(noise.fm_phase_noise(1e9, 1e-16, 1e6)) == pytest.approx(-103.01, abs=0.01)


def test_weighted_psd_keeps_the_correlation():
    s = 1e-22
    assert noise.weighted_psd(1, -1, s, s, 0.0) == pytest.approx(4 * s)
    assert noise.weighted_psd(1, -1, s, s, 2 * s) == pytest.approx(2 * s)
    assert noise.weighted_psd(1, 1, s, s, 0.0) == pytest.approx(0.0)


NOISE_LOG = """vconoise_run op0
inoise_spectrum = 1.0e-01
onoise_spectrum = 5.0000000000e-12
onoise_q.xv.xq1.qnpn13g2 = 3.0000000000e-12
onoise_q.xv.xq1.qnpn13g2_ic = 2.0e-12
onoise_n.xv.xrr.nr1 = 4.0000000000e-12
onoise_n.xv.xrr.nr1_body thermal noise = 4.0e-12
onoise_r.xl.r1 = 1.0e-14
onoise_r.xl.r1_thermal = 1.0e-14
onoise_n.xv.xmd.nsg13_lv_nmos = 1.0e-15
onoise_n.xv.xmd.nsg13_lv_nmos_flicker = 0.0
"""


def test_noise_log_devices():
    runs = noise._noise_values(NOISE_LOG)
    devices = noise._devices(runs["op0"])
    assert set(devices) == {"xv.xq1.qnpn13g2", "xv.xrr.nr1", "xl.r1", "xv.xmd.nsg13_lv_nmos"}
    assert noise._group("xv.xq1.qnpn13g2") == "core pair"
    assert noise._group("xv.xrr.nr1") == "tail and mirror"
    assert noise._group("xl.r1") == "coil"
    assert noise._group("xv.xrb1.nr1") == "base bias"
    assert noise._group("xv.xrbp1.nr1") == "bank"
    assert noise._group("xv.xrvp1.nr1") == "varactor and ladder"


def test_noise_log_refuses_garbled_values():
    with pytest.raises(NoiseError):
        noise._noise_values("vconoise_run op0\nonoise_spectrum = 1.0e-12x\n")


def test_hbt_temperatures():
    text = ".subckt vco a b\nxq1 a b e vss npn13G2 Nx=2\n.ends vco\n"
    out = noise._hbt_temps(text, "vco", "xv", {"xv.xq1": 4.5})
    assert "xq1 a b e vss npn13G2 Nx=2 selft=0 dtemp=4.5000" in out
    with pytest.raises(NoiseError):
        noise._hbt_temps(text, "vco", "xv", {})
    with pytest.raises(NoiseError):
        noise._hbt_temps(text, "vco", "xv", {"xv.xq1": 1.0, "xv.xq9": 1.0})


# loop jitter

class FlatLoop:
    """A loop that passes every source unchanged, for exact integrals."""
    n, fref, icp = 32, 500e6, 100e-6

    def error_transfer(self, f):
        return np.ones_like(f, dtype=complex)

    def closed_loop(self, f):
        return np.ones_like(f, dtype=complex)

    def pump_transfer(self, f):
        return np.full_like(f, 2 * np.pi * self.n / self.icp, dtype=complex)

    def resistor_transfer(self, f):
        return np.ones_like(f, dtype=complex)


def test_jitter_of_a_known_vco_spectrum():
    sources = {"vco": noise.vco_source(-100.0)}
    r = noise.jitter(FlatLoop(), sources)
    var = 2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)
    assert r["total_ps"] == pytest.approx(np.sqrt(var) / (2 * np.pi * 16e9) * 1e12, rel=2e-3)
    assert r["total_ps"] == pytest.approx(1.4068, abs=0.003)


def test_jitter_by_source_adds_in_power():
    sources = {"vco": noise.vco_source(-100.0),
               "reference": noise.white_source("input_phase", 1e-15)}
    r = noise.jitter(FlatLoop(), sources)
    assert r["total_ps"] ** 2 == pytest.approx(sum(v ** 2 for v in r["by_source"].values()))
    assert sum(r["share"].values()) == pytest.approx(1.0)
    ref_var = 32 ** 2 * 1e-15 * (100e6 - 10e3)
    assert r["by_source"]["reference"] == pytest.approx(
        np.sqrt(ref_var) / (2 * np.pi * 16e9) * 1e12, rel=1e-6)


def test_edge_source_keeps_the_edge_jitter():
    src = noise.edge_source(1e-12, 500e6)
    level = src.psd(np.array([1e6]))[0]
    assert level * 250e6 == pytest.approx((2 * np.pi * 500e6 * 1e-12) ** 2)


def test_pump_source_duty():
    src = noise.pump_source(1e-22, 100e-12, 500e6)
    assert src.psd(np.array([1e6]))[0] == pytest.approx(0.05e-22)
    with pytest.raises(NoiseError):
        noise.pump_source(1e-22, 3e-9, 500e6)


def test_loop_suppresses_vco_noise_in_band():
    loop = LinearLoop(icp=136e-6, kvco=1e9, n=32, r=4.6e3, c1=40e-12, c2=2.7e-12, fref=500e6)
    src = noise.vco_source(-100.0)
    f = np.array([10e3, 100e6])
    out = noise.output_phase_psd(loop, src, f)
    assert out[0] < 1e-6 * src.psd(f)[0]
    assert out[1] == pytest.approx(src.psd(f)[1], rel=0.05)


def test_jitter_refuses_bad_sources():
    with pytest.raises(NoiseError):
        noise.jitter(FlatLoop(), {})
    with pytest.raises(NoiseError):
        noise.jitter(FlatLoop(), {"x": noise.Source("vco", lambda f: -np.ones_like(f))})
    with pytest.raises(NoiseError):
        noise.Source("thermal", lambda f: f)
    with pytest.raises(NoiseError):
        noise.jitter(FlatLoop(), {"vco": noise.vco_source(-100.0)}, f_hi=300e6)


# netlists, records and edges

NETLIST = """.subckt inner a b vss
xq1 a b e vss npn13G2 Nx=1
r1 e vss 100
.ends inner
.subckt outer p n vss
xi p mid vss inner
c1 mid n 1f
.ends outer
"""


def test_flat_nodes():
    nodes = noise.flat_nodes(NETLIST, "outer", "xo", ["tp", "tn", "0"])
    assert nodes == ["tp", "xo.mid", "0", "xo.xi.e", "xo.xi.xq1.t", "tn"]
    with pytest.raises(NoiseError):
        noise.flat_nodes(NETLIST, "outer", "xo", ["tp", "tn"])
    with pytest.raises(NoiseError):
        noise.flat_nodes(NETLIST, "missing", "xo", [])


def test_slew_and_ramp():
    t = np.linspace(0, 100e-12, 201)
    v = np.clip((t - 20e-12) * 1e10, 0, 1.0)
    tc = 70e-12
    assert noise._slew(t, v, tc) == pytest.approx(1e10, rel=1e-6)
    assert noise._ramp_time(t, v, tc, 0.5, "rise", 1.0) == pytest.approx(40e-12, rel=1e-3)
    with pytest.raises(NoiseError):
        noise._last_crossing(t, v, 0.5, "fall", 100e-12)


def test_record_round_trip(tmp_path):
    loop = LinearLoop(icp=136e-6, kvco=1e9, n=32, r=4.6e3, c1=40e-12, c2=2.7e-12, fref=500e6)
    f = noise.RECORD_FREQS
    record = dict(corner="typ", freqs=f.tolist(),
                  sources={"VCO": dict(kind="vco", basis="test",
                                       psd=noise.vco_source(-100.0).psd(f).tolist())})
    path = tmp_path / "rec.json"
    noise.write_record(path, record, loop)
    sources, data = noise.read_record(path)
    assert data["loop"]["n"] == 32
    g = np.array([2e6, 30e6])
    assert np.allclose(sources["VCO"].psd(g), noise.vco_source(-100.0).psd(g), rtol=1e-6)


def test_record_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_record(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"freqs": [1, 2], "sources": {"VCO": {"kind": "vco"}}}')
    with pytest.raises(NoiseError):
        noise.read_record(bad)
    bad.write_text("freqs = 1")
    with pytest.raises(NoiseError):
        noise.read_record(bad)
    bad.write_text('{"freqs": [1, 2], "sources": {"VCO": {"kind": "vco", "basis": "", '
                   '"psd": [1e-10, -1e-10]}}}')
    with pytest.raises(NoiseError):
        noise.read_record(bad)


def test_pump_source_table():
    f = np.array([1e3, 1e6, 1e8])
    src = noise.pump_source(np.array([1e-19, 1e-21, 1e-21]), 100e-12, 500e6, freqs=f)
    assert src.psd(np.array([1e6]))[0] == pytest.approx(0.05e-21)
    assert src.psd(np.array([3.1623e4]))[0] == pytest.approx(0.05e-20, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.pump_source(np.array([1e-19, -1e-21, 1e-21]), 100e-12, 500e6, freqs=f)
