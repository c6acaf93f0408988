# Design failures: symptom, cause, fix

Each entry is a failure met while designing, with the run that showed it. Figures are from the
schematic (transistors) unless an entry says otherwise.

## Loop bench and the swaps from behavioural blocks to transistors

- **Behavioural loop: the phase error grew from 260 ps to ±1 ns before settling.** Cause: the
  reference's first edge came 260 ps before a feedback edge, but the PFD had already seen an
  earlier feedback edge (dn set, no reference yet), so it read the start as the feedback leading by
  1.74 ns and drove the wrong way. Fix: the bench places the reference's first edge 155–210 ps
  after a feedback edge (the feedback leads), which the PFD and the pairing read the same way.
- **Behavioural loop: ngspice crashed (segmentation fault) on any `.ic`.** Cause: the bias
  stand-in's ideal currents drove pins that other stand-ins left open (floating nodes). Fix: the
  stand-in gives each pin a 100 kΩ path to ground.
- **Behavioural loop: the phase integrator's node sat at 1e26 V at the operating point.** Cause:
  an integrator has no DC solution; its 1e15 Ω leak turned the constant current into that voltage.
  Fix: the deck presets the integrator's node to zero with `.ic`.
- **Loop bench run time.** Symptom: 3.1 ms a time step with only refbuf, both div4 and outbuf on
  transistors (the rest behavioural), 25 minutes for 0.6 µs. Cause: each PSP MOS costs about
  11 µs and each npn13G2 (with self-heating) or rppd about 10 µs a Newton iteration, at 3.7
  iterations a step; the two div4 (40 MOS) cost as much as all the rest of that deck. Tolerances
  (reltol 2e-3, abstol 1e-10, vntol 1e-5) saved under 15%. Fix in progress: fewer devices in each
  block, a start error near 170 ps and 0.52 µs simulated.

## Blocks

### vco (vco bench, typ unless named)
- **Tank far too fast: 25–28 GHz with a 0.5 nH coil.** Cause: at 0.5 nH the tank needs about
  400 fF a side, twice the bank, varactor and tail current of the plan. Fix: a 1.0 nH coil, which
  reaches 14.5–17.2 GHz with a 1.2 mA tail, and a 35 fF fixed capacitor.
- **Band 0 barely oscillating (0.24 V against 1.4 V in band 7).** Cause: the bank's plates rested
  at the 0.62 V ladder foot, leaving an on switch 0.58 V of gate drive. Fix: plates rest at 0 V
  when the capacitor is in, 0.5 V when it is out.
- **Drift of 211 MHz at fixed band and vctrl from −40 to 125 °C (limit 40 MHz, F9).** Cause: not
  the varactor: heating one group of devices at a time gave −127 MHz from the pair (its collector
  current's phase moves 5.4°), −43 MHz from the load followers, −15 MHz from the MOS. Fix: an
  rhigh section (TC −2300 ppm/K) at the ladder's foot makes the taps fall slightly faster than the
  threshold and cancels the tank's own drift: 15.3 / 20.4 / 3.7 MHz at typ / slow / fast.
- **Kvco spread 23.9% at slow (band 7), goal ±10%: not fixed.** Cause: the same compensation moves
  the varactors' transitions down at 125 °C, so the top of the window loses slope. Re-weighting the
  sub-varactors moved the miss between slow and fast, or took the fast corner's largest terminal
  voltage to 1.309–1.324 V; the voltage margin was kept. A fix needs more sub-varactors or a wider
  tap spacing.

### refbuf, div4, outbuf (refbuf and outbuf benches)
- **outbuf transient aborted ("temperature limiting function received NaN").** Cause: an
  npn13G2 with Nx = 22; the model holds to Nx = 10 (its substrate capacitance, 23 fF − 1.5 fF·Nx,
  turns negative above Nx ≈ 15). Fix: tails split into devices of Nx ≤ 10.
- **outbuf swing 221 mV at slow (≥ 300 mV).** Cause: the tails ran at 2.5× the reference's
  current density and their base currents came out of the 100 µA bias, so they lost 15–23% at
  slow. Fix: every tail at the reference's density, and a follower that supplies the base currents
  from a second reference fed by a 1:4 sg13_hv_pmos mirror.
- **outbuf swing limited by the second stage saturating.** Cause: its bases sat near vcc while
  its collectors swung below them. Fix: a 0.54 V common-mode shift in the first stage's loads
  (360 Ω) and 190 Ω output loads: 280 → 334 mV at slow.
- **outbuf bias mirror saturated at slow.** Cause: the hv pmos diode at W/L = 4/1 needed 2.2 V of
  gate drive. Fix: W/L = 40/1.
- **outbuf stage-2 tail of six Nx = 10 units: 385 mV at slow but 23.8 mW at fast (≤ 25 mW).**
  Fix: five units, which keep at least 10% of margin on both the swing and the power.
- **refbuf edges too slow: 73 ps at typ with three small inverters, 61 ps at slow after upsizing.**
  Fix: four tapered inverters: 39 ps at slow.
- **refbuf: at start-up with a square input, the first inverter's input reaches 1.83 V** while the
  coupling capacitor charges (in steady state 1.27 V at fast). Not fixed yet (L8 in the review
  table).

### bias, cp, pfd, lf (bias and pumpcheck benches)
- **Pump dn current grew 9% from vctrl 0.3 to 0.6 V.** Cause: DIBL in the lv nmos at L = 1 µm.
  Fix: wide-swing cascodes on every source, reference and DAC branch.
- **dn about 12% above up after the cascodes.** Cause: the two nmos mirror devices had different
  finger widths (narrow-width effect). Fix: 1 µm and 2 µm unit fingers, ratios by finger count,
  and a one-finger trim.
- **The cascode bias came out at 0.06 V.** Cause: its bias diode was far too narrow. Fix: resized.
- **PFD reset pulse 510 ps.** Cause: weak gates driving the switches' load, and too large an RC.
  Fix: reset from nor of the flip-flops' internal nodes, a light first output inverter, wider
  pull-ups.
- **icp_ref settled at 8.6 µA in a transient start-up** though the operating point was right.
  Cause: the bandgap core has a false state in its resistors alone, which the nmos start-up sensor
  read as running. Fix: an npn copy of the core's transistor as the sensor.
- **The beta multiplier took 2.8 µs to start at slow and −40 °C.** Cause: weak start-up injectors
  (0.45/4 µm). Fix: 1/1 µm: about 1.0 µs from the start of the supply ramp.
- **Net pump charge −10 fC a cycle with ref and fb in phase (−14.8 slow, −6.8 fast): a static
  offset of about 28 ps at typ.** Cause: both PFD output chains were three stages, so the pmos
  steering pair had its both-off gap when it closed and the nmos pair when it opened; in the nmos
  pair's gap the dn source pulled its node down and vctrl refilled it, so dn started about 40 ps
  early in effect (found by splitting vctrl per switch in a debug copy). Fix: the ref side is two
  stages and the fb side three, so both pairs switch in the same order: +0.47 / −1.62 / +1.22 fC,
  a static offset of −2.0 / +5.7 / −5.5 ps at typ / slow / fast (pumpcheck).
- **PFD reset pulse 75 ps at fast or 150 ps at slow (window 80–150 ps).** Cause: gate delay alone
  spreads 1.94:1 from fast to slow, wider than the window's 1.875:1. Fix: a faster three-gate loop
  plus an rppd in the reset nor's pull-up, which adds about 20 ps that moves ±8% over the corners:
  109 / 144 / 85 ps.
- **Narrower steering switches (8/6 µm, 4/3 µm) raised the mismatch at vctrl = vdd − 0.3 V at slow
  to −2.6% and −7.9%.** Cause: the cascodes lose headroom. Fix: kept 16/12 µm.
- **Reset stage as nor(y, rst): runt up pulses (0.7 V peak) and −26 fC in phase.** Cause: the
  series-pmos stage is too slow for the switches' gate load. Fix: dropped.

### divider chain (divider bench)
- **Chain operating point fails ("timestep too small").** Cause: a TSPC chain has no unique
  operating point. Fix in the divider bench: vdd ramps over 50 ps with vcc on.
- **The tank source forward-biased the input followers (self-heating NaN) while vcc ramped.** Fix:
  vcc steady from the start.
- **First cml2cmos (AC-coupled inverters, cross-coupled) latched, leaving clk4 stuck.** Cause: CMOS
  gains too little at 4 GHz here (fanout-of-4 delay 79 ps at typ, 109 ps at slow). Fix: an npn
  pair with 1.0 V swing before the coupling, then 4/2 and 12/6 µm inverters.
- **A DC-coupled cml2cmos (two emitter followers into the inverters) left the first inverter's
  output mostly high or mostly low at 4 GHz** for a 0.1 V shift of its input's centre (typ and
  slow). Cause: the 0.6 V swing was centred by Vbe drops. Fix: dropped for the AC coupling into an
  inverter held at its switching point.
- **cml2cmos with its tail as an Nx = 1 unit at m = 10 printed the VBIC self-heating NaN warning
  at its operating point** (this block alone). Cause not separated. Fix: one Nx = 10 device over
  one rppd ten units wide.
- **With cml2cmos's first inverter driving a 12/6 µm output inverter, clk4 reached only 1.0 V of
  1.14 V at slow.** Fix: a 6/3 µm inverter between them and a 16/8 µm output inverter.
- **TSPC charge sharing in stage 1 made cells 4–5 miscount at long clock phases.** Fix: the clocked
  pmos next to the output node.
- **The retimer sampled on clk4's falling edge, where its input changes (4.6% margin).** Fix: the
  rising edge: 40% at typ.
- **cmos2cml put 1.33 V across a thin-oxide device at fast** (off switches' drains floated to
  1.54 V). Fix: each level is now a common-base npn13G2 whose emitter a CMOS gate pulls, so no
  MOS terminal leaves 0..vdd.
- **/31 counted 35 at typ (31 at fast).** Cause: the F5 return loop (cell 2 → cml2cmos → cell 3 →
  cmos2cml → cell 2 modin) took 321 ps at typ (cml2cmos 110–130, cell 3 clock to modout 130–145,
  cmos2cml 60–70 ps), more than a 4 GHz period, so cell 2 took the modulus a period late; the
  AC-coupled cml2cmos also shrank clk4's high phase to about 90 ps in /31.
- **At slow the chain did not divide: clk4 reached 0.88 V of 1.14 V and cell 3 toggled only up to
  3.63 GHz with an ideal clock** (it runs at 4.03 GHz; the divider's named risk).
- **Cell 3's toggle limit at slow: 3.63 GHz.** Cause: the path clk → q → qb → x2. At 1/1 µm qb
  fell 77 ps after q, and the second flip-flop sampled a stale qb. Fix: qb's inverter at 3/2 µm,
  q's pull-up at 3.5 µm and x2 resized: 4.37 GHz, still short of the 4.8 GHz target (a
  fanout-of-4 delay is about 109 ps there). At 4.5 GHz q's pull-down stack no longer takes q below
  about 0.4 V within the clock's high half, and widening that stack loaded y1 and the clock and
  lowered the limit to 4.0 GHz. Not fixed.
- **In the whole PLL, bias and the divider chain had no operating point** ("temperature limiting
  function received NaN", trouble at the bias core's npn): it converged with cmos2cml's bias pin
  fed by a resistor instead of the bias block's hv pmos source.

### Whole-loop runs
- **A 0.6 µs loop run (VCO, bias, filter, refbuf, div4, outbuf on transistors) stopped at 431 ns:
  "temperature limiting function received NaN", time step too small at the bias block's start-up
  sensor npn.** Cause: that sensor sits saturated at a few µA, and the npn13G2 model's
  self-heating node diverged there. Fix: `selft=0` on that one device (its self-heating is nil).
- **The whole PLL had no operating point** ("temperature limiting function received NaN", gmin
  and source stepping failed; en and sel32 came out NaN). Found by removing one divider cell at a
  time: with TSPC cell 4 removed it converged. Cause: a chain of TSPC cells has no unique operating
  point. Fix in the loop bench: the operating point is taken with vdd at 0 (vcc, en and the
  control inputs on their own sources, so the bias block runs), and vdd rises over 50 ps.
- **lock_typ, attempt 1: the ten-cycle transistor run found no feedback edge** near the first
  reference edge (first edge at 3 ns). Cause: the divider's AC-coupled level shifter (cml2cmos,
  96 fF against 50 kΩ) needs about 5 ns after vdd comes up before the chain divides (first regular
  feedback edge at 8.65 ns, /31, typ).
- **lock_typ, attempt 2: first reference edge at 8 ns: counts right (31 every period, /31 typ),
  but vctrl collapsed from 0.54 to 0.04 V before the first comparison and the pump's charge read
  the wrong way.** Cause: the supply's rise gives the feedback one spurious edge at 0.18 ns, which
  sets dn; with no reference edge until 8.7 ns, dn drains the filter for 8 ns. (Presetting the
  level shifter's node to vdd/2 instead, as the divider bench does, left the chain not dividing
  within 6.5 ns.)
- **lock_typ, attempt 3: loop_open held until 6.5 ns (pump off, vctrl on the ladder), first edge
  from 7.1 ns: counts 31 and 32 in every period at typ and fast, errors held within −37 to −65 ps,
  but the pump's net charge over the ten cycles is +20 to +58 fC (up) with the feedback leading,
  the wrong sign; at typ /32 the phase set's short run held only one feedback edge (the chain started at 9.3 ns), which the bench read as a divider that does not divide.** Cause
  (not yet separated): the pump's and the ladder's recovery after loop_open is released puts more
  charge into the filter over the ten cycles than the 40 ps dn pulses take out. Not fixed: the
  settling run's 13.0 / 5.8 ps (typ), 1.3 / 13.7 ps (slow), 13.8 / 14.3 ps (fast) stay unprinted as
  phase_err_ps, and lock_typ and lock_corners are pending. Next: two ten-cycle runs from +80 and
  −80 ps, judged on the difference of their charges, with the loop closed well before the window.
- **lock_typ, attempt 4 (a variant of the loop bench run by hand at typ, not the committed one):
  two ten-cycle runs a ratio, started with the feedback lagging and leading by 80 ps next to the
  divider's first real edge, the correction judged on the difference of their pump charges.** The
  difference has the right sign for both ratios (/31: +111.4 against +53.9 fC; /32: +116.5 against
  +0.5 fC), so the charge that reads the wrong way in attempt 3 is common to both runs (the pump's
  and the ladder's recovery after loop_open). /32 counted 32 in all 18 periods; /31 counted 32 in
  the second period of each run (the chain's first swallow after start-up) and 31 in the others.
  Ten-cycle runs: 18.4–20.6 ms a step, 537–539 s. Next: land this variant with the ten-cycle window
  started once the chain has settled (loop_open released later), then take lock_typ off pending.
- **lock_typ, attempt 5: the PFD held in reset (hold) and the pump running into its replica
  while the loop is open, loop_open low through the run, hold released half a reference period
  before the first comparison.** Held runs at typ count 31 and 32 from the chain's first period,
  and the runs from +80 and −80 ps correct with the right sign each (/31: +136 and −131 fC; /32:
  +86 and −174 fC). Three things showed up and were mended:
  - *vctrl stepped +18 mV (/31) and +29 mV (/32) in the first 0.3 ns* and relaxed into C1 over
    tens of ns, so the held run's frequency drifted. Cause: the PFD's and the pump's outputs
    glitch while vdd rises from 0 at the start of the run (about 50 fC). Fix in the loop bench:
    a held run measures the step, and vctrl is preset below its target by it.
  - *The held transistor run sat 7.6–7.8 MHz off the probe's lock point.* Cause: the probe (VCO,
    divider and output buffer alone, vctrl through 4.6 kΩ) and the whole loop differ slightly.
    Fix: vctrl is preset again from the held run, and each ten-cycle run measures its frequency
    error before the release (0.2–1.0 MHz). The re-preset also moves the feedback edges, by the
    new frequency over the time since the start, and the release is placed by the moved edge.
  - *The first comparison's net width missed the start error by 19–30 ps on up − dn and by
    10–11 ps on the flip-flop outputs.* Causes: the output buffers shorten a narrow pulse (the
    reset pulse, about 92 ps) more than a wide one, so up − dn grows about 1.1× the error (also
    in the pumpcheck decks with ideal sources: +98 ps at +80 ps); and the feedback's edge (50 ps
    20–80% from the retimer's 3/1.5 µm output, or from the fitted divider's comparator) against
    the reference's 30 ps from refbuf made the PFD's fb side 10–12 ps slower (fb to yf 51–55 ps,
    ref to yr 40–47 ps). Fix: the retimer's output is 8/4 µm like refbuf's, the fitted divider's
    edge matches it, and the check is made on the flip-flops' outputs, with up − dn printed
    beside it.
