# newtxpll: a 16 GHz transmit clock PLL on IHP SG13G2

newtxpll is the transmit clock PLL of a 31/32 Gb/s half-rate serializer, in IHP's open SG13G2
BiCMOS kit. From a 500 MHz reference it multiplies by 31 or 32 (register `sel32`) to 15.5 or
16.0 GHz. It is an integer-N charge-pump loop with an LC VCO of npn13G2 and a 3-bit switched bank,
a CML/TSPC divider, and a loop whose bandwidth is held nearly constant by construction. Circuits
are hand-written ngspice SPICE, one block a file in `circuits/`, benches are in `benches/`, and
the measurement code is the Python package `pllmeas/`.

```
 ref_in ─►[refbuf]─ref─►[pfd]─up/dn─►[cp + replica + DAC]─vctrl─►[lf]─┐                 vcc 2.5 V
            │             ▲   ▲ hold       ▲ cp2..0   ▲ loop_open      ▼
            │             │fb              │                 [vco + bank + varactors]─(coil)
            │          [retime]◄─[div23_tspc 3..5]◄►[cml2cmos/cmos2cml]◄►[div23_cml 1..2]◄─tank
            ▼             │                                                         │   ▲ band2..0
         [div4]─ref4_i/q  └─►[div4]─fb4_i/q                                         └─►[outbuf]─► out_p/n
 [bias] feeds every block; the pump's reference is (VBE + k·ΔVBE)/R in rppd, like the filter's R
```

The constant-bandwidth technique has three parts. The varactor is four sub-varactors, AC-coupled
through cap_cmim, whose gates sit on staggered taps of a ladder with a diode-connected sg13_lv
device at its foot, so the tuning curve is straightened and tracks the threshold. The pump's
reference current is a bandgap-type voltage over an rppd resistor of the filter resistor's
width, so Icp·R is a flat voltage times a ratio of like resistors. The pump's 3-bit DAC default
follows `sel32` (code 5 for /31, 4 for /32), not the band (doc/ports.md).

At typical the loop has Icp = 136.3 µA at code 4 and 144.0 µA at code 5 (bias and pumpcheck
benches), R = 4.59 kΩ, C1 = 40.4 pF, C2 = 2.70 pF, and Kvco = 0.996 GHz/V at the /32 lock point
and 0.965 GHz/V at the /31 one (loop bench probe). The crossover Icp·R·Kvco/(2π·N) is then
3.10 MHz (/32) and 3.28 MHz (/31), which puts the closed-loop −3 dB near 1.55·fc, 4.8–5.1 MHz. That
is a hand estimate; the model that judges the bandwidth row is not built yet.

## Results

Every figure is from the schematic (transistors, with estimated wire loads and junction areas);
nothing here comes from an extracted layout or from the model, neither of which exists yet. Runs
are noiseless, so the phase errors are deterministic, never random jitter. The corners are typ
(tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V, 125 °C, wcs passives and HBT) and fast (ff,
1.26/2.625 V, −40 °C, bcs).

### Locked rows

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| range_low: vco.fmin_ghz | ≤ 15.4 GHz | 14.55 | 13.98 | 15.17 | vco bench |
| range_high: vco.fmax_ghz | ≥ 16.1 GHz | 17.16 | 16.49 | 17.85 | vco bench |
| band_overlap: vco.overlap_pct | ≥ 20% | 43.7 | 31.6 | 52.0 | vco bench |
| lock_start: loop.start_err_ps (/31, /32) | ≥ 150 ps | 170.3, 170.3 | 171.0, 171.0 | 169.9, 169.9 | loop bench, settling run |
| lock_typ, lock_corners: loop.phase_err_ps (/31, /32) | ≤ 40 ps | 0.68, 9.03 | not printed (12.29, 28.71 in the settling run): the transistor divider does not divide at slow | 1.02, 1.62 | loop bench, settling run, confirmed by the ten-cycle transistor runs |
| power: loop.power_mw (/31, /32) | ≤ 100 mW | 47.29, 47.43 | — | 49.81, 49.93 | loop bench, ten-cycle transistor run |

The loop rows come from one run of the loop bench at each corner with this commit's circuits
(`make bench B=loop CORNER=...`); doc/loop.md explains the runs and gives their other figures.
Rows not listed here are on `signoff/pending` with their reasons.

### Block benches

These figures belong to no locked row. They come from `make bench B=... CORNER=...`, run on
2026-12-22 for vco, pumpcheck, bias and divider and on 2026-12-21 for outbuf and refbuf, whose
circuits have not changed since.

| bench | figure | typ | slow | fast | budget |
|---|---|---|---|---|---|
| vco | Kvco at mid-window, band 0 / band 7 (GHz/V) | 0.920 / 1.302 | 0.830 / 1.151 | 0.982 / 1.398 | ≈ 0.9 |
| vco | Kvco spread over the window's middle 60%, worst band (%) | 14.8 | 23.9 | 18.4 | ±10% (missed, doc/failures.md) |
| vco | drift at band 4, mid-window, −40 → 125 °C (MHz) | 15.3 | 20.4 | 3.7 | ≤ 40 (F9) |
| vco | power (mW) | 2.94 | 2.62 | 3.20 | ≤ 15 |
| bias | Icp at code 4 (µA) | 136.3 | 121.3 | 152.8 | ≈ 135 |
| bias | Icp·R_filter at the corner / −40 °C / 125 °C (mV) | 625.7 / 621.4 / 634.1 | 623.6 / 609.2 / 623.6 | 627.4 / 627.4 / 651.1 | ±8% over all (F2) |
| bias | Icp·R spread (%) | 2.0 | 2.3 | 3.8 | ±8 |
| bias | power (mW) | 1.86 | 1.99 | 1.93 | ≤ 2 |
| pumpcheck | up/down mismatch, worst of 0.3 V, 0.6 V, vdd − 0.3 V (%) | 1.46 | 1.82 | 1.30 | ≤ 2 |
| pumpcheck | PFD reset pulse, mean of up and dn (ps) | 111.1 | 146.4 | 86.1 | 80–150 |
| pumpcheck | static offset: ref lead for zero net charge (ps) | −2.6 | +5.0 | −6.1 | ≤ 10 systematic (F8) |
| outbuf | least single-ended peak into the serializer's input at 16.1 GHz (mV) | 341.4 | 341.1 | 333.0 | ≥ 300 |
| outbuf | duty error, differential (%) | 0.009 | 0.006 | 0.013 | ≤ 2 |
| outbuf | power (mW) | 20.0 | 18.9 | 21.2 | ≤ 25 |
| refbuf | 20–80% edges at ref, rise / fall (ps) | 27.4 / 24.6 | 39.1 / 35.7 | 19.9 / 18.0 | ≤ 60 |
| refbuf | duty from a 0.3 Vpp sine (%) | 49.2 | 49.4 | 49.0 | 40–60 |
| refbuf | power (mW) | 0.083 | 0.074 | 0.106 | ≤ 1 |
| divider | count_31 / count_32 (input cycles a fb period) | 30.997 / 32.002 | no count: fb shows 2 edges (L4) | 31.001 / 32.001 | 31 / 32 (F5) |
| divider | cell 3 (TSPC) highest toggle frequency, ideal clock (GHz) | 6.125 | 4.367 | 7.961 | ≥ 4.8 at slow (missed) |
| divider | F5 return loop: delay and printed margin (ps) | 257 / 112.2 | — | 558 / −251.5 (L6: the count is right) | window 124–372 |
| divider | retimer setup/hold margin (% of the clk4 period) | 36.7 | — | 26.1 | ≥ 25 |
| divider | cml2cmos duty at 4 GHz (%) | 52.3 | — | 51.3 | 45–55 |
| divider | power, chain (mW) | 21.6 | — | 23.1 | ≤ 24 + 2 + 2 + 7 |

The outbuf duty is measured on out_p − out_n. Single-ended, about each output's own mean, it is
45.1 / 48.4 / 43.9%, from the waveform's flat top and sharper bottom.

## Set-up, the main job and the tests

On a fresh machine with the kit under `$PDK_ROOT` (IHP SG13G2) and the `signoff` command:

    make setup      # Debian packages (ngspice, python3-venv) and .venv from requirements.txt
    make lock       # the main job: the loop bench at typical and the vco bench at every corner,
                    # through `signoff sim`; writes doc/lock_transient.png and doc/tuning.png
    make test       # pytest, then `signoff run` whole on each configuration in signoff/

`make lock` took 4 min 27 s on 8 cores (2026-12-22) and wrote both plots. `.ci/run` installs what it uses, runs `make
test` and prints `signoff/pending`. A block bench at one corner is `make bench B=vco|divider|bias|
pumpcheck|outbuf|refbuf|loop CORNER=typ|slow|fast`.

`make lock-whole` runs the whole loop on transistors at typical, both ratios side by side, from
the settling run's start to 0.3 µs (`benches/loop.py --whole`), and plots doc/lock_whole.png. On
2026-12-22 it took 21 min 15 s (4.5–4.6 ms a step) and both ratios locked. /31 started from
−168.7 ps and ended with 2.52 ps as the largest error over the last 20 reference cycles, and /32
started from −170.8 ps and ended with 15.56 ps, still settling (its mean error 13.8 ps, where the
settling run reaches 9 ps by 0.52 µs). The power was 47.27 and 47.41 mW.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). `signoff run
signoff/newtxpll.toml` runs the benches at the typical, slow and fast corners of the locked limits
(`signoff/newtxpll.limits.toml`, an equal copy of the specification's lock, never edited) and
judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which also
lists the parts not built yet. The project writes no check of its own for what signoff checks.

## Files

| path | what |
|---|---|
| circuits/*.sp | the leaf blocks, one subcircuit a file, and `pll.sp`, `divchain.sp`, which join them |
| benches/ | the benches, bench-only loads and the behavioural stand-ins (`standins.sp`) |
| pllmeas/ | measurement code: edges, frequency, phase error, band overlap, power, duty, spice logs |
| tests/ | pytest tests of the measurement code (inputs in `tests/cases/`) and the planted circuit fault (`tests/faults/`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | `devrun` (a command bench at one corner by hand) and `plots.py` |
| doc/ports.md | ports, levels, bias currents and conventions of every block |
| doc/loop.md | the loop bench: its runs, figures and results, and how the loop was closed |
| doc/logic.md | the control logic's description and rules (not built yet) |
| doc/failures.md | each design failure: symptom, cause, fix |
| doc/design_review.rst | the review table: each finding, its severity, fix and the test or run that covers it |
| doc/tuning.png, doc/lock_transient.png, doc/lock_whole.png | VCO tuning at three corners, the loop bench's runs at typical and the whole loop on transistors at typical (schematic) |
