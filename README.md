# newtxpll: a 16 GHz transmit clock PLL on IHP SG13G2

newtxpll is the transmit clock PLL of a 31/32 Gb/s half-rate serializer, in IHP's open SG13G2
BiCMOS kit. From a 500 MHz reference it multiplies by 31 or 32 (register `sel32`) to 15.5 or
16.0 GHz: an integer-N charge-pump loop with an LC VCO of npn13G2 and a 3-bit switched bank, a
CML/TSPC divider, and a loop whose bandwidth is held nearly constant by construction. Circuits are
hand-written ngspice SPICE, one block a file in `circuits/`; benches are in `benches/`; the
measurement code is the Python package `pllmeas/`.

```
 ref_in ─►[refbuf]─ref─►[pfd]─up/dn─►[cp + replica + DAC]─vctrl─►[lf]─┐                 vcc 2.5 V
            │                 ▲            ▲ cp2..0   ▲ loop_open      ▼
            │                 │fb          │                 [vco + bank + varactors]─(coil)
            │             [retime]◄─[div23_tspc 3..5]◄►[cml2cmos/cmos2cml]◄►[div23_cml 1..2]◄─tank
            ▼                 │                                                     │   ▲ band2..0
         [div4]─ref4_i/q      └─►[div4]─fb4_i/q                                     └─►[outbuf]─► out_p/n
 [bias] feeds every block; the pump's reference is (VBE + k·ΔVBE)/R in rppd, like the filter's R
```

The loop at typical (schematic figures): Icp = 136.3 µA at code 4 (/32) and 144.0 µA at code 5
(/31) (bias and pumpcheck benches), R = 4.59 kΩ, C1 = 40.4 pF, C2 = 2.70 pF (lf), Kvco = 0.996
GHz/V at the /32 lock point (band 4, 0.744 V) and 0.965 GHz/V at the /31 one (band 3, 0.539 V)
(the loop bench's probe with the VCO's real loads). The predicted crossover, fc = Icp·R·Kvco/(2π·N)
with Kvco in Hz/V (the architecture's loop budget), is 136.3 µA × 4.59 kΩ × 0.996 GHz/V /
32 / 2π = 3.10 MHz for /32 and 144.0 µA × 4.59 kΩ × 0.965 GHz/V / 31 / 2π = 3.28 MHz for /31,
which puts the closed-loop −3 dB at about 1.55·fc ≈ 4.8–5.1 MHz (a hand estimate; the model
that judges the bandwidth row is not built yet).

The constant-bandwidth technique: the varactor is four sub-varactors, AC-coupled through
cap_cmim, whose gates sit on staggered taps of a ladder whose foot is a diode-connected sg13_lv
device, so the tuning curve is straightened and tracks the threshold; the pump's reference current
is a bandgap-type voltage over an rppd resistor of the filter resistor's width, so Icp·R is a flat
voltage times a ratio of like resistors; and the pump's 3-bit DAC default follows `sel32`, not
the band (docs/ports.md).

## Results

Every figure is from the schematic (transistors, with estimated wire loads and junction areas)
unless it says otherwise; nothing here is from an extracted layout or from the model, neither of
which exists yet. Runs are noiseless: phase errors are deterministic, never random jitter.
Corners: typ (tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V, 125 °C, wcs passives and HBT), fast
(ff, 1.26/2.625 V, −40 °C, bcs).

### Locked rows (signoff/newtxpll.limits.toml)

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| range_low: vco.fmin_ghz | ≤ 15.4 GHz | 14.55 | 13.98 | 15.17 | vco bench (signoff) |
| range_high: vco.fmax_ghz | ≥ 16.1 GHz | 17.16 | 16.49 | 17.85 | vco bench (signoff) |
| band_overlap: vco.overlap_pct | ≥ 20% | 43.7 | 31.6 | 52.0 | vco bench (signoff) |
| lock_start: loop.start_err_ps (/31, /32) | ≥ 150 ps | 166.1, 165.3 | 167.1, 166.9 | 159.8, 159.5 | loop bench, settling run |
| lock_typ, lock_corners: loop.phase_err_ps (/31, /32) | ≤ 40 ps | not printed: settling run 13.0, 5.8; the ten-cycle run's correction sign fails (pending) | not printed: settling run 1.3, 13.7; the divider does not divide at slow | not printed: settling run 13.8, 14.3; correction sign fails | loop bench, settling run, printed only when the ten-cycle transistor run confirms it |
| power: loop.power_mw (/31, /32) | ≤ 100 mW | 47.1 (/31; /32's ten-cycle run was not started: its phase set saw one feedback edge) | — | 49.5, 49.6 | loop bench, ten-cycle run on transistors |
| ten-cycle run: VCO cycles a feedback period (/31, /32) | 31, 32 | 31 (one period 32 at the start), — | divider does not divide | 31, 32 | loop bench, ten-cycle run on transistors |

Rows not listed here are on `signoff/pending` with their reasons (pump bench, model, logic,
flow not built yet).

### Block benches (no locked row; run by hand, `make bench B=... CORNER=...`)

| bench | figure | typ | slow | fast | budget |
|---|---|---|---|---|---|
| vco | Kvco at mid-window, band 0 / band 7 (GHz/V) | 0.920 / 1.302 | 0.830 / 1.151 | 0.982 / 1.398 | ≈ 0.9 |
| vco | Kvco spread over the window's middle 60%, worst band (%) | 14.8 | 23.9 | 18.4 | ±10% (missed: docs/failures.md) |
| vco | drift at band 4, mid-window, −40 → 125 °C (MHz) | 15.3 | 20.4 | 3.7 | ≤ 40 (F9) |
| vco | power (mW) | 2.94 | 2.62 | 3.20 | ≤ 15 |
| bias | Icp at code 4 (µA) | 136.3 | 121.3 | 152.8 | 135 |
| bias | Icp·R_filter at the corner / −40 °C / 125 °C (mV) | 625.7 / 621.4 / 634.0 | 623.6 / 609.2 / 623.6 | 627.4 / 627.4 / 651.0 | ±8% over all (F2) |
| bias | Icp·R spread (%) | 2.0 | 2.3 | 3.8 | ±8 |
| bias | power (mW) | 1.86 | 1.99 | 1.93 | ≤ 2 |
| pumpcheck | up/down mismatch, worst of 0.3 V, 0.6 V, vdd − 0.3 V (%) | 1.46 | 1.82 | 1.30 | ≤ 2 |
| pumpcheck | PFD reset pulse (ps) | 109.4 | 143.8 | 84.9 | 80–150 |
| pumpcheck | static offset: ref lead for zero net charge (ps) | −2.0 | +5.7 | −5.5 | ≤ 10 systematic (F8) |
| outbuf | least single-ended peak into the serializer's input at 16.1 GHz (mV) | 341.4 | 341.1 | 333.0 | ≥ 300 |
| outbuf | duty error, differential (%) | 0.009 | 0.006 | 0.013 | ≤ 2 |
| outbuf | power (mW) | 20.0 | 18.9 | 21.2 | ≤ 25 |
| refbuf | 20–80% edges at ref, rise / fall (ps) | 27.4 / 24.6 | 39.1 / 35.7 | 19.9 / 18.0 | ≤ 60 |
| refbuf | duty from a 0.3 Vpp sine (%) | 49.2 | 49.4 | 49.0 | 40–60 |
| refbuf | power (mW) | 0.083 | 0.074 | 0.106 | ≤ 1 |
| refbuf | div4 from refbuf: ÷4 with q_q a quarter period after q_i | 1 | 1 | 1 | 1 |
| divider | count_31 / count_32 (input cycles a fb period) | 31.002 / 32.004 | no fb edges (chain stuck) | 31.001 / 32.001 | 31 / 32 (F5) |
| divider | cell 3 (TSPC) highest toggle frequency, ideal clock (GHz) | 6.125 | 4.367 | 7.961 | ≥ 4.8 at slow (missed) |
| divider | F5 return loop: delay and margin in cell 2's window (ps) | 256 / 112.7 | — | 558 / −251.5 (this bench's old margin measure at fast; the count is right) | window 124–372 |
| divider | retimer setup/hold margin (% of the clk4 period) | 36.6 | — | 26.1 | ≥ 25 |
| divider | cml2cmos duty at 4 GHz (%) | 52.4 | — | 51.3 | 45–55 |
| divider | power, chain (mW) | 21.5 | — | 23.0 | ≤ 24 + 2 + 2 + 7 |
| loop | whole loop on transistors, ten-cycle run: ms a time step | 26.3 (17.7 alone) | — | 27.3 | — |
| loop | settling run (fitted oscillator, dividers): ms a step, wall s | 3.4, 189 | — | 3.6, 199 | — |

Block benches ran on 2026-12-21 with the files of this commit's circuits (the output buffer's
after its tails became one instance with `m`); the loop rows are from one `signoff run` of this
commit's benches and circuits on a clean clone (CI's command), where the ten-cycle runs of three
corners shared the cores (17.7 ms a step when it ran alone). The outbuf duty is measured on out_p − out_n; measured single-ended about each output's own
mean it is 45.1 / 48.4 / 43.9% (the waveform's shape, flat top and sharper bottom).


## How the loop is judged

The whole loop on transistors costs about 18 ms a time step at typical (ten-cycle run below), so
the 0.52 µs that it needs to settle from a 150 ps start (about 420,000 steps at 50 a 16 GHz cycle)
take about two hours a ratio: over the specification's 30 minutes a corner. The loop bench in
signoff therefore uses the specification's two-run form at every corner, and each figure names
its run:
- the **settling run**: bias, refbuf, PFD, pump and filter on transistors, the oscillator and the
  dividers behavioural (benches/standins.sp), fitted at the corner by a probe of the transistor
  VCO with its real loads (divider chain, output buffer, serializer input); from the preset band,
  DAC code and vctrl with the feedback leading by 155–210 ps, 0.52 µs: start_err_ps and the
  largest |fb − ref| over the last 20 reference cycles;
- the **ten-cycle run**: every block on transistors, from the preset band, code and vctrl, the loop
  closed at 6.5 ns (loop_open released, as the start-up sequencer does) and the first comparison
  within 100 ps; it must count 31 or 32 VCO cycles in every feedback period and give the pump's
  net charge the sign that reduces the error, or phase_err_ps is not printed; power_mw comes from
  it.
`make lock` runs the whole loop on transistors to 0.52 µs instead (`benches/loop.py --whole`).

## Set-up, the main job and the tests

On a fresh machine with the kit under `$PDK_ROOT` (IHP SG13G2) and the `signoff` command:

    make setup      # the Debian packages it needs (ngspice, python3-venv) and .venv from requirements.txt
    make lock       # the main job: the whole loop on transistors at typical, both ratios side by
                    # side, and the VCO's tuning: docs/lock_transient.png, docs/tuning.png (hours)
    make test       # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`.ci/run` installs what it uses and runs `make test`, then prints `signoff/pending`.
A block bench at one corner: `make bench B=vco|divider|bias|pumpcheck|outbuf|refbuf CORNER=typ|slow|fast`.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`): `signoff run
signoff/newtxpll.toml` runs the benches at the typical, slow and fast corners of the locked limits
(`signoff/newtxpll.limits.toml`, an equal copy of the specification's lock, never edited) and
judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which also
lists the parts not built yet. The project writes no check of its own for what signoff checks.

## Files

| path | what |
|---|---|
| circuits/*.sp | the leaf blocks (one subcircuit a file) and `pll.sp`, `divchain.sp`, which join them |
| docs/ports.md | ports, levels, bias currents and conventions of every block |
| benches/ | the benches (`loop.py`, `vco.py`, `divider.py`, `bias.py`, `pumpcheck.py`, `outbuf.py`, `refbuf.py`), bench-only loads and the behavioural stand-ins (`standins.sp`) |
| pllmeas/ | measurement code: edges, frequency, phase error, band overlap, power, duty, spice logs |
| tests/ | pytest tests of the measurement code (`tests/cases/`: inputs written for them); `tests/faults/`: the planted circuit fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/failures.md | each design failure: symptom, cause, fix |
| docs/review.md | the review table: each finding of the plan's reviews and what covers it |
| docs/loop.md | how the loop was closed on stand-ins and swapped to transistors, run by run |
| docs/logic.md | the control logic's description and rules (not built yet) |
