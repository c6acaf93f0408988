# Loop bench

The loop bench (`benches/loop.py`, bench `loop` in signoff) judges the closed loop at one corner,
/31 and /32 as ngspice processes side by side. The whole loop on transistors costs about 4.7 ms
a time step at typical on the 8-core machine that ran the figures below, and a run of 0.5 µs after
the release, long enough to settle, is about 400,000 steps or 31 minutes a ratio. That is over the specification's 30 minutes a corner, so
the bench uses the specification's two-run form, and each figure names its run. `make
lock-whole` runs the whole loop on transistors instead.

## Start of every run

Every run starts in the state that the start-up sequencer leaves after the band search. The band
and the lock vctrl come from a probe of the VCO with its real loads, and the pump DAC's code from
sel32 (code 2 for both ratios). loop_open stays low, so the ladder tap leaves vctrl alone, and vctrl
and the filter's C1 node are preset at the lock point with the PFD held in reset (hold high). The
pump's sources run into the replica branch meanwhile. hold is released half a reference period
before the first comparison's feedback edge, after the previous reference and feedback edges have
both passed, so the first comparison is the stated error. The release also waits for the bias
block: after vdd comes up the pump's mirrors charge for tens of nanoseconds (at typical its
current is 3.4 times its final value at 10 ns and 1.12 times at 20 ns), so hold is released no
earlier than 60 ns in the fitted runs and 32 ns in the transistor runs, whose every nanosecond
costs about 4 s of CPU.

Two corrections are taken from a held run, in which hold is never released:
- vdd rises from 0 at the start of each run, and the PFD's and the pump's power-up glitch puts
  about 50 fC on vctrl (+17 to +30 mV within 0.3 ns). vctrl is preset below its target by the
  step that the held run measured.
- The held run's frequency error must be under 5 MHz. When it is not, vctrl is preset again from
  it and the held run is run again (fitted runs up to three times, transistor runs twice). The
  transistor run is repeated rather than shifted because the chain's first swallows follow the
  oscillator's start, and a 9 mV correction moved every feedback edge by four VCO cycles (typical
  /32). Each ten-cycle run measures its own frequency error before its release, which must be
  under 5 MHz.

## Runs

| run | blocks | length | what it gives |
|---|---|---|---|
| probe | VCO, divider chain, output buffer and serializer input; vctrl through 2.25 kΩ | 3 ns at each band, then 3 vctrl points | band, lock vctrl and Kvco, the fitted oscillator's f(vctrl) |
| held, fitted | as the settling run, hold never released | 66 ns | power-up step, frequency error, release edge, refbuf's delay |
| held, transistors | every block on transistors, hold never released | 40 ns | the same, and the VCO cycles in every feedback period from the chain's start |
| settling | bias, refbuf, PFD, pump and filter on transistors; oscillator and dividers fitted (`benches/standins.sp`) | 0.5 µs after the release, from −170 ps (feedback leading) | start_err_ps, phase_err_ps, the trace for step_err_pct |
| model blocks | the model bench's pump, tap, filter and PFD decks | short | the model of the settling run (below) |
| ten-cycle, lag and lead | every block on transistors | 10 reference cycles from +80 ps and from −80 ps | counts, first comparison, pump charge, power_mw |

The fitted divider's output edge matches the retimer's (about 25 ps through 300 Ω), because the
PFD's timing depends on its input edges (doc/failures.md, attempt 5).

## Figures and their judgement

| figure | run | meaning |
|---|---|---|
| start_err_ps | settling | the first comparison's error, fb − ref at the PFD's inputs (vdd/2), magnitude |
| phase_err_ps | settling | largest \|fb − ref\| over the last 20 reference cycles |
| power_mw | ten-cycle, lag | both supplies over the last four cycles, the output buffer loaded by the serializer's input |
| `*_first_err_*`, `*_first_ff_ref/fb/net_*` | every released run | the first comparison's error and the low widths of the PFD's flip-flop outputs (yr, yf) and their difference |
| `*_first_up/dn/updn_net_*` | every released run | the on-times of the pump's output switches (upb low, dn high) and their difference |
| `held_preset_ferr_*`, `ten_*_preset_ferr_*` | held, ten-cycle | frequency error of the preset (MHz) |
| `ten_*_charge_*` | ten-cycle | the pump's net charge into the filter over the ten comparisons, C1·ΔV(C1) + C2·ΔV(vctrl) at the typical capacitances |
| `ten_correction_ok_*` | ten-cycle | 1 when the lagging run's charge exceeds the leading run's |
| step_err_pct | settling | largest gap between the model's errors and the settling run's, in % of the step |

start_err_ps is printed only when the first comparison's flip-flop net width equals its error
within 10 ps. phase_err_ps is printed only when, besides, both ten-cycle runs count N VCO cycles
in every feedback period, their first comparisons pass the same 10 ps test, their errors are a lag
and a lead of 80 ± 20 ps, their presets are within 5 MHz, and their charges differ with the
correcting sign. Judging the difference of the two charges cancels whatever both runs share.

The net width is taken on the flip-flops' outputs because the PFD's drive stretches the output
switches' on-times (the make-before-break windows), so their difference grows faster than the
error, while the flip-flops' difference stays within 5 ps of it. Both are printed.

## Model comparison

After the settling runs the bench builds the loop model at the corner from the model bench's
decks: the pump's DC currents, the ladder tap, the filter's fit, and each ratio's
charge-against-error curve at its lock vctrl and code. The oscillator is the settling run's
fitted polynomial in every band and t_div is 0, because the settling run's dividers are fitted
stand-ins. The time model then starts closed at its own lock point in the settling run's band,
with its first comparison at the trace's first error, and step_err_pct is the largest gap over
the trace's comparisons as a share of that error (doc/model.md). It prints step_err_N_pct for
each ratio and step_err_pct for the row, and writes the trace and the model side by side to
`model_step_N.csv`. No complete run has printed it yet, so it is not in the results below.

## Results (schematic, noiseless)

The loop bench's runs in CI (`signoff run signoff/newtxpll.toml`, commit c4dde10), one at each
corner. The phase errors are deterministic, never random jitter.

| figure | typ /31 | typ /32 | slow /31 | slow /32 | fast /31 | fast /32 |
|---|---|---|---|---|---|---|
| band, DAC code | 3, 2 | 4, 2 | 5, 2 | 6, 2 | 0, 2 | 2, 2 |
| Kvco at the lock point (GHz/V, probe) | 0.965 | 0.997 | 0.978 | 0.800 | 0.930 | 1.006 |
| start error, settling run (ps) | −170.1 | −170.1 | −170.4 | −170.4 | −170.0 | −170.0 |
| first comparison, flip-flop net width (ps) | −172.7 | −172.7 | −178.3 | −178.4 | −169.1 | −169.1 |
| settling run's preset frequency error (MHz) | +0.091 | +0.088 | +0.092 | −0.099 | −0.146 | −0.140 |
| largest error over the last 20 cycles, settling run (ps) | 9.90 | 12.21 | 26.51 (not printed) | 48.44 (not printed) | 2.75 | 3.13 |
| mean error over the last 20 cycles (ps) | 8.04 | 10.41 | 24.84 | 46.30 | −1.71 | −2.24 |
| held run's preset frequency error (MHz) | +0.582 | +0.637 | no division | no division | −0.683 | −0.600 |
| ten-cycle runs' preset frequency error, lag / lead (MHz) | +0.589 / +0.601 | +0.566 / +0.652 | — | — | −0.621 / −0.730 | −0.610 / −0.654 |
| ten-cycle first errors, lag / lead (ps) | +80.2 / −79.6 | +80.5 / −79.5 | — | — | +80.2 / −80.4 | +79.6 / −80.1 |
| pump charge, lag / lead (fC) | +138.6 / −90.4 | +131.0 / −105.5 | — | — | +176.0 / −126.8 | +175.3 / −125.1 |
| VCO cycles a feedback period, ten-cycle runs | 31 | 32 | — | — | 31 | 32 |
| power_mw (ten-cycle, lag) | 47.76 | 47.96 | — | — | 50.35 | 50.52 |

At slow the transistor divider chain does not divide (L4 in doc/design_review.rst), so the held
run finds two feedback edges and phase_err_ps stays unprinted there. At slow the settling
run (fitted dividers) also ends with a standing error of 24.8 and 46.3 ps, so /32 would miss the
40 ps row there even with a dividing chain. The bench at typical alone took 4 to 5 minutes (ten-cycle runs 4.7 ms a
step, settling runs 0.9 ms a step).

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

Runs 1 to 5 were made before the PFD had its hold input. The whole loop then measured 15–18 ms
a step, against 4.7 ms now; the cause of the difference was not separated.
