# Benches

Every bench is a Python script in `benches/` that writes plain ngspice decks (or, for the logic,
runs Icarus through cocotb), measures the records with `pllmeas` or `model`, and prints its
figures on stdout as `name = number`, with comment lines that start with `#`. Per-run detail
goes to stderr. A bench exits non-zero when a simulation fails or a record is cut short, and a
figure it cannot measure is left unprinted, so its row reads "not measured" rather than passing.

The sign-off benches (vco, loop, model, pump, vconoise, logic) are listed in
`signoff/newtxpll.toml` and run through signoff, which writes the corner's models, temperature and
supplies to `$SIGNOFF_HEADER` and the cells to `$SIGNOFF_NETLIST`:

    signoff sim signoff/newtxpll.toml BENCH --corner typ|slow|fast --out build/BENCH/CORNER

The block benches (divider, refbuf, bias, pumpcheck, outbuf) have no rows of their own and are
run by hand in the same environment with the cells named in the Makefile:

    make bench B=BENCH CORNER=typ|slow|fast

which writes `build/BENCH/CORNER`. Every figure below is from the schematic (transistors, kit
models, estimated wire loads) unless it is marked as a model figure. None is from an extracted
layout, and none of the noiseless runs gives random jitter.

## vco

The VCO runs in its place (cells bias, vco, coil, div23_cml and outbuf), as the model bench places
it (`vco_lines` in benches/model.py, imported): the bias block feeds ib_vco, and the tank carries divider cell 1
(dividing by 2, its outputs on a stand-in for cell 2's input followers) and the output buffer
into the serializer's input (`benches/serdes_load.sp`). The VCO and its coil have supplies of
their own, so that its power leaves out the bias block and the loads. vctrl is driven from a DC
source through 2.25 kΩ (the filter resistor). Every band runs at four of the nine vctrl points
from 0.3 V to vdd − 0.3 V (the 1st, 4th, 6th and 9th, the model bench's points), and band 4 at
mid-window is run at the corner's temperature, −40 and 125 °C for the drift. Each run starts
from the loaded VCO's operating point (`.nodeset`), is kicked, settles by 0.8 ns and is read
over the next 0.9 ns in 1.1 ps steps. The frequency is the least-squares fit of the rising zero
crossings of the differential tank voltage. Two ngspice processes each hold half the runs in
one deck. A corner takes 113 s of CPU at typ, 187 s at slow and 137 s at fast (the VCO with
bench loads and an ideal 200 µA took 94, 99 and 101 s). At slow no run's operating point
converges by plain Newton from its `.nodeset`, so the decks go straight to gmin stepping there
(`noopiter`), which still costs about 2 s a run.

Every band must rise with vctrl, so the window's ends bound it, and the bench fails otherwise.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency over every band and vctrl |
| overlap_pct | least overlap of adjacent bands, in % of the narrower band |
| kvco_b0_ghz_v … kvco_b7_ghz_v | chord Kvco across the middle point of the window (4th to 6th point), per band |
| kvco_spread_pct | largest spread of the three chord Kvco values between the four points, over the bands (the whole window, so it reads well above a spread over the landing zone) |
| drift_mhz | frequency spread of band 4 at mid-window over −40 °C, the corner's temperature and 125 °C, the bias block's drift included |
| power_mw | VCO power from vcc and vdd at band 4, mid-window |

The bench also writes `tuning.csv` (band, vctrl, f_ghz) at the measured points in its run
folder, which `make lock` plots as doc/tuning.png. At the four points that both benches measure
its table and the model bench's are the same runs.

Results (schematic, `signoff sim signoff/newtxpll.toml vco --corner C`, with the earlier bench
loads and ideal 200 µA in brackets):

| figure | typ | slow | fast |
|---|---|---|---|
| fmin_ghz | 14.545 (14.550) | 13.964 (13.982) | 15.186 (15.168) |
| fmax_ghz | 17.115 (17.161) | 16.395 (16.487) | 17.856 (17.849) |
| overlap_pct | 43.57 (43.65) | 30.55 (31.65) | 52.11 (52.02) |
| kvco_b4_ghz_v | 1.115 (1.127) | 0.976 (1.017) | 1.203 (1.198) |
| drift_mhz | 20.43 (15.20) | 10.54 (20.33) | 6.25 (3.82) |
| power_mw | 3.035 (2.939) | 3.048 (2.622) | 3.221 (3.195) |

## loop

The loop bench is described in doc/loop.md: its start, its runs, its figures and their judgement.
It also compares the model with its ten-cycle transistor runs (step_err_pct, doc/loop.md and
doc/model.md).

## model

The model bench measures each block at the corner from the schematic, fits the sampled loop
model to them (doc/model.md) and prints the loop's figures for both ratios. It runs one ngspice
deck at a time on the corner's header and netlist.

| deck | what it gives |
|---|---|
| model_pump_dc | bias block and pump, steady up and steady down at every code, vctrl held at vdd/2: the DC current of each code |
| model_tap | bias block and pump with loop_open high, the filter on vctrl, 0 and 10 µA into vctrl: the ladder tap's voltage and resistance |
| model_lf | the lf cell alone, an AC current into vctrl, 1 GΩ bias: R, C1 and C2 by a least-squares fit of Y = sC2 + sC1/(1 + sRC1) |
| model_vco_op | the loaded VCO's operating point, whose node voltages start every VCO deck (.nodeset) |
| model_vcoc0–3 | the VCO with its real loads (bias block, divider cell 1 and the output buffer into the serializer's input) at every band and at four of the nine vctrl points from 0.3 V to vdd − 0.3 V (the 1st, 4th, 6th and 9th), in four decks side by side |
| model_vcofK | the landing bands at the other five points (one deck a band) |
| model_pfdN_e | PFD and pump at the ratio's code and landing vctrl, fed by the bias block, feedback late by e = −170, −60, −15, 0, 15, 60 and 170 ps: the net charge a cycle once settled, the reset pulse and the PFD's delay from the in-phase run |
| model_portN | the loaded VCO at the ratio's landing point, vctrl stepped by 40 mV through 50 Ω: the tuning port's lag and charge a volt |
| model_divN | the divider chain and bias block from a tank stand-in at N·fref: each ratio's tank-to-feedback delay, traced edge by edge from 12 ns |
| model_div4_N | the fb div4 clocked by model_divN's fb, replayed from 8 ns by a source: the delay from each rising fb edge after 12 ns to the output edge (q_i or q_q) it causes, averaged over both ratios (t_div4, which the cold start gives both div4s) |
| noise_* , vconoise_* | at slow only (the jitter row's corner): the noise sources of doc/model.md |

The landing band is the band whose tap frequency lies nearest N·fref, as the band search ends, and
the landing vctrl is the root of that band's tuning spline. bw_mhz and pm_deg come from the
linear loop at that point with the pump's small-signal gain at the static error. lock_us comes
from the logic's cold start in Icarus around the time model (logic bench), and jitter_ps from the
noise sources measured by `model/noise.py` at each ratio's landing point, at slow only, the
corner where the specification sets the jitter row. When those sources cannot be measured,
jitter_ps is left unprinted, so the jitter row fails as not measured.
The fitted parameters are written to `params_31.json` and `params_32.json` in the run folder.

| figure | meaning |
|---|---|
| bw_mhz, pm_deg | closed-loop −3 dB bandwidth and phase margin of the sampled loop, once a ratio |
| lock_us | cold start from the register write to lock, model with the logic, once a ratio |
| jitter_ps | integrated jitter at the output, 10 kHz to 100 MHz, an estimate from device noise, once a ratio |
| land_band_N, land_vctrl_N_v, kvco_N_ghz_v | landing band, vctrl and Kvco of ratio N |
| icp_N_ua, icp_gain_N_ua | DC pump current at the ratio's code, and the PFD and pump's charge a second of error at the static error |
| static_err_N_ps, reset_N_ps | zero of the charge curve, and the output switches' on-time in phase |
| bw_margin_N_mhz, pm_margin_N_deg, lock_margin_N_us, jitter_margin_N_ps | distance to the nearer limit (3 and 6 MHz, 55°, 12 µs, 1.5 ps) |
| r_ohm, c1_pf, c2_pf, lf_misfit_pct | the filter as fitted, and the fit's misfit (at most 1%) |
| v_tap_v, r_tap_ohm, t_div_ps, t_div4_ps, fmin_ghz, fmax_ghz, cpu_s | tap, divider delay, fb div4 delay, tuning range and the bench's CPU time |

Results (model fitted to schematic block runs, code 2 for both ratios; CI on 0e02b0c, the same
on ccfa163):

| corner, ratio | bw_mhz | pm_deg | lock_us | jitter_ps (estimate) | band, vctrl (V) | pump gain (µA) | DC Icp (µA) | t_div (ps) |
|---|---|---|---|---|---|---|---|---|
| typ /31 | 4.257 | 60.66 | 6.324 | — | 3, 0.5407 | 241.46 | 120.54 | 235.2 |
| typ /32 | 4.359 | 60.66 | 6.324 | — | 4, 0.7280 | 273.30 | 120.54 | 239.9 |
| slow /31 | 4.013 | 60.68 | 6.324 | 0.3786 | 5, 0.5271 | 199.17 | 107.52 | 305.5 |
| slow /32 | 2.488 | 58.90 | 6.352 | 0.3514 | 6, 0.7227 | 189.21 | 107.52 | 306.6 |
| fast /31 | 5.960 | 60.60 | 6.324 | — | 0, 0.6921 | 377.90 | 134.94 | 186.0 |
| fast /32 | 6.176 | 60.56 | 6.324 | — | 2, 0.6739 | 368.89 | 134.94 | 190.0 |

jitter_ps is estimated at slow only. lock_us is nearly the same everywhere because the
sequencer's timers and lock windows set it, not the loop. The bench took 379 / 689 / 454 s of CPU
at typ / slow / fast in CI on 0e02b0c, the slow run's noise runs about 300 s of it.

## pump

The pump bench finds the static phase error under mismatch and the reference spur. Each deck
holds the bias block (its HBT blocks' pins on resistors near 0.95 V), the PFD, the pump at the
ratio's code with loop_open low, the filter, and the VCO's vctrl load. That load is the VCO's own
varactor network cut out of the vco cell (feeds, varactors, tap ladder, coupling capacitors, wire
loads) with the tank ends tied to vcc, because an oscillating VCO would need 1.25 ps steps. A 0 V
source between the pump and the filter reads the pump's current. vctrl and the filter's C1 node
start at the ratio's lock point, which the run finds first (below). ref and fb are squares with
60 ps edges through 400 Ω, about refbuf's and the retimer's output inverters, and hold is
released 0.5 ns before the first edge. The bench runs
with a 5 ps maximum step: against 1.5 ps, the offset of zero charge moved by at most 0.12 ps and
the gain by 0.6% at typ and slow (`signoff sim ... pump --samples 0`), and every mismatch sample at
every corner ran, in a third of the time (doc/failures.md).

Every run, each mismatch sample too, first finds the lock point of each ratio on the VCO as the
loop loads it: the model bench's VCO deck (bias block, divider cell 1 and the output buffer into
the serializer's input), started from that deck's operating point, with vctrl at the ladder tap
of the model bench's tap deck, where the logic's band search runs. Bands 0 and 7 run at the tap,
and every band's frequency there is read off the line through them in 1/f², since the bank
switches near-equal steps of capacitance; each ratio takes the band nearest N·fref. The line
puts the midpoints between bands within 22 MHz of the model bench's tuning table at every
corner, so where N·fref lies within 25 MHz of one, both bands run at the tap and the nearer
measured one is taken, as the logic's neighbour compare does. vctrl then steps from the band's
frequency at the tap along 1 GHz/V, and after that on the chord of the band's last two runs,
until a run lies within 2 MHz of N·fref; a ratio not there after four runs fails the run. Each
VCO run reads the tank over 0.5–0.9 ns after its kick, within 1 MHz of the model bench's
0.8–1.7 ns window, and the runs of one step share a deck. These decks carry 1 TΩ from every
node to ground (rshunt), because under mismatch at slow the operating point needs true gmin
stepping and can meet a singular matrix on its way. The log gives, for each ratio, the bands
measured at the tap, the band taken and whether its frequency was measured or read off the line,
each run of the secant and the frequency left. The VCO decks differ from the pump's decks, so
under mismatch they draw other devices of the same sample.

After one warm-up cycle at zero offset, fb is offset by −15 ps and then +15 ps, each for two
cycles with the second measured, and the static error is the zero of the line through the two
(offset, net charge a cycle) points, measured at the PFD's pins. A run fails when the line's
residue exceeds 5% of the charge span or its slope is under 50 µA, which would mean a dead zone
or a pump that never switches. When the zero lies beyond ±15 ps a second deck searches ±15 ps
around it. The decks of one sample differ only in source values and initial conditions, so they
draw the same mismatch devices (tests/test_pumpbench_mismatch.py). Both ratios run side by side.

The spur is measured in the nominal run at slow only. The second deck adds four cycles at the
found offset, and V1 is the 500 MHz component of vctrl at the VCO pin over two whole cycles,
fitted with an offset and a straight drift. Kvco is the chord of two runs of the loaded VCO at the
lock band, ±50 mV about the lock point. The spur is 20·log10(Kvco·V1 / (2·fref)).

| figure | meaning |
|---|---|
| lock_band_N, lock_vctrl_N_v | the lock point of ratio N found in the run (schematic VCO) |
| lock_error_N_mhz | the VCO's frequency at that point less N·fref |
| spe_31_ps, spe_32_ps | static error, fb − ref at zero net charge (positive when fb lags) |
| spe_ps | the one of the two farther from zero (the judged value of each sample) |
| gain_31_ua, gain_32_ua | slope of the net charge against the offset |
| ripple_N_uv, kvco_N_ghz_per_v, spur_N_dbc | V1, Kvco and the spur of ratio N (slow, nominal run) |
| spur_dbc | the worse ratio's spur |

Results (schematic, `signoff sim signoff/newtxpll.toml pump --corner C --samples 20 -j 1 --out
build/pump/C`, seeds 1 to 20, codes 5 for /31 and 4 for /32):

| corner | nominal spe /31, /32 (ps) | row value, mean ∓ 3σ (ps) | gain /31, /32 (µA, nominal) |
|---|---|---|---|
| typ | −5.55, −3.19 | −18.47 / +10.62 | 251, 259 |
| slow | +1.10, +5.77 | −14.28 / +25.23 | 226, 220 |
| fast | −4.01, −4.95 | −14.33 / +6.42 | 350, 332 |

The spur at slow is −87.55 dBc (/32, V1 60.2 µV, Kvco 0.696 GHz/V) and −94.82 dBc (/31). These
runs were made before the default code became 2 for both ratios, and the bench has not been rerun
at code 2. A corner takes 265–309 s of CPU with `-j 1` (about 13 s a sample, two ngspice runs),
about 2.5 minutes of wall time. Without `-j 1` signoff runs several samples at once.

## vconoise

The vconoise bench estimates the VCO's phase noise at its /32 lock point from its impulse
sensitivity function and its device noise. ngspice has no periodic noise analysis and its devices
are silent in a transient, so every figure is an estimate.

1. A probe runs every band at vctrl 0.45 V and vdd − 0.45 V, and the band whose interpolated
   vctrl for 16.0 GHz lies nearest mid-window is the lock point, as the band search picks it.
2. At the lock point Kvco is taken from a 20 mV step, and each sub-varactor pair's sensitivity
   from 2 µA injected into both of its channel nodes.
3. A 5 ns cycle run gives the node voltages over the last cycles, the HBTs' mean temperature
   rise, the supply power and the tank swing.
4. The kick run holds two copies of the VCO with coil and loads in one transient, so their time
   steps match and numerical error cancels. 32 kicks of 2 fC go into tank_p of the second copy,
   0.8 ns apart plus 0.618 of a period, so the phases spread over the cycle. The ISF is
   Γ = Δφ·q_max/Δq with q_max = C_node·A_diff and C_node = 2/(ω0²·L_diff), fitted with five
   harmonics.
5. At 24 points along the cycle the circuit is frozen at the cycle's voltages: tank_p and tank_n
   on sources, every other swinging node held at DC alone through 1 kH, and the HBTs with
   self-heating off at their transient temperature rise. The self-heating is switched off because
   a held Vbe with the instantaneous power's rise would move the collector current about twofold.
   `.noise` at f0 gives each device's short-circuit noise currents at both tank nodes and their
   sum, which are weighted by Γp(x) and Γn(x) = Γp(x + π) and averaged over the cycle:
   L = mean(S)/(2·q_max²·Δω²), which gives an ideal tank Leeson's result.
6. The frozen analysis cannot see noise on the slow tuning nodes, so that path is added: `.noise`
   of Σ k_i·(0.5·v(vp_i) + 0.5·v(vn_i) − v(t_i)) over 10 kHz to 100 MHz, L_fm = S/(2f²).
7. FOM = −L(1 MHz) + 20·log10(f0/1 MHz) − 10·log10(P/1 mW).

| figure | meaning |
|---|---|
| fom_db | figure of merit at 1 MHz offset |
| feff_db, ceiling_gap_db | effective noise factor from FOM = 176.8 + 20·log10(Q) − 10·log10(F_eff) with Q = 10, and the gap to the 196.8 dB ceiling (equal at Q = 10) |
| l_1mhz_dbc_hz | phase noise at 1 MHz |
| isf_rms, isf_dc | the ISF's rms and mean |
| f0_ghz, power_mw | the lock point's frequency and the VCO's supply power |

Results (schematic, estimates, `signoff sim signoff/newtxpll.toml vconoise --corner C --out
build/vconoise/C`, this version):

| corner | band, vctrl | fom_db | l_1mhz_dbc_hz | feff_db | isf_rms |
|---|---|---|---|---|---|
| typ | 4, 0.714 V | 175.20 | −95.8 | 21.60 | 0.762 |
| slow | 6, 0.649 V | 175.27 | −95.37 | 21.53 | 0.760 |
| fast | 2, 0.687 V | 175.11 | −96.06 | 21.69 | 0.759 |

The stretch row vco_fom (176 dB) is missed at every corner. At slow the core pair, the tail and
its mirror, the coil and the varactors' FM each give 21–25% of the noise at 1 MHz. The bench
takes about 200 s of CPU a corner.

## logic

The logic bench runs the control logic (`rtl/`, top pll_ctrl) in Icarus through cocotb. Python
drives clk_ref4 and the feedback div4's Gray pair around the time model (`model.timeloop.Loop`)
in 8 ns steps, so the logic's controls close a loop. Every model case also compares each search
window's count with the feedback edges applied. Both div4 outputs change the measured div4 delay
after their clock edges.

The model runs on the model bench's parameters at typ, one set a ratio, from
`benches/logic/loop_params.toml`. A case runs on the parameters of the ratio it starts at
(sel32_write on /31's). The file is written by `scripts/logic_params.py` from a model bench run
folder and names that run on its first line:

    signoff sim signoff/newtxpll.toml model --corner typ --out build/m-typ
    make logic-params RUN=build/m-typ/spec/model/typ

It is written again whenever a block that the model bench measures changes. A feedback edge
that falls on the same femtosecond as a clk_ref4 edge moves 1 fs either way at random (seeded),
as a synchroniser would resolve it. The logic has no analog corner and runs once.

| case | what it does | checks |
|---|---|---|
| reset | reset before any clock, with clk_ref4, after release with clk_fb4 stopped, all 8 addresses read, 100 cycles after en, reset asserted again while running | no X or Z on band, cp_code, sel32, loop_open, hold, en and rdata, and the reset levels |
| cold_start_31, cold_start_32 | from reset, one CTRL write, div4 states 1 and 3 | lock within 12 µs (flag, and phase within 40 ps), the model's band, the default code, landing ≥ 0.05 V inside the window, STATUS, RELOCKS, BAND and CP read back, window counts exact |
| cal_fail | /32 with the VCO 1.5 GHz low, /31 1.5 GHz high | FAIL, cal_fail, parked on band 7 and band 0 with the loop held open |
| temperature_ramp | /32 locked, drift −40 MHz/µs to −300 MHz | lock held until vctrl reaches its upper end, lost after, re-search to a higher band, relock, lol sticky, RELOCKS = 1 |
| residual_offset | /32 locked, drift ramped to leave exactly 20 MHz once vctrl rests at its end | every window reads 256 ± 1, lock lost only after the residual is reached, relock, RELOCKS = 1 |
| sel32_write | /31 locked, sel32 written 1, then a BAND write | hold and loop_open high within 2 cycles and before sel32 changes, relock at /32, the BAND write restarts too, RELOCKS stays 0 |
| reference_off | /32 locked, reference off for 1 µs, then back | hold and loop_open within 120 ns and held, search on return, relock within 12 µs, lol set and cleared by writing 1 |
| registers | reset values, writes to read-only registers and bits, strobes, band and pump overrides, en low | as listed |
| monitor_locked | /32 locked, mon_start, 65.5 µs | mon_done, no flag, MON = 32768 ± 1, loop undisturbed |
| monitor | 64 pll_ctrl instances with Verilog feedback clocks at ±0.2% and ±0.05%, 4 start phases, 4 div4 power-up states | MON is the floor or ceiling of 32768·(1 + offset), mon_done, flag exactly when \|MON − 32768\| > 40 |
| synthesis | Yosys with read_slang, synth, check -assert | no error, no latch |

| figure | meaning |
|---|---|
| failures, cases | failed checks over all cases, and the cases run |
| unknown_outputs | outputs X or Z after reset |
| mon_flag_020_pct, mon_flag_005_pct | share of ±0.2% and ±0.05% monitor runs that set the flag |
| lock_us_N, band_N, vctrl_land_N | cold start of ratio N (model with logic) |
| relock_us_ramp, relock_us_sel32, relock_us_reference | relock times of the three cases |
| residual_lol_us, watchdog_ns | loss of lock after the residual is reached, and reference stop to hold |

Results (model with logic on the model bench's parameters at typ with the extracted pfdcp,
code 2 for both ratios, `make logic`, that is `signoff sim signoff/newtxpll.toml logic --out
build/logic/run`): failures 0 of 12 cases, unknown_outputs 0, mon_flag_020_pct 100,
mon_flag_005_pct 0, lock_us 6.324 µs for both ratios (band 3 at 0.541 V and band 4 at 0.728 V),
relock 5.80 / 5.82 / 5.87 µs, residual_lol_us 1.52 µs and watchdog_ns 100 at the bench's 8 ns
sampling (on LoopParams.typical(), before, 3.06 µs and 92 ns). The bench takes about a minute
on one core.

## divider

The divider bench runs the transistor divider chain (`circuits/divchain.sp` on bias,
div23_cml, cml2cmos, cmos2cml, div23_tspc_fast, div23_tspc and retime). It first runs the vco
bench's deck for band 7 at vctrl = vdd − 0.3 V, whose frequency is the VCO's highest at the
corner (vco_fmax_ghz), and then six chain decks: /31 (sel32 low) and /32 (sel32 high) at 15.5
GHz, 16.0 GHz and 1.05 times that highest frequency (f_top_ghz), four at a time. The tank is a
differential sine centred at vcc, 0.5 V a side, through 50 Ω a side. The bias block feeds the
four bias pins (en through 1 kΩ, its other outputs loaded as in the PLL). vcc and the bias block
are on at the operating point and vdd steps up over 10 ps at t = 0, so the CMOS side starts from
an arbitrary state. sel32 rises with vdd. fb drives `benches/div_fbload.inc`.

Every fb period whose first rising edge comes after 10 ns is counted in input cycles, eight or
nine periods a deck. The modulus return (F5) is followed edge by edge in /31 from the later of
10 ns and the chain's settling: a fall of cell 3's mb, the clk4 rise before it, cell 2's output
fall before that and the modin pulse after it. modin is judged as cell 2 sees it, r2n against
cell 2's own vref, sampled at the rises of cell 2's own clock pair that make its output rise.
Each pulse must start after one such instant and before the next, and end after that one and
before the one after it, and the margin is the least of those four distances. Every thin-oxide
(sg13_lv) device of the chain is probed for the largest voltage between any two of its
terminals over every deck.

Cell 3's toggle limit is found on two copies of cells 3 to 5, one dividing by 7 and one by 8.
In the main figure they are clocked as in the chain, from a cell 2 at /2 driven by a cell 1
stand-in (a 0.16 V sine a side through 500 Ω), then cml2cmos, with cmos2cml and the retimer on
cell 3's mb and modout. The second figure clocks them from a pulse with 25 ps edges through 50 Ω.
The clock is raised from 3 GHz in 0.25 GHz steps until a copy divides wrong, and the limit is
then bisected four times (16 MHz). A plain bisection is not used, because the count can fail in
bands.

| figure | meaning |
|---|---|
| vco_fmax_ghz, f_top_ghz | the VCO's highest frequency at the corner, and 1.05 times it |
| count_min_N_F, count_max_N_F | least and greatest count of ratio N over every fb period from 10 ns at F = 15p5, 16p0 or top (whole numbers when every period is within 0.05 of one) |
| lv_max_v | the largest voltage across any two terminals of any sg13_lv device in any deck (the device, its terminals and the time follow on the next line) |
| f5_margin_ps | least F5 margin over the /31 pulses of the three /31 decks (negative when a pulse is caught by no instant or by two) |
| f5_delay_ps, f5_delay_min_ps | longest and shortest delay from cell 2's output fall to the modin pulse it causes |
| retime_margin_pct | least distance of a modout change from the retimer's clk4 rises, in % of the shortest clk4 period |
| c2c_duty_pct, c2c_duty_min_pct, c2c_duty_max_pct | clk4's duty in /32 at 16 GHz over whole periods, and its least and greatest over the decks at 15.5 and 16 GHz |
| c2c_settle_ns, settle_ns | when clk4's duty has come within 5% of a half for good, and when the whole chain has settled, after vdd rises |
| cell3_fmax_ghz, cell3_fmax_pulse_ghz | highest clock at which both copies divide right at every step, with the real clock and with the pulse |
| tank_to_fb_ps_31, tank_to_fb_ps_32 | mean delay from the tank rise that causes an fb rise to that rise |
| power_mw | the chain's power from vcc and vdd in /32 at 16 GHz, bias block excluded, fb load included |

After printing every figure the bench exits non-zero when any deck is not counted right in every
period, because the other figures then describe a chain that does not divide. A deck whose fb
has fewer than three rises after 10 ns prints no count.

`benches/crossings.toml` runs the same bench at two crossings of the specification's ranges that
the three corners leave out, slow transistors and passives at −40 °C at 1.14 / 2.375 V
(slow_cold_low) and at 1.26 / 2.625 V (slow_cold_high). Its rows hold count_min and count_max of
both ratios at the three frequencies to the ratio. It runs outside CI, with `make crossings`
(21 minutes of wall time and 110 core-minutes on eight cores).

Results (schematic, `make bench B=divider CORNER=C`, this version; the crossings by `make
crossings`):

| figure | typ | slow | fast | slow_cold_low | slow_cold_high |
|---|---|---|---|---|---|
| vco_fmax_ghz (f_top_ghz) | 17.115 (17.970) | 16.395 (17.215) | 17.856 (18.749) | 16.513 (17.339) | 16.541 (17.368) |
| counts /31, /32 at 15.5, 16.0 GHz and f_top | 31, 32 in every period | 31, 32 in every period | 31, 32 in every period | 31, 32 in every period | 31, 32 in every period |
| cell3_fmax_ghz, cell3_fmax_pulse_ghz | 6.406, 6.750 | 4.609, 4.906 | 7.750, 7.750 | 4.672, 5.016 | 5.609, 6.391 |
| f5_margin_ps (f5_delay_min_ps) | 68.4 (184.6) | 81.3 (251.0) | 17.3 (135.0) | 99.7 (231.4) | 75.1 (189.2) |
| retime_margin_pct | 28.8 | 29.4 | 21.1 | 30.7 | 30.0 |
| c2c_duty_min_pct to _max_pct (c2c_settle_ns) | 51.1–52.5 (7.22) | 51.1–52.5 (7.48) | 51.3–51.9 (5.86) | 50.4–53.1 (9.03) | 50.7–55.1 (10.30) |
| tank_to_fb_ps_31, _32 | 219.7, 224.3 | 293.8, 295.6 | 171.8, 175.5 | 285.7, 288.5 | 239.8, 245.5 |
| lv_max_v | 1.709 | 1.695 | 1.683 | 1.637 | 1.775 |
| power_mw | 24.87 | 24.10 | 26.87 | 17.84 | 21.11 |

clk4's duty at slow_cold_high (55.1%) is above the plan's 45–55%. The five mismatch samples at
slow in doc/failures.md (divider chain) were run on the earlier cml2cmos. A corner takes 18 to
40 minutes of wall time with four decks at a time (1,900 to 4,800 CPU-s), most of it in the toggle
searches.

## refbuf

The refbuf bench drives ref_in from a 50 Ω source. `ref` carries the PFD's clock input stand-in
(5 fF) and a transistor div4 whose outputs carry 2 fF each. refbuf and div4 have their own
supplies. The square swings 0 to the corner's vdd with 50 ps edges.

| run | input | supply | length |
|---|---|---|---|
| startup | 50% square from 0.5 ns | ramps 0 to vdd in 1 ns | 48 ns |
| early | 50% square from 0 ns | ramps from 20 to 40 ns | 88 ns |
| sine | 0.3 Vpp sine | steady | 48 ns |
| stop_high, stop_low | 8 cycles, held high or low for 200 ns (10 time constants), then 12 cycles | steady | about 240 ns |
| duty40, duty60 | 40% and 60% square | steady | 48 ns |
| noinput | 0 V | ramps 0 to vdd in 1 ns | 40 ns |

Further decks run div4 behind refbuf from each of its four start states and at 600 MHz, and
behind the retimer's output. The thin-oxide terminals are read from the netlist: every
sg13_lv_nmos and sg13_lv_pmos line of `.subckt refbuf` and `.subckt div4` gives d, g, s and b,
all four are saved, and the largest |v(i) − v(j)| over every device and run is printed. Edges,
duty and delay are taken over the last 8 cycles. Delay is from the source's rising mid crossing
to ref's rising vdd/2 crossing. Static means ref stays within 10% of vdd of one rail over the
last 20 ns (no input) or over the second half of each stop.

| figure | meaning |
|---|---|
| max_lv_stress_v, div4_lv_stress_v | largest thin-oxide terminal voltage in refbuf and in div4 over the refbuf runs |
| div4_runs_lv_stress_v | the same in div4 over its own runs |
| gate1_min_v, gate1_max_v, gate1_outside_v | the first gate's range with the supply up, and how far it leaves the rails |
| rise_ps, fall_ps, edge_ps | ref's 20–80% edges, worst of the sine and startup runs |
| delay_sine_ps, delay_square_ps | input to ref delay |
| duty_sine_pct, duty_square_pct, duty_in40_pct, duty_in60_pct | ref's duty for each input |
| power_mw, div4_power_mw | refbuf's and div4's power |
| div4_ok, div4_states_ok, div4_fmax_ok, div4_fb_ok, resume_ok | 1 when div4 divides (every start state, 600 MHz, behind the retimer) and ref resumes after a stop |
| static_noinput, static_stopped | 1 when ref rests at a rail with no input and while stopped |

| figure | typ | slow | fast |
|---|---|---|---|
| max_lv_stress_v | 1.2451 | 1.1789 | 1.3078 |
| div4_lv_stress_v | 1.2427 | 1.1819 | 1.2996 |
| gate1_min_v, gate1_max_v | 0.014, 1.097 | 0.012, 1.047 | 0.019, 1.151 |
| rise_ps, fall_ps | 32.85, 33.45 | 48.22, 48.99 | 24.10, 23.91 |
| delay_sine_ps, delay_square_ps | 437.8, 217.2 | 567.1, 309.0 | 324.2, 155.1 |
| duty_sine_pct | 51.36 | 51.55 | 51.29 |
| power_mw | 0.111 | 0.091 | 0.155 |

Runs: `make bench B=refbuf CORNER=C` (schematic). gate1_outside_v is 0 and every flag is 1 at
every corner. A corner takes about 2.5 minutes, one ngspice at a time.

## bias

The bias bench loads the bias block with the charge pump and with stand-ins of the HBT blocks'
bias pins (`benches/pump_loads.inc`, diode-connected npn13G2 with emitter degeneration, pins near
0.95 V). The pump is held in a steady up state and then a steady down state at code 4 with vctrl
at vdd/2, so Icp is its output current. The filter resistor is taken out of the lf cell and
measured alone. The same decks run again at −40 and 125 °C for the temperature spread, and a 1 µs
ramp of vdd, vcc and en gives the start-up time.

| figure | meaning |
|---|---|
| icp_ua, icp_up_ua, icp_dn_ua | pump current at code 4, mean magnitude and each side |
| icp_ref_ua | the pump reference current |
| rfilt_ohm, icpr_mv | the filter resistor, and Icp·R at the corner |
| icpr_cold_mv, icpr_hot_mv, icpr_spread_pct | Icp·R at −40 and 125 °C, and the spread of the three |
| ib_vco_ua … ib_cp_ua | every bias output |
| pin_max_v | highest voltage of an HBT block's bias pin |
| power_mw | the bias block's power from vdd, vcc and en |
| startup_us | time for icp_ref and ib_vco to reach 90% of their final value, worst of the three temperatures |

Run: `make bench B=bias CORNER=C`.

## pumpcell

The drawn PFD and pump (signoff/pfdcp.toml) with the loop filter and the VCO's varactor network
on vctrl, at pump code 2 with the loop closed and the hold released before the first edges. ref
and fb come from 500 MHz square waves through 400 Ω with 60 ps edges. The filter's capacitors
start at the point, and a 0 V source between the pump and the filter gives the net charge a
cycle over the last four of seven cycles. Each point (vctrl 0.3 V, vdd/2 and vdd − 0.3 V) runs
in phase, at a 100 ps lead and at a 100 ps lag; the zero of the charge against the lead is then
run once more and the zero taken from the closest bracketing pair. The runs take steps of at
most 2.5 ps: against 1 ps, every corner's three zeros moved by at most 0.1 ps (extracted,
fingers merged, `signoff sim signoff/pfdcp.toml pumpcell --corner C`), in 40% of the time.

The in-phase runs also give the switch drive from the cell's ports. Each steering pair's current
changes over where its two gates cross, so a switch's on-time is taken from crossing to crossing
of its pair (up above upb, dn above dnb), and the crossing levels show whether one switch of
each side is always on. Two more runs at vctrl = vdd/2, with a 10 ps lead and lag, give the timing gain
near lock: their slope of charge against lead over the slope of the ±100 ps runs, which is the
pump's DC current because far outside the reset delay each extra picosecond of lead is a
picosecond of full current.

| figure | meaning |
|---|---|
| offset_lo_ps, offset_mid_ps, offset_hi_ps | reference lead for zero net charge at each point |
| offset_ps | the one of largest magnitude, with its sign (row pump_offset, ±10 ps) |
| width_up_ps, width_dn_ps, width_diff_ps | on-times of the up and dn output switches in phase at vctrl = vdd/2, and up − dn |
| cross_up_v | highest level at which upb and up cross over the three points (the pmos pair must cross low) |
| cross_dn_v | lowest level at which dn and dnb cross over the three points (the nmos pair must cross high) |
| gain_near_lock | slope of the charge over ±10 ps of lead divided by its slope over ±100 ps, at vctrl = vdd/2 |

## pumpcheck

The pumpcheck bench runs the PFD and the pump with ideal 20 µA bias currents
(`benches/pump_bias.inc`). ref and fb come from pulse sources through 1 kΩ with 30 ps edges at
500 MHz, and vctrl is held by a voltage source at 0.6 V, so the charge is the integral of its
current.

| figure | meaning |
|---|---|
| icp_up_ua, icp_dn_ua | pump current at code 4, steady up and down, vctrl 0.6 V |
| mismatch_lo_pct, mismatch_mid_pct, mismatch_hi_pct, mismatch_pct | (Iup − Idn)/mean at 0.3 V, 0.6 V and vdd − 0.3 V, and the worst magnitude |
| reset_up_ps, reset_dn_ps, reset_ps | on-times of the output switches in phase, from crossing to crossing of each pair's gates (up above upb, dn above dnb), cycles 4 to 7, and their mean |
| zero_charge_fc, lead_charge_fc, lag_charge_fc | net charge a cycle in phase, and with ref leading and lagging by 100 ps |
| lead_sign_ok | 1 when lead > zero > lag and lead > 0 > lag |
| static_offset_ps | ref lead at zero net charge, interpolated and refined by one more run |

With the PFD's make-before-break drive, up and dnb drive the idle switches inside the output
switches' window, so the pulses are read on upb and dn, the output switches' gates. Their on-time
is the reset pulse that the model uses.

Run: `make bench B=pumpcheck CORNER=C`.

## outbuf

The outbuf bench drives the output buffer from a differential 16.1 GHz sine centred at vcc
through 50 Ω a side, at both ends of the tank's swing (0.4 and 0.6 V a side). The buffer drives
the serializer's clock input (`benches/serdes_load.sp`) and is biased by 100 µA into its ib pin.
Each figure is the worse of the two swings. The bias pin's voltage goes to stderr as a check of
the 1.0 V rule.

| figure | meaning |
|---|---|
| swing_mv | least single-ended peak at out_p and out_n from each side's mean |
| duty_pct, duty_err_pct | duty of the differential output, and its distance from 50% |
| power_mw | vcc supply and bias pin |

Run: `make bench B=outbuf CORNER=C`.
