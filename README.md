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
| lock_start: loop.start_err_ps (/31, /32) | ≥ 150 ps | LS_TYP | LS_SLOW | LS_FAST | loop bench, settling run |
| lock_typ, lock_corners: loop.phase_err_ps (/31, /32) | ≤ 40 ps | PE_TYP | PE_SLOW | PE_FAST | loop bench, settling run, printed only when the ten-cycle transistor run confirms it |
| power: loop.power_mw (/31, /32) | ≤ 100 mW | PW_TYP | — | — | loop bench, ten-cycle run on transistors |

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
DIVIDER_ROWS

Block benches ran on 2026-12-21 with the files of this commit's circuits (the vco, bias,
pumpcheck, outbuf and refbuf rows; the output buffer's after its tails became one instance with
`m`). The outbuf duty is measured on out_p − out_n; measured single-ended about each output's own
mean it is 45.1 / 48.4 / 43.9% (the waveform's shape, flat top and sharper bottom).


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
