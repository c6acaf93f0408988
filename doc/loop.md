# Loop bench

The loop bench (`benches/loop.py`, bench `loop` in signoff) judges the closed loop at one corner,
/31 and /32 side by side. The whole loop on transistors costs about 5 ms a time step at typical,
and a run of 1 µs after the release, long enough to settle at every corner, is about 800,000
steps or an hour a ratio. That is over the specification's 30 minutes a corner, so the bench uses the
specification's two-run form, and each figure names its run. `make lock-whole` runs the whole loop
on transistors instead.

## Start of every run

Every run starts in the state that the start-up sequencer leaves after the band search. The band
and the lock vctrl come from a probe of the VCO with its real loads, and the pump DAC's code from
sel32 (code 2 for both ratios). loop_open stays low, so the ladder tap leaves vctrl alone, and vctrl
and the filter's C1 node are preset at the lock point with the PFD held in reset (hold high). The
pump's sources run into the replica branch meanwhile. hold is released half a reference period
before the first comparison's feedback edge, after the previous reference and feedback edges have
both passed, so the first comparison is the stated error.

vdd rises from 0 at the start of each run, because a chain of TSPC cells has no unique operating
point. Two things follow from that:
- The pump's mirrors charge from the bias block for tens of nanoseconds after vdd comes up (at
  typical its current is 3.4 times its final value at 10 ns and 1.12 times at 20 ns), so hold is
  released no earlier than 32 ns in the transistor runs and 60 ns in the fitted runs.
- The PFD's and the pump's power-up glitch puts 11 to 20 mV on vctrl within 0.3 ns at typical.
  vctrl is preset below its target by that step and C1 at the target, so that no charge moves
  between C2 and C1 afterwards. Without it the step shares itself with C1 over about 12 ns and the
  frequency drifts by 7 to 10 MHz (doc/failures.md).

## The transistor runs

Each ratio's transistor runs are one power-up in ngspice's shared library (`pllmeas/ngshared.py`),
run by a process of their own and paused at fixed times:

| pause | what the bench does there |
|---|---|
| 0.45 ns | reads vctrl's power-up step and starts again with vctrl preset below the target by it |
| 5 ns | estimates the frequency error that the run will settle to (the tank's frequency over the last 2.5 ns, moved by Kvco times the change of vctrl once C2's charge has shared itself with C1); over 2 MHz, presets vctrl again and starts again, three starts at most |
| 22 ns | moves the reference source, while it is low, so that refbuf's edge comes with the feedback edge |
| 30 ns | writes the held run: the last three feedback periods must count N VCO cycles and its frequency error be under 5 MHz |

The held run then goes on in two copies of the process, one a ten-cycle run. Each copy moves the
reference source by 80 ps, while it is low, so that the first comparison after the release is
+80 ps (feedback late) or −80 ps, releases the hold half a period before that comparison's
feedback edge and no earlier than 32 ns, and runs 10.25 reference periods on. The two copies
share the 30 ns before the fork, which is why they cost less than two runs from power-up. A move
of the source changes one low phase of the reference, and refbuf's self-bias follows it for about
20 ns; the large move at 22 ns is common to both copies, so it cancels in their difference, and
the ±80 ps moves disturb refbuf's edge by a fraction of a picosecond.

## The settling run

The settling run has the bias block, refbuf, the PFD, the pump and the filter on transistors, and
the oscillator and dividers fitted at the corner (`benches/standins.sp`):
- The oscillator is the probe's quadratic f(vctrl), divided by N, as an ideal source on the tank
  nodes. Its probe was taken with the divider, the output buffer and the serializer's input on the
  real tank, so the output buffer keeps its plain stand-in here.
- The divider chain is a comparator on the divided phase with a lossless line for its delay. Both
  the delay (tank's rising zero crossing to fb) and fb's 20–80% rise time are read from the held
  transistor run of the same ratio at the corner.
- Each div4 is its clock input's capacitance, from the charge that a transistor div4 draws on a
  rising edge at the corner (about 7 fF at typical).

A held fitted run places the release and checks the fitted preset's frequency (its power-up step
taken from the transistor run). The settling run then starts from −170 ps (feedback leading) in
ngspice's shared library and runs until its error has settled: from 0.4 µs after the release it
is read every 0.1 µs, and it has settled when its last 20 errors span at most 2 ps and their mean
moved by at most 1 ps over the last 0.1 µs (the second test keeps the flat top of an overshoot
from reading as settled). It stops there, or at 1.5 µs, and a ratio whose run has not settled by
then prints no row. At slow /32, where the loop's bandwidth is lowest, the error overshoots to
about +45 ps at 0.45 µs and settles after about 1.1 µs.

## Figures and their judgement

| figure | run | meaning |
|---|---|---|
| start_err_ps | settling | the first comparison's error, fb − ref at the PFD's inputs (vdd/2), magnitude |
| phase_err_ps | settling | largest \|fb − ref\| over the last 20 reference cycles |
| step_err_pct | ten-cycle pair and model | the model against the transistors' correction (below) |
| power_mw | ten-cycle, lag | both supplies over the last four cycles, the output buffer loaded by the serializer's input |
| `*_first_err_*`, `*_first_ff_ref/fb/net_*` | every released run | the first comparison's error and the low widths of the PFD's flip-flop outputs (yr, yf) and their difference |
| `*_first_up/dn/updn_net_*` | every released run | the on-times of the pump's output switches (upb low, dn high) and their difference |
| `held_preset_ferr_*`, `ten_*_preset_ferr_*` | held, ten-cycle | frequency error before the release (MHz) |
| `ten_*_charge_*`, `ten_charge_difference_*` | ten-cycle | the pump's net charge into the filter over the ten comparisons, C1·ΔV(C1) + C2·ΔV(vctrl) with the corner's C1 and C2 from the model bench's filter run |
| `settle_div_delay_*`, `settle_div_edge_*` | held transistor run | the fitted divider's delay and rise time |
| `settle_us_*` | settling | how long the settling run ran after its release (µs) |
| `wall_s_*`, `loop_wall_s`, `loop_cpu_s` | every run | wall and CPU seconds |

A ratio qualifies when its held run and both ten-cycle runs are within 5 MHz of the target before
the release, every feedback period counts N VCO cycles, each first comparison's flip-flop net width
equals its error within 10 ps, the ten-cycle runs start at +80 and −80 ps within 20 ps, the late
run's charge is positive, the early run's negative and their difference positive, and the settling
run's first comparison equals its start error. The rows' figures (phase_err_ps, start_err_ps,
step_err_pct, power_mw) are printed only when both ratios qualify. Otherwise none is printed, and
the bench prints why each failing ratio failed.

The net width is taken on the flip-flops' outputs because the PFD's drive stretches the output
switches' on-times (the make-before-break windows), so their difference grows faster than the
error, while the flip-flops' difference stays within 5 ps of it. Both are printed.

## Model comparison

The bench runs the model bench's fit at the corner (`fit_corner` in `benches/model.py`: the VCO's
tuning table, the pump's currents and charge curve, the ladder tap, the filter and the divider's
delay) beside the transistor runs. The time model then starts closed at its own lock point in the
transistors' band, once from each ten-cycle run's first error, and is stepped through the same ten
comparisons with that run's reference edges (doc/model.md). The difference between the late and
the early run cancels whatever both share (a preset off its lock point), and its change since the
first comparison is the loop's correction. step_err_pct is the largest gap over the ten comparisons
between the model's correction and the transistors', as a share of the transistors' largest
correction, so a model with half the loop's gain reads 50%. The pair, the model's prediction and
the pair's reference edges are written to `model_pair_N.csv`.

## Closing the loop, from behavioural blocks to transistors

The loop was closed first on behavioural stand-ins (`benches/standins.sp`), then blocks were
swapped for their transistors a few at a time with `benches/loop.py --whole --stand-ins ...` at
typical. Each row is one run of both ratios side by side. Swaps that broke the loop have a note
in doc/failures.md.

| run | on transistors | stand-ins | start error | largest error, last 20 cycles (/31, /32) | ms a step |
|---|---|---|---|---|---|
| 1 | — | all | 260 ps, feedback lagging | 128, 175 ps: not settled; the PFD read the start as 1.74 ns the other way | 0.05 |
| 2 | — | all | 250 ps, feedback leading | 13.9, 20.2 ps at 0.6 µs | 0.05 |
| 3 | refbuf, div4 ×2, outbuf | bias, pfd, cp, lf, vco, divider | 251, 249 ps | 7.5, 12.5 ps at 0.6 µs | 3.07 |
| 4 | bias, refbuf, lf, vco, coil, div4 ×2, outbuf | pfd, cp, divider | — | /32 ran to 0.6 µs; /31 stopped at 431 ns on the bias sensor's NaN | 6.2–12.5 |
| 5 | bias, refbuf, pfd, cp, lf | the fitted oscillator and dividers | 168, 168 ps | 12.8, 5.7 ps at 0.52 µs | 3.5 |
| 6 | every block | — | the two-run form above, with the PFD's hold | 0.68, 9.03 ps (settling run), confirmed by the ten-cycle runs | 4.7 |
| 7 | every block | — | 168.7, 170.8 ps (`make lock-whole`, 0.3 µs) | 2.52, 15.56 ps, /32 still settling | 4.5–4.6 |
| 8 | every block, this version's divider and filter | — | 165.2, 160.6 ps (`make lock-whole` on 625f818, 0.3 µs) | 18.15, 21.75 ps at 0.3 µs, still settling; the model within 1.22 and 3.19% of the run | about 10 |

Runs 1 to 5 were made before the PFD had its hold input. The whole loop then measured 15–18 ms
a step, against 4.7 ms now; the cause of the difference was not separated.
