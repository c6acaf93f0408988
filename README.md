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
fitted to block simulations at each corner. The drawn PFD and pump give 1.25 to 1.42 times the
pump's DC current of charge per second of phase error near lock, so the model measures that
charge-against-error curve on the extracted cell, and the filter (R 3.10 kΩ, C1 40.2 pF,
C2 0.63 pF) and the pump code were chosen from it (scripts/loop_choice.py).

## Results

Each figure names its source: the model (fitted to block runs at the corner), the schematic
(transistors with estimated wire loads and junction areas), or the extracted layout. The drawn PFD
and pump (pfdcp) are simulated from their extracted layout in every bench that uses them; the
other blocks from their schematics. Transient runs are noiseless, so their phase errors are
deterministic, never random jitter, and jitter and phase noise are estimates from .noise and
simulated sensitivities. The corners are typ (tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V,
125 °C, wcs passives and HBT) and fast (ff, 1.26/2.625 V, −40 °C, bcs). The run is `signoff run
signoff/newtxpll.toml` in CI (.ci/run on a clean clone) on commit 3f439a3 (2026-12-25): green,
both configurations SIGNOFF OPEN or PASS and every fault caught, in 71.4 min wall and 472.4
core-minutes on 8 cores, with every figure the same as in CI on 37651c4, which the tables also
name. The row of the transistors against the model is from the loop bench run by hand at each
corner on 2026-12-25, where the model takes each ten-cycle run's reference edges (doc/model.md);
its other figures are those of CI on 3f439a3. That is over the specification's 30 minutes and 200 core-minutes (`signoff/pending`,
ci_time); each bench at one corner is `signoff sim signoff/newtxpll.toml BENCH --corner C`.

### Locked rows

| row | limit | typ | slow | fast | source, bench |
|---|---|---|---|---|---|
| lowest frequency of the lowest band (GHz) | ≤ 15.4 | 14.55 | 13.96 | 15.19 | schematic with the bias block and next stages, vco |
| highest frequency of the highest band (GHz) | ≥ 16.1 | 17.11 | 16.40 | 17.86 | the same |
| least overlap of adjacent bands (%) | ≥ 20 | 43.57 | 30.55 | 52.11 | the same |
| reference spur (dBc) | ≤ −42 (−48 stretch) | — | −85.62 | — | extracted pfdcp ripple and measured Kvco, pump |
| static phase error, mean ± 3σ over 20 mismatch samples (ps) | ±40 | −13.3 … +13.6 | −23.0 … +12.5 | −8.4 … +11.4 | extracted pfdcp, each run at its own lock point, pump |
| integrated jitter 10 kHz–100 MHz, /31 and /32 (ps) | ≤ 1.5 | — | 0.449, 0.407 | — | model estimate, model |
| closed-loop bandwidth, /31 and /32 (MHz) | 3–6 | 5.155, 4.513 | 5.222, 3.470 | 5.313, 5.586 | model on the extracted pfdcp, model |
| phase margin, /31 and /32 (°) | ≥ 55 | 65.12, 63.26 | 67.31, 62.44 | 62.25, 63.05 | model on the extracted pfdcp, model |
| cold start to lock, /31 and /32 (µs), from the div4 power-up state that the bench uses; other states can add one or two detector windows of 0.51 µs | ≤ 12 | 6.324, 6.324 | 6.324, 6.324 | 6.324, 6.324 | model with the logic in Icarus, model |
| lock on transistors, last 20 cycles, /31 and /32 (ps) | ≤ 40 | 3.58, 1.39 | 0.11, 2.71 | 4.54, 4.89 | schematic with the extracted pfdcp, loop |
| start error of the transistor loop, /31 and /32 (ps) | ≥ 150 | 171.33, 171.65 | 171.97, 171.97 | 170.92, 171.25 | schematic with the extracted pfdcp, loop |
| transistor against model over the ten-cycle runs, /31 and /32 (%) | ≤ 20 | 13.14, 18.21 | 16.54, 22.74 (missed, pending) | 12.44, 13.39 | schematic with the extracted pfdcp, and model, loop |
| power in lock, both supplies, /31 and /32 (mW) | ≤ 100 | 51.12, 51.40 | — | — | schematic with the extracted pfdcp, loop |
| VCO figure of merit at 1 MHz (dB) | ≥ 176 (stretch) | 175.20 (missed) | 175.27 (missed) | 175.11 (missed) | estimate from the schematic, vconoise (CI on 3f439a3) |
| logic bench: failed checks, cases run, unknown outputs after reset | 0, ≥ 8, 0 | 0, 12, 0 | — | — | RTL in Icarus around the model at typ, logic |
| monitor flags at ±0.2 %, at ±0.05 % (%) | 100, 0 | 100, 0 | — | — | RTL in Icarus around the model at typ, logic |
| logic flow: setup, hold slack, route violations | ≥ 0, ≥ 0, 0 | not built (pending) | — | — | flow |

Rows not met, and parts not built yet, are on `signoff/pending` with their reasons. The loop bench
prints a row only when the transistor runs of both ratios qualify at the corner, and all three
corners printed. Its ten-cycle runs' net charges into the filter (the late run's and the early
run's, fC) were +110.0 / −84.9 and +117.3 / −74.9 at typ (/31, /32), +117.3 / −65.7 and +112.1 /
−67.9 at slow, and +105.9 / −105.5 and +110.8 / −99.4 at fast. The settling runs settled 0.60 /
0.70, 0.70 / 0.80 and 0.80 / 0.70 µs after their release. The loop bench holds vctrl at its preset
through a bench switch for the first 28 ns, while the bias block and the pump's replica amplifier
come up. The pump bench finds each ratio's band and vctrl on the loaded VCO in every run, mismatch
samples included; at slow it took band 5 at 0.528 V for /31 and band 6 at 0.724 V for /32 (nominal
run, within 1.01 MHz).

### Model figures at each lock point (model bench)

| figure | typ /31 | typ /32 | slow /31 | slow /32 | fast /31 | fast /32 |
|---|---|---|---|---|---|---|
| landing band, vctrl (V) | 3, 0.541 | 4, 0.728 | 5, 0.527 | 6, 0.723 | 0, 0.692 | 2, 0.674 |
| Kvco at the landing point (GHz/V) | 1.028 | 0.959 | 1.052 | 0.696 | 1.024 | 1.122 |
| pump DC current, code 2 (µA) | 120.5 | 120.5 | 107.5 | 107.5 | 134.9 | 134.9 |
| pump gain near lock, charge per second of error (µA) | 218.0 | 206.1 | 197.9 | 193.2 | 242.8 | 243.1 |
| filter R (Ω), C1, C2 (pF) | 3115, 40.16, 0.648 | 3115, 40.16, 0.648 | 3481, 44.19, 0.713 | 3481, 44.19, 0.713 | 2788, 36.14, 0.584 | 2788, 36.14, 0.584 |
| crossover, zero, pole (MHz) | 3.68, 1.27, 80.1 | 3.20, 1.27, 80.1 | 3.74, 1.04, 65.2 | 2.46, 1.04, 65.2 | 3.75, 1.58, 99.4 | 3.96, 1.58, 99.4 |
| bandwidth (MHz) | 5.155 | 4.513 | 5.222 | 3.470 | 5.313 | 5.586 |
| phase margin (°) | 65.12 | 63.26 | 67.31 | 62.44 | 62.25 | 63.05 |
| fb div4 delay (ps) | 251.9 | 251.9 | 357.0 | 357.0 | 175.5 | 175.5 |
| jitter, an estimate (ps), and its largest source | — | — | 0.449, reference buffer 351 fs | 0.407, reference buffer 294 fs | — | — |

The model bench estimates jitter at slow only, the corner where the specification sets its row.
By source at slow (fs, /31 and /32): VCO 170 and 205, pump 182 and 161, PFD 109 and 92, filter
resistor 62 and 50, reference buffer 351 and 294, divider and retimer 24 and 20 (CI on 37651c4,
like the rest of the table). The filter
(R 3.10 kΩ, C1 40.2 pF, C2 0.63 pF, code 2) was chosen with scripts/loop_choice.py on the model
bench's parameters of the extracted cell, for the most margin to 3 and 6 MHz at every corner and
ratio (0.47 MHz at slow /32) with the phase margin above 62°. doc/phase_noise.png shows /32 at
slow by source from the loop of a model bench run at slow on the same circuits (`make noise-plot`'s steps), 397 fs in all; its PFD is
the schematic cell's (19 fs), where the model bench takes the extracted one's (92 fs).

### The drawn PFD and pump (pfdcp)

The PFD and pump are one drawn cell, `pfdcp`, of 17,983 µm² (214.2 × 84.0 µm, doc/layout.png),
drawn by layout/pfdcp.tcl in Magic from the kit's device generators (`make layout`). Its extracted
wiring capacitance is 1,652 fF (CI on 37651c4, `signoff run signoff/pfdcp.toml`: DRC clean, LVS
matched, the steering-via fault caught, SIGNOFF PASS; the wide-line spaces that signoff's DRC
can't report are checked by `make widespace`, under Sign-off). The pump's up source interleaves its two mirror references in one row with dummies at
both ends, the dn source likewise, and the PFD's fb side is the mirror image of its ref side.
Every bench that uses the cell (pumpcell, pump, model, loop) simulates Magic's netlist with like
fingers merged (`make extracted`, layout/merge_fingers.py), because the full netlist holds over
600 MOS fingers; the merged netlist keeps every capacitor and matches the schematic.

Each steering pair is driven as complements from its flip-flop's output (an inverter to upb and
dnb, a transmission gate to up and dn). The final inverters turn their switches on hard (30 µm
pull-downs on up and upb, 32 µm pull-ups on dn and dnb), so one switch of each side is always on
through a transition. The replica amplifier (folded cascode with both input pairs, 57.5–80.5 dB
of loop gain) holds vrep within 0.65 mV of vctrl over the whole window. Its bias diode runs at
three times ib_cp so that it settles within 20 ns of power-up at typ and 28 ns at slow. The reset
nor takes each input at the top of one pull-up stack and the bottom of the other. The flip-flops'
24 µm output pmos keeps the one that fires second from leaving reset early, so the first
comparison after hold's release reads within 7.1 ps of its error on the flip-flops' outputs at
every corner (loop bench), and refbuf's and the retimer's output stages give ref and fb matched
edges at the PFD (47 and 45 ps at slow).

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| zero-charge lead at vctrl 0.3 V / mid / vdd − 0.3 V, extracted, fingers merged (ps) | +2.9 / −0.2 / −1.1 | +0.4 / −5.0 / −8.2 | +5.5 / +4.2 / +1.8 | ±10 | pumpcell, CI on 37651c4 |
| the same, schematic (ps) | +5.1 / +5.7 / +2.3 | +4.0 / +2.3 / −1.8 | +6.9 / +10.2 / +4.5 | | pumpcell, `signoff sim signoff/pfdcp.toml pumpcell --corner C --schematic` on 47ed9f4 |
| up / dn on-time in phase, extracted (ps) | 106.6 / 104.9 | 136.7 / 135.1 | 82.0 / 80.9 | 80–150 (plan) | pumpcell, CI on 37651c4 |
| pmos / nmos pair's gate crossing, extracted (V) | 0.184 / 1.124 | 0.177 / 1.067 | 0.163 / 1.161 | | the same |
| timing gain near lock, extracted (schematic) | 1.36 (1.41) | 1.25 (1.60) | 1.42 (1.52) | 1.00 (plan) | the same, and the schematic runs above |
| replica loop gain at 0.3 V / mid / vdd − 0.3 V, schematic (dB) | 65.6 / 78.0 / 76.1 | 57.5 / 73.4 / 67.1 | 68.8 / 79.7 / 80.5 | ≥ 50 | `make bench B=replica CORNER=C` on 8640ad2 |
| vrep − vctrl at the same points, schematic (mV) | −0.46 / −0.07 / +0.09 | −0.63 / −0.05 / +0.22 | −0.33 / −0.09 / +0.05 | ≈ ±1 | the same |
| PFD and pump power at mid-window, schematic, PFD of 8640ad2 (mW) | 1.29 | 1.17 | 1.44 | | the same |

The extracted figures in this table, and those of the extracted cell elsewhere in this README,
come from runs on the layout before each PFD device's second source or drain strap was set
0.64 µm from its first (0.62 µm before, review row Y6). On this layout the pumpcell bench at typ
gives +2.9 / −0.1 / −1.1 ps, 106.45 / 104.75 ps, 0.184 / 1.124 V and a gain of 1.362, against
+2.9 / −0.2 / −1.1 ps, 106.60 / 104.88 ps, 0.184 / 1.124 V and 1.361 on the earlier layout (both
by hand, 2026-12-26, `signoff sim signoff/pfdcp.toml pumpcell --corner typ`).

### Block benches

These figures belong to no locked row. They come from `make bench B=... CORNER=...` on this
commit's circuits (schematic), except where a row names another run.

| bench | figure | typ | slow | fast | budget |
|---|---|---|---|---|---|
| vco | Kvco spread, the three chords across the window at the model bench's four points, worst band, CI on 37651c4 (%) | 40.46 | 46.98 | 37.20 | ±10% over the middle 60% (missed, doc/failures.md) |
| vco | drift at band 4, mid-window, −40 → 125 °C, bias block included, CI on 37651c4 (MHz) | 20.43 | 10.54 | 6.25 | ≤ 40 (F9) |
| vconoise | FOM at 1 MHz, an estimate, `signoff sim signoff/newtxpll.toml vconoise --corner C` (dB) | 175.20 | 175.27 | 175.11 | ≥ 176 (stretch, missed) |
| bias | Icp·R spread (%) | 2.0 | 2.3 | 3.8 | ±8 |
| pumpcheck | up/down mismatch, worst of 0.3 V, 0.6 V, vdd − 0.3 V (%), PFD of d5259e4 | 1.46 | 1.82 | 1.30 | ≤ 2 |
| pumpcheck | PFD reset pulse, output switches' on-time from crossing to crossing (ps), PFD of d5259e4 | 111.0 | 144.5 | 84.2 | 80–150 |
| pumpcheck | static offset, ref lead for zero net charge (ps), PFD of d5259e4 with the earlier replica | +2.3 | −5.1 | +7.8 | ≤ 10 systematic (F8) |
| outbuf | least single-ended peak into the serializer's input at 16.1 GHz (mV) | 341.4 | 341.1 | 333.0 | ≥ 300 |
| refbuf | largest voltage across any sg13_lv device, refbuf / div4 (V) | 1.244 / 1.243 | 1.179 / 1.182 | 1.306 / 1.300 | ≤ 1.32 |
| refbuf | 20–80% edges at ref, rise / fall (ps) | 31.6 / 32.1 | 46.4 / 47.2 | 23.2 / 23.0 | ≤ 60 |
| refbuf | power (mW) | 0.121 | 0.100 | 0.166 | ≤ 1 |
| divider | VCO cycles in every fb period, /31 and /32, at 15.5, 16.0 GHz and 1.05 × the VCO's highest frequency | 31, 32 (to 17.97 GHz) | 31, 32 (to 17.22 GHz) | 31, 32 (to 18.75 GHz) | 31, 32 |
| divider | cell 3 toggle limit on the real cml2cmos clock / on a pulse (GHz) | 6.41 / 6.75 | 4.61 / 4.91 | 7.75 / 7.75 | ≥ 1.05 × fmax / 4 (4.30 at slow) |
| divider | F5 return loop: shortest delay and margin (ps) | 184.6 / 68.4 | 251.0 / 81.3 | 135.0 / 17.3 | window 124–372 |
| divider | clk4 duty, least to greatest (%), and its settling after vdd rises (ns) | 51.1–52.5, 7.22 | 51.1–52.5, 7.48 | 51.3–51.9, 5.86 | 45–55 |
| divider | retimer setup/hold margin (% of the clk4 period) | 28.8 | 29.4 | 21.1 | ≥ 25 (missed at fast) |
| divider | largest voltage across a thin-oxide device (V) | 1.71 | 1.69 | 1.68 | ≤ 1.32 (missed, pending) |
| divider | power, chain (mW) | 24.87 | 24.10 | 26.87 | ≤ 24 + 2 + 2 + 7 |
| logic | cold start to lock, both ratios (µs, model with logic), from the div4 power-up state that the bench uses; other states can add one or two detector windows of 0.51 µs | 6.32 | — | — | ≤ 12 (aim 9.5) |

The refbuf figures include the div4 (a static master-slave Johnson ring, review row B3), and come
from `make bench B=refbuf CORNER=C` on c12aa17, whose refbuf drives ref 1.25 times as hard as
before so that ref's edge matches fb's at the PFD. The divider's figures are from `make bench
B=divider CORNER=C` on this version's circuits (schematic). With slow transistors at −40 °C
(`make crossings`, benches/crossings.toml) it counts 31 and 32 in every period at 1.14 / 2.375 V
up to 17.34 GHz and at 1.26 / 2.625 V up to 17.37 GHz, where clk4's duty reaches 53.1% and 55.1%
and settles 9.0 and 10.3 ns after vdd rises. The mismatch samples at slow in doc/failures.md
were run on the earlier cml2cmos. Its TSPC cells, the retimer and cml2cmos still exceed 1.32 V
across a thin-oxide device (`signoff/pending`, divider_overstress and retime_overstress).

## Set-up, the main job and the tests

On a fresh machine with the kit under `$PDK_ROOT` (IHP SG13G2) and the `signoff` command:

    make setup      # Debian packages (ngspice and its shared library libngspice0, iverilog,
                    # yosys, magic, git, python3-venv) and .venv
    make lock       # the main job: the loop bench at typical and the vco bench at every corner,
                    # through `signoff sim`; writes doc/lock_transient.png and doc/tuning.png
    make test       # pytest, the drawn cell's wide-line spaces (make widespace), then
                    # `signoff run` whole on each configuration in signoff/

The logic bench needs Icarus Verilog with SystemVerilog (`-g2012`) and a Yosys with `read_slang`
built in (its synthesis case); Debian's yosys package may lack the latter. `.ci/run` installs what
it uses, runs `make test`, prints `signoff/pending` and its wall time and core-minutes. Other
targets: `make logic` (the logic bench, 67 s wall on a loaded 8-core machine on 2026-12-23), `make
logic-params RUN=build/m-typ/spec/model/typ` (the logic bench's loop parameters from a model bench
run at typ, doc/benches.md), `make noise-plot` (doc/phase_noise.png at
slow), `make crossings` (the divider bench with slow transistors at −40 °C at both supply ends,
21 minutes on eight cores), and `make bench B=vco|divider|bias|pumpcheck|outbuf|refbuf|loop CORNER=typ|slow|fast` for a
block bench at one corner.

`make lock-whole` runs the whole loop on transistors at typical, both ratios side by side, to
0.3 µs (`benches/loop.py --whole`), with the model's response to the same phase step beside
each run, and plots doc/lock_whole.png. Run on 2026-12-23 on commit 625f818 (this version's
circuits; schematic, noiseless): 53 min 42 s wall, each ratio's run about 45 CPU-minutes. /31
starts from −165.2 ps and /32 from −160.6 ps; at 0.3 µs, 0.27 µs after the release, their errors
are still settling, 18.15 and 21.75 ps at most over the last 20 cycles (mean 17.54 and 21.48 ps),
and the model's response lies within 1.22% and 3.19% of the transistors' largest change
(whole_model_step_err). Power 49.80 and 50.08 mW.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). `signoff run
signoff/newtxpll.toml` runs the benches at the typical, slow and fast corners of the locked limits
(`signoff/newtxpll.limits.toml`, an equal copy of the specification's lock, never edited) and
judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which also
lists the parts not built yet. The project writes no check of its own for what signoff checks,
except for the four rules below, whose spaces between separate lines the kit's deck that signoff
runs never reports.

### Rules the sign-off command does not show

signoff's DRC runs the kit's KLayout deck. Its rule files for Metal1 and Metal(n) check M1.e,
M1.f, Mn.e and Mn.f (the wider space beside a wide metal line over a long run) by pairing each
metal with its own wide part with shielding on, so two separate lines of one layer are never
paired: a pair of 0.4 µm Metal2 lines 0.22 µm apart over 2 µm passes the deck's M2.e (run on
2026-12-26). `make widespace` (layout/widespace.py, part of `make test`)
checks these four rules on the drawn pfdcp with the kit's figures, without shielding, and fails
on any space it finds; on this layout it finds none in 5,980 metal shapes (by hand, 2026-12-26).
A miss of a rule that the sign-off command does not show is listed here by its name, not in
`signoff/pending`. Known misses: none.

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
| layout/ | the drawn pfdcp (`pfdcp.tcl`, for Magic), its EXTBlock pass, the finger merge and the wide-line space check (`widespace.py`) |
| scripts/ | `devrun` (a command bench at one corner by hand), `plots.py`, `noise_plot.py` |
| doc/ports.md, doc/registers.md | ports of every block; the logic's ports, registers and sequence |
| doc/loop.md, doc/benches.md, doc/model.md, doc/logic.md | the loop bench, every other bench, the model, the logic's rules |
| doc/failures.md | each design failure: symptom, cause, fix |
| doc/design_review.rst | the review table: each finding, its severity, fix and the test or run that covers it |
| doc/*.png | tuning at three corners, the lock transient at typical with the model, the whole loop on transistors with the model and phase noise by source at slow |
