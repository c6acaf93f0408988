"""Phase-noise and jitter estimates: the oscillator's figure of merit, its impulse sensitivity
function, and the loop's integrated jitter by source."""
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from pllmeas import crossings, frequency_fit, mean_power, read_wrdata
from pllmeas.bench import read_run, run_decks
from pllmeas.wave import MeasureError

K_BOLTZMANN = 1.380649e-23
# 1 mW over kT at 300 K (173.8 dB) plus the 3 dB of the 2 Q^2 that F_eff leaves out
FOM_REF_DB = 176.8
Q_COIL = 10.0
F_LO, F_HI = 10e3, 100e6
KINDS = ("vco", "input_phase", "pump_current", "resistor_voltage")


class NoiseError(MeasureError):
    """A noise figure could not be formed from its inputs."""


def _positive(x, name):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a number ({x!r})") from None
    if not np.isfinite(x) or x <= 0:
        raise NoiseError(f"{name} must be a positive number, not {x!r}")
    return x


def _finite(x, name):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a number ({x!r})") from None
    if not np.isfinite(x):
        raise NoiseError(f"{name} is not finite ({x!r})")
    return x


def _array(x, name, min_len=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not numeric") from None
    if a.ndim != 1 or a.size < min_len:
        raise NoiseError(f"{name}: expected at least {min_len} values in a 1-D sequence")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{name}: holds a value that is not finite")
    return a


# figure of merit

def fom_db(l_dbc_hz, f0, offset, power_w):
    """Oscillator figure of merit, -L + 20 log10(f0/offset) - 10 log10(P/1 mW), in dB."""
    l_dbc_hz = _finite(l_dbc_hz, "L")
    if l_dbc_hz >= 0:
        raise NoiseError(f"L must be below 0 dBc/Hz, not {l_dbc_hz}")
    f0, offset, power_w = (_positive(f0, "f0"), _positive(offset, "offset"),
                           _positive(power_w, "power"))
    return -l_dbc_hz + 20 * np.log10(f0 / offset) - 10 * np.log10(power_w / 1e-3)


def phase_noise_dbc_hz(fom, f0, offset, power_w):
    """L at `offset` (dBc/Hz, 1/f^2 region) of an oscillator with figure of merit `fom`."""
    fom = _finite(fom, "FOM")
    f0, offset, power_w = (_positive(f0, "f0"), _positive(offset, "offset"),
                           _positive(power_w, "power"))
    return -fom + 20 * np.log10(f0 / offset) - 10 * np.log10(power_w / 1e-3)


def ceiling_db(q=Q_COIL):
    """FOM of an ideal tank of quality factor q (effective noise factor 1), 300 K."""
    return FOM_REF_DB + 20 * np.log10(_positive(q, "Q"))


def feff_db(fom, q=Q_COIL):
    """10 log10 F_eff, with F_eff = F Gamma_rms^2 / eta_P the Q-free noise factor that
    FOM = 176.8 + 20 log10(Q) - 10 log10(F_eff) defines."""
    return ceiling_db(q) - _finite(fom, "FOM")


# impulse sensitivity function

def kick_phases(t_rise, kick_times):
    """Phase of each kick in the cycle, in [0, 2 pi), with 0 at the positive peak of the
    differential tank voltage (so an ideal tank gives Gamma = -sin).

    t_rise: rising zero crossings of the kick-free tank. Every kick must fall between two of them.
    """
    r = _array(t_rise, "rising crossings", 2)
    k = _array(kick_times, "kick times")
    if np.any(np.diff(r) <= 0):
        raise NoiseError("rising crossings are not strictly increasing")
    j = np.searchsorted(r, k, side="right")
    if np.any(j < 1) or np.any(j >= r.size):
        raise NoiseError("a kick lies outside the recorded cycles")
    frac = (k - r[j - 1]) / (r[j] - r[j - 1])
    return np.mod(1.5 * np.pi + 2 * np.pi * frac, 2 * np.pi)


def _matched_offsets(t_ref, t_kick, period):
    """t_ref - t_kick for every kicked crossing, paired with the nearest reference crossing."""
    j = np.clip(np.searchsorted(t_ref, t_kick), 1, t_ref.size - 1)
    near = np.where(np.abs(t_ref[j] - t_kick) < np.abs(t_ref[j - 1] - t_kick), t_ref[j], t_ref[j - 1])
    d = near - t_kick
    if np.any(np.abs(d) > period / 4):
        raise NoiseError("a kicked crossing lies over a quarter period from the reference: the kick "
                         "is too large or the two tanks run at different frequencies")
    return d


def kick_phase_shifts(ref_cross, kick_cross, f0, kick_times, window):
    """Phase shift (rad, positive for an advance) that each kick leaves, from the zero crossings
    of a kick-free and a kicked copy of the oscillator run side by side.

    ref_cross, kick_cross: (rising, falling) crossing times of each copy. The offset of the
    kicked copy is averaged over `window` seconds before each kick and before the next one (or
    the record's end), so the spacing must let the amplitude recover. Rising and falling
    crossings are paired separately, so an offset between them cancels."""
    f0 = _positive(f0, "f0")
    window = _positive(window, "window")
    kicks = _array(kick_times, "kick times")
    if np.any(np.diff(kicks) <= window):
        raise NoiseError("kicks must be spaced by more than the averaging window")
    times, offsets = [], []
    for r, k in zip(ref_cross, kick_cross):
        r = _array(r, "reference crossings", 2)
        k = _array(k, "kicked crossings", 2)
        times.append(k)
        offsets.append(_matched_offsets(r, k, 1 / f0))
    t = np.concatenate(times)
    phase = 2 * np.pi * f0 * np.concatenate(offsets)
    order = np.argsort(t)
    t, phase = t[order], phase[order]
    ends = np.append(kicks[1:], t[-1] + 1e-15)

    def mean_before(t_end):
        sel = (t > t_end - window) & (t < t_end)
        if np.count_nonzero(sel) < 4:
            raise NoiseError(f"fewer than 4 crossings in the window before {t_end:.6g} s")
        return float(np.mean(phase[sel]))

    before = np.array([mean_before(x) for x in kicks])
    after = np.array([mean_before(x) for x in ends])
    return after - before


@dataclass
class Isf:
    """A Fourier fit of the impulse sensitivity function: Gamma(x) = c0 + sum a_n cos(n x) +
    b_n sin(n x), dimensionless (charge over q_max)."""
    c0: float
    a: np.ndarray
    b: np.ndarray
    x: np.ndarray = field(default_factory=lambda: np.empty(0))
    samples: np.ndarray = field(default_factory=lambda: np.empty(0))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        n = np.arange(1, self.a.size + 1)
        return self.c0 + (np.cos(np.multiply.outer(x, n)) @ self.a
                          + np.sin(np.multiply.outer(x, n)) @ self.b)

    @property
    def rms(self):
        return float(np.sqrt(self.c0 ** 2 + 0.5 * np.sum(self.a ** 2 + self.b ** 2)))

    @property
    def dc(self):
        return float(self.c0)

    def shifted(self, dx):
        """The function x -> Gamma(x + dx) (for the other tank node, dx = pi)."""
        n = np.arange(1, self.a.size + 1)
        c, s = np.cos(n * dx), np.sin(n * dx)
        return Isf(self.c0, self.a * c + self.b * s, self.b * c - self.a * s)


def fit_isf(x, gamma, harmonics=5):
    """Least-squares Fourier fit of ISF samples gamma at phases x. The phases must cover the
    cycle: no gap wider than pi / harmonics."""
    x = _array(x, "phases", 1)
    g = _array(gamma, "ISF samples", 1)
    if x.size != g.size:
        raise NoiseError(f"{x.size} phases but {g.size} ISF samples")
    if int(harmonics) != harmonics or harmonics < 1:
        raise NoiseError(f"harmonics must be a whole number >= 1, not {harmonics!r}")
    harmonics = int(harmonics)
    if x.size < 2 * harmonics + 3:
        raise NoiseError(f"{x.size} samples for {harmonics} harmonics, at least "
                         f"{2 * harmonics + 3} needed")
    xs = np.sort(np.mod(x, 2 * np.pi))
    gap = np.max(np.diff(np.concatenate((xs, [xs[0] + 2 * np.pi]))))
    if gap > np.pi / harmonics:
        raise NoiseError(f"the kicks leave a gap of {gap:.3f} rad in the cycle "
                         f"(at most {np.pi / harmonics:.3f} for {harmonics} harmonics)")
    n = np.arange(1, harmonics + 1)
    basis = np.column_stack([np.ones_like(x), np.cos(np.multiply.outer(x, n)),
                             np.sin(np.multiply.outer(x, n))])
    coef, *_ = np.linalg.lstsq(basis, g, rcond=None)
    return Isf(float(coef[0]), coef[1:harmonics + 1], coef[harmonics + 1:], x.copy(), g.copy())


def isf_from_kicks(x, dphi, dq, q_max, harmonics=5):
    """The ISF from kick phases x, the phase shift each left (rad) and the kick charge dq, with
    Gamma = dphi q_max / dq."""
    dq = _finite(dq, "kick charge")
    if dq == 0:
        raise NoiseError("kick charge is zero")
    q_max = _positive(q_max, "q_max")
    return fit_isf(x, _array(dphi, "phase shifts") * q_max / dq, harmonics)


# phase noise from device noise

def weighted_psd(gp, gn, s_pp, s_nn, s_sum):
    """PSD of gp i_p + gn i_n from the PSDs of i_p, i_n and i_p + i_n (one-sided; the real part
    of the cross spectrum follows from the three)."""
    gp, gn = np.asarray(gp, dtype=float), np.asarray(gn, dtype=float)
    s_pp, s_nn, s_sum = (np.asarray(s, dtype=float) for s in (s_pp, s_nn, s_sum))
    return gp ** 2 * s_pp + gn ** 2 * s_nn + gp * gn * (s_sum - s_pp - s_nn)


def ltv_phase_noise(s_weighted, q_max, offset):
    """L (linear, 1/Hz) at `offset` from the cycle's mean of the ISF-weighted current PSD
    (A^2/Hz, one-sided): L = mean(Gamma^2 S_i) / (2 q_max^2 (2 pi offset)^2), which gives an
    ideal tank Leeson's result."""
    s = _positive(s_weighted, "weighted PSD")
    q_max = _positive(q_max, "q_max")
    w = 2 * np.pi * _positive(offset, "offset")
    return s / (2 * q_max ** 2 * w ** 2)


def fm_phase_noise(kv, s_v, offset):
    """L (linear, 1/Hz) at `offset` from voltage noise s_v (V^2/Hz) on a tuning node of
    gain kv (Hz/V): Kv^2 S_v / (2 f^2)."""
    kv = _finite(kv, "Kv")
    return kv ** 2 * _positive(s_v, "S_v") / (2 * _positive(offset, "offset") ** 2)


def dbc(l_linear):
    return 10 * np.log10(_positive(l_linear, "L"))


# sources and the loop

@dataclass
class Source:
    """One noise source of the loop, an estimate: `psd(f)` is one-sided, in rad^2/Hz of output
    phase (vco), rad^2/Hz of reference or feedback phase (input_phase), A^2/Hz at the pump's
    output averaged over the cycle (pump_current) or V^2/Hz in series with the filter's R
    (resistor_voltage). `basis` names the runs or figures it rests on."""
    kind: str
    psd: object
    basis: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise NoiseError(f"source kind {self.kind!r} is none of {', '.join(KINDS)}")
        if not callable(self.psd):
            raise NoiseError("source psd must be a function of frequency")


def vco_source(l_dbc_hz, offset=1e6, basis=""):
    """VCO phase noise in its 1/f^2 region through L at `offset`."""
    l_lin = 10 ** (_finite(l_dbc_hz, "L") / 10)
    offset = _positive(offset, "offset")
    return Source("vco", lambda f: 2 * l_lin * (offset / np.asarray(f, dtype=float)) ** 2, basis)


def white_source(kind, level, basis=""):
    level = _positive(level, "PSD level")
    return Source(kind, lambda f: np.full(np.shape(f), level), basis)


def resistor_source(r, temp_c, basis=""):
    """Thermal noise of the filter's resistor, 4kTR."""
    t = _finite(temp_c, "temperature") + 273.15
    return white_source("resistor_voltage", 4 * K_BOLTZMANN * t * _positive(r, "R"), basis)


def pump_source(s_i_on, t_on, fref, basis="", freqs=None):
    """Pump output current noise s_i_on (A^2/Hz, or a table over `freqs`) while both sources
    conduct, for t_on of each reference period."""
    duty = _positive(t_on, "on-time") * _positive(fref, "fref")
    if duty > 1:
        raise NoiseError(f"the pump's on-time exceeds the reference period ({duty:.3g})")
    if freqs is not None:
        return _tabulated("pump_current", freqs, np.asarray(s_i_on, dtype=float) * duty, basis)
    return white_source("pump_current", _positive(s_i_on, "pump PSD") * duty, basis)


def edge_source(sigma_t, f_edges, basis=""):
    """Phase noise at the loop's input from a white timing jitter sigma_t (s rms) on edges at
    rate f_edges: (2 pi f_edges sigma_t)^2 spread over 0..f_edges/2."""
    f_edges = _positive(f_edges, "edge rate")
    sigma_phi = 2 * np.pi * f_edges * _positive(sigma_t, "edge jitter")
    return white_source("input_phase", 2 * sigma_phi ** 2 / f_edges, basis)


def output_phase_psd(loop, source, f):
    """One-sided output phase PSD (rad^2/Hz at the VCO) of `source` through `loop` (an object
    with the transfers of model.zdomain.LinearLoop)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(source.psd(f), dtype=float)
    if s.shape != f.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError(f"a {source.kind} source gave an unusable PSD")
    if source.kind == "vco":
        h2 = np.abs(loop.error_transfer(f)) ** 2
    elif source.kind == "input_phase":
        h2 = np.abs(loop.n * loop.closed_loop(f)) ** 2
    elif source.kind == "pump_current":
        h2 = np.abs(loop.pump_transfer(f)) ** 2
    else:
        h2 = np.abs(loop.resistor_transfer(f)) ** 2
    return s * h2


def jitter(loop, sources, f_lo=F_LO, f_hi=F_HI, points=4000):
    """Integrated rms jitter (ps) at the VCO's output, f_lo..f_hi, by source: an estimate from
    device noise and the loop's transfers.

    Returns dict(total_ps, by_source={name: ps}, share={name: fraction of the variance},
    f_out)."""
    if not sources:
        raise NoiseError("no noise sources given")
    if not 0 < f_lo < f_hi < loop.fref / 2:
        raise NoiseError(f"the band {f_lo:g}..{f_hi:g} Hz must lie below fref/2")
    f = np.geomspace(f_lo, f_hi, points)
    f_out = loop.n * loop.fref
    var = {}
    for name, src in sources.items():
        if not isinstance(src, Source):
            raise NoiseError(f"source {name!r} is not a Source")
        var[name] = float(np.trapezoid(output_phase_psd(loop, src, f), f))
    total = sum(var.values())
    if not total > 0:
        raise NoiseError("the sources integrate to no noise")
    to_ps = 1e12 / (2 * np.pi * f_out)
    return dict(total_ps=np.sqrt(total) * to_ps,
                by_source={k: np.sqrt(v) * to_ps for k, v in var.items()},
                share={k: v / total for k, v in var.items()},
                f_out=f_out)


# the oscillator on transistors (schematic): runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = 32 * 500e6
# the coil's differential inductance (circuits/coil.sp)
L_DIFF = 1.0e-9
IB_VCO = 200e-6
PROBE_STOP, PROBE_FROM = 2.0e-9, 1.0e-9
FROZEN_STOP, FROZEN_FROM = 5.0e-9, 4.7e-9
KICK_START = 3.0e-9
KICK_SPACING = 0.8e-9
KICKS = 32
KICK_CHARGE = 2e-15
KICK_RAMP = 0.5e-12
KICK_WINDOW = 0.25e-9
NOISE_PHASES = 24
FM_OFFSET = 1e6
SENS_STOP, SENS_FROM = 3.0e-9, 1.5e-9
SENS_STEP = 0.02
SENS_CURRENT = 2e-6
FM_FREQS = np.geomspace(1e4, 1e8, 9)
VDIFF = "v(tank_p)-v(tank_n)"
SWING = ["xv.b1", "xv.b2", "xv.et", "xv.vp1", "xv.vp2", "xv.vp3", "xv.vp4", "xv.vn1", "xv.vn2",
         "xv.vn3", "xv.vn4", "xv.ap0", "xv.ap1", "xv.ap2", "xv.an0", "xv.an1", "xv.an2",
         "xload.ed1", "xload.ed2", "xload.eb1", "xload.eb2"]
HBTS = {"vco": ("xv", ["xq1", "xq2", "xqt", "xqr"]),
        "vco_load": ("xload", ["xqd1", "xqd2", "xqb1", "xqb2"])}
GROUPS = [("core pair", ("xv.xq1", "xv.xq2")),
          ("tail and mirror", ("xv.xqt", "xv.xqr", "xv.xrr", "xv.xrt", "xv.xrf")),
          ("coil", ("xl.",)),
          ("tank loads", ("xload.",)),
          ("base bias", ("xv.xrb1", "xv.xrb2", "xv.xrv1", "xv.xrv2")),
          ("varactor and ladder", ("xv.xmv", "xv.xrv", "xv.xrl", "xv.xmd")),
          ("bank", ("xv.xms", "xv.xrb", "xv.xrd", "xv.xmi"))]


def _group(device):
    for name, prefixes in GROUPS:
        if any(device.startswith(p) for p in prefixes):
            return name
    return "other"


def _vco_head(so, netlist, load, title):
    coil = ""
    with open(netlist) as fh:
        if ".subckt coil" not in fh.read().lower():
            coil = f".include {ROOT}/circuits/coil.sp"
    return [f"* {title}",
            f".include {so.header}",
            f".include {netlist}",
            coil,
            f".include {load}",
            "vdd vdd 0 dc {vdd}",
            "vcc vcc 0 dc {vcc}",
            "vccl vccl 0 dc {vcc}",
            "vccb vccb 0 dc {vcc}"]


def _band_sources(band, vdd):
    return [f"vb{bit} band{bit} 0 dc {vdd if (band >> bit) & 1 else 0.0}" for bit in range(3)]


def _copy(suffix, tank_p, tank_n, vctrl_src):
    """One VCO with its coil, loads, bias current, the filter's resistor on vctrl and the same
    start-up kick across the tank as every other copy."""
    return [f"iib{suffix} vccb ib{suffix} dc {IB_VCO}",
            f"rlf{suffix} {vctrl_src} vctrl{suffix} 4.6k",
            f"xv{suffix} vctrl{suffix} band0 band1 band2 ib{suffix} {tank_p} {tank_n} vdd vcc 0 vco",
            f"xl{suffix} {tank_p} {tank_n} vcc 0 coil",
            f"xload{suffix} {tank_p} {tank_n} vccl 0 vco_load",
            f"ist{suffix} {tank_n} {tank_p} pulse(0 1m 20p 10p 10p 20p)"]


def _control(lines):
    return [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", ".end", ""]


def _run(rundir, name, text, outputs):
    return run_decks(rundir, [(name, text, outputs)], at_once=1)


def probe_lock_point(so, rundir, target=F_TARGET):
    """Band and vctrl where the VCO runs at `target`, as the band search would pick them: every
    band at two vctrl points, the band whose interpolated lock vctrl is nearest mid-window.
    Returns dict(band, vctrl, kvco, freq) with freq[band] = (f_lo, f_hi)."""
    v_lo, v_hi = 0.45, so.vdd - 0.45
    load = f"{ROOT}/benches/vco_load.inc"
    lines = _vco_head(so, so.netlist, load, "vconoise tuning probe")
    lines += ["vcs vcs 0 dc 0.6", *_band_sources(0, so.vdd), *_copy("", "tank_p", "tank_n", "vcs")]
    ctl = []
    for band in range(8):
        for bit in range(3):
            ctl.append(f"alter vb{bit} dc = {so.vdd if (band >> bit) & 1 else 0.0}")
        for k, vc in enumerate((v_lo, v_hi)):
            ctl += [f"alter vcs dc = {vc:.6f}",
                    f"tran 1p {PROBE_STOP:.4g} {PROBE_FROM:.4g} 1p",
                    f"wrdata {rundir}/probe_b{band}_{k}.txt {VDIFF}",
                    "destroy all"]
    outs = [f"probe_b{b}_{k}.txt" for b in range(8) for k in range(2)]
    _run(rundir, "vconoise_probe", "\n".join(lines + _control(ctl)), outs)
    freq, best = {}, None
    mid = 0.5 * (v_lo + v_hi)
    for band in range(8):
        f = []
        for k in range(2):
            t, d = read_run(os.path.join(rundir, f"probe_b{band}_{k}.txt"), [VDIFF], PROBE_STOP)
            f.append(frequency_fit(t, d[VDIFF], 0.0))
        freq[band] = tuple(f)
        kv = (f[1] - f[0]) / (v_hi - v_lo)
        if kv <= 0:
            raise NoiseError(f"band {band}: the frequency does not rise with vctrl")
        vc = v_lo + (target - f[0]) / kv
        if 0.3 <= vc <= so.vdd - 0.3 and (best is None or abs(vc - mid) < abs(best[1] - mid)):
            best = (band, vc, kv)
    if best is None:
        raise NoiseError(f"no band reaches {target / 1e9:.3f} GHz within the pump's window")
    return dict(band=best[0], vctrl=best[1], kvco=best[2], freq=freq)


def tuning_sensitivity(so, rundir, band, vctrl):
    """Frequency sensitivity at the lock point to vctrl (Kvco, Hz/V) and to each sub-varactor
    pair's channel voltage (Hz/V), the latter from a small current injected into both of its
    channel nodes; vctrl is driven directly. Returns dict(kvco, pair=[4 values])."""
    load = f"{ROOT}/benches/vco_load.inc"
    lines = _vco_head(so, so.netlist, load, "vconoise tuning sensitivity")
    lines += [f"vcs vctrl 0 dc {vctrl:.6f}", *_band_sources(band, so.vdd),
              f"iib vccb ib dc {IB_VCO}",
              "xv vctrl band0 band1 band2 ib tank_p tank_n vdd vcc 0 vco",
              "xl tank_p tank_n vcc 0 coil",
              "xload tank_p tank_n vccl 0 vco_load",
              "ist tank_n tank_p pulse(0 1m 20p 10p 10p 20p)"]
    for i in range(1, 5):
        lines += [f"iqp{i} 0 xv.vp{i} dc 0", f"iqn{i} 0 xv.vn{i} dc 0"]
    chans = [f"v(xv.vp{i})" for i in range(1, 5)] + [f"v(xv.vn{i})" for i in range(1, 5)]
    runs = [("base", [])] + [("vctrl", [f"alter vcs dc = {vctrl + SENS_STEP:.6f}"])]
    for i in range(1, 5):
        runs.append((f"pair{i}", [f"alter iqp{i} dc = {SENS_CURRENT}", f"alter iqn{i} dc = {SENS_CURRENT}"]))
    ctl = []
    for name, alters in runs:
        ctl += [f"alter vcs dc = {vctrl:.6f}"] + [f"alter iq{s}{i} dc = 0" for i in range(1, 5) for s in "pn"]
        ctl += alters + [f"tran 1p {SENS_STOP:.4g} {SENS_FROM:.4g} 1p",
                         f"wrdata {rundir}/sens_{name}.txt {VDIFF} {' '.join(chans)}", "destroy all"]
    _run(rundir, "vconoise_sens", "\n".join(lines + _control(ctl)),
         [f"sens_{n}.txt" for n, _ in runs])
    f, v = {}, {}
    for name, _ in runs:
        t, d = read_run(os.path.join(rundir, f"sens_{name}.txt"), [VDIFF] + chans, SENS_STOP)
        f[name] = frequency_fit(t, d[VDIFF], 0.0)
        v[name] = {c: float(np.mean(d[c])) for c in chans}
    kvco = (f["vctrl"] - f["base"]) / SENS_STEP
    pair = []
    for i in range(1, 5):
        dv = 0.5 * sum(v[f"pair{i}"][f"v(xv.v{s}{i})"] - v["base"][f"v(xv.v{s}{i})"] for s in "pn")
        if not dv > 1e-3:
            raise NoiseError(f"the injection into sub-varactor {i} moved its channel by {dv:.3g} V")
        pair.append((f[f"pair{i}"] - f["base"]) / dv)
    if not kvco > 0:
        raise NoiseError(f"the frequency does not rise with vctrl at the lock point ({kvco:.3g} Hz/V)")
    if abs(sum(pair) - kvco) > 0.2 * kvco:
        raise NoiseError(f"the sub-varactor pairs add to {sum(pair):.4g} Hz/V against Kvco "
                         f"{kvco:.4g} Hz/V")
    return dict(kvco=kvco, pair=pair)


def _hbt_temps(text, subckt, prefix, temps):
    """The subcircuit's npn13G2 instances without self-heating, each at the mean temperature
    rise it had in the transient (dtemp)."""
    out, inside, seen = [], False, set()
    for line in text.splitlines():
        low = line.strip().lower()
        if re.match(rf"^\.subckt\s+{subckt}\s", low):
            inside = True
        elif inside and low.startswith(".ends"):
            inside = False
        elif inside and re.match(r"^x\S+\s.*\bnpn13g2\b", low):
            inst = low.split()[0]
            key = f"{prefix}.{inst}"
            if key not in temps:
                raise NoiseError(f"no transient temperature for {key}")
            line = f"{line} selft=0 dtemp={temps[key]:.4f}"
            seen.add(key)
        out.append(line)
    missing = set(k for k in temps if k.startswith(prefix + ".")) - seen
    if missing:
        raise NoiseError(f"{subckt}: no npn13G2 instance for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def frozen_cycle(so, rundir, band, vctrl):
    """One kick-free run at the lock point: node voltages over its last cycles, the HBTs'
    temperature rises, the supply power and the tank's swing."""
    load = f"{ROOT}/benches/vco_load.inc"
    lines = _vco_head(so, so.netlist, load, "vconoise cycle")
    lines += [f"vcs vcs 0 dc {vctrl:.6f}", *_band_sources(band, so.vdd),
              *_copy("", "tank_p", "tank_n", "vcs")]
    temps = [f"{prefix}.{i}" for prefix, insts in HBTS.values() for i in insts]
    vecs = (["v(tank_p)", "v(tank_n)"] + [f"v({n})" for n in SWING]
            + [f"v({t}.t)" for t in temps] + ["i(vcc)", "i(vdd)"])
    ctl = [f"tran 0.25p {FROZEN_STOP:.4g} {FROZEN_FROM:.4g} 0.5p",
           f"wrdata {rundir}/cycle.txt {' '.join(vecs)}"]
    _run(rundir, "vconoise_cycle", "\n".join(lines + _control(ctl)), ["cycle.txt"])
    t, d = read_run(os.path.join(rundir, "cycle.txt"), vecs, FROZEN_STOP)
    vd = d["v(tank_p)"] - d["v(tank_n)"]
    rise = crossings(t, vd, 0.0, "rise")
    if rise.size < 3:
        raise NoiseError("the tank ran fewer than two whole cycles in the cycle run")
    power = (mean_power(t, np.full(t.size, so.vcc), d["i(vcc)"], rise[0], rise[-1])
             + mean_power(t, np.full(t.size, so.vdd), d["i(vdd)"], rise[0], rise[-1]))
    sel = (t >= rise[0]) & (t <= rise[-1])
    return dict(t=t, v={k[2:-1]: d[k] for k in vecs if k.startswith("v(")}, rise=rise,
                power=power, amp=0.5 * (vd[sel].max() - vd[sel].min()),
                temps={k: float(np.mean(d[f"v({k}.t)"][sel])) for k in temps})


def kick_run(so, rundir, band, vctrl, f_est):
    """Two copies of the VCO side by side, one kicked KICKS times with KICK_CHARGE into tank_p
    at phases spread by the golden ratio. Returns (ref rising, ref falling, kicked rising,
    kicked falling, kick times)."""
    period = 1 / _positive(f_est, "frequency estimate")
    spacing = (round(KICK_SPACING / period) + 0.618034) * period
    kicks = KICK_START + spacing * np.arange(KICKS)
    t_stop = KICK_START + spacing * KICKS
    pwl = ["0 0"]
    for tk in kicks:
        pwl += [f"{tk - KICK_RAMP:.9e} 0", f"{tk:.9e} {KICK_CHARGE / KICK_RAMP:.6e}",
                f"{tk + KICK_RAMP:.9e} 0"]
    load = f"{ROOT}/benches/vco_load.inc"
    lines = _vco_head(so, so.netlist, load, "vconoise kicks")
    lines += [f"vcs vcs 0 dc {vctrl:.6f}", *_band_sources(band, so.vdd),
              *_copy("", "tank_p", "tank_n", "vcs"), *_copy("k", "kp", "kn", "vcs"),
              f"ikick 0 kp pwl({' '.join(pwl)})"]
    ctl = [f"tran 0.25p {t_stop:.6e} {KICK_START - 0.5e-9:.4g} 0.5p",
           f"wrdata {rundir}/kicks.txt {VDIFF} v(kp)-v(kn)"]
    _run(rundir, "vconoise_kicks", "\n".join(lines + _control(ctl)), ["kicks.txt"])
    t, d = read_run(os.path.join(rundir, "kicks.txt"), [VDIFF, "v(kp)-v(kn)"], t_stop)
    out = []
    for name in (VDIFF, "v(kp)-v(kn)"):
        out += [crossings(t, d[name], 0.0, "rise"), crossings(t, d[name], 0.0, "fall")]
    return (*out, kicks)


def _noise_values(log):
    """{run label: {vector: value}} from the lines a noise deck prints after each marker."""
    runs, label = {}, None
    for line in log.splitlines():
        m = re.match(r"^\s*vconoise_run\s+(\S+)", line)
        if m:
            label = m.group(1)
            runs[label] = {}
            continue
        m = re.match(r"^\s*([io]noise_\S+)\s*=\s*(\S+)", line)
        if m and label is not None:
            try:
                runs[label][m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise NoiseError(f"noise run {label}: {m.group(1)} = {m.group(2)!r}") from None
    return runs


def _devices(values):
    """Each device's output noise density (V/rtHz) from a noise run's vectors, keyed by its
    instance path; a name that extends another's by `_part` is one of that device's sources."""
    names = {k[len("onoise_"):]: v for k, v in values.items()
             if k.startswith("onoise_") and k != "onoise_spectrum"}
    out = {}
    for name, value in names.items():
        head, total = name, True
        while "_" in head.rsplit(".", 1)[-1]:
            head = head.rsplit("_", 1)[0]
            if head in names:
                total = False
                break
        if total and "." in name:
            out[name.split(".", 1)[1]] = value
    return out


def device_noise(so, rundir, band, vctrl, cycle, f0, phases, pair):
    """Short-circuit noise currents into tank_p and tank_n at NOISE_PHASES points of the cycle,
    each a .noise at f0 about the cycle's instantaneous voltages (tank nodes held by sources,
    the other swinging nodes held at DC alone through 1 kH), and the low-frequency noise of the
    varactors' tuning voltage. Returns dict(pp, nn, ss: {group: array over phases}, s_tune)."""
    rise = cycle["rise"]
    r0, r1 = rise[-2], rise[-1]
    times = r0 + np.mod(np.asarray(phases) - 1.5 * np.pi, 2 * np.pi) / (2 * np.pi) * (r1 - r0)
    held = ["tank_p", "tank_n"] + SWING
    at = {n: np.interp(times, cycle["t"], cycle["v"][n]) for n in held}

    with open(so.netlist) as fh:
        net = _hbt_temps(fh.read(), "vco", "xv", cycle["temps"])
    with open(f"{ROOT}/benches/vco_load.inc") as fh:
        load = _hbt_temps(fh.read(), "vco_load", "xload", cycle["temps"])
    net_path, load_path = os.path.join(rundir, "noise_cells.spice"), os.path.join(rundir, "noise_load.inc")
    for path, text in ((net_path, net), (load_path, load)):
        with open(path, "w") as fh:
            fh.write(text)

    lines = _vco_head(so, net_path, load_path, "vconoise device noise")
    # the filter's resistor is a loop source, so vctrl is driven directly here
    lines += [f"vcs vctrl 0 dc {vctrl:.6f} ac 1", *_band_sources(band, so.vdd),
              f"iib vccb ib dc {IB_VCO}",
              "xv vctrl band0 band1 band2 ib tank_p tank_n vdd vcc 0 vco",
              "xl tank_p tank_n vcc 0 coil",
              "xload tank_p tank_n vccl 0 vco_load",
              "vhp tank_p 0 dc 0", "vhn tank_n 0 dc 0"]
    for k, node in enumerate(SWING):
        lines += [f"vh{k} h{k} 0 dc 0", f"lh{k} h{k} {node} 1e3"]
    lines += ["hop op 0 vhp 1", "hon on 0 vhn 1", "hos1 os os1 vhp 1", "hos2 os1 0 vhn 1",
              "btune tune 0 v=" + "+".join(
                  f"({k:.6e})*(0.5*v(xv.vp{i})+0.5*v(xv.vn{i})-v(xv.t{i}))"
                  for i, k in enumerate(pair, 1))]
    ctl = []
    for j in range(len(times)):
        ctl += [f"alter vhp dc = {at['tank_p'][j]:.6f}", f"alter vhn dc = {at['tank_n'][j]:.6f}"]
        ctl += [f"alter vh{k} dc = {at[node][j]:.6f}" for k, node in enumerate(SWING)]
        for out in ("op", "on", "os"):
            ctl += [f"noise v({out}) vcs lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise1",
                    f"echo vconoise_run {out}{j}", "print all", "destroy all"]
    ctl += [f"noise v(tune) vcs lin 1 {FM_OFFSET:.6e} {FM_OFFSET:.6e} 1", "setplot noise1",
            "echo vconoise_run tune", "print all", "destroy all",
            f"noise v(tune) vcs dec 2 {FM_FREQS[0]:.4g} {FM_FREQS[-1]:.4g}", "setplot noise1",
            f"wrdata {rundir}/tune.txt onoise_spectrum", "destroy all"]
    logs = _run(rundir, "vconoise_noise", "\n".join(lines + _control(ctl)), ["tune.txt"])
    runs = _noise_values(logs["vconoise_noise"])
    result = {"pp": {}, "nn": {}, "ss": {}}
    for out, key in (("op", "pp"), ("on", "nn"), ("os", "ss")):
        for j in range(len(times)):
            label = f"{out}{j}"
            if label not in runs or "onoise_spectrum" not in runs[label]:
                raise NoiseError(f"noise run {label} printed no output noise")
            total = runs[label]["onoise_spectrum"] ** 2
            groups = {}
            for dev, v in _devices(runs[label]).items():
                groups[_group(dev)] = groups.get(_group(dev), 0.0) + v ** 2
            if not total > 0 or abs(sum(groups.values()) - total) > 0.02 * total:
                raise NoiseError(f"noise run {label}: the devices do not add up to the total")
            for g, v in groups.items():
                result[key].setdefault(g, np.zeros(len(times)))[j] = v
    if "tune" not in runs or "onoise_spectrum" not in runs["tune"]:
        raise NoiseError("the tuning-voltage noise run printed no output noise")
    result["s_tune"] = runs["tune"]["onoise_spectrum"] ** 2
    result["tune_devices"] = {k: v ** 2 for k, v in _devices(runs["tune"]).items()}
    fs, d = read_wrdata(os.path.join(rundir, "tune.txt"), ["onoise_spectrum"])
    if fs.size != FM_FREQS.size or not np.allclose(fs, FM_FREQS, rtol=1e-3):
        raise NoiseError("the tuning-voltage noise sweep has other frequencies than asked")
    result["tune_f"], result["tune_s"] = fs, d["onoise_spectrum"] ** 2
    return result


def vco_noise(so, rundir, band=None, vctrl=None):
    """The VCO's phase noise at the lock point (an estimate: ngspice's devices are silent in
    transient and it has no periodic noise analysis). Returns a dict of figures and details."""
    if band is None:
        probe = probe_lock_point(so, rundir)
        band, vctrl = probe["band"], probe["vctrl"]
    sens = tuning_sensitivity(so, rundir, band, vctrl)
    cycle = frozen_cycle(so, rundir, band, vctrl)
    r = cycle["rise"]
    f_est = (r.size - 1) / (r[-1] - r[0])
    ref_r, ref_f, kick_r, kick_f, kicks = kick_run(so, rundir, band, vctrl, f_est)
    f0 = (ref_r.size - 1) / (ref_r[-1] - ref_r[0])
    c_node = 2 / ((2 * np.pi * f0) ** 2 * L_DIFF)
    q_max = c_node * cycle["amp"]
    x = kick_phases(ref_r, kicks)
    dphi = kick_phase_shifts((ref_r, ref_f), (kick_r, kick_f), f0, kicks, KICK_WINDOW)
    isf = isf_from_kicks(x, dphi, KICK_CHARGE, q_max)
    isf_n = isf.shifted(np.pi)
    phases = 2 * np.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    dev = device_noise(so, rundir, band, vctrl, cycle, f0, phases, sens["pair"])
    gp, gn = isf(phases), isf_n(phases)
    zero = np.zeros(NOISE_PHASES)
    weighted = {g: float(np.mean(weighted_psd(gp, gn, dev["pp"][g], dev["nn"].get(g, zero),
                                                dev["ss"].get(g, zero)))) for g in dev["pp"]}
    total = sum(weighted.values())
    if not total > 0:
        raise NoiseError("the weighted device noise sums to nothing")
    by_group = {}
    for g, s in weighted.items():
        # a group's cross term comes from differences of squares: a tiny negative is rounding
        if s < -1e-3 * total:
            raise NoiseError(f"{g}: weighted noise {s:.3g} A^2/Hz is negative")
        by_group[g] = ltv_phase_noise(s, q_max, 1e6) if s > 0 else 0.0
    l_white = sum(by_group.values())
    by_group["varactor tuning (fm)"] = fm_phase_noise(1.0, dev["s_tune"], 1e6)
    l_lin = sum(by_group.values())
    l_1m = dbc(l_lin)
    fom = fom_db(l_1m, f0, 1e6, cycle["power"])
    tune_f, tune_s = dev["tune_f"], dev["tune_s"]

    def l_curve(f):
        f = np.asarray(f, dtype=float)
        s_fm = np.exp(np.interp(np.log(f), np.log(tune_f), np.log(tune_s)))
        return l_white * (1e6 / f) ** 2 + s_fm / (2 * f ** 2)

    tune_top = sorted(dev["tune_devices"].items(), key=lambda kv: -kv[1])[:4]
    return dict(band=band, vctrl=vctrl, kvco=sens["kvco"], pair=sens["pair"], f0=f0,
                power=cycle["power"], l_curve=l_curve, tune_top=tune_top,
                amp=cycle["amp"], q_max=q_max, isf=isf, l_1mhz=l_1m, fom=fom,
                feff_db=feff_db(fom), ceiling_gap=ceiling_db() - fom,
                by_group={g: dbc(v) if v > 0 else -np.inf for g, v in by_group.items()},
                share={g: v / l_lin for g, v in by_group.items()})


# loop sources on transistors (schematic), each an estimate

F_TOP = 2e11
PUMP_FREQS = (1e3, 1e8, 5)
PFDCP_NETS = "ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd 0".split()
PFD_PORTS = {"ref", "fb", "up", "upb", "dn", "dnb"}
PUMP_EDGES = "pulse(0 {vdd} 0.5e-9 30p 30p 0.97e-9 2e-9)"


def pfd_nodes(text, path):
    """Nodes of the PFD in the pfdcp instance `path` (nets PFDCP_NETS): its own and the nets
    of its ports but hold, on the schematic (path.xpfd.n) or the flat extracted pfdcp
    (path.xpfd_n)."""
    inner = (f"{path}.xpfd.", f"{path}.xpfd_")
    return [n for n in flat_nodes(text, "pfdcp", path, PFDCP_NETS)
            if n in PFD_PORTS or n.startswith(inner)]


def pump_lines(so, code, vctrl, ac=False):
    """Deck lines of the PFD and pump at `code` fed by the bias block (its other outputs on
    npn13G2 diode loads), vctrl held by the source vct; the caller drives ref, fb and hold."""
    bits = [so.vdd if (code >> b) & 1 else 0.0 for b in range(3)]
    return [f".include {ROOT}/benches/pump_loads.inc",
            "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}", "ven ven 0 {vdd}", "ren ven en 1k",
            "xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc 0 bias",
            "xlvco ib_vco 0 npn_load re=500 nx=2", "xlob ib_ob 0 npn_load re=1k nx=1",
            "xlc1 ib_cml1 0 npn_load re=1k nx=1", "xlc2 ib_cml2 0 npn_load re=1k nx=1",
            "xlcc ib_c2c 0 npn_load re=2k nx=1", "xlm ib_m2c 0 npn_load re=2k nx=1",
            *[f"vc{b} cp{b} 0 {bits[b]}" for b in range(3)],
            "vlo loop_open 0 0",
            " ".join(["xpc", *PFDCP_NETS, "pfdcp"]),
            f"vct vctrl 0 dc {vctrl:.6f}" + (" ac 1" if ac else "")]


def both_on(t, upb, dn, level, t_from):
    """The middle of the first span after t_from in which both output switches are on (upb
    below level, dn above it)."""
    on = ((upb < level) & (dn > level) & (t >= t_from)).astype(int)
    starts = np.flatnonzero(np.diff(on) == 1) + 1
    if not starts.size:
        raise NoiseError(f"the pump's switches are never both on after {t_from:.4g} s")
    ends = np.flatnonzero(np.diff(on[starts[0]:]) == -1)
    if not ends.size:
        raise NoiseError("the pump's switches are still both on at the end of the run")
    return 0.5 * (t[starts[0]] + t[starts[0] + ends[0]])


def pump_noise(so, rundir, vctrl, code):
    """Output current noise of the pump (A^2/Hz against frequency) with up and dn both on, as
    during the PFD's reset pulse in lock, vctrl held at `vctrl`, fed by the bias block.

    ref and fb rise in phase, and in the middle of the second reset pulse the PFD is frozen:
    ref, fb and every net of the PFD are held at their values there, through 1 fH. The switches'
    gates are then quiet at AC, as they were when sources drove them, and the pump's operating
    point is the one with both switches on."""
    with open(so.netlist) as fh:
        text = fh.read()
    body = [f".include {so.header}", f".include {so.netlist}",
            *pump_lines(so, code, vctrl, ac=True), "vhold hold 0 0", "rrs rs ref 1k",
            "rfs fs fb 1k"]
    holds = pfd_nodes(text, "xpc")
    vecs = [f"v({n})" for n in holds] + ["v(rs)", "v(fs)"]
    t_stop = 4.5e-9
    ctl = [f"tran 1p {t_stop:.4g} 0 1p", f"wrdata {rundir}/pump_noise_edges.txt {' '.join(vecs)}"]
    lines = ["* pump noise, edges", *body, f"vrs rs 0 {PUMP_EDGES}", f"vfs fs 0 {PUMP_EDGES}"]
    _run(rundir, "noise_pump_edges", "\n".join(lines + _control(ctl)), ["pump_noise_edges.txt"])
    t, d = read_run(os.path.join(rundir, "pump_noise_edges.txt"), vecs, t_stop)
    t_on = both_on(t, d["v(upb)"], d["v(dn)"], so.vdd / 2, 2.5e-9)

    at = {v: float(np.interp(t_on, t, d[v])) for v in vecs}
    lines = ["* pump noise", *body, f"vrs rs 0 dc {at['v(rs)']:.6f}",
             f"vfs fs 0 dc {at['v(fs)']:.6f}", "hout o 0 vct 1"]
    for k, n in enumerate(holds):
        lines += [f"vz{k} z{k} 0 dc {at[f'v({n})']:.6f}", f"lz{k} z{k} {n} 1e-15"]
    lo, hi, per = PUMP_FREQS
    ctl = [f"noise v(o) vct dec {per} {lo:.4g} {hi:.4g}", "setplot noise1",
           f"wrdata {rundir}/pump_noise.txt onoise_spectrum"]
    _run(rundir, "noise_pump", "\n".join(lines + _control(ctl)), ["pump_noise.txt"])
    f, d = read_wrdata(os.path.join(rundir, "pump_noise.txt"), ["onoise_spectrum"])
    s = d["onoise_spectrum"] ** 2
    if not np.all(s > 0):
        raise NoiseError("the pump's noise run gave a zero or negative density")
    return f, s


def _last_crossing(t, v, level, edge, before):
    c = crossings(t, v, level, edge, allow_none=True)
    c = c[c <= before]
    if c.size == 0:
        raise NoiseError(f"no {edge} crossing of {level:.4g} V before {before:.6g} s")
    return float(c[-1])


def _slew(t, v, t_cross):
    """|dv/dt| at t_cross, from the two samples on either side of it."""
    k = int(np.clip(np.searchsorted(t, t_cross), 2, t.size - 2))
    return float(abs(np.polyfit(t[k - 2:k + 2] - t_cross, v[k - 2:k + 2], 1)[0]))


def _ramp_time(t, v, t_cross, level, edge, swing):
    """Time the node takes from 10% of its swing to `level` on this edge."""
    start = level - 0.4 * swing if edge == "rise" else level + 0.4 * swing
    return t_cross - _last_crossing(t, v, start, edge, t_cross)


def edge_jitter(so, rundir, name, body, drives, holds, stages, t_stop, t_step):
    """Timing jitter (s rms) of a block's last edge from its stages, an estimate.

    A transient finds the instant each stage's output crosses its level on the chosen edge
    (each stage's crossing the last one before the next stage's), its slew there and its ramp
    time (10% of the swing to the crossing, at most twice a straight ramp at that slew). At
    that instant the block is frozen: drives at
    their instantaneous values, every node in `holds` held at DC alone through 1 kH. The
    stage's output noise voltage from .noise, integrated from 1/(2 pi^2 ramp) (where a pure
    integrator would collect the ramp's charge noise) to F_TOP, over the slew gives the
    stage's jitter; the previous stage's output is held at AC too (a 1 fH hold), so each
    stage counts its own devices, and stages add in power. A differential stage (p, n) uses
    v(p) - v(n).

    drives: [(source name, node, transient spec)]; stages: [(label, node_p, node_n or None,
    edge, level or None for the middle of its swing)], edge "rise", "fall" or "either" (the
    later crossing). Returns dict(sigma_t, by_stage)."""
    nodes = list(dict.fromkeys(holds + [n for s in stages for n in s[1:3] if n]))
    vecs = [f"v({n})" for n in nodes] + [f"v({d[1]})" for d in drives]
    lines = [f"* {name} edges", f".include {so.header}", f".include {so.netlist}", *body]
    lines += [f"{d[0]} {d[1]} 0 {d[2]}" for d in drives]
    ctl = [f"tran {t_step:.4g} {t_stop:.6g} 0 {t_step:.4g}",
           f"wrdata {rundir}/{name}_edges.txt {' '.join(vecs)}"]
    _run(rundir, f"{name}_edges", "\n".join(lines + _control(ctl)), [f"{name}_edges.txt"])
    t, d = read_run(os.path.join(rundir, f"{name}_edges.txt"), vecs, t_stop)

    def wave(p, n):
        return d[f"v({p})"] - (d[f"v({n})"] if n else 0.0)

    marks, before = [None] * len(stages), t_stop
    for k in range(len(stages) - 1, -1, -1):
        label, p, n, edge, level = stages[k]
        v = wave(p, n)
        swing = float(v.max() - v.min())
        lvl = 0.5 * (v.max() + v.min()) if level is None else level
        if edge == "either":
            found = []
            for e in ("rise", "fall"):
                try:
                    found.append((_last_crossing(t, v, lvl, e, before), e))
                except NoiseError:
                    pass
            if not found:
                raise NoiseError(f"{name}: stage {label} has no crossing before {before:.6g} s")
            edge = max(found)[1]
        tc = _last_crossing(t, v, lvl, edge, before)
        slew = _slew(t, v, tc)
        if not slew > 0:
            raise NoiseError(f"{name}: stage {label} has no slew at its crossing")
        # a node that sags before its edge would read a long ramp
        ramp = min(_ramp_time(t, v, tc, lvl, edge, swing), 0.8 * swing / slew)
        marks[k] = (tc, slew, ramp)
        before = tc

    idx = {nd: k for k, nd in enumerate(nodes)}
    lines = [f"* {name} frozen", f".include {so.header}", f".include {so.netlist}", *body]
    lines += [f"{dr[0]} {dr[1]} 0 dc 0 ac 1" for dr in drives]
    for nd, k in idx.items():
        lines += [f"vz{k} z{k} 0 dc 0", f"lz{k} z{k} {nd} 1e3"]
    ctl, outs = [], []
    for j, (label, p, n, *_r) in enumerate(stages):
        tc, _, ramp = marks[j]
        f_lo = 1 / (2 * np.pi ** 2 * ramp)
        ctl += [f"alter {dr[0]} dc = {np.interp(tc, t, d[f'v({dr[1]})']):.6f}" for dr in drives]
        ctl += [f"alter vz{k} dc = {np.interp(tc, t, d[f'v({nd})']):.6f}" for nd, k in idx.items()]
        ctl += [f"alter lz{k} = 1e3" for k in idx.values()]
        if j > 0:
            ctl += [f"alter lz{idx[x]} = 1e-15" for x in stages[j - 1][1:3] if x]
        out = f"v({p},{n})" if n else f"v({p})"
        ctl += [f"noise {out} {drives[0][0]} dec 10 {f_lo:.4g} {F_TOP:.4g}", "setplot noise1",
                f"wrdata {rundir}/{name}_stage{j}.txt onoise_spectrum", "destroy all"]
        outs.append(f"{name}_stage{j}.txt")
    _run(rundir, f"{name}_frozen", "\n".join(lines + _control(ctl)), outs)
    out = {}
    for j, (label, *_r) in enumerate(stages):
        f, dn = read_wrdata(os.path.join(rundir, outs[j]), ["onoise_spectrum"])
        var = float(np.trapezoid(dn["onoise_spectrum"] ** 2, f))
        tc, slew, ramp = marks[j]
        if not var > 0 or not slew > 0:
            raise NoiseError(f"{name}: stage {label} gave no noise or no slew")
        out[label] = dict(t=tc, slew=slew, ramp=ramp, sigma_v=np.sqrt(var),
                          sigma_t=float(np.sqrt(var) / slew))
    total = float(np.sqrt(sum(v["sigma_t"] ** 2 for v in out.values())))
    return dict(sigma_t=total, by_stage=out)


def refbuf_jitter(so, rundir, amplitude=0.15):
    """Rising-edge jitter of the reference buffer's output from a 500 MHz sine of `amplitude`
    through 50 ohm, loaded by a PFD clock stand-in and a div4."""
    body = ["vddr vddr 0 {vdd}", "vddd vddd 0 {vdd}",
            "rs src ref_in 50",
            "xrb ref_in ref vddr 0 refbuf",
            "cpfd ref 0 5f",
            "xdv ref q_i q_q vddd 0 div4",
            "cqi q_i 0 2f", "cqq q_q 0 2f"]
    drives = [("vs", "src", f"sin(0 {amplitude:.4g} 500e6 0 0 0)")]
    with open(so.netlist) as fh:
        text = fh.read()
    holds = flat_nodes(text, "refbuf", "xrb", "ref_in ref vddr 0".split())
    holds += flat_nodes(text, "div4", "xdv", "ref q_i q_q vddd 0".split())
    holds = [h for h in dict.fromkeys(holds) if h not in {"vddr", "vddd", "0"}]
    half = so.vdd / 2
    stages = [("inverter 1", "xrb.b", None, "fall", half),
              ("inverter 2", "xrb.c", None, "rise", half),
              ("inverter 3", "xrb.d", None, "fall", half),
              ("driver", "ref", None, "rise", half)]
    return edge_jitter(so, rundir, "noise_refbuf", body, drives, holds, stages, 5.5e-9, 1e-12)


KIT_HBT = "npn13g2"


def _logical_lines(text):
    """Netlist lines without comments, `+` continuations joined."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _subckts(text):
    """{name: (ports, body lines)} of the .subckt blocks in a netlist text."""
    out, name = {}, None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            words = low.split()
            name, ports, body = words[1], [w for w in words[2:] if "=" not in w], []
        elif low.startswith(".ends") and name:
            out[name] = (ports, body)
            name = None
        elif name:
            body.append(low)
    return out


def flat_nodes(text, subckt, path, nets):
    """Flattened names of every node inside instance `path` of `subckt` (its own nodes and
    those of the project's subcircuits below it), and the thermal nodes of its npn13G2s.
    nets: the parent's nets on the instance's ports; nodes that are ports come back as those."""
    cells = _subckts(text)
    if subckt not in cells:
        raise NoiseError(f"no .subckt {subckt} in the netlist")
    ports, body = cells[subckt]
    if len(ports) != len(nets):
        raise NoiseError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {subckt}")
    where = dict(zip(ports, nets))

    def name(node):
        return where.get(node, f"{path}.{node}")

    found = []
    for line in body:
        words = re.sub(r"\s*=\s*", "=", line).split()
        kind = words[0][0]
        if kind == "x":
            k = next((n for n, w in enumerate(words) if "=" in w), len(words))
            model, conns = words[k - 1], [name(w) for w in words[1:k - 1]]
            found += conns
            if model == KIT_HBT:
                found.append(f"{path}.{words[0]}.t")
            elif model in cells:
                found += flat_nodes(text, model, f"{path}.{words[0]}", conns)
        elif kind in "rclvi":
            found += [name(w) for w in words[1:3]]
    return list(dict.fromkeys(found))


def divider_jitter(so, rundir):
    """Jitter of the feedback edge from the divider's clock path: cells 1 and 2 of the chain
    dividing by 2 from the tank stand-in of the divider bench (a differential sine at vcc,
    0.5 V a side at 16 GHz through 50 ohm), cml2cmos and the retimer, whose d comes from a
    250 MHz pulse through 1 kohm; fb drives the PFD and div4 stand-in; the bias pins at their
    100 and 50 uA from ideal sources."""
    with open(so.netlist) as fh:
        text = fh.read()
    # the bias pins from ideal bench currents: the bias block's own start-up and operating
    # point at slow would lengthen the run, and its noise is common to both sides of each cell
    body = [f".include {ROOT}/benches/div_fbload.inc",
            ".options rshunt=1e8",
            "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
            "ib1 vcc ib_cml1 dc 100u", "ib2 vcc ib_cml2 dc 100u", "ibc vcc ib_c2c dc 50u",
            "rsp sp tank_p 50", "rsn sn tank_n 50",
            # p high and modin steady hold both cells at /2
            "vpp pp 0 {vcc-0.4}", "vpn pn 0 {vcc}", "vmp rp 0 {vcc-0.4}", "vmn rn 0 {vcc}",
            "xc1 tank_p tank_n rp rn pp pn o1p o1n m1p m1n ib_cml1 vcc 0 div23_cml",
            "xc2 o1p o1n rp rn pp pn o2p o2n m2p m2n ib_cml2 vcc 0 div23_cml",
            "xc2c o2n o2p clk ib_c2c vdd vcc 0 cml2cmos",
            "rd ds d 1k",
            # the retimer's supply rises after the operating point, which it lacks at slow
            "vddr vddr 0 pwl(0 0 20p {vdd})",
            "xrt d clk fb vddr 0 retime",
            "xld fb vddr 0 div_fbload"]
    drives = [("vtp", "sp", "sin({vcc} 0.5 16e9 0 0 0)"),
              ("vtn", "sn", "sin({vcc} 0.5 16e9 0 0 180)"),
              ("vds", "ds", "pulse(0 {vdd} 1.03e-9 50p 50p 1.95e-9 4e-9)")]
    supplies = {"vcc", "vdd", "vddr", "0", "pp", "pn", "rp", "rn"}
    holds = ["tank_p", "tank_n"]
    holds += flat_nodes(text, "div23_cml", "xc1",
                        "tank_p tank_n rp rn pp pn o1p o1n m1p m1n ib_cml1 vcc 0".split())
    holds += flat_nodes(text, "div23_cml", "xc2",
                        "o1p o1n rp rn pp pn o2p o2n m2p m2n ib_cml2 vcc 0".split())
    holds += flat_nodes(text, "cml2cmos", "xc2c", "o2n o2p clk ib_c2c vdd vcc 0".split())
    holds += flat_nodes(text, "retime", "xrt", "d clk fb vddr 0".split())
    holds += ["xld.o1", "xld.o2"]
    holds = [h for h in dict.fromkeys(holds) if h not in supplies]
    half = so.vdd / 2
    stages = [("cell 1", "o1p", "o1n", "either", 0.0),
              ("cell 2", "o2p", "o2n", "either", 0.0),
              ("cml2cmos", "clk", None, "rise", half),
              ("retimer clocked stage", "xrt.qb", None, "fall", half),
              ("retimer output", "fb", None, "rise", half)]
    return edge_jitter(so, rundir, "noise_divider", body, drives, holds, stages, 4.2e-9, 0.5e-12)


def pfd_jitter(so, rundir, code=4, vctrl=0.6):
    """Jitter of the PFD's up and dn rising edges (added in power: their difference is what
    the pump integrates), ref and fb from pulses with 30 ps edges through 1 kohm, in phase, the
    pump on its outputs with vctrl held (bias pins from the 20 uA stand-in). Each output's noise
    includes its flip-flop's inner nodes, free at AC."""
    with open(so.netlist) as fh:
        text = fh.read()
    bits = [so.vdd if (code >> b) & 1 else 0.0 for b in range(3)]
    body = [f".include {ROOT}/benches/pump_bias.inc", "vdd vdd 0 {vdd}",
            "xbias icp_ref ib_cp 0 pump_bias",
            *[f"vc{b} cp{b} 0 {bits[b]}" for b in range(3)],
            "vlo loop_open 0 0", "vhold hold 0 0",
            "rrs rs ref 1k", "rfs fs fb 1k",
            " ".join(["xpc", *PFDCP_NETS, "pfdcp"]),
            f"vct vctrl 0 {vctrl:.4f}"]
    drives = [("vrs", "rs", PUMP_EDGES), ("vfs", "fs", PUMP_EDGES)]
    holds = pfd_nodes(text, "xpc")
    half = so.vdd / 2
    result = {}
    for side in ("up", "dn"):
        stages = [(side, side, None, "rise", half)]
        result[side] = edge_jitter(so, rundir, f"noise_pfd_{side}", body, drives, holds, stages,
                                   4.6e-9, 1e-12)["sigma_t"]
    return dict(sigma_t=float(np.hypot(result["up"], result["dn"])), by_stage=result)


# the loop's sources at the corner, for the model bench and the plot

RECORD_FREQS = np.geomspace(1e3, 2e8, 121)
SOURCE_ORDER = ("VCO", "pump", "PFD", "filter resistor", "reference buffer", "divider and retimer")


def _tabulated(kind, f, s, basis):
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{kind} table: frequencies must rise, one density each")
    if not (np.all(np.isfinite(s)) and np.all(s > 0)):
        raise NoiseError(f"{kind} table: densities must be positive")
    lf, ls = np.log(f), np.log(s)

    def psd(x):
        return np.exp(np.interp(np.log(np.asarray(x, dtype=float)), lf, ls))
    return Source(kind, psd, basis)


def measure_sources(so, rundir, vctrl, cp_code, t_on, r, fref=500e6, vco=None, divider=None):
    """Every noise source of the loop at the corner, each an estimate from the schematic:
    the VCO (vco_noise, or the result given), the pump with both sides on for t_on a period,
    the PFD's, reference buffer's and divider's edge jitter, and 4kTR of the filter's r.
    divider: (sigma_t, basis) to use in place of the divider's run. Returns (sources, record):
    record is plain data for write_record."""
    # the sources' runs are independent (each its own decks and files), so they run side by
    # side; each deck still waits for a slot of the machine's pool (pllmeas.cores)
    work = dict(pump=lambda: pump_noise(so, rundir, vctrl, cp_code),
                ref=lambda: refbuf_jitter(so, rundir),
                pfd=lambda: pfd_jitter(so, rundir, cp_code, vctrl))
    if vco is None:
        work["vco"] = lambda: vco_noise(so, rundir)
    if divider is None:
        work["div"] = lambda: divider_jitter(so, rundir)
    with ThreadPoolExecutor(len(work)) as pool:
        futures = {k: pool.submit(f) for k, f in work.items()}
    got = {k: f.result() for k, f in futures.items()}
    vco = got.get("vco", vco)
    f_pump, s_pump = got["pump"]
    ref, pfd = got["ref"], got["pfd"]
    if divider is None:
        div = got["div"]
        div_basis = f"divider edges {div['sigma_t'] * 1e15:.0f} fs"
    else:
        div = dict(sigma_t=_positive(divider[0], "divider jitter"))
        div_basis = f"divider edges {div['sigma_t'] * 1e15:.0f} fs, {divider[1]}"
    duty = t_on * fref
    sources = {
        "VCO": Source("vco", lambda f: 2 * vco["l_curve"](f),
                      f"vconoise method at {so.corner}: L(1 MHz) {vco['l_1mhz']:.1f} dBc/Hz, "
                      f"FOM {vco['fom']:.1f} dB"),
        "pump": pump_source(s_pump, t_on, fref, f"pump .noise with up and dn on, x {duty:.3f} "
                            "on-time", freqs=f_pump),
        "PFD": edge_source(pfd["sigma_t"], fref, f"PFD edges {pfd['sigma_t'] * 1e15:.0f} fs"),
        "filter resistor": resistor_source(r, so.temp, f"4kTR, R {r:.0f} ohm"),
        "reference buffer": edge_source(ref["sigma_t"], fref,
                                        f"refbuf edges {ref['sigma_t'] * 1e15:.0f} fs"),
        "divider and retimer": edge_source(div["sigma_t"], fref, div_basis),
    }
    record = dict(corner=so.corner, temp=so.temp, run=os.path.abspath(rundir),
                  freqs=RECORD_FREQS.tolist(),
                  sources={k: dict(kind=s.kind, basis=s.basis,
                                   psd=np.asarray(s.psd(RECORD_FREQS), dtype=float).tolist())
                           for k, s in sources.items()},
                  vco=dict(fom_db=vco["fom"], l_1mhz=vco["l_1mhz"], f0=vco["f0"],
                           power=vco["power"], band=vco["band"], vctrl=vco["vctrl"],
                           kvco=vco["kvco"]),
                  edges_fs=dict(refbuf=ref["sigma_t"] * 1e15, divider=div["sigma_t"] * 1e15,
                                pfd=pfd["sigma_t"] * 1e15))
    return sources, record


def write_record(path, record, loop=None):
    """The record as JSON, with the loop's figures (a LinearLoop) when given."""
    data = dict(record)
    if loop is not None:
        data["loop"] = {k: float(getattr(loop, k)) for k in
                        ("icp", "kvco", "n", "r", "c1", "c2", "fref", "t_div", "t_pfd",
                         "tau_tune", "c_tune")}
    with open(path, "w") as fh:
        json.dump(data, fh, indent=1)


def read_record(path):
    """(sources, record) from write_record's JSON; NoiseError when it is missing or garbled."""
    try:
        with open(path) as fh:
            data = json.load(fh)
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    except (OSError, ValueError) as exc:
        raise NoiseError(f"{path}: not a noise record ({exc})") from None
    try:
        f = data["freqs"]
        sources = {k: _tabulated(v["kind"], f, v["psd"], v["basis"])
                   for k, v in data["sources"].items()}
    except (KeyError, TypeError) as exc:
        raise NoiseError(f"{path}: the record lacks {exc}") from None
    if not sources:
        raise NoiseError(f"{path}: the record holds no sources")
    return sources, data


def jitter_ps(params, ratio, sources, band=None, vctrl=None):
    """Integrated jitter (ps rms, 10 kHz-100 MHz) of the loop at its lock point (an estimate)."""
    from model.zdomain import linear_loop
    return jitter(linear_loop(params, ratio, band=band, vctrl=vctrl), sources)["total_ps"]
