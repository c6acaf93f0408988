"""Output buffer bench (transistors, schematic): outbuf driving the serializer's clock input.

The tank is a differential 16.1 GHz sine centred at vcc, fed through 50 ohm a side (a stand-in
for the VCO), at the two ends of the tank's swing (0.4 and 0.6 V a side). outbuf is loaded by
benches/serdes_load.sp and biased by a bench current source of 100 uA into its `ib` pin (a
stand-in for the bias block). Prints, once each, the worst over the two swings:
  swing_mv      least single-ended peak at out_p/out_n, measured from each side's mean, mV
  duty_pct      duty cycle of the differential output (out_p - out_n > 0), %
  duty_err_pct  |duty - 50|, %
  power_mw      outbuf's power: vcc supply plus the bias pin, mW
Also writes ib_pin_v (the bias pin's voltage) to stderr as a check of the <= 1.0 V rule.
Runs from the project root inside the sign-off environment ($SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST with the outbuf cell); exits non-zero when a simulation fails or a figure
can't be measured.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

F_CLK = 16.1e9
STEPS_PER_CYCLE = 50
T_STOP = 3.0e-9          # 48 cycles: the buffer settles within about 0.5 ns
T_MEAS = 1.5e-9          # measure over the last 1.5 ns (about 24 cycles)
AMPLITUDES = (0.4, 0.6)  # tank swing a side, V
IB = 100e-6


def fail(msg):
    print(f"outbuf bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    val = os.environ.get(name)
    if not val:
        fail(f"{name} is not set (run through signoff or scripts/devrun)")
    return val


def deck_text(header, netlist, load, amp, out):
    tstep = 1.0 / F_CLK / STEPS_PER_CYCLE
    return f"""* outbuf bench, tank swing {amp} V a side
.include {header}
.include {netlist}
.include {load}
.options method=trap
vcco vcco 0 {{vcc}}
vccl vccl 0 {{vcc}}
* tank stand-in: differential sine centred at vcc through 50 ohm a side
vtp sp 0 sin({{vcc}} {amp} {F_CLK} 0 0 0)
vtn sn 0 sin({{vcc}} {amp} {F_CLK} 0 0 180)
rsp sp tank_p 50
rsn sn tank_n 50
* bias stand-in: 100 uA into the ib pin
iib 0 ib {IB}
xob tank_p tank_n out_p out_n ib vcco 0 outbuf
xld out_p out_n vccl 0 serdes_load
.control
set wr_singlescale
set wr_vecnames
tran {tstep:.4e} {T_STOP} 0 {tstep:.4e}
wrdata {out} v(out_p) v(out_n) i(vcco) v(ib) v(tank_p)
.endc
.end
"""


def crossings(t, x, rising=True):
    """Interpolated times where x crosses zero upwards (or downwards)."""
    s = np.sign(x)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def duty_of(t, d):
    """Duty cycle (fraction) of a zero-mean periodic signal from its crossings."""
    up = crossings(t, d, True)
    dn = crossings(t, d, False)
    if len(up) < 4 or len(dn) < 4:
        raise ValueError("too few crossings")
    highs = []
    for u in up[:-1]:
        nxt = dn[dn > u]
        if len(nxt):
            highs.append(nxt[0] - u)
    period = np.mean(np.diff(up))
    return float(np.mean(highs[:len(up) - 1]) / period), float(period)


def least_peak(t, v, period):
    """Least single-ended peak over whole cycles: min of (max - mean) and (mean - min)."""
    mean = np.mean(v)
    peaks = []
    t0 = t[0]
    while t0 + period <= t[-1] + 1e-15:
        m = (t >= t0) & (t < t0 + period)
        seg = v[m]
        peaks += [seg.max() - mean, mean - seg.min()]
        t0 += period
    if not peaks:
        raise ValueError("window shorter than a cycle")
    return float(min(peaks))


def measure(path, vcc):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError("no waveform")
    t, vp, vn, ivcc, vib = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    win = t >= T_STOP - T_MEAS
    # resample on a uniform grid so that averages are time averages
    tu = np.linspace(T_STOP - T_MEAS, T_STOP, 6001)
    vpu, vnu = np.interp(tu, t, vp), np.interp(tu, t, vn)
    duty, period = duty_of(tu, vpu - vnu)
    if abs(period * F_CLK - 1) > 0.01:
        raise ValueError(f"output period {period:.4e} s is not the input's")
    n = int(T_MEAS / period)
    tw = np.linspace(T_STOP - n * period, T_STOP, 4001)
    swing = min(least_peak(tw, np.interp(tw, t, vp), period),
                least_peak(tw, np.interp(tw, t, vn), period))
    power = -np.mean(np.interp(tw, t, ivcc)) * vcc + IB * np.mean(vib[win])
    return swing, duty, power, float(np.mean(vib[win]))


def main():
    rundir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vcc = float(env("SIGNOFF_VCC"))
    load = Path(__file__).resolve().parent / "serdes_load.sp"
    results = []
    for amp in AMPLITUDES:
        tag = f"outbuf_a{int(amp * 1000)}"
        out = rundir / f"{tag}.dat"
        deck = rundir / f"{tag}.sp"
        if out.exists():
            out.unlink()
        deck.write_text(deck_text(header, netlist, load, amp, out))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir,
                             capture_output=True, text=True)
        (rundir / f"{tag}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not out.exists():
            fail(f"ngspice failed on {deck.name} (see {tag}.log)")
        try:
            results.append(measure(out, vcc))
        except (ValueError, IndexError) as exc:
            fail(f"can't measure {deck.name}: {exc}")
        s, d, p, vib = results[-1]
        print(f"amp {amp} V: swing {s*1e3:.1f} mV, duty {d*100:.3f} %, power {p*1e3:.2f} mW, "
              f"ib pin {vib:.3f} V", file=sys.stderr)
    swing = min(r[0] for r in results)
    duty = max((r[1] for r in results), key=lambda d: abs(d - 0.5))
    power = max(r[2] for r in results)
    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"duty_pct = {duty * 100:.3f}")
    print(f"duty_err_pct = {abs(duty - 0.5) * 100:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
