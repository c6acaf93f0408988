# newtxpll: a 16 GHz transmit clock PLL on IHP SG13G2

newtxpll is the transmit clock PLL of a 31/32 Gb/s half-rate serializer, in IHP's open SG13G2
BiCMOS kit. From a 500 MHz reference it multiplies by 31 or 32 (register `sel32`) to 15.5 or
16.0 GHz. It is an integer-N charge-pump loop with an LC VCO of npn13G2 and a 3-bit switched bank,
a CML/TSPC divider, and a loop whose bandwidth is held nearly constant by construction. Circuits
are hand-written ngspice SPICE, one block a file in `circuits/`, the control logic is
SystemVerilog in `rtl/`, the loop model is Python in `model/`, benches are in `benches/`, and the
measurement code is the Python package `pllmeas/`.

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
follows `sel32` (code 2 for both ratios), not the band (doc/ports.md).

The control logic (`rtl/`, SystemVerilog, doc/registers.md) starts the PLL, finds the band by a
binary search with a neighbour compare, closes the loop, watches lock and runs the frequency
monitor. The loop's bandwidth and margin come from a sampled z-domain model (`model/`, doc/model.md)
fitted to block simulations at each corner. The PFD and pump give 1.6 to 2.6 times the pump's DC
current of charge per second of phase error near lock (the PFD's make-before-break drive and the
switching edges), so the model measures that charge-against-error curve, and the filter
(R 2.25 kΩ, C1 90.9 pF, C2 5.52 pF) and the pump code were chosen from it.

## Results

Each figure names its source: the model (fitted to schematic block runs at the corner), or the
schematic (transistors with estimated wire loads and junction areas). Only the figures marked
extracted, in the section on the drawn PFD and pump, come from a layout. Transient runs are noiseless, so their phase errors are deterministic, never
random jitter, and jitter and phase noise are estimates from .noise and simulated sensitivities.
The corners are typ (tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V, 125 °C, wcs passives and HBT)
and fast (ff, 1.26/2.625 V, −40 °C, bcs). The run is `signoff run signoff/newtxpll.toml` (CI,
.ci/run) on commit 54c1abb (2026-12-22; 52.0 min wall and 262.8 core-minutes on 8 cores, over the 200 core-minute budget). The PFD and pump are simulated on pfdcp's schematic, which has lost its estimated wire loads to the layout; the model table below is from the run on c4dde10, with them; each bench at one corner is `signoff sim signoff/newtxpll.toml BENCH
--corner C`.

### Locked rows

| row | limit | typ | slow | fast | source, bench |
|---|---|---|---|---|---|
| lowest frequency of the lowest band (GHz) | ≤ 15.4 | 14.55 | 13.98 | 15.17 | schematic, vco |
| highest frequency of the highest band (GHz) | ≥ 16.1 | 17.16 | 16.49 | 17.85 | schematic, vco |
| least overlap of adjacent bands (%) | ≥ 20 | 43.65 | 31.65 | 52.02 | schematic, vco |
| reference spur (dBc) | ≤ −42 (−48 stretch) | — | −86.17 | — | schematic ripple and measured Kvco, pump |
| static phase error, mean ± 3σ over 20 mismatch samples (ps) | ±40 | −24.30 … +7.91 | −23.92 … +23.35 | −13.46 … +5.05 | schematic, pump |
| integrated jitter 10 kHz–100 MHz, /31 and /32 (ps) | ≤ 1.5 | 0.285, 0.283 | not measured (pending) | 0.238, 0.238 | model estimate, model |
| closed-loop bandwidth, /31 and /32 (MHz) | 3–6 | 4.219, 4.776 | 4.134, 3.836 | 6.073, 6.241 (missed, pending) | model, model |
| phase margin, /31 and /32 (°) | ≥ 55 | 62.57, 62.77 | 62.75, 62.76 | 62.77, 62.76 | model, model |
| cold start to lock, both ratios (µs) | ≤ 12 | 6.324 | 6.324 | 6.324 | model with the logic in Icarus, model |
| lock on transistors, last 20 cycles, /31 and /32 (ps) | ≤ 40 | 5.82, 9.30 | not measured (pending) | 1.89, 2.19 | schematic, loop |
| start error of the transistor loop (ps) | ≥ 150 | 170.22 | 170.79 | 170.03 | schematic, loop |
| transistor against model step response, /31 and /32 (%) | ≤ 20 | 4.04, 3.31 | 8.02, 8.12 | 1.60, 1.65 | schematic and model, loop |
| power in lock, both supplies, /31 and /32 (mW) | ≤ 100 | 47.70, 47.90 | — | — | schematic, loop |
| VCO figure of merit at 1 MHz (dB) | ≥ 176 (stretch) | 177.39 | 177.44 | 177.24 | estimate from the schematic, vconoise |
| logic bench: failed checks, cases run, unknown outputs after reset | 0, ≥ 8, 0 | 0, 12, 0 | — | — | RTL in Icarus around the model, logic |
| monitor flags at ±0.2 %, at ±0.05 % (%) | 100, 0 | 100, 0 | — | — | RTL in Icarus around the model, logic |
| logic flow: setup, hold slack, route violations | ≥ 0, ≥ 0, 0 | not built (pending) | — | — | flow |

Rows not met, and parts not built yet, are on `signoff/pending` with their reasons. At slow the
transistor divider does not divide (review row L4), so the loop's transistor runs and the divider's
edge-jitter run give nothing there: lock_corners and jitter stay open at slow. The jitter estimate
at slow with the divider's typical figure in its place is 0.363 ps (/32, `make noise-plot` on c4dde10,
doc/phase_noise.png).

### Model figures at each lock point (model bench)

| figure | typ /31 | typ /32 | slow /31 | slow /32 | fast /31 | fast /32 |
|---|---|---|---|---|---|---|
| landing band, vctrl (V) | 3, 0.530 | 4, 0.711 | 5, 0.486 | 6, 0.643 | 0, 0.712 | 2, 0.693 |
| Kvco at the landing point (GHz/V) | 1.023 | 1.039 | 1.069 | 1.001 | 1.030 | 1.120 |
| pump DC current, code 2 (µA) | 120.6 | 120.6 | 107.6 | 107.6 | 135.0 | 135.0 |
| pump gain near lock, charge per second of error (µA) | 222.8 | 247.7 | 191.8 | 197.4 | 347.7 | 340.6 |
| static error where the gain is taken (ps) | −10.31 | −5.22 | −6.36 | +2.24 | −6.96 | −7.16 |
| PFD reset pulse (ps) | 144.0 | 144.2 | 185.7 | 185.8 | 112.5 | 112.5 |
| filter R (Ω), C1, C2 (pF) | 2254, 90.92, 5.521 | 2254, 90.92, 5.521 | 2515, 100.0, 6.074 | 2515, 100.0, 6.074 | 2021, 81.82, 4.969 | 2021, 81.82, 4.969 |
| divider delay (ps) | 259.3 | 259.3 | 335.7 | 335.7 | 205.7 | 205.7 |
| bandwidth (MHz), margin to 3–6 | 3.821, 0.821 | 4.164, 1.164 | 3.814, 0.814 | 3.562, 0.562 | 5.360, 0.640 | 5.527, 0.473 |
| phase margin (°) | 62.18 | 62.53 | 62.75 | 62.65 | 62.63 | 62.69 |
| jitter, an estimate (ps) and its largest source | 0.289, reference buffer 203 fs | 0.284, reference buffer 210 fs | not measured | not measured | 0.237, reference buffer 181 fs | 0.237, reference buffer 184 fs |

### The drawn PFD and pump (pfdcp)

The PFD and pump are one drawn cell, `pfdcp`, 193.8 × 87.2 µm (16,901 µm²), drawn by
layout/pfdcp.tcl in Magic from the kit's device generators (`make layout`, doc/layout.png). Its
extracted wiring capacitance is 1,452 fF (`signoff run signoff/pfdcp.toml`: DRC clean, 101
devices and 16 ports matched). The pump's up source interleaves its two mirror references in one
row with dummies at both ends, the dn source likewise, and the PFD's fb side is the mirror image
of its ref side. The pumpcell bench simulates the extracted cell (capacitance only)
with like fingers merged (`make extracted`, layout/merge_fingers.py), because Magic's netlist
holds 618 MOS fingers and the model bench ran past its 20 minutes on it. The merged netlist keeps
every capacitor and matches the schematic; on one 81-finger pmos at 1 GHz the merged device draws
the same current with 2.3% less gate and 3.2% less drain capacitance than 81 separate fingers.
The loop's benches (pump, model, loop) still simulate pfdcp's schematic, without estimated wire
loads. On the extracted cell the model bench (merged netlist) finds the pump's gain near lock at
153.6 and 162.6 µA at typ (247.0 and 284.8 µA on the schematic) and 136.2 and 113.1 µA at slow,
which puts the bandwidth at 2.73 and 2.83 MHz (typ) and 2.75 and 2.14 MHz (slow), under the 3 MHz
limit, with margins of 59.2 to 61.4°. The pump code and filter have to be chosen again from the
model on the extracted cell before the loop's benches move onto it (signoff/pending).

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| zero-charge lead at vctrl 0.3 V / mid / vdd − 0.3 V, schematic (ps) | −53.1 / −6.9 / +5.8 | −42.7 / −0.8 / +31.2 | −51.4 / −8.2 / +0.8 | ±10 (missed) | pumpcell, `signoff sim signoff/pfdcp.toml pumpcell --schematic` |
| the same, extracted, fingers merged (ps) | −54.2 / +11.0 / +38.4 | −36.4 / +26.7 / +97.9 | −63.5 / −0.8 / +12.8 | ±10 (missed) | pumpcell, CI on 54c1abb |
| the same, extracted, every finger (ps) | −66.1 / +3.1 / +27.1 | −47.1 / +16.1 / +79.3 | −73.0 / −6.4 / +6.1 | ±10 (missed) | pumpcell, `signoff run signoff/pfdcp.toml` without the extracted key |
| static phase error, 3σ range over 20 samples, schematic (ps) | −23.26 … +7.70 | −20.63 … +25.35 | −15.88 … +4.68 | ±40 | pump, CI on c4dde10 |
| the same at typ, nominal sample, /31 and /32, extracted (ps) | +5.00, +14.90 | — | — | ±40 | pump, `signoff sim` with the merged netlist |

The zero-charge lead misses its ±10 ps at the window's ends, on the schematic too (pending, three
recorded attempts in doc/failures.md): the PFD keeps both switches of a side on for 60–80 ps, and
in that overlap the source's current divides between vctrl and the replica's vrep, which sits
21–36 mV off vctrl there.

### Block benches

These figures belong to no locked row. They come from `make bench B=... CORNER=...` on this
commit's circuits (schematic), except where a row names another run.

| bench | figure | typ | slow | fast | budget |
|---|---|---|---|---|---|
| vco | Kvco spread over the window's middle 60%, worst band (%) | 14.8 | 23.9 | 18.4 | ±10% (missed, doc/failures.md) |
| vco | drift at band 4, mid-window, −40 → 125 °C (MHz) | 15.3 | 20.4 | 3.7 | ≤ 40 (F9) |
| vconoise | FOM at 1 MHz, an estimate (dB) | 177.39 | 177.44 | 177.24 | ≥ 176 (stretch) |
| bias | Icp·R spread (%) | 2.0 | 2.3 | 3.8 | ±8 |
| pumpcheck | up/down mismatch, worst of 0.3 V, 0.6 V, vdd − 0.3 V (%) | 1.46 | 1.82 | 1.30 | ≤ 2 |
| pumpcheck | PFD reset pulse, output switches' on-time (ps) | 144.0 | 185.7 | 112.4 | 80–150 (missed at slow) |
| pumpcheck | static offset, ref lead for zero net charge (ps) | −4.0 | +4.9 | −8.4 | ≤ 10 systematic (F8) |
| outbuf | least single-ended peak into the serializer's input at 16.1 GHz (mV) | 341.4 | 341.1 | 333.0 | ≥ 300 |
| refbuf | largest voltage across any sg13_lv device, refbuf / div4 (V) | 1.245 / 1.243 | 1.180 / 1.182 | 1.308 / 1.300 | ≤ 1.32 |
| refbuf | 20–80% edges at ref, rise / fall (ps) | 34.8 / 34.7 | 50.5 / 50.6 | 25.7 / 25.0 | ≤ 60 |
| refbuf | power (mW) | 0.112 | 0.091 | 0.155 | ≤ 1 |
| divider | VCO cycles in every fb period, /31 and /32 | 31, 32 | does not divide (L4) | 31, 32 | 31, 32 |
| divider | cell 3 toggle limit on the real cml2cmos clock / on an ideal pulse (GHz) | 4.83 / 5.58 | 3.59 / 4.00 | 5.92 / 7.59 | ≥ 4.8 at slow (missed) |
| divider | F5 return loop: delay and margin (ps) | 275.6 / 98.6 | — | 222.4 / 96.0 | window 124–372 |
| divider | retimer setup/hold margin (% of the clk4 period) | 34.7 | — | 25.3 | ≥ 25 |
| divider | power, chain (mW) | 21.8 | 21.3 | 23.4 | ≤ 24 + 2 + 2 + 7 |
| logic | cold start to lock, both ratios (µs, model with logic) | 6.32 | — | — | ≤ 12 (aim 9.5) |

The refbuf figures include the div4 (a static master-slave Johnson ring, review row B3). The
retimer still reaches 1.499 V across a device at fast (review row B4, on `signoff/pending`).

## Set-up, the main job and the tests

On a fresh machine with the kit under `$PDK_ROOT` (IHP SG13G2) and the `signoff` command:

    make setup      # Debian packages (ngspice, iverilog, yosys, python3-venv) and .venv
    make lock       # the main job: the loop bench at typical and the vco bench at every corner,
                    # through `signoff sim`; writes doc/lock_transient.png and doc/tuning.png
    make test       # pytest, then `signoff run` whole on each configuration in signoff/

The logic bench needs Icarus Verilog with SystemVerilog (`-g2012`) and a Yosys with `read_slang`
built in (its synthesis case); Debian's yosys package may lack the latter. `.ci/run` installs what
it uses, runs `make test`, prints `signoff/pending` and its wall time and core-minutes. Other
targets: `make logic` (the logic bench, about 20 s), `make noise-plot` (doc/phase_noise.png at
slow), and `make bench B=vco|divider|bias|pumpcheck|outbuf|refbuf|loop CORNER=typ|slow|fast` for a
block bench at one corner.

`make lock-whole` runs the whole loop on transistors at typical, both ratios side by side, to
0.3 µs (`benches/loop.py --whole`), and plots doc/lock_whole.png. It was last run on 2026-12-22
with the previous filter (R 4.59 kΩ, C1 40.4 pF), pump codes and PFD: 21 min 15 s, /31 from
−168.7 ps to 2.52 ps and /32 from −170.8 ps to 15.56 ps, still settling. It has not been run on
this commit's circuits.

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
| rtl/*.sv | the control logic, top `pll_ctrl` |
| model/ | the loop model: block figures, the sampled z-domain loop, the time model, the step comparison, the noise estimate |
| benches/ | the benches (`logic/` holds the cocotb bench), bench-only loads and the behavioural stand-ins (`standins.sp`) |
| pllmeas/ | measurement code: edges, frequency, phase error, band overlap, power, duty, pump charge, spice logs |
| tests/ | pytest tests of the measurement and model code (inputs in `tests/cases/`) and the planted faults (`tests/faults/`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | `devrun` (a command bench at one corner by hand), `plots.py`, `noise_plot.py` |
| doc/ports.md, doc/registers.md | ports of every block; the logic's ports, registers and sequence |
| doc/loop.md, doc/benches.md, doc/model.md, doc/logic.md | the loop bench, every other bench, the model, the logic's rules |
| doc/failures.md | each design failure: symptom, cause, fix |
| doc/design_review.rst | the review table: each finding, its severity, fix and the test or run that covers it |
| doc/*.png | tuning at three corners, the lock transient at typical with the model, the whole loop on transistors (previous circuits) and phase noise by source at slow |
