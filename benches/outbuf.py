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
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllmeas import MeasureError, duty_cycle, farthest, frequency, least_peak, mean_power  # noqa: E402
from pllmeas.bench import read_run, run_decks, run_main, signoff_env  # noqa: E402

F_CLK = 16.1e9
STEPS_PER_CYCLE = 50
T_STOP = 3.0e-9          # 48 cycles: the buffer settles within about 0.5 ns
T_MEAS = 1.5e-9          # measure over the last 1.5 ns (about 24 cycles)
AMPLITUDES = (0.4, 0.6)  # tank swing a side, V
IB = 100e-6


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


def measure(path, vcc):
    """(swing, duty, power, ib pin voltage) of one run, over the last T_MEAS."""
    t, d = read_run(path, ["v(out_p)", "v(out_n)", "i(vcco)", "v(ib)"], T_STOP)
    t0 = T_STOP - T_MEAS
    win = t >= t0
    tw, vp, vn = t[win], d["v(out_p)"][win], d["v(out_n)"][win]
    duty = duty_cycle(tw, vp - vn, 0.0)
    period = 1.0 / frequency(tw, vp - vn, 0.0)
    if abs(period * F_CLK - 1) > 0.01:
        raise MeasureError(f"output period {period:.4e} s is not the input's")
    swing = min(least_peak(t, d["v(out_p)"], period, t_from=t0),
                least_peak(t, d["v(out_n)"], period, t_from=t0))
    # the vcc supply over the whole periods of the swing's window, plus the bias pin's IB
    t_from = T_STOP - int(T_MEAS / period) * period
    power = (mean_power(t, np.full(t.size, vcc), d["i(vcco)"], t_from=t_from)
             + mean_power(t, d["v(ib)"], np.full(t.size, -IB), t_from=t_from))
    return swing, duty, power, float(np.mean(d["v(ib)"][win]))


def main():
    so = signoff_env()
    rundir, header, netlist, vcc = Path(so.dir), so.header, so.netlist, so.vcc
    load = ROOT / "benches" / "serdes_load.sp"
    tags = {amp: f"outbuf_a{int(amp * 1000)}" for amp in AMPLITUDES}
    run_decks(rundir, [(tag, deck_text(header, netlist, load, amp, rundir / f"{tag}.dat"), [f"{tag}.dat"])
                       for amp, tag in tags.items()])
    results = []
    for amp, tag in tags.items():
        results.append(measure(rundir / f"{tag}.dat", vcc))
        s, d, p, vib = results[-1]
        print(f"amp {amp} V: swing {s*1e3:.1f} mV, duty {d*100:.3f} %, power {p*1e3:.2f} mW, "
              f"ib pin {vib:.3f} V", file=sys.stderr)
    swing = min(r[0] for r in results)
    duty = farthest([r[1] for r in results], 0.5)
    power = max(r[2] for r in results)
    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"duty_pct = {duty * 100:.3f}")
    print(f"duty_err_pct = {abs(duty - 0.5) * 100:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    run_main("outbuf bench", main)
