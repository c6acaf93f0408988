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
| tune_v, tune_f | 8 bands × 9 vctrl points from 0.3 V to vdd − 0.3 V, of the VCO with its loads | model_vcoc, model_vcof |
| v_tap, r_tap | the ladder tap that loop_open ties vctrl to, and its resistance with the switch | model_tap |
| icp | DC pump current of each of the 8 codes, (12 + code)/16 of the reference | model_pump_dc |
| r, c1, c2 | the filter: R in series with C1 from vctrl to ground, C2 across both | model_lf |
| t_reset | the output switches' on-time with ref and fb in phase | model_pfdN_0 |
| t_div | delay from the VCO edge to the feedback edge, each ratio its own | model_div31, model_div32 |
| t_pfd | delay from the PFD's input edges to the pump's switches | model_pfdN_0 |
| t_div4 | div4's delay from a rising clock edge to its output, for the cold start's clk_ref4 and clk_fb4 (the model bench's fit only, not the loop bench's) | model_div4_31, model_div4_32 |
| tau_tune, c_tune | the VCO's tuning port: the lag from vctrl to the tuning node, and its charge a volt | model_portN |
| charge_e, charge_q, charge_code | net charge a comparison against the feedback's lateness, and the code it was measured at | model_pfdN_e |
| cp_default | the pump code of each ratio, code 2 for both | rtl/pll_ctrl.sv |
| compliance | the pump works from 0.3 V to vdd − 0.3 V | fixed |

The divider's delay is the mean over the feedback edges from 12 ns, once the level shifter's
duty loop has settled, on each ratio's own chain (255 ps at /31 and 259 ps at /32 at typ). Where
a ratio's chain gives fewer than two feedback edges there, that ratio takes the other's delay and
the bench prints why (the earlier divider did not divide at slow; the present one gives both
ratios' delays at every corner).

The tuning table is measured on the VCO in its place: fed by the bias block, with divider cell 1
(dividing by 2, its outputs on a stand-in for cell 2's input followers) and the output buffer with
the serializer's input on its tank. The rest of the divider chain sits behind cell 1 and does not
load the tank, and leaving it out keeps a point at about 3 s of CPU. Every band is measured at four
of the nine points (both ends, and 0.525 and 0.675 V at typ), and the landing band of each ratio at
all nine. The other bands' remaining points are their spline's, so they serve the band search and
the cold start but not the bandwidth. Each run starts from an operating point seeded with
`.nodeset` from one run of the whole deck, because cell 1's latches and the bias block otherwise
take about 2,600 Newton iterations to converge. At slow no run converges by plain Newton from that
seed, so the decks go straight to gmin stepping there (`noopiter`). The tank is kicked, settles by
0.8 ns and is read over the next 0.9 ns. The vco bench runs the same deck for its range rows, so at
the four points of every band the two tables are the same runs. At typ these loads put the tank 8
to 18 MHz below the vco bench's earlier stand-in loads with an ideal 200 µA, and lower Kvco by 1 to
3%.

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
(−170, −60, −15, 0, 15, 60 and 170 ps), each the net charge a cycle of a run with the PFD and
pump fed by the bias block and vctrl held at the ratio's landing point. The charge a comparison
settles over about four comparisons from the start of a run (at typ, +60 ps: 13.90, 13.37, 13.06,
12.92 and then 12.81 fC), and the second and third read 3 to 4% high. Comparisons 1 to 3 are
therefore measured, and the curve takes the value their geometric settling tends to,
q3 + d2·r/(1 − r) with d1, d2 the two steps and r = d2/d1 (Aitken's extrapolation). At typ it
lands within 0.03 fC of a run seven comparisons long.

For a code k other than the measured one, the curve is scaled by icp[k]/icp[charge_code]. Beyond
the curve's ends it continues at the code's DC current. The static error e0 is the zero of Q(e),
and the pump's small-signal gain is the slope of the segment that contains it:

    Kp = (dQ/de at e0) · icp[k] / icp[charge_code]

Without a curve the model falls back to Q = icp[k]·e, e0 = 0 and Kp = icp[k].

The charge does not start at the input edge. The PFD's flip-flops and the switch drivers take
t_pfd from a ref or fb edge at the PFD's input (at half the supply) to upb falling or dn rising.
It is the mean of the two, read in the in-phase run. At typ it is 212 ps, against 200 ps (up)
and 230 ps (dn) in the transistor loop's ten-cycle runs.

## Tuning port

vctrl reaches each sub-varactor's plates through 19 kΩ, into the plate's coupling capacitor and
varactor (30 to 55 fF), so the VCO's frequency follows vctrl through a lag of about 1 ns, and
the port draws charge from vctrl as it follows. The model lumps the eight feeds into one tuning
node vt:

    dvt/dt = (vctrl − vt) / tau_tune,    i_port = c_tune · dvt/dt,    f = f_band(vt)

The model bench measures it on the loaded VCO at each ratio's landing point (model_portN): vctrl
steps from 20 mV below to 20 mV above the landing vctrl through 50 Ω at 1.8 ns. The tank's
phase at its rising zero crossings from 0.8 ns to 5.5 ns is fitted by

    φ(t) = φ0 + f0·t + α·t²/2 + K·∫ (vt − v0) dt

with vt the measured vctrl through the lag, and tau_tune is the lag with the least misfit.
c_tune is the charge into the pin over the same time divided by the change of vt. The α term
takes up the tank's slow drift after its start (about 0.2 MHz a nanosecond, from the npn's
self-heating). K still reads about 3% below the table's slope, because the drift is not quite a
constant rate, so K is not used. At typ:

| ratio | tau_tune | c_tune | fit misfit |
|---|---|---|---|
| /31 (band 3, 0.541 V) | 0.948 ns | 0.388 pF | 0.026 mcycles rms |
| /32 (band 4, 0.728 V) | 1.008 ns | 0.371 pF | 0.034 mcycles rms |

The same lag, fitted to the transistor loop's own ten-cycle runs (the VCO's zero crossings
against the model's tuning spline driven by the run's vctrl), reads 0.95 to 1.05 ns with the
spline's slope within 3%.

## Linear loop

Each comparison puts a charge into vctrl t_pfd after its reference edge. vctrl carries C2, the
series R and C1, and the tuning port, and the VCO follows the tuning node:

    Y(s) = s·C2 + s·C1 / (1 + s·R·C1) + s·c_tune / (1 + s·tau_tune)
    Zt(s) = vt / i = 1 / (Y(s)·(1 + s·tau_tune))

The tuning node's response to a unit charge into vctrl is a sum over the network's modes,
vt(t) = a0 + Σ am·exp(μm·t), with a0 = 1/(C1 + C2 + c_tune) and μm < 0 the eigenvalues of
its state matrix. The VCO phase, in seconds of feedback edge, that a unit charge builds up after
a time t is

    g(t) = Kvco / (N·fref) · [ a0·t + Σ am·(exp(μm·t) − 1)/μm ]

Without the port this is t/(C1 + C2) + C1·tp / (C2·(C1 + C2)) · (1 − exp(−t/tp)), with
tp = R·C1·C2 / (C1 + C2). The feedback edge k samples the VCO's phase t_div before it, so the
open loop is the impulse-invariant sum

    L(z) = Kp · Σ(k ≥ 1) g(k·Tref − t_div − t_pfd) · z^(−k)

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
| voltage in series with R | 2π·Kvco/s · Zp/(R + Zc1 + Zp) · 1/(1 + s·tau_tune) · 1/(1 + L) |

Here Zp is C2 in parallel with the port, 1/(s·C2 + s·c_tune/(1 + s·tau_tune)). At typ the port
costs the loop 1.7° of margin and, with the peaking that brings, widens its −3 dB bandwidth by
about 2%. The PFD's delay costs 0.2°.

The linear loop's own tests (tests/test_model.py) take a type-II loop with no C2 and a 1 THz
reference, which must give the textbook −3 dB point
ωn·√(1 + 2ζ² + √((1 + 2ζ²)² + 1)) within 0.2% and the textbook margin
atan(2ζ·√(2ζ² + √(4ζ⁴ + 1))) within 0.2°, at three pairs of R and C1. A change of Icp must move
the bandwidth by the closed form's ratio. With the port, a unit charge must lift vctrl by 1/C2 at
once and leave vt where it was, the open loop must be the port-less loop times 1/(1 + s·tau_tune)
at 2 and 10 MHz, a fast port of 1 pF must act as 1 pF more of C2, and t_pfd must act exactly as
more divider delay.

## Time model

`model.timeloop.Loop` runs the same blocks event by event:

- A reference edge sets up and a feedback edge sets dn, each t_pfd after the edge, and both
  clear t_reset after the second. Edges during the reset are lost. With hold high both
  flip-flops stay clear and every edge is ignored. The phase error is read at the edges
  themselves.
- The pump gives its DC current while one side is on (up and down split by the mismatch
  parameter). When the PFD clears, the comparison's charge is topped up to Q(t_dn − t_up) from the
  measured curve, and the difference goes into C2.
- The pump stops at 0.3 V and vdd − 0.3 V, and vctrl rests there while C1 follows through R.
- loop_open ties vctrl to v_tap through r_tap. The pump still follows up and dn, so hold must be
  high with it.
- The filter and the tuning port (v1, vctrl and vt) are solved exactly between events, in the
  eigenbasis of their state matrix. The VCO's phase is integrated over steps of at most 0.4 ns
  from the band's spline at vt, plus any drift set with `set_drift_hz`. The divider counts N VCO
  cycles, and its edge appears t_div later.
- The reference can be switched off and back on, on the same grid, and each of its edges can be
  moved off the grid by a given shift (the step comparison's reference edges).

The logic bench and the model bench's cold start drive it from the RTL in 8 ns steps
(one clk_ref4 period), with both div4s' outputs t_div4 after their clock edges. 15,000 reference cycles take about 1 s of CPU. Its tests check that a
slow loop's step from −100 ps follows the closed-form second-order error response within 3% of
the step, while a loop of twice the gain misses it by more than 10%, that at typical the time
model and the sampled linear loop agree within 3% of a 170 ps step, that an acquisition from
vdd − 0.3 V with cycle slips locks to the static error, and that a lost reference drives vctrl
to 0.3 V and holds it there. For the port they check that vt reaches 0.6 − 0.1/e V one
tau_tune after a step from 0.5 V, that the port takes its share c_tune/(C1 + C2 + c_tune) of the
charge, that the port's part of a step response agrees with the linear loop's within 4%, and that
the pump turns on t_pfd after the edge.

## Step comparison

The model is compared with the transistor loop on its correction of a phase step (row
model_agreement, limit 20%). The loop bench runs two ten-cycle transistor runs a ratio, started
in lock with the first comparison at +80 ps (feedback late) and at −80 ps, and gives their
errors (fb − ref at each comparison) and their reference edges to `model.compare.pair_compare`
with the model bench's figures at the corner. The time model starts closed at its own lock point
in the runs' band, with its first comparison at each run's first error, and its reference edges
are the run's own: the edge of comparison k lies ref[k] − ref[0] − k·Tref from the model's grid,
as the run's lies from its own. The difference of the two runs cancels what they share (a preset
off the lock point), and its change since the first comparison is the loop's correction:

    D[k] = (e_lag[k] − e_lead[k]) − (e_lag[0] − e_lead[0])
    step_err_pct = max over k of |D_model[k] − D_runs[k]| / max over k of |D_runs[k]| · 100

A factor of 2 in loop gain reads about 50%. The model must start at its own lock point, because
the transistor loop's preset comes from its own probe and held run. The reference buffer is
outside the loop, and in the runs it still settles from the power-up and from the bench's moves of
the reference source: at slow, /31, its delay falls by 13.3 ps over the ten comparisons of the
late run and by 12.2 ps in the early one. The runs' difference therefore moves by 1.10 ps that
the loop did not correct, and the model on a perfect grid read it as a gap.
`model.compare.step_compare` compares a single trace against its first error on a perfect grid,
and the loop bench uses it for its whole run on transistors (`make lock-whole`).

The runs' difference, read at the PFD's inputs, is the VCO's correction plus what the edge delays
on the way to the PFD do in the two runs. At slow, /31, taken apart offline from the records of a
loop bench run by hand on this version (schematic with the extracted pfdcp; each fb edge traced
back to its tank edge as the model bench's divider delay is, each ref edge against its source's):

| part of D_runs at the tenth comparison | ps |
|---|---|
| the VCO's phase: the tank's edge before fb, against the reference source | −32.47 |
| the reference buffer's delay, source to ref | +1.10 |
| the divider's delay, tank to fb | +0.26 |
| D_runs | −31.11 |

The model corrects −36.26 ps there, so step_err_pct is 16.54%, largest at the tenth comparison.
The divider's part is all in the retimer's stage from clk4 to fb, whose load is the PFD's fb
input: fb's edge comes 1.9 to 2.7 ps later once ref no longer rises with it (the two inputs couple
by 2.15 fF in the drawn cell), a further 1.4 ps later once the PFD is released from hold, and
0.68 ps later in the early run than in the late one at the first comparison, 0.41 ps at the
tenth. The model's fixed t_div does not follow it; at typ and fast the part is under 0.1 ps.
What remains is the loop's own: the model corrects more than the transistors at every corner
(signoff/pending gives the figures and the lead). The transistor loop also locks 4 to 8 mV above
the model's own lock point, because its VCO runs about 5 MHz slower after tens of nanoseconds
than in the table's 1.7 ns runs.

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
- The divider's deck at slow gives its edges since the divider's redesign, so the model bench
  prints jitter_ps there. A stated figure can still be passed in instead
  (`measure_sources(..., divider=(sigma, reason))`), and the record and plot then name it.

doc/phase_noise.png shows the phase noise by source at slow, /32, from the steps of `make
noise-plot` on this version: `scripts/noise_plot.py measure` into build/noise/slow with the loop
of the model bench's slow run at its landing point (band 6, vctrl 0.7227 V; fc 2.46 MHz, 62.4°),
then `scripts/noise_plot.py plot`. The script runs the PFD from its schematic, where the model
bench runs the extracted cell (92 fs for the PFD, 0.407 ps in all).

| source | fs rms | share of the variance |
|---|---|---|
| reference buffer (2.00 ps an edge) | 294 | 55% |
| VCO (L(1 MHz) −95.4 dBc/Hz, FOM 175.3 dB) | 206 | 27% |
| pump | 161 | 17% |
| filter resistor | 50 | 2% |
| divider and retimer (0.14 ps an edge) | 20 | 0.3% |
| PFD (schematic) | 19 | 0.2% |
| total | 397 | |

The model bench estimates jitter at slow only, the corner of the jitter row.
