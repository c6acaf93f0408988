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

- **vco bench at slow, on the VCO in its place: a run failed on a singular matrix.** Cause: at
  slow the operating point of every loaded run misses Newton from its `.nodeset` and goes through
  dynamic and then true gmin stepping, and one stepping met a singular matrix at a ladder
  resistor's internal node (xv.xrb2) before it completed. The bench counted only a dynamic gmin or
  source stepping as a recovery. Fix: a true gmin stepping that completes counts too, and at slow
  the decks skip the plain Newton attempt (`noopiter`), which took the corner from 222 to 187 s
  of CPU with the same figures.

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
- **refbuf: at start-up with a square input, the first inverter's input reached 1.83 V** while the
  coupling capacitor charged (in steady state 1.27 V at fast), and 1.89 V at fast after a square
  stopped low for 200 ns and resumed (−0.58 V after a stop high). Cause: with AC coupling and
  self-bias the gate follows the input's history, and the whole input swing reached it. This entry
  first read "not fixed yet". Fix: a capacitive divider (0.43 pF in series, 0.54 pF to vss) passes
  0.44 of the swing to the self-biased first inverter, which keeps the gate within 0.019–1.151 V
  at fast once the supply is up (refbuf bench, every run).
- **refbuf: a replica bias for the first gate let it wander 70 mV and take over 70 ns to settle.**
  Cause: the replica's output resistance (about 7 kΩ) was close to the bias resistor's. Fix:
  inverter 1 self-biased through 20 kΩ.
- **refbuf: a pull-down that set the no-input level skewed the 0.3 Vpp sine's duty to 42%.**
  Cause: it held the gate 12 mV off the threshold against a 67 mV amplitude. Fix: a latch
  resistor from the second inverter's output back to the gate, whose offset follows the output.
- **refbuf: the latch resistor at 300 kΩ did not latch at slow** (gate, b and c all at 0.584 V,
  static_stopped 0). Cause: the loop gain was below 1. Fix: 60 kΩ.
- **refbuf: later stages reached 1.32–1.36 V at fast** (the old chain, then the driver once the
  divider was in, and 1.357 V with two more fanout-1 stages). Cause: a stage's gate-drain
  capacitance kicks its output past the rail while the holding device is still on. Fix: a weaker
  inverter 3 (1.25/2.0 µm) into a 5/10 µm driver: 1.308 V at fast.
- **refbuf: a 50 kΩ self-bias for more gain on the sine left the square's duty at 40% for 100 ns
  after a start at slow** (resume_ok 0). Cause: its 50 ns time constant. Fix: 20 kΩ, with the
  gain from L = 0.18 µm in inverters 1 and 2.
- **div4: thin-oxide stress 1.405 / 1.317 / 1.486 V at typ / slow / fast** (refbuf bench,
  div4_lv_stress_v, the TSPC twisted ring). Cause: when clk fell with y2 at vdd, the stack node
  under it was kicked to −0.23 V. Fix: a Johnson ring of two static master-slave flip-flops with
  transmission gates. With clk_d one inverter behind clk_n a storage node floated between its two
  gates and reached 1.373 V at fast, so clk_d goes through an always-on pass pair instead. Longer
  devices made it worse (up to 1.377 V). Minimum-width flip-flops gave 1.304 V, and 1.321 V
  driven from the retimer, whose output dips before it rises. An rhigh input filter (about 9 kΩ)
  removes the dip: 1.243 / 1.182 / 1.300 V.
- **div4 in TSPC could not be brought within 1.32 V.** With a 10 kΩ rhigh input filter it still
  reached 1.473 V at fast, with the stage-2 clocked nmos at minimum width 1.472 V, and with every
  device at minimum width and MOS capacitors on the dynamic nodes 1.313 V but a period of 3.71 ns
  in place of 8 ns. Cause: d rising while clk is high kicks the floating pmos stack node, and the
  capacitors that stop it slow the minimum stages below 500 MHz. Fix: div4 is a static
  master-slave Johnson ring (review row B3).
- **The retimer reaches 1.499 V at fast** (refbuf bench's retimer-driven deck, stack device xm7,
  node n1 at −0.245 V). Twenty TSPC variants were run: a clock filter, the clocked nmos moved or
  narrowed and MOS capacitors on n1, x and qb gave 1.311 V at fast, but the chain then gave no fb
  edge at typ. Not fixed (review row B4, signoff/pending).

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

### PFD and pump (pump bench)
- **Static error +13.6 ps at slow /32 with the PFD as it was** (pump bench, nominal run), and
  +28 ps in the loop's settling run. Cause: the PFD opened the up side's idle switch one inverter
  before it closed the output switch. In that gap (about 75 ps at slow) the up source charged its
  drain node by about 90 mV, and near vdd − 0.3 V the pmos cascode left saturation and lost part
  of the charge. The switches' thresholds also follow vctrl, so the pulse widths moved with vctrl
  (+72 ps/V at slow). Fix: each side drives its output switch and its idle switch from one signal
  and a copy delayed by about 0.5 kΩ into 50 fF (make before break at both edges), so each pulse
  end is the midpoint of two complementary edges: +1.1 / +5.8 ps at slow, at most 5.8 ps nominal
  at every corner.
- **Reordering the old PFD's inverter chains so the output switch closes first** gave up to
  +21 ps at typ and reversed the slope between corners. Break-before-make at both edges made
  pulses narrower than the delays, so the pump never switched near lock. Neither kept.
- **A first make-before-break drive with about 1 kΩ delays left the idle switches on near
  lock.** Cause: the and/nand window (pulse width less the delay) was too short for their gates
  to swing. Fix: about 0.5 kΩ delays and a 3 µm pull-down that trims the dn pulse to the up pulse.
- **The pump bench stopped at one reference edge at slow** ("time step too small" at the bias
  block's start-up sensor npn, after "temperature limiting function received NaN" at the
  operating point), with trap or gear and with other tolerances. Fix: a maximum step of 1.5 ps
  (2 ps failed). With the present bias block the bench runs at 5 ps: the 20 samples and the
  nominal run at typ, slow and fast all ran (`signoff sim signoff/newtxpll.toml pump --corner
  C`), the offset of zero charge within 0.12 ps and the gain within 0.6% of the 1.5 ps runs at
  typ and slow, and 3 sigma at typ −24.24 ps against −24.30 ps; the bench's 63 runs take about
  720 CPU-s against 2,100.
- **The VCO at rest as the vctrl load gave a singular matrix at its reference npn's internal
  base.** Fix: the bench cuts the varactor network behind vctrl out of the vco cell and ties the
  tank ends to vcc.
- **The charge a cycle moved by 0.3–0.6 fC in the first cycle after a 40 ps offset step.** Cause:
  a one-sided pulse moves the replica node by I·t / 1 pF, and the replica buffer takes about 10 ns
  to pull it back. Fix: steps of ±15 ps, each held two cycles, the second measured.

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
  1.14 V at slow.** Fix: a 6/3 µm inverter between them and a 16/8 µm output inverter (since
  changed to 8/4 and 20/10 µm with the coupled node biased from vcc, below).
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
  lowered the limit to 4.0 GHz. Not fixed. The pull-down stack is now 2.5 µm and the output
  inverter 4/2 µm, and the divider bench measures the limit both with the ideal pulse and with
  the real cml2cmos clock (below).
- **The F5 margin printed −251.5 ps at fast beside a right count.** Cause: cmos2cml drives only
  mod_n and modin_p rests at vcc, so modin_p − modin_n rests at 0 V and its zero crossings were
  noise (about 14 in each idle clk4 period at fast). Fix: the bench judges r2n against cell 2's
  own vref, sampled at cell 2's own clock pair: 96.0 ps at fast, 98.6 ps at typ.
- **The level shifter needed about 5 ns after vdd rose before the chain divided.** Cause: the
  coupled node was biased from inverter 1's own output, which is 0 V at the operating point. Fix:
  the node is biased from vcc (150 and 49 kΩ, 0.245·vcc), which is up there.
- **/31 counted 35 in every period at typ with a 0.6 ns level-shifter bias.** Cause: the /31
  pattern's 300 ps long phase moved the coupled node and left a 34 ps clk4 low pulse that cell 3
  missed. Fix: the bias from vcc through about 37 kΩ (3.8 ns with the coupling capacitor).
- **Cell 4 missed its swallow from 4.6 GHz at slow (ideal clock).** Cause: cell 3's 2/1 µm output
  inverter, which is cell 4's clock. Fix: 4/2 µm.
- **The retimer's clock wire load was counted twice** (3.5 fF on clk and 1.5 fF more under its
  internal nodes). Fix: the 1.5 fF removed.
- **Slow: clk4's duty drifts from 80% to 64% over 10 ns and the chain does not divide**
  (`make bench B=divider CORNER=slow`). Cause: the CMOS inverters run at their bandwidth limit at
  slow (fanout-of-4 delay 89 ps against 64 ps at typ), so the coupled node's start offset of about
  50 mV moves the duty by tens of percent. Driven from an ideal 1 V square, each inverter roughly
  doubled a duty error at 4 GHz. More or larger inverters, a differential or DC-coupled level
  shifter and a passive duty loop did not fix it (the passive loop held the duty at 47–49% on a
  regular clock but broke /31 at typ). Not fixed (L4).
- **Slow: cells 3 and 4 count 8 instead of 7 under the real clock at 4.0 GHz.** Cause: q rises more
  than 110 ps after the clock edge, x2 reaches only 0.61 V by the next one, and m stays set a
  second cycle. With 50 ps clock edges the ideal-pulse test fails at 4.0 GHz too. Variants of q's
  pull-up, y1, qb, x2 and a local clock buffer each broke the modulus hand-over between cells 3
  and 4. Not fixed (L4).
- **A level shifter with its pair at 0.8 mA stopped the typ chain run at 3.09 ns** ("Timestep too
  small" at the bias block's start-up sensor xqs), as did a toggle deck with a 1 mA tail. Not
  fixed: a level shifter drawing more than the 0.5 mA tail from ib_c2c needs that sensor made
  robust first, or a reference of its own.
- **In the whole PLL, bias and the divider chain had no operating point** ("temperature limiting
  function received NaN", trouble at the bias core's npn): it converged with cmos2cml's bias pin
  fed by a resistor instead of the bias block's hv pmos source.

- **Slow: the chain still did not divide (the review of every corner: /31 counted 43–89, /32 9–34;
  cell 3 toggled to 3.59 GHz on the real clock, 4.00 on an ideal pulse).** Cause: the plan's
  4.8 GHz for cell 3 at slow is beyond this kit (a fanout-of-4 delay is 109 ps there), and in
  cell 3's first stages the series pmos let x2 reach only 0.61 V within a clock half. Fix: the
  budget became a count of 31 and 32 in every period up to 1.05 times the VCO's highest
  frequency at each corner (cell 3 at 4.33 GHz at slow); x1 and x2 of every TSPC cell are ratioed
  (one clocked pmos from vdd against the nmos network), and cell 3 is its own leaf,
  div23_tspc_fast, with wider stages: cell 3 toggles to 4.77 GHz at slow on the real clock (4.91
  on a pulse), 6.50 at typ and 7.75 at fast.
- **The trial chain with ratioed first stages counted 28 for /31 at slow** (the review's lead, /32
  right). Cause: the modulus return (cell 2 → cml2cmos → cell 3 → cmos2cml → cell 2's modin) took
  524 ps against its 124–372 ps window: cell 3's modout went through one more gate, and cmos2cml's
  inverter drove the common-base switch's emitter through 2.1 kΩ. Fix: cell 3 gives its mb
  straight to cmos2cml, whose switch is now a pmos on mb in the npn's emitter with the cascode
  base one vbe above vdd (so no MOS terminal leaves 0..vdd), and cell 3's mb stage is wider: the
  return takes 195–200 ps at typ, 259–261 ps at slow and 145–148 ps at fast, with 83, 70 and 29 ps
  of margin.
- **Slow: clk4's duty drifted from 99% to 43% over 20 ns.** Cause: cml2cmos biased its first
  inverter at 0.245·vcc from a divider, not at that inverter's switching point, and three
  inverters at their bandwidth multiplied the error. Fix: a 30 kΩ rhigh from the shifter's output
  back to its coupled node (three inversions round) holds the duty where it is one half, with
  the pair's tail at 1 mA and a 1 kΩ load (cn's time constant halved), 150 fF coupling and the
  inverters at 6/3, 14/7 and 32/16 µm for 30 ps edges at slow: the duty is 50.1–51.0% at typ,
  49.9–50.9% at slow and 50.7–51.1% at fast, settled 6.2, 6.7 and 5.2 ns after vdd rises.
- **The retimer's stage-2 data nmos (xm7) saw 1.499 V at fast.** Cause: its source node n1 floated
  while clk was low and the clocked foot's charge kicked it to −0.245 V. Fix: a 0.5 µm nmos on d
  holds n1 at vss while d is high; with d low, xm7 is on and ties n1 to the precharged y. The
  largest voltage across xm7 is now under the retimer's other devices'. Not fixed with it: the
  stage-1 clocked pmos (xm4) reaches 1.49 V (typ) to 1.54 V (fast) from bulk to drain, because x
  is kicked below vss, and the retimer's setup and hold margin at fast is 21.2% of its period
  against the 25% budget (28.9% at typ, 28.8% at slow).
- **The divider bench's thin-oxide probe, new with this version, finds every TSPC cell and
  cml2cmos over 1.32 V** (the review's row B4 had left cells 3 to 5 unprobed): cell 3 1.54 / 1.44
  / 1.61 V (typ / slow / fast, the ratioed x1's clocked pmos from source to drain, or x2's stack
  nmos), cells 4 and 5 1.37–1.58 V, cmos2cml's pmos 1.23–1.39 V, the retimer 1.32–1.54 V, and
  cml2cmos's first pmos 1.70–1.77 V from source to gate within 0.2 ns of vdd's rise, which the
  bench ramps in 10 ps. Not fixed: the dynamic nodes are kicked past the rails by the clock's
  gate-drain charge, as in the old div4 (review row B3), and no variant was tried in this version
  (signoff/pending, divider_overstress).

- **Five fixed-seed mismatch samples at slow** (`SEED=N scripts/devrun slow build/divider/slow_seedN
  "bias div23_cml cml2cmos cmos2cml div23_tspc div23_tspc_fast retime" .venv/bin/python
  benches/divider.py`, N = 1 to 5, on this version's divider):

  | sample | VCO limit | /31, /32 at 15.5 and 16.0 GHz | /31, /32 at 1.05 × the limit | cell 3 limit | return margin | clk4 duty | largest lv voltage |
  |---|---|---|---|---|---|---|---|
  | 1 | 16.53 GHz | 31, 32 | 31, 32 at 17.35 GHz | 4.78 GHz | 71.8 ps | 49.6–50.6% | 1.72 V |
  | 2 | 16.39 GHz | 31, 32 | **/31 9.84 and 29.16**, /32 32 at 17.21 GHz | 4.61 GHz | not printed | not printed | 1.72 V |
  | 3 | 16.48 GHz | 31, 32 | 31, 32 at 17.30 GHz | 4.66 GHz | 68.6 ps | 50.7–53.0% | 1.98 V |
  | 4 | 16.37 GHz | 31, 32 | 31, 32 at 17.19 GHz | 4.48 GHz | 71.6 ps | 50.2–51.6% | 1.90 V |
  | 5 | **stopped** | not printed | not printed | not printed | not printed | not printed | not printed |

  Two misses, not fixed (signoff/pending, divider_mismatch). Sample 2: at the swallow, clk4's
  periods read 4, 4, 4, 7.42, 3.62, 3.78, 3.94 VCO cycles, so cml2cmos passes one short pulse of
  cell 2 as a runt that no later stage sees, and cell 3 and the return loop then count a wrong
  pattern (cell 3's own limit, 4.61 GHz, is above the 4.30 GHz it needs there). Sample 5: the
  VCO-limit deck's operating point met a singular matrix at a band resistor's internal node and
  the "temperature limiting function received NaN" before gmin stepping converged; the bench
  counts a singular matrix as a failed run unless a stepping completes straight after it, so it
  stopped before the chain's runs were read. The sample-3 and -4 overstress (1.98 and 1.90 V) is
  cml2cmos's first pmos at power-up, as in the nominal run (divider_overstress).

- **Slow transistors at −40 °C: /31 did not divide** (`make crossings`, the divider bench on the
  tank stand-in). At 1.14 / 2.375 V /31 counted 72–75 at 15.5 GHz and 73–77 at 16.0 GHz, and fb
  rose too seldom to count at 17.34 GHz, where /32 did too. At 1.26 / 2.625 V /31 counted 10.5
  and 20.5 by turns at 16.0 GHz and 47 at 17.37 GHz. Cell 2's output was right. Cause: the pair's
  tail follows ib_c2c, which falls at −40 °C, so cn swung only 0.73 V. With slow, cold thresholds
  an inverter barely conducts at its switching point (46 µA through the first inverter with its
  input on its output, against 238 µA at typ), so the inverters followed only the part of a's
  swing well past both thresholds. After the swallow's long phase the feedback resistor's
  current and the slow inverters left clk4 high or gave it runts, which cell 3 missed. Attempts
  on scratch copies of the chain deck: a replica inverter biasing the coupled node (it took over
  20 ns to settle), a larger coupling capacitor (slower start-up), a larger first or second
  inverter alone, a 1.6 kΩ load (0.64 V forward across the pair's base-collector junction at
  slow), an rhigh load (it held the swing but lengthened cn's time constant, and /31 still
  miscounted at 16.0 GHz), an rppd feedback resistor (faster start-up at −40 °C, but more
  current after the long phase, and /31 counted 35 at 17.34 GHz). Fix: the reference's
  degeneration in rhigh against rppd at the tails, so their current rises at −40 °C, a 1.5 mA tail
  into 0.76 kΩ, and a 9/4.5 µm first inverter: 31 and 32 in every period at both crossings and
  every corner (figures in doc/benches.md). The toggle deck on the real clock then needed 100
  gmin steps for its operating point at slow_cold_low.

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
- **The model's step against the typ settling trace missed by 22–24% of the step (limit 20%).**
  Cause: the first comparison (−170 ps) moved −118 fC where Icp·175 ps is 25 fC, and the next
  cycles gave an effective 220, 155 and 145 µA, because hold was released about 10 ns after vdd
  rose while the bias block was still starting (the pump's current is 3.4× at 10 ns and settles
  by about 50 ns at typ). Fix: the loop bench releases hold no earlier than 60 ns after vdd rises
  in its fitted runs and 32 ns in its transistor runs.

- **The held transistor run drifted 7–10 MHz after its preset had read within 2 MHz at 5 ns**
  (typ, the loop bench's first form on ngspice's shared library). Cause: without the fitted runs
  before it, the transistor run started with vctrl at its target, and the power-up step (+11 mV
  at /31, +20 mV at /32) shared itself with C1 over about 12 ns. Fix: a first 0.45 ns of the run
  reads the step and every preset is set below its target by it, with C1 at the target; the
  frequency error is estimated for the charge shared between C2 and C1.
- **The ten-cycle runs started at +105 and −53 ps instead of ±80 ps** (typ). Cause: refbuf's delay
  was taken as the median over every reference edge from 4 ns, while refbuf's self-bias still
  settles (20 kΩ into about 1 pF): 270 ps against 244 ps over the last edges. Fix: the delay is
  read from the last three reference edges before the fork, after any move of the source.
- **The reference was not moved into phase at 16 ns** ("the last feedback periods count [31, 31,
  30]" at /31, "the last periods ... are not regular" at /32, typ). Cause: the chain's timing
  still settles after its start at about 9 ns. Fix: the coarse move comes at 22 ns and allows a
  5% spread of the feedback period; the fork's ±80 ps moves are placed from the regular periods.
- **The settling runs took twice their time with div4 on transistors** (3.9 against 1.7 ms a
  step at typ, 220 s a ratio). Fix: each div4 in the settling run is its clock input's
  capacitance, measured at the corner as the charge a transistor div4 draws on a rising edge
  (7.0 fF at typ).
- **The loop bench oversubscribed the machine in CI** (the review of every corner: each ten-cycle
  run 890–970 s inside CI against about 140 s alone). Cause: signoff runs as many benches at once
  as the machine has cores, and the loop bench ran four decks of its own beside them. Fix: every
  simulator run of every bench first takes a slot of a machine-wide pool with one slot a core
  (pllmeas/cores.py); the loop bench's transistor runs share their power-up (the held run goes on
  in forked copies for the ten-cycle runs), which halves their simulated time.

### model against the ten-cycle runs
Figures are step_err_pct at typ for /31 and /32 (limit 20%), from the ten-cycle transistor runs
of one loop bench run and the model's figures, compared offline with `pair_compare`.
- **The model corrected the pair's difference 30% (/31) and 44% (/32) more than the transistors
  (−17.2 against −13.2 ps, −18.0 against −12.5 ps over ten comparisons), a cycle ahead of
  them.** Cause: the VCO follows vctrl through its varactor feeds (19 kΩ into 30–55 fF), a lag
  the model did not have. Fitted to the runs themselves (the VCO's zero crossings against the
  model's tuning spline driven by the run's vctrl), the lag reads 0.95–1.05 ns with the spline's
  slope within 3%. Fix, attempt 1: a tuning node behind a first-order lag that loads vctrl, in
  the time model and the linear loop, measured on the VCO at each landing point (0.94 and 0.99 ns,
  0.39 and 0.37 pF at typ). 20.5% and 32.1% with the lag alone, 15.7% and 27.2% with its load.
- **/32 stayed at 27%.** Cause: its tuning table came from the vco bench's stand-in loads and
  ideal 200 µA, which put the tank 8–18 MHz high, so the model locked at 0.711 V where the
  table's Kvco (1.04 GHz/V) is 8% above its value at the transistors' 0.736 V (band 4 flattens
  there). Fix, attempt 2: the table from the VCO with divider cell 1, the output buffer, the
  serializer's input and the bias block, the charge curve at the new landing vctrl, and each
  ratio's own divider delay: 17.1% and 17.3%. The loop bench's probe reads Kvco 0.965 and
  0.997 GHz/V from a quadratic through points 200 mV apart; the table's spline gives 1.028 and
  0.959 at the model's lock points. The transistor loop still locks 4–8 mV above the model, its
  VCO about 5 MHz slower after tens of ns than in the table's 1.7 ns runs.
- **The transistors' charge reached vctrl about 0.2 ns later than the model's.** Cause: the
  PFD's flip-flops and the switch drivers take 200 ps (ref to upb) and 230 ps (fb to dn) in the
  loop; the model turned the pump on at the input edges. Fix, attempt 3: a PFD delay t_pfd in
  both forms, measured in the in-phase pump run (212 ps at typ): 15.0% and 15.1%.
- **The transistor runs' pump gave 4–8% less charge a comparison than the curve from the third
  comparison on.** Neither cause named first explains it: the curve at the transistors' lock
  vctrl instead of the model's moves the pair's charge difference by 1%, and 60 ps edges on the
  pump run's inputs instead of 30 ps by under 1%. Cause: the pump's charge a comparison settles
  over about four comparisons from the start of a run (at +60 ps: 13.90, 13.37, 13.06, 12.92,
  then 12.81 fC), and the curve was read in the second and third. Fix, attempt 4: comparisons 1
  to 3 are measured and their geometric settling extrapolated (within 0.03 fC of a 7-comparison
  run): 11.7% and 10.1% (model bench at typ, build/model-typ-new).
- **Ending the pump's run at 6.35 to 6.45 ns, just before its fourth comparison, failed on a time
  step too small in the bias block's sensing npn (xqs), in the ±15 ps runs at 2 ps steps.** A run
  that steps the lateness through the curve in one deck failed the same way at 16.7 ns. Fix: each
  run ends 0.55 ns after a comparison. The sequence in one deck was not kept either, because the
  pump's charge remembers the lateness before (−7.93 fC at −60 ps after −170 ps, −8.24 settled).
- **The first full run of these decks took 605 s of CPU at typ (beside other runs), over the
  model bench's 9 minutes.** Cause: the VCO with cell 1 and the bias block costs four times the
  stand-in's point even with its operating point seeded by `.nodeset` (cell 1's latches otherwise
  take about 2,600 iterations to converge), and /31 got its own divider run. Fix: every band at
  four points instead of five (the landing bands at nine), the port's run to 5.5 ns instead of
  6.5 ns, and the divider's runs to 17 ns instead of 19 ns: 530 s, with the pump's runs at 2 ps
  steps three comparisons long. Not kept: the divider's delay read from 7 ns with its settling
  extrapolated, because at slow the chain gave one or two feedback edges by 14 ns.
- **Slow /31 read 20.41% (limit 20%) once cml2cmos ran its tails at 1.5 mA, against 19.68%
  before (CI on 37651c4 and on 13e5acb).** Cause: not the loop. Taken apart from the ten-cycle
  runs' records (loop bench at slow by hand, this cml2cmos and the earlier one side by side), the
  VCO's own correction of the pair is −32.47 against −32.45 ps. The pair's errors are read at the
  PFD's inputs, and two edge delays on the way there differ between the late and the early run:
  the divider's, tank to fb, whose difference moved by +0.26 ps over the ten comparisons (+0.12
  ps with the earlier cml2cmos), all in the retimer's clk4-to-fb stage; and the reference
  buffer's, still settling from the power-up and the reference source's moves, +1.10 ps (+1.03).
  The model's reference was a perfect grid, so both read as gaps. Fix: the model's reference
  edges are each run's own (pair_compare's ref_lag and ref_lead): 16.54% and 22.74% (/31, /32)
  at slow, 13.14% and 18.21% at typ, 12.44% and 13.39% at fast, from the same runs. The
  divider's part stays in the figure (0.8% at slow /31).

## Model, noise and logic benches

### model (model bench)
- **The loop's bandwidth read 7.8–9.9 MHz against the 3–6 MHz window** (old filter, codes 5 and
  4, typ and slow), where the hand estimate had given 4.8–5.1 MHz. Cause: the PFD and pump give
  1.6–2.6 times the DC pump current as charge per second of error near lock (the PFD's timing
  gain near zero is about 1.3, and the pump's edges add about 1.25×). Fix: the model uses the
  measured charge-against-error curve, and the filter and code were chosen from it (L7).
- **The filter and code were chosen twice.** Cause: the PFD's output drive changed under the first
  choice, and code 4 then gave 3.93–5.99 MHz (fast /32 at 5.994). Fix: the same filter at code 2
  for both ratios, checked at every corner.
- **The divider delay deck found one feedback edge.** Cause: it counted from 3 ns, and the old
  level shifter needed about 5 ns to settle. Fix: the trace starts at 12 ns.
- **The model bench broke when the divider bench's deck function changed its signature.** Fix:
  the model bench writes its own divider deck.
- **Started at the loop bench's preset vctrl, the model began 9 MHz off its own lock point and
  missed the trace by 31%.** Cause: the loop bench's probe has the real tank loads and the vco
  bench's table does not. Fix: each is compared at its own lock point.
- **The reset pulse read from v(up) failed once up became the idle switch's drive.** Fix: the reset
  pulse is the output switches' on-time (upb low and dn high).
- **A fast model run stopped in the divider deck** ("Timestep too small" at the bias block's
  start-up npn xqs, 4 ns in) while the divider's cells were being changed. Rerun, it passed, and
  it passes at 1.25 and 1 ps steps. Not changed.

### noise (vconoise bench and the jitter estimate)
- **The VCO's phase noise at 1 MHz was two thirds FM from its tuning ladder** (vconoise at typ:
  −97.0 dBc/Hz of −95.2, fom_db 174.6 against the 176 dB stretch). Cause: the 1 pF tap filters
  left the ladder's thermal and flicker noise (about 16 kΩ at t4) on the varactor gates. Fix: tap
  filters of 10 pF (82 µm squares).
- **The VCO's figure of merit read up to 3 dB too high** (177.24–177.44 dB, meeting the 176 dB
  stretch row). Cause: the ISF formula divided the one-sided, ISF-weighted current density by
  4·q_max²·Δω², the convention of the worked example its only test came from, so an ideal Q = 10
  tank read 199.85 dB against the 196.8 dB ceiling (F_eff −3 dB). Fix: 2·q_max²·Δω², which gives
  the ideal tank Leeson's −109.72 dBc/Hz at 1 MHz, and a test of that tank. The device-noise part
  of the VCO's estimate doubled: vconoise reads 175.11–175.27 dB (stretch missed), and the VCO's
  share of the jitter at slow went from 130 and 158 fs to 170 and 205 fs (/31, /32).
- **The kick response paired crossings one apart** (every offset read near π). Cause: the kicked
  copy's first crossing in the record fell on the other side of the record's start. Fix: each
  kicked crossing is paired with the nearest reference crossing of the same direction, and a pair
  over a quarter period apart is refused.
- **The device-noise parse read nothing for some devices.** Cause: ngspice names a device's
  sources with spaces and prints the contributions in V/√Hz. Fix: only each device's total is
  read and squared, and the devices must add up to the total within 2%.
- **The first ISF read 1.52 rms, twice the expected size.** Cause: q_max took twice the
  differential swing. Fix: q_max = C_node·A_diff, so an ideal tank's −sin gives 0.707.
- **The divider's edge-jitter deck had no operating point at slow** ("temperature limiting function
  received NaN"). Fix: the bias pins from 100 and 50 µA sources, and the retimer's own supply
  rising 20 ps after the operating point.
- **A retimer node that sagged before its edge read a 233 ps ramp**, which raised the stage's
  figure. Fix: the ramp is at most twice a straight ramp at the crossing's slew.
- **The plot's filter run wrote numbers into its header.** Cause: wrdata without wr_vecnames. Fix:
  the deck sets wr_singlescale and wr_vecnames.
- **Jitter at slow with the pump's DC current as the loop's gain put fc at 1.48 MHz** against
  3.9–4.3 MHz from the model bench. Fix: the plot's run takes the model bench's fitted parameters.
- **jitter_ps is not measured at slow.** Cause: in the divider's edge-jitter deck cml2cmos's second
  inverter swings only −0.02 to 0.49 V at 4 GHz, so no feedback edge comes. Fixed with the divider's redesign (the
  divider chain, above): the model bench prints jitter_ps at slow, 0.379 and 0.351 ps (by hand).

- **`make noise-plot` read 0.362 ps at slow /32 against the model bench's 0.351 ps, from the same
  noise sources.** Cause: the script took the loop at the vconoise probe's lock point (band 6,
  0.649 V, Kvco 0.90 GHz/V, bench loads), not at the model bench's landing point (0.7227 V, Kvco
  0.70 GHz/V with the real loads), so its loop was wider. Fix: the script finds the landing band
  and vctrl from the model bench's tuning table as the model bench does; it now reads 0.351 ps.

- **CI on 3e6b6ef: the model bench at slow ran past its 20 minutes and was stopped, so jitter,
  bandwidth, phase_margin and lock_time had no value at slow and the lf_r_half fault could not be
  judged.** Cause: with its decks eight at once (and the loop bench's fit likewise, through the
  same module) the loop benches' long transistor runs held most of the machine's slots, and the
  model bench's decks waited: its fit and cold starts ended 1,145 s after it started, against
  about 250 s alone. Fix: the model bench's decks four at once again, as in CI on 0e02b0c (671 s
  there), and its time-out at 30 minutes. CI on 1573aca: the model bench at slow took 656 s
  wall, and CI 27.6 min and 199.1 core-minutes.
- **A clean-clone CI on 23a69b8 stopped in its first second, at apt-get ("Package 'magic' has no
  installation candidate"), on a machine that had every package.** Cause: the check for
  libngspice piped `ldconfig -p` into `grep -q` under pipefail, and grep's early exit can kill
  ldconfig with SIGPIPE, which read as a missing library. Fix: grep reads the whole list, in
  .ci/run and in the Makefile's setup.
- **CI on 364e6fe failed in 72.6 minutes: spec:phase_margin failed, so the lf_r_half fault could not
  be judged.** The part of the log kept names no corner. Cause, as far as it can be read: the
  machine now takes about 2.2 times the CPU time it took a day before (the vco bench of 56eabca at
  typ, 251 CPU-s against 113 recorded), and in CI on 37651c4 the model bench at slow already took 26
  of its 30 minutes, its decks waiting for slots behind the loop benches, which took 38-47 of their
  60. 364e6fe let the vconoise bench run 40 minutes beside them instead of being stopped at 20. Fix:
  time-outs of 60 minutes for the model bench and 90 for the loop bench. CI on 3f439a3: green in 71.4
  min, the model bench at slow 1,846 s wall (30.8 minutes).

### control logic (logic bench)
- **The sel32, reference-off and register cases read "locked" right after a restarting write.**
  Cause: the bench polled the state sampled before the write took effect, and with the reference
  stopped the clk_ref4 domain keeps its last state. Fix: each case waits for the state to leave
  LOCKED before it waits for lock again.
- **The search's settle was shorter than 0.1 µs** (72 ns between the band's change and the
  window). Cause: the count lags the Gray pair's sample by three clk_ref4 cycles and the band
  output by one. Fix: the settle timer runs 17 cycles, CLOSE 14.
- **With the band override set, a reference loss or a loss of lock went back to the search**,
  which would measure the override band in every compare and could set cal_fail. Fix: one reopen
  path in seq, which goes to CLOSE on the written band when the override is set.
- **A copy of the tree could not import `benches` under cocotb.** Cause: cocotb_tools.runner hands
  its own sys.path to the simulator as PYTHONPATH, overriding extra_env. Fix: runner.py puts the
  tree's root on sys.path itself.
- **The lock detector's fault patch applied with fuzz 2** after a comment in its context was
  reworded. Fix: the patch was regenerated and applies with `patch -F0`.

## Layout of the PFD and pump (pfdcp)

- **rppd missing from the extracted layout** (0 in the layout, 2 in the pump's schematic). Cause:
  Magic writes no EXTBlock (111/0), and marking the head poly alone is not enough because the body
  comes out only as PolyRes (128/0). Fix: layout/extblock.py covers PolyRes and the poly that
  touches it, grown by 0.18 µm, after Magic writes the GDS.
- **Rppd.c, 144 errors (SalBlock to contact)** when EXTBlock was drawn as the bounding box of each
  resistor cell's pSD and SalBlock. Fix: the PolyRes-based marking above.
- **Metal1 width errors at the ends of the pump's pmos rows.** Cause: the tie row's metal1 began
  0.1 µm inside its tap, so a dummy's end strip left a 0.14 µm step. Fix: the tie metal1 spans the
  whole group.
- **dnb also drove an nmos and a pmos gate, and dfo matched nothing.** Cause: the fb side's column
  plan, mirrored from the ref side, gave its output inverter the nand's net. Fix: the fb column
  and the inverter's gates on dfo.
- **V1.a at the PFD's rppd ends (6).** Cause: a via1 drawn over the generator's own via1 merged into
  a cut that was no 0.19 µm square. Fix: only a metal2 pad and via2 on the resistors' terminals.
- **Reset pulse 187/181 ps at typical on the first extraction** (151/138 ps on the schematic with
  estimated loads). Cause: 0.4 µm tracks and columns 0.22 µm apart, and the ref, fb and hold tracks
  beside the reset loop. Fix: 0.2 µm lines with pads only at vias (−23 ps), the inputs in their own
  channel and the rppd ends turned so rst and urd take the short side (−5 ps). The drawn PFD
  still gives 163/149 ps at typical against 151/138 ps on the schematic.
- **Generated cells written under a path name, with duplicate definitions in the GDS.** Cause: the
  label reader saved each generated cell into another folder. Fix: it saves into the working
  folder, where the script runs.
- **A rerun drew over the previous run's cell** ("key D not known"). Cause: Magic loaded the stale
  .mag from the working folder. Fix: `make layout` draws in a fresh build/layout.
- **With the replica's bias diode three times wider, LVS found dn shorted to vdd and vss, and
  DRC two M3.b spacings at the cell's right edge.** Cause: the wider replica row pushed the PFD
  8 um right, over the metal4 supply columns that the switch drives' jogs cross. Fix: the supply
  columns stand right of both the pump and the PFD.
- **M2.e at the PFD's reset pmos xm16 and xm18: their two 0.4 µm metal2 straps 0.22 µm apart
  over 1.93 µm**, against 0.24 µm beside a line wider than 0.39 µm, at (175.095, 75.710) and
  (182.425, 75.710); signoff's DRC passed the cell. Cause: the second strap lay one column pitch
  (0.62 µm) from the first, and the kit's deck pairs each metal with its own wide part with
  shielding on, so it never pairs two separate lines. Fix: the second strap 0.64 µm from the
  first, and `make widespace` (layout/widespace.py) checks the wide-line rules without shielding.

### pump_offset at the window's ends (pumpcell bench)
- **The zero-charge lead is −42.7 / −0.8 / +31.2 ps at vctrl 0.3 V / mid / vdd − 0.3 V at slow, and
  −51.4 / −8.2 / +0.8 ps at fast, on the schematic** (the extracted block gives up to +79.3 ps).
  The sources' DC currents agree within 1.8%. Cause, found at slow with current sensors on every
  switch: the PFD keeps both switches of a side on for 60–80 ps at one end of each pulse, and in
  that overlap the source's current divides between vctrl and vrep, which sits +21 mV from vctrl
  at 0.3 V and −36 mV at vdd − 0.3 V (each half of the replica buffer has that offset alone; the
  nmos half's input keeps only 0.1 V across it at the top). At 0.3 V the idle nmos switch's
  reopening in mid-pulse also draws the dn charge from the source instead of vctrl. With an
  ideal vrep the net charge at 0.3 V falls from +5.90 to +2.93 fC a cycle. Not fixed; three
  attempts, schematic, offsets at lo / mid / hi:
  1. Replica buffer at L = 2 µm, narrow inputs and wide loads (xmni 4/2, xmpl 32/2 ng 8, xmpi
     8/2 ng 2, xmnl 16/2 ng 4): slow −38.9 / −0.9 / +12.8, fast −42.3 / −7.2 / −3.2 ps. The
     buffer's DC offset only falls to +19.1 / −19.5 mV.
  2. Attempt 1 with the nmos steering switches at 6 µm (ng 2): slow −13.4 / +8.6 / +20.2, fast
     −12.7 / +0.5 / +0.4, typ −15.5 / +3.1 / +3.0 ps, but the DC mismatch at 0.3 V rises to 2.23%
     at slow (2% budget).
  3. Attempt 2 with the pmos steering switches at 12 µm (ng 3): slow −13.7 / +10.0 / +24.2, fast
     −15.0 / +0.8 / +1.3 ps.
  Halving the make-before-break resistors left the charge unchanged, because most of the overlap
  is the extra gate of the nor-plus-inverter path. The next step is in the PFD: reopen the idle
  switch at the pulse's end, or give both outputs of a side the same number of gates.

### the PFD's complementary drive and the replica amplifier (pumpcell bench)
Schematic unless named; the drive drawn and extracted (commits d5259e4 to 93fe055) is the fourth
below. Those circuits were taken back out of the product in the commit after 93fe055 (last
note of this section).
- **Transmission-gate splitter behind two or more inverters: timing gain 1.3–2.4, growing as the
  pulses shortened.** Cause: the split nodes had 85–150 ps edges that had not settled inside a
  110 ps pulse. Fix: the split is taken straight from the flip-flop's output, two gates from the
  switches.
- **Deeper chains with p/n = 2 shrank the on-times by about 40 ps and amplified the lead 1.5–6.9
  times.** Cause: the kit's pmos is about 2.9 times weaker per µm than its nmos, so the stages
  were unbalanced. Dropped.
- **Cross-coupled nor and nand pairs on the switch gates left the idle gates half switched.**
  Cause: their window is the pulse less two gate delays. Dropped.
- **Outputs set by the flip-flops and cleared by a buffered common reset reached a timing gain of
  1.03 only with 290–370 ps pulses (1.1–1.2 at 150–215 ps).** Cause: the heavily loaded reset
  path. Dropped, as was a nand reset on separate inverters (170 ps reset loop at typ).
- **Equal final-inverter widths gave +5.8 ps at typ and +11.4 ps at fast with vrep held at
  vctrl.** Cause: the pmos and nmos pairs inject unequal charge. Fix: xm11r at 5 µm and xm14f at
  3.5 µm lengthen up by 3–10 ps, which centres the lead (schematic −5.6 to +8.7 ps with the new
  replica).
- **The model bench stopped on the new cell: "steps ... do not shrink by a steady ratio".**
  Cause: the replica amplifier rings, so a comparison's charge alternates by up to 0.3 fC at
  ±170 ps before it settles, and the settling test took only shrinking steps of one sign. Fix:
  a ringing sequence is extrapolated too, and a charge counts as settled within 0.05 fC or 1%.
- **Extracted, the zero-charge lead drifts 11–16 ps across the window** (−6.1 / −18.9 / −21.8 ps
  at slow against −2.3 / −4.9 / −5.6 on the schematic), and the up pulse's lead over dn falls
  from 6.8 to 3.9 ps at typ. Not fixed: a trim of the widths moves every corner alike, so it
  cannot centre them all (pending). At slow, taking one group of extracted capacitors out at a
  time gives −2.4 / −11.1 / −12.7 ps without the PFD's inner nets, −5.9 / −11.3 / −12.1 without
  pu and nd (81 fF on nd, which climbs from the dn cascodes two bands below the switches, against
  48 fF on pu) and −3.8 / −17.3 / −19.2 without the four drive nets. The two PFD halves match
  within about 1 fF net by net, so the next attempt is the pump's plan: the nmos switches next
  to the dn cascodes.
- **Layout of the new PFD: upb shorted to cr, and metal1 and metal2 spacing errors.** Cause: two
  neighbouring devices shared a column at their boundary. Fix: each device's columns lie inside
  its own span, joined through channel tracks. The hold inverter took one more column (M1.b
  beside the footer's gate).
- **dn and dnb carried 3.7 fF more than up and upb** (the PFD 20 µm right of the switch inputs).
  Fix: a gap before the switches centres the PFD over them (8.4–8.8 fF each); the lead moved by
  less than 2 ps.

- **With the replica's bias row widened, the extracted zero-charge lead at slow moved from
  -6.1 / -18.9 / -21.8 to -9.4 / -26.9 / -37.6 ps (lo / mid / hi; typ to +2.3 / -10.5 / -14.7).**
  Cause: the PFD stands 8 um right of the switches' centre, as before the gap that centred it
  (the drive wiring of dn and dnb against up and upb). Not fixed (pending, pump_offset).
- **On the extracted cell the pump bench under mismatch found no zero at slow samples 2, 10 and
  12 (charge falling against offset: -7.7, -45.7, -64.4 uA) and a singular operating point at the
  replica's compensation node (xcp_oz) at fast sample 12; the samples that ran give -45.5 to
  -11.0 ps at slow.** Seen so far: the nominal slow /31 charge stays within 0.15 fC from -14.7
  to +0.2 ps, a flat stretch beside the lead; why mismatch turns the slope negative is not yet
  traced. Not fixed (pending, static_phase_error).

- **The extracted zero-charge lead at slow stayed at -9.4 / -26.9 / -37.6 ps while the
  schematic held within 10 ps.** Fix, found by trials on the extracted cell (pumpcell by hand):
  the precharge pmos (xm1r, xm1f) at 2 um, which also gave the first comparison after hold's
  release its right sign at slow, then the switches' turn-on edges driven hard: dn and dnb
  pull-ups 32 um, up and upb pull-downs 30 um, xm11r 4.5 um, and the reset rppd 1.6 um long to
  keep the reset delay in its window. Extracted +3.4 / -0.2 / -1.9 (typ), +1.0 / -4.7 / -7.2
  (slow) and +5.9 / +4.3 / +1.4 ps (fast); the cell grew to 17,774 um2.
- **With that drive, the loop bench at slow printed no row.** Two causes, each traced in the
  run's log and in scratch decks of the PFD and pump alone:
  - The settling run's first comparison (-172.5 ps) read -184.7 ps on the flip-flops' outputs
    (10 ps allowed). The flip-flop that fires second left reset 7.1 ps before the other, because
    the heavier switch drive hangs on yr and yf, and ref's 20-80% edge (51 ps from refbuf) against
    fb's 44 ps made the ref flip-flop fall 4.6 ps later. Ideal edges gave the reset asymmetry as
    -9.9 / +7.4 ps at -172 / +91 ps (schematic, slow). A 32 um output pmos halved it, but then
    the pumpcell bench's lag run at slow lost its first feedback edge, 0.45 ns after hold's
    release, because the 2 um precharge stack could not lift 40 um of gate on xr in time. Fix:
    the output pmos at 24 um (-5.9 / +4.2 ps), refbuf's driver at 12.5 / 6.25 um with its third
    inverter scaled alike, and the retimer's output at 7 / 3.5 um. The edges are now 47 and
    45 ps at slow, and the first comparisons read within 7.1 ps of their errors.
  - The /32 lag run counted 32 32 33 32 32 32 32 32 31 VCO cycles a feedback period, with no jump
    in its phase error. fb's edge came 2.5 ps from a tank crossing (the divider's 310 ps is 4.96
    VCO cycles), so a few fs of jitter moved that cycle between periods. Fix: the count's windows
    are moved half a cycle off the crossings (pllmeas.cycles_per_period), and a swallowed cycle
    still shows.

### benches moved onto pfdcp
- **The held transient that replaced the forced up and dn states read 0 A in its up window.**
  Cause: a ref edge 0.2 ns after the hold's release came while reset was still falling. Fix: the
  first edge 0.7 ns after the release.
- **v(dn) read a constant.** Cause: a measure named dn replaced the node's vector. Fix: the
  measures are prefixed held_.
- **"timestep too small" at the dn edge of the held run on the extracted cell.** Fix: gear with a
  100 ps maximum step, which also cut that run from 3.7 min to 15 s with the same currents.
- **The model bench ran past its 20 minutes on the extracted cell** (618 MOS fingers and 567
  capacitors; about 70 s for each of its 14 PFD runs). Fix: the benches simulate Magic's netlist with
  like fingers merged into one device each (layout/merge_fingers.py), 95 MOS and every capacitor.

### the filter on the extracted pump (model and loop benches)
- **With the filter scaled for the extracted cell's lower gain (R x1.85 to 4.2 kohm, C1 33.2 pF,
  C2 0.81 pF) the model bench met 3-6 MHz and 55 deg at every corner (4.885-5.826 MHz, 60.2 deg
  or more), but the loop bench at typ printed no row: "the held run's frequency is +13.91 MHz
  off after 3 presets" (/31; +14.61 MHz at /32).** With the filter as it was, the loop bench on
  the new extracted pfdcp still stopped at typ ("+5.87 MHz off after 2 presets", /31), where
  the probe at 5 ns had found the preset within 2 MHz. The product went back to the circuits of
  27d4ed7 for one CI run (95df0de) while this was traced. Cause: the replica amplifier's bias
  diode charged the 1.4 pF of gates on pb (xmpo's mostly) from 20 uA, so the amplifier settled
  only 35-40 ns after power-up, and meanwhile the tails of its input pairs swung by 0.7 V and
  pulled vctrl through their gate capacitance: +8 mV on 5.52 pF at 15-25 ns with the loop held,
  the same with the oscillator and divider fitted (held fitted run, extracted cell, typ), and
  none with the old replica buffer. The held run's frequency was read over 24-30 ns, inside that
  transient. Fix: pb at 3x ib_cp (xmnpb 12 um, xmppb 24 um), which settles the amplifier within
  20 ns at typ and fast, and the loop bench holds vctrl at its preset through a bench switch
  until T_CLAMP, as the product's logic keeps the loop open through start-up.
- **With the clamp released at 20 ns, the slow corner's /31 held run still ended 7.83 MHz off.**
  Cause: at slow the amplifier's tails settle only by 28 ns, and 8 uA ran through the clamp at
  its release (vctrl fell 10 mV on 0.72 pF; a run held to 42 ns shows under 0.5 uA from 28 ns).
  Fix: T_CLAMP at 28 ns.
- **At slow, the /31 early ten-cycle run stopped with "Timestep too small" (1.6e-24 s, in the bias
  block's npn) at 53.899 ns, its own end.** Cause: ngspice reached the pause point and could not
  step past it; every comparison of the run was already written. Fix: a pause counts as reached
  within 1 fs, an error there is noted in the run's log, and a further resume still fails.

### lock points found by the pump bench
- **Once each mismatch sample found its own lock point, /32 at typ landed in band 5 at 0.47-0.51 V
  in 9 of 20 samples, and the static error's mean - 3 sigma at typ went from -30.8 to -34.9 ps
  (the samples' spe_32 from -27.4 ... -8.8 to -27.4 ... +3.7 ps, extracted pfdcp).** Cause: at the
  ladder tap 16 GHz lies 23 MHz below the midpoint of bands 4 and 5 (15.869 and 16.177 GHz,
  nominal), and at the tap the samples' bands 0 and 7 run 14 and 21 MHz slower on average, with
  a sigma of 26 and 39 MHz, so the logic's nearer band is 5 in about half of them. There the
  pump works 0.25 V lower in its window, where its lead is smaller. Not fixed: where 16 GHz falls
  in the bank at typ.
- **At slow the pump bench stopped in 6 of 20 mismatch samples at the loaded VCO's decks
  ("singular matrix" at xv.vb, at an npn's internal emitter, or at xob.cm1).** Cause: at slow,
  nominal too, every run of the model bench's loaded VCO reaches its operating point only by true
  gmin stepping (the plain and the dynamic gmin steps fail, "temperature limiting function
  received NaN"), and under mismatch that stepping can meet a singular matrix before it
  completes, which the bench reads as a failed run. Fix: 1 Tohm from every node to ground in the
  pump bench's VCO decks; the probes of sample 8 moved by under 1 kHz. The stepping itself costs
  about 3 s of CPU a run at slow and is not fixed.
- **With the switches driven hard, the model on the extracted cell gave 5.80-6.71 MHz at typ and
  6.75-7.14 MHz at fast, over the 6 MHz limit.** Cause: the timing gain near lock rose from
  1.03-1.26 to 1.25-1.42. Fix: the filter chosen again with scripts/loop_choice.py, R 3.10 kohm
  (rppd 11.85 um), C1 three 94.4 um squares (40.2 pF) and C2 20.4 um (0.63 pF), which gives
  3.471-5.587 MHz and 62.2 deg or more (CI on 9356b19). With C1 kept at 30.9 pF the best choice
  left 0.1-0.2 MHz to the limits and 1-2 deg of phase margin.
