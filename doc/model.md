# Loop model

The loop model (`model/`) is a sampled model of the charge-pump loop whose block figures are
measured from the schematic at each corner. It has two forms that share one set of parameters:
a linear loop sampled at the reference, which gives the bandwidth, the phase margin and the noise
transfers, and an event-driven time model, which runs cold starts with the logic and the step
that is compared with the transistor loop. The model bench (doc/benches.md) measures the
parameters and prints the loop's figures. Every figure it gives is a model figure fitted to
schematic block runs, and its jitter is an estimate.

## Parameters

`model.params.LoopParams` holds every block figure, read from and written to JSON.

| parameter | meaning | measured by (model bench deck) |
|---|---|---|
| fref, vdd | 500 MHz, the corner's supply | corner |
| tune_v, tune_f | 8 bands × 9 vctrl points from 0.3 V to vdd − 0.3 V | model_vco |
| v_tap, r_tap | the ladder tap that loop_open ties vctrl to, and its resistance with the switch | model_tap |
| icp | DC pump current of each of the 8 codes, (12 + code)/16 of the reference | model_pump_dc |
| r, c1, c2 | the filter: R in series with C1 from vctrl to ground, C2 across both | model_lf |
| t_reset | the output switches' on-time with ref and fb in phase | model_pfdN_0 |
| t_div | delay from the VCO edge to the feedback edge | model_div32 |
| charge_e, charge_q, charge_code | net charge a comparison against the feedback's lateness, and the code it was measured at | model_pfdN_e |
| cp_default | the pump code of each ratio, code 2 for both | rtl/pll_ctrl.sv |
| compliance | the pump works from 0.3 V to vdd − 0.3 V | fixed |

Each band's tuning is a cubic spline of its table, continued linearly past its ends, so f(v) and
Kvco(v) = df/dv are smooth inside the window. The lock point of a ratio is the band whose vctrl
for N·fref lies nearest the middle of the window. The model bench instead lands where the band
search ends, in the band whose tap frequency lies nearest N·fref. In the runs at every corner
the two picked the same band.

## Charge against error

The PFD and the pump do not give Icp·e of charge for a feedback lateness e. Near zero the PFD's
flip-flops have a timing gain of about 1.3 and an offset of several picoseconds, and the pump's
switching edges add charge, so the small-signal gain is 1.6 to 2.6 times the DC current and
differs between corners. The model therefore uses the measured curve Q(e) at seven points
(−170, −60, −15, 0, 15, 60 and 170 ps), each the net charge a cycle in cycles 2 and 3 of a run
with the PFD and pump fed by the bias block and vctrl held at the ratio's landing point.

For a code k other than the measured one, the curve is scaled by icp[k]/icp[charge_code]. Beyond
the curve's ends it continues at the code's DC current. The static error e0 is the zero of Q(e),
and the pump's small-signal gain is the slope of the segment that contains it:

    Kp = (dQ/de at e0) · icp[k] / icp[charge_code]

Without a curve the model falls back to Q = icp[k]·e, e0 = 0 and Kp = icp[k].

## Linear loop

Each comparison puts a charge into the filter at its reference edge. The filter's impedance is

    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·tp)),    tp = R·C1·C2 / (C1 + C2)

and the VCO phase, in seconds of feedback edge, that a unit charge builds up after a time t is

    g(t) = Kvco / (N·fref) · [ t/(C1 + C2) + C1·tp / (C2·(C1 + C2)) · (1 − exp(−t/tp)) ]

The feedback edge k samples the VCO's phase t_div before it, so the open loop is the
impulse-invariant sum

    L(z) = Kp · Σ(k ≥ 1) g(k·Tref − t_div) · z^(−k)

which has a closed form on the unit circle, z = exp(j·2π·f·Tref). The figures are taken from it:

| figure | definition |
|---|---|
| fc | \|L\| = 1 |
| pm_deg | 180° + arg L(fc) |
| bw_mhz | the lowest frequency at which \|L/(1 + L)\| falls to 1/√2 |

With C2 in the filter the exact sampled loop has less delay than the usual rule of a Tref/2 delay
on the continuous loop Kp·Kvco·Z(s)/(N·s): for the earlier filter at typ the rule gave 1.1° less
margin than the exact form. The continuous form is kept for comparison (`continuous`).

The transfers that the noise estimate uses follow from L:

| input | to the VCO's phase |
|---|---|
| reference, PFD and divider phase | N·L/(1 + L) |
| VCO phase | 1/(1 + L) |
| pump noise current (A) | 2π·N/Kp · L/(1 + L) |
| voltage in series with R | 2π·Kvco/s · Zc2/(R + Zc1 + Zc2) · 1/(1 + L) |

The linear loop's own tests (tests/test_model.py) take a type-II loop with no C2 and a 1 THz
reference, which must give the textbook −3 dB point
ωn·√(1 + 2ζ² + √((1 + 2ζ²)² + 1)) within 0.2% and the textbook margin
atan(2ζ·√(2ζ² + √(4ζ⁴ + 1))) within 0.2°, at three pairs of R and C1. A change of Icp must move
the bandwidth by the closed form's ratio.

## Time model

`model.timeloop.Loop` runs the same blocks event by event:

- A reference edge sets up, a feedback edge sets dn, and both clear t_reset after the second.
  Edges during the reset are lost. With hold high both flip-flops stay clear and every edge is
  ignored.
- The pump gives its DC current while one side is on (up and down split by the mismatch
  parameter). When the PFD clears, the comparison's charge is topped up to Q(t_dn − t_up) from the
  measured curve, and the difference goes into C2.
- The pump stops at 0.3 V and vdd − 0.3 V, and vctrl rests there while C1 follows through R.
- loop_open ties vctrl to v_tap through r_tap. The pump still follows up and dn, so hold must be
  high with it.
- The filter is solved exactly between events. The VCO's phase is integrated over steps of at
  most 0.4 ns from the band's spline, plus any drift set with `set_drift_hz`. The divider counts N
  VCO cycles, and its edge appears t_div later.
- The reference can be switched off and back on, on the same grid.

The logic bench and the model bench's cold start drive it from the RTL in 8 ns steps
(one clk_ref4 period). 15,000 reference cycles take about 0.55 s of CPU. Its tests check that a
slow loop's step from −100 ps follows the closed-form second-order error response within 3% of
the step, while a loop of twice the gain misses it by more than 10%, that at typical the time
model and the sampled linear loop agree within 3% of a 170 ps step, that an acquisition from
vdd − 0.3 V with cycle slips locks to the static error, and that a lost reference drives vctrl
to 0.3 V and holds it there.

## Step comparison

The model is compared with the transistor loop on the same phase step (row model_agreement,
limit 20%). `model.compare.step_compare` starts the time model closed at its own lock point, with
the divider placed so that its first comparison has the trace's first error e[0], and takes the
model's error at every comparison of the trace:

    step_err_pct = max over k of |e_trace[k] − e_model[k]| / |e[0] − offset| · 100

Here offset is the static error that the loop settles to, zero unless given. The trace must have
at least 10 points on the reference grid, and a step under 10 ps is refused.
The model must start at its own lock point: the loop bench's preset vctrl comes from a probe with
the real tank loads, and giving it to the model starts the model about 9 MHz off.

The loop bench (`benches/loop.py`, doc/loop.md) prints step_err_pct against its settling run.
For the comparison it builds the model from its own decks at the corner (the model bench's pump,
tap, filter and charge-curve decks at each ratio's lock vctrl and code 2) with the settling run's
fitted oscillator and t_div = 0, because the settling run's dividers are fitted stand-ins. It
writes the model's errors beside the trace in `model_step_N.csv`. On the earlier typical traces,
released about 10 ns after vdd rose while the bias block was still starting, the model missed by
22.4% (/31) and 24.1% (/32) of the step, with the largest gap in the first 15 comparisons. The
loop bench now releases hold 60 ns after vdd rises in its fitted runs. No complete run with that
release has printed step_err_pct yet.

## Noise estimate

`model/noise.py` measures every noise source from the schematic and integrates the jitter at the
VCO output from 10 kHz to 100 MHz through the linear loop's transfers:

    σ_t = √( Σ over sources ∫ S_i(f)·|H_i(f)|² df ) / (2π·N·fref)

ngspice has no periodic noise analysis and its devices are silent in a transient, so each
source is an estimate from `.noise` at a frozen or DC operating point.

| source | how it is measured | enters as |
|---|---|---|
| VCO | the vconoise bench's method at the /32 lock point: device noise weighted by the ISF, plus the tuning nodes' FM | VCO phase |
| pump | `.noise` of the pump's output current with up and dn both on, fed by the bias block, at the landing vctrl and code, times t_reset/Tref | pump current |
| PFD | edge jitter of up and dn rising, added in power | reference phase |
| filter resistor | 4kTR at the corner's temperature | voltage in series with R |
| reference buffer | edge jitter of ref for a 0.15 V sine through 50 Ω | reference phase |
| divider and retimer | edge jitter of fb through cell 2, cml2cmos and the retimer, with cell 1 counted as cell 2 | feedback phase |

The edge jitter of a stage is found at its own crossing. A transient gives the crossing time,
the slew and the ramp time (from 10% of the swing to the crossing, at most twice a straight ramp
at the crossing's slew). At that instant the block is frozen: the drives at their instantaneous
values, every node held at DC alone through 1 kH and the previous stage's output held at AC too.
The stage's output noise from `.noise`, integrated from 1/(2π²·ramp) to 200 GHz and divided by
the slew, gives σ_t. Stages add in power. White jitter σ_t on edges at fref is a phase PSD of
2·(2π·fref·σ_t)²/fref at the loop's input.

The estimate has these limits:

- On refbuf at typ a transient with an injected noise current gave 1.40 ps of edge jitter where
  the method gives 1.69 ps, so the method reads about 20% high.
- A CML stage, whose edge direction is not fixed, takes its latest crossing before the next
  stage's, which need not be the edge that caused it. The CML cells' figures are alike on both
  edges.
- The VCO is measured at the /32 lock point only, and the pump at one vctrl and code.
- At slow the divider's deck gives no feedback edge (cml2cmos does not toggle there), so the
  sources cannot be measured and the model bench leaves jitter_ps unprinted. A stated figure can
  be passed in instead (`measure_sources(..., divider=(sigma, reason))`), and the record and plot
  then name it.

doc/phase_noise.png shows the phase noise by source at slow, /32, from
`scripts/noise_plot.py measure` into build/noise/slow with the loop of the model bench's slow
run and a typical divider figure of 81 fs, then `scripts/noise_plot.py plot`. It was made before
the last changes to refbuf, the PFD and the VCO's tap filters, so it is an earlier estimate:

| source | fs rms | share of the variance |
|---|---|---|
| reference buffer (2.00 ps an edge) | 292 | 58% |
| VCO | 197 | 26% |
| pump | 142 | 14% |
| filter resistor | 56 | 2% |
| divider and retimer (typical figure) | 12 | 0.1% |
| PFD | 8 | 0.0% |
| total | 384 | |

At typ and fast the model bench gives 0.24–0.29 ps (doc/benches.md).
