Design review
=============

The plan was read for faults once before any circuit existed (F1–F9), and a second reading of the
plan added R1 and R2. The first loop on transistors was then reviewed from its netlists, benches
and a clean-clone sign-off run (L1–L10), and the plan as changed for the PFD's hold and the pump's
replica was read for faults at mode changes (M1–M5, D1–D3). The block and model benches added
findings of their own: the PFD and pump (P), the noise estimate (N), the model (V), the reference
buffer and div4 (B) and the divider (X). Drawing the PFD and pump added Y1–Y5, and a KLayout
run of the kit's rules on the drawn cell beyond what the sign-off command reports added Y6. A
review of every corner on a clean clone's run (C1–C19) was answered in part by the divider's redesign and the
loop bench's new form, which added W1 and X2. No limit was eased. The F and R cases are worked from the
plan's budgets, the others from schematic runs unless a row says otherwise. "By hand" means
``make bench B=... CORNER=...``, and "signoff" means a bench that ``signoff run`` runs at every
corner. The benches and their figures are described in doc/benches.md.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - Bandwidth at fast, /31: 5.07 MHz, and 6.7 MHz at +32% gain. The −3 dB point was taken as
       1.25·fc, but at 60° margin it is about 1.55·fc.
     - high
     - The model takes the −3 dB point from the sampled closed loop. Filter R 2.25 kΩ, C1 90.9 pF, C2
       5.52 pF and code 2 for both ratios give 3.56–5.53 MHz.
     - Model bench (signoff, every corner and ratio): bw_mhz and pm_deg. Its textbook-loop test in
       tests/test_model.py.
   * - F2
     - Bandwidth at slow and fast: the loop gain's sub-budgets multiply to 2.3–2.4:1 against a 2:1
       window, and a beta multiplier's current moves 2.1× over temperature
     - high
     - Spread ≤ 1.7:1 as a product, and the pump reference is (VBE + k·ΔVBE)/R in rppd of the filter
       resistor's width. The largest spread left is the PFD's gain (V3).
     - Bias bench by hand: Icp·R at each corner and at −40 and 125 °C. Model bench: bw_mhz 3.56–5.53
       MHz over corners and ratios.
   * - F3
     - Bandwidth ×1.17 at fast and ×0.87 at slow, because a band-indexed pump table turns the band's
       shift with the capacitor corner into an Icp error
     - medium
     - The DAC's default follows sel32 only (code 2 for both ratios, chosen from the model bench),
       with a register override
     - Logic bench: cold_start_31 and cold_start_32 check cp_code against the model's default,
       registers checks the override. The loop and pump benches use code 2.
   * - F4
     - Band overlap at slow, end bands: 25% at typical falls to 8–13%
     - high
     - Every adjacent pair ≥ 40% at typical, range 14.4–17.2 GHz, Kvco ≈ 0.9 GHz/V
     - vco bench (signoff, every corner): overlap_pct, row band_overlap
   * - F5
     - /31 never swallows (N = 28), because cell 3's TSPC modout cannot drive cell 2's CML modin and
       the return loop had no timing budget
     - high
     - Leaf cmos2cml, and cell 3 clocked from cell 2's inverted output (window 124–372 ps)
     - Divider bench by hand: every period counts 31 and 32 at typ and fast, F5 margin 98.6 and 96.0
       ps. At slow the chain did not divide until the redesign of C1 (L4).
   * - F6
     - A count 4 low in 4–8% of windows, so the band search picks the wrong neighbour. The feedback
       counter and the div4 Gray pair were synchronised apart.
     - medium
     - One Gray count and its copy on the opposite clk_fb4 edge, synchronised with the pair, and a
       reader that takes the one away from the pair's step (rtl/fbcount.sv)
     - Logic bench: the monitor case (64 runs over start phases, div4 states and offsets, MON exact)
       and every search window of the model cases against the applied edges
   * - F7
     - The loop bench takes ≥ 50 min a corner against the 30 min limit (800 k steps a ratio)
     - high
     - Ratios side by side, and the two-run form because the whole loop costs 17.7 ms a step
     - Loop bench (signoff, every corner): two-run form, each run's time and ms per step printed
   * - F8
     - static_phase_error: 15 ps systematic plus 25 ps at 3σ equals the limit, so a 20-sample estimate
       fails at close to even odds
     - high
     - ≤ 10 ps systematic and ≤ 20 ps at 3σ, met with the PFD's make-before-break drive (P1)
     - Pump bench (signoff, 20 mismatch samples a corner): at most 5.8 ps systematic, 9.6–15.6 ps at
       3σ a ratio. Those runs used codes 5 and 4 and have not been repeated at code 2.
   * - F9
     - A link that calibrates cold loses lock as it warms: the varactor walks 60–120 MHz against 50–80
       MHz of landing margin
     - high
     - Threshold-tracking varactor bias (drift ≤ 40 MHz), a search that keeps the band whose tap is
       nearest the target, and loss of lock re-runs the search
     - vco bench (signoff, every corner): drift_mhz. Logic bench: temperature_ramp (re-search and
       relock) and the landing margin in the cold-start cases.
   * - R1
     - The lock detector passes a clock 0.39% off, because each window starts afresh and its ±1 counts
       never add up. lock_us can end while the loop still acquires.
     - medium
     - A running feedback-minus-reference count across windows, never restarted once locked, and
       lock_us ends only once the model's phase has settled
     - Logic bench: residual_offset, and the fault logic_lockdet_window_restart. Model bench: lock_us
       at every corner.
   * - R2
     - Two Gray feedback counters on opposite clk_fb4 edges can start in either order (div4 has no
       reset), giving reads 4 cycles off
     - medium
     - The second count is a register that copies the first's Gray value on the opposite edge
     - Logic bench: the monitor case from every div4 power-up state and start phase, MON exact
   * - L1
     - Typ /32 settling run: a feedback edge at 2.0 ns sets dn 2.2 ns before the first reference
       edge (about 295 fC), vctrl falls 0.77 → 0.55 V and the phase overshoots 48%, while
       start_err_ps reads 165 ps
     - high
     - The PFD's hold input keeps both flip-flops in reset and is released half a reference
       period before the first comparison's feedback edge
     - Loop bench (signoff, every corner): the first comparison's widths and net width, within
       10 ps of the start error (−1.4 / −5.7 / +2.0 ps at typ / slow / fast, settling run)
   * - L2
     - Ten-cycle runs: net pump charge +58, +20 and +28 fC with the feedback leading, the wrong
       sign. loop_open held vctrl 38 mV above the preset, and the pump's mirrors restarted when
       it fell.
     - high
     - loop_open stays low, vctrl and C1's node are preset at the lock point with the PFD held,
       and the pump's sources keep running into the replica
     - Loop bench (signoff, every corner): runs from +80 and −80 ps correct the right way, each on
       its own as well (typ /31: +136 and −131 fC)
   * - L3
     - ``make lock`` on a clean clone fails after about 10 min, because the /32 chain starts at
       9.3 ns, after the window of the run that sets the phase
     - high
     - ``make lock`` runs the loop bench at typical through ``signoff sim`` and writes the plots,
       and the whole transistor run is a make target of its own
     - ``make lock``, with its time and result in the README
   * - L4
     - At slow the divider chain does not divide: clk4's duty drifts with the level shifter's start
       offset, and cell 3 swallows twice under the real clock
     - high
     - Fixed with C1 and C2: cell 3 toggles to 4.77 GHz at slow on the real clock, clk4's duty
       stays 49.9–50.9%, and the chain counts 31 and 32 in every period at slow up to 17.31 GHz.
       The attempts are summarised in doc/failures.md.
     - Divider bench by hand at every corner; the loop bench's transistor runs at slow (signoff)
   * - L5
     - Typ /31 ten-cycle run counts one period of 32 after the start, because the chain misses its
       first swallow after start-up
     - medium
     - The level shifter is biased from vcc and needs no settling. The divider counts right from its
       first period at typ and fast.
     - Divider bench by hand (every period printed). On the new chain the loop bench's typ ten-cycle
       runs count 31 and 32 in every period (``signoff sim signoff/newtxpll.toml loop --corner
       typ``), and at fast likewise (CI, commit c4dde10).
   * - L6
     - The F5 return-loop margin printed −251.5 ps at fast beside a right count
     - medium
     - A measurement fault: modin is now judged on r2n against cell 2's vref at cell 2's own clock
       pair. Fast margin 96.0 ps, delay 222.4 ps.
     - Divider bench at every corner, and tests/test_divider.py
   * - L7
     - The closed-loop −3 dB at typ is 4.8–5.1 MHz by hand estimate, and the Kvco spread reaches 24%
       at slow (37% at two crossings) against ±10%
     - medium
     - Filter and code chosen from the model bench: R 2.25 kΩ, C1 90.9 pF, C2 5.52 pF, code 2, giving
       3.56–5.53 MHz and pm ≥ 62.2°. The Kvco spread itself is not fixed.
     - Model bench (signoff, every corner): rows bandwidth and phase_margin. The fault lf_r_half (pm
       44.7–48.0°).
   * - L8
     - refbuf's first gate reaches 1.83 V at start-up with a square input, because the coupling
       capacitor starts uncharged
     - medium
     - A 0.44 capacitive divider into the self-biased first inverter
     - refbuf bench by hand, every corner: max_lv_stress_v 1.245 / 1.179 / 1.308 V at typ / slow /
       fast, gate1_outside_v 0
   * - L9
     - The pending list held a built part and two design rules, no PNG was committed, the review
       table lacked severity, and netlists opened with long summaries
     - low
     - Only unmet rows, unbuilt parts and unplanted faults on the pending list, the PNG plots
       committed, this table, and netlists without headers
     - The files themselves: signoff/pending, doc/tuning.png, doc/lock_transient.png
   * - L10
     - The whole-loop run at fast, 0.25 µs, fails after the simulation with a reference edge
       "with no feedback edge within half a period" though both ratios locked
     - medium
     - pllmeas.errors_from_first_pair leaves out a reference edge within half a period of the
       record's end whose partner would fall past it, and only there
     - pllmeas test with such a record, and with a feedback edge missing mid-record, which fails
   * - M1
     - Locked, then ref_in stops: dn stays set, vctrl falls about 0.62 V within 12 ns, and the logic,
       clocked by the missing reference, freezes with lock = 1
     - high
     - A reference watchdog on clk_fb4 clears lock and asserts hold and loop_open, and the search
       restarts when the reference returns. refbuf rests at a rail with no input (B2).
     - Logic bench: reference_off (hold and loop_open within 92 ns, relock 5.87 µs)
   * - M2
     - sel32 written 0 → 1 while locked moves the target 500 MHz past the band's reach, yet every
       window reads 255–256, so lock stays and no search runs
     - high
     - A write to sel32, BAND or CP restarts the sequence, and loss of lock is judged on a running sum
       of (count − 256)
     - Logic bench: sel32_write and residual_offset, and the fault logic_lockdet_window_restart
   * - M3
     - refbuf at fast: a square input stopped and resumed puts about 1.9 V across the first inverter,
       and a 40% duty square peaks at 1.39 V, because the AC-coupled gate follows the input's history
     - medium
     - As L8
     - refbuf bench by hand, every corner: runs stop_high, stop_low, duty40 and duty60, first gate
       within 0.012–1.151 V
   * - M4
     - At +150 ps the first up pulse is about 265 ps and the first dn about 115 ps, so a check of
       one pulse against the start error fails a correct PFD by its reset delay
     - medium
     - The net width of the PFD's flip-flop outputs is held to the start error within 10 ps. The
       buffered up − dn is printed beside it: the buffers shorten a narrow pulse more than a wide
       one, so it grows about 1.1× the error (+19 ps at +80 ps).
     - Loop bench (signoff, every corner): both widths and both net widths of the first
       comparison
   * - M5
     - Ten cycles from ±80 ps correct only about 16 ps, while a preset 13–14 mV off the lock point
       drifts as far, so one run's correction can read wrong
     - medium
     - The correction is judged on the +80 and −80 ps runs' difference, and the preset's
       frequency error must be under 5 MHz or vctrl is preset again from it
     - Loop bench (signoff, every corner): the held run's frequency error (typ −7.8 / +7.7 MHz,
       preset again), each ten-cycle run's error before its release (0.2–1.0 MHz), and the two
       runs' charge difference
   * - D1
     - Held runs at typ: vctrl steps +18 mV (/31) and +29 mV (/32) within 0.3 ns of the run's
       start and relaxes into C1 over tens of ns, so the preset's frequency drifts by 9–14 MHz
     - medium
     - The PFD's and the pump's outputs glitch while vdd rises from 0 at the run's start (about
       50 fC). The loop bench presets vctrl below its target by the step a held run measured.
     - Loop bench (signoff, every corner): the step and the frequency error of each held run
   * - D2
     - Ten-cycle runs at typ: the first comparison's net width on the PFD's flip-flops exceeds
       the error by 10–11 ps, so the PFD's fb side runs 10–12 ps slower than its ref side
     - medium
     - The feedback's 50 ps edge from the retimer's 3/1.5 µm output (and the fitted divider's)
       against refbuf's 30 ps. The retimer's output is now 8/4 µm and the fitted divider's edge
       matches it: −1.4 to +3.4 ps at typ.
     - Loop bench (signoff, every corner): the first comparison in every run; divider bench by
       hand for the retimer's margin (36.7% typ, 26.1% fast)
   * - D3
     - The slow corner's probe failed on "Warning: singular matrix" inside a gmin stepping that
       completed, once the deck gained one more node
     - low
     - pllmeas.bench.fatal_line leaves out a singular-matrix warning that its gmin or source
       stepping recovered from, and the probe no longer carries the PFD's and pump's inputs
     - pllmeas test of recovered and unrecovered warnings
   * - P1
     - Pump bench at slow /32: static error +13.6 ps, because the PFD opened the up idle switch a
       stage before closing the output switch, and the up cascode left saturation in the gap
     - medium
     - Make-before-break drive at both edges from a signal and its delayed copy (circuits/pfd.sp):
       +5.8 ps at slow /32 in the nominal run
     - Pump bench (signoff, 20 samples a corner)
   * - P2
     - The pulse widths moved with vctrl (+44 ps/V at typ, +72 ps/V at slow), because the switches'
       thresholds follow their sources' nodes
     - medium
     - With P1 each pulse end is the midpoint of two complementary edges, so the threshold drops out
     - Pump bench at both ratios' lock points
   * - P3
     - The replica buffer's offset is −20 mV at slow and 0.73 V, −72 mV at 0.9 V
     - low
     - None: with an ideal follower in its place the charge's slope against vctrl changed by only
       about 30%
     - Pump bench
   * - P4
     - spe_ps takes the ratio farther from zero in each sample, which widens its σ
     - low
     - Kept, because it is conservative
     - Pump bench
   * - P5
     - The static error moves −0.2 ps per ps of the feedback edge's slowness against the reference's,
       because the flip-flops switch away from vdd/2
     - low
     - The retimer's output inverter is sized as refbuf's driver, and the loop's fitted divider
       matches its edge
     - Pump bench by hand at slow with 25 and 100 ps feedback edges
   * - N1
     - vco_fom (stretch) missed at every corner: 174.1–174.6 dB against 176 dB
     - low
     - Tap filters of 10 pF in circuits/vco.sp, because 1 pF let the ladder's noise reach the varactor
       gates as FM. On them the bench gives 175.11–175.27 dB, still missed.
     - vconoise bench (signoff, every corner)
   * - N2
     - The frozen-point noise analysis at f0 cannot see noise on the slow tuning nodes
     - medium
     - The tuning-node FM path is added from .noise of those nodes and the measured sub-varactor
       sensitivities
     - vconoise bench: the FM share in its breakdown
   * - N3
     - jitter_ps at slow is not measured, because the divider's edge-jitter deck gives no feedback
       edge there
     - high
     - Fixed with L4: the divider's edge-jitter deck gives its edges at slow, and the model bench
       prints jitter_ps there (0.379 / 0.351 ps, /31 / /32, by hand; divider and retimer 39 / 32 fs)
     - Model bench at slow (signoff, jitter)
   * - N4
     - The reference buffer's edge jitter is 2.0 ps at slow, 292 of the 384 fs total (estimate, aim
       0.1 ps)
     - medium
     - None yet: a larger reference swing or a faster first stage would cut it. The 1.5 ps limit is
       met by the estimate.
     - ``scripts/noise_plot.py measure`` at slow (doc/phase_noise.png)
   * - N5
     - The edge-jitter method reads 20% high against a transient with injected noise (refbuf, typ)
     - low
     - Kept, because it is conservative
     - A transient with a trrandom current source, by hand
   * - N6
     - An ideal Q = 10 tank read FOM 199.85 dB, 3 dB above the ceiling: the ISF formula divided a
       one-sided density by 4·q_max²·Δω²
     - medium
     - The formula divides by 2·q_max²·Δω²
     - tests/test_noise.py: the ideal tank reads 196.8 dB and F_eff 0 dB
   * - V1
     - Old filter, codes 5 and 4: bw 8.3 / 7.8 MHz at typ and 9.9 / 8.6 MHz at slow, because the PFD
       and pump give 1.6–2.6 times Icp of charge per second of error
     - high
     - The model measures the charge-against-error curve, and the filter and code were chosen from it
       (L7)
     - Model bench (signoff, every corner): rows bandwidth and phase_margin
   * - V2
     - The typ settling trace's first comparisons carry 3–5 times the pump's charge, so the model
       missed it by 22.4% (/31) and 24.1% (/32) of the step
     - high
     - The loop bench releases hold 60 ns after vdd rises in its fitted runs and 32 ns in its
       transistor runs, after the bias block has settled
     - Loop bench (signoff, every corner): step_err_pct, which no complete run has printed yet
   * - V3
     - The PFD's timing gain near zero is about 1.3 with a +7.5 ps offset, and the small-signal gain
       over DC Icp spreads from 1.8 (slow) to 2.6 (fast)
     - medium
     - None in the circuit. Code 2 centres the window with 0.56 MHz of margin below and 0.47 MHz
       above.
     - Model bench: the charge curve, icp_gain_N_ua and the margins
   * - B1
     - refbuf's later stages reach 1.326–1.333 V at fast, kicked past the rail through their
       gate-drain capacitance
     - medium
     - Inverter 3 at 1.25/2.0 µm into a 5/10 µm driver
     - refbuf bench by hand at fast: 1.308 V
   * - B2
     - With no input, refbuf sat at mid-rail (static_noinput 0)
     - high
     - A 60 kΩ latch from the second inverter's output to the first gate
     - refbuf bench: static_noinput and static_stopped = 1 at every corner
   * - B3
     - div4's thin-oxide stress 1.405 / 1.317 / 1.486 V at typ / slow / fast, a stack node kicked to
       −0.23 V when clk falls
     - high
     - Static master-slave Johnson ring with transmission gates, minimum widths and an rhigh input
       filter: 1.243 / 1.182 / 1.300 V. This departs from a TSPC div4, because no TSPC version both
       stayed within 1.32 V and divided (four attempts, doc/failures.md)
     - refbuf bench by hand, every corner: div4_lv_stress_v and div4_runs_lv_stress_v (start states,
       600 MHz, driven by the retimer)
   * - B4
     - The gate-drain kick that took refbuf and div4 past 1.32 V can affect every CMOS stage. The
       retimer, probed in the refbuf bench's retimer-driven deck, reaches 1.499 V at fast (stack
       device xm7, node n1 at −0.245 V). The PFD and cells 3 to 5 have not been probed.
     - high
     - Open. The best TSPC retimer (clock filter, half-width clocked devices, MOS capacitors) gave
       1.311 V at fast but stopped the chain at typ; a static master-slave retimer gave 1.315 V at
       fast with a 24.8% margin and is not verified at the other corners
     - refbuf bench's retimer-driven deck, by hand; signoff/pending (retime_overstress)
   * - X1
     - The retimer's clock wire load was counted twice (3.5 fF and 1.5 fF)
     - low
     - The 1.5 fF removed
     - Divider bench: retime_margin_pct 34.7% at typ, 25.3% at fast
   * - Y1
     - Magic writes rppd without EXTBlock: the drawn pfdcp's five rppd are missing from the
       extracted netlist and LVS fails
     - high
     - layout/extblock.py adds EXTBlock over PolyRes and its contact poly after Magic writes the GDS;
       a bounding-box marking gave 144 Rppd.c errors and was dropped
     - ``signoff run signoff/pfdcp.toml``: lvs (101 devices and 16 ports match) and drc
   * - Y2
     - The drawn PFD's fb side first took its output inverter's input from the nand (dnb), a
       mirror-image slip
     - high
     - The fb column plan corrected; the inverter's gates on dfo
     - signoff lvs on pfdcp; the planted fault layout_steering_via_missing shows that a broken
       switch-drive wire fails it
   * - Y3
     - The drawn PFD's wiring lengthens the reset pulse: 163/149 ps (up/dn on-time) at typical on
       the extracted part against 151/138 ps on the schematic with estimated loads, 218/192 ps at
       slow
     - medium
     - 0.2 µm lines, inputs in their own channel and the rppd ends turned took 28 ps off the first
       extraction. The rest stays: the pulse sets no locked row directly, and its effect on the
       static phase error and spur is in those rows on the extracted block
     - pumpcell bench on the extracted cell (signoff/pfdcp.toml); pumpcheck on the extracted
       netlist by hand: reset 155.2 ps at typ against 133.2 ps on the schematic without wire loads
   * - Y4
     - DRC errors met while drawing: metal1 steps at the pump's tie-row ends (M1.a, 8), merged
       via1 cuts on the PFD's rppd (V1.a, 6)
     - low
     - Tie metal1 over the whole group; metal2 pad and via2 only on the resistors' terminals
     - signoff drc on pfdcp (zero errors)
   * - Y5
     - On the extracted pfdcp (merged netlist) the model bench finds the pump's gain near lock a
       third lower than on the schematic (153.6 / 162.6 µA at typ, 136.2 / 113.1 µA at slow), so the
       bandwidth falls to 2.73 / 2.83 MHz at typ and 2.75 / 2.14 MHz at slow, under 3 MHz
     - high
     - Open. The pump code and the filter are to be chosen again from the model on the extracted
       cell; the loop's benches simulate pfdcp's schematic until then
     - ``signoff sim signoff/newtxpll.toml model`` with pfdcp's layout and extracted keys, by hand;
       signoff/pending (loop_on_extracted)
   * - Y6
     - The PFD's reset pmos xm16 and xm18 each carried two 0.4 µm metal2 straps 0.22 µm apart
       over 1.93 µm, under the kit's 0.24 µm beside a line wider than 0.39 µm (M2.e); signoff's
       DRC, which runs the kit's deck, passed them
     - medium
     - The second strap 0.64 µm from the first; layout/widespace.py checks M1.e, M1.f, Mn.e and
       Mn.f, which the kit's deck never pairs between two separate lines
     - ``make widespace`` in ``make test`` (0 spaces on pfdcp); tests/test_widespace.py, with the
       planted tests/faults/layout_strap_pitch.patch (both spaces found)
   * - C1
     - Slow: the chain does not divide (/31 counts 43–89, /32 9–34; cell 3 3.59 GHz on the real
       clock, 4.00 on an ideal pulse). The plan's 4.8 GHz for cell 3 at slow is beyond this kit
       (fanout-of-4 delay 109 ps there).
     - high
     - Budget replaced: the chain counts 31 and 32 in every period up to 1.05 times the VCO's
       highest frequency at each corner. Ratioed first stages in every TSPC cell, cell 3 as its own
       leaf (div23_tspc_fast) with its mb straight to cmos2cml, and cmos2cml's switch a pmos on mb
       in the npn's emitter. Counts 31 and 32 in every period at 15.5 GHz, 16.0 GHz and 18.02 /
       17.31 / 18.74 GHz (typ / slow / fast); cell 3 toggles to 6.50 / 4.77 / 7.75 GHz; the return
       loop's margin is 83 / 70 / 29 ps.
     - Divider bench by hand at every corner (``make bench B=divider CORNER=...``), and over five
       mismatch samples at slow (doc/failures.md); the loop bench's transistor runs count N in
       every period at every corner (signoff, lock_corners)
   * - C2
     - Slow: clk4's duty drifts from 99% to 43% over 20 ns
     - high
     - A 30 kΩ rhigh from cml2cmos's output back to its coupled node, a 1 mA pair and larger
       inverters: 50.1–51.0% / 49.9–50.9% / 50.7–51.1%, settled 6.2 / 6.7 / 5.2 ns after vdd rises
     - Divider bench by hand at every corner: c2c_duty_pct, c2c_settle_ns
   * - C3
     - model_agreement passes at slow (8.02 / 8.12%) where the transistor divider does not
       divide: step_err_pct compared the model with the settling run, whose oscillator and divider
       are fitted stand-ins
     - high
     - The model (the model bench's fit at the corner, in the transistors' band) predicts the
       ten-cycle runs from +80 and −80 ps; step_err_pct is the largest gap between the model's
       and the transistors' change of the pair's difference over ten comparisons, as a share of
       the transistors' largest change. It first read 30–44% at typ: the model gained the VCO's
       tuning port, the PFD's delay, each ratio's divider delay, a settled charge curve and a
       tuning table with real loads (doc/failures.md, model against the ten-cycle runs). CI on
       0e02b0c: 6.53 / 11.41% at typ, 10.99 / 17.73% at slow, 10.25 / 4.73% at fast (/31 / /32). make lock-whole has the model's
       phase-step response beside the whole transistor run.
     - Loop bench (signoff, every corner): step_err_pct; tests/test_model_compare.py (a factor
       of 2 in the loop's gain reads 50% and 100%); make lock-whole (README)
   * - C4
     - Slow: lock_start 170.79 ps passes with no transistor loop, and a ratio whose transistor
       runs fail drops out of phase_err_ps, start_err_ps, power_mw and step_err_pct
     - high
     - Every row's figure is printed only when both ratios qualify (transistor runs, the settling
       run's first comparison and its settling); otherwise none is, and the failing ratio's reason
       is printed. With the divider mended, both ratios qualify at every corner (CI on 0e02b0c:
       phase_err_ps 4.10 / 0.39, 0.93 / 7.50 and 0.96 / 1.34 ps at typ, slow and fast)
     - Loop bench (signoff, every corner); tests/test_loopbench.py plants a failed ratio of
       either kind and shows that no row is printed
   * - C5
     - A charge common to both ten-cycle runs passes (+200 and +50 fC read as a correction)
     - medium
     - The late run's charge must be positive, the early run's negative and their difference
       positive, each with the corner's own C1 and C2 from the model bench's filter run (CI on
       0e02b0c: +143.7 / −92.3 and +143.3 / −107.2 fC at typ, +136.5 / −92.7 and +105.6 / −122.2
       at slow, +168.7 / −115.6 and +163.0 / −118.7 at fast, /31 and /32)
     - Loop bench; tests/test_loopbench.py (+200 / +50 fC refused) and tests/test_lock.py
   * - C6
     - The model's tuning table comes from the VCO with bench loads and an ideal 200 µA: at slow
       /32 it lands at 0.643 V with Kvco 1.001 GHz/V against 0.731 V and 0.800 GHz/V with real
       loads
     - high
     - The VCO is measured in its place in both benches: the bias block feeds ib_vco, and
       divider cell 1 with cell 2's input followers and the output buffer into the serializer's
       input load the tank (vco_lines in benches/model.py, which benches/vco.py imports). The
       vco bench runs every band at the model bench's four tuning points, so both tables share
       those runs. The range rows hold at every corner on it: fmin 14.545 / 13.964 / 15.186 GHz,
       fmax 17.115 / 16.395 / 17.856 GHz, overlap 43.57 / 30.55 / 52.11 % (typ / slow / fast).
       At slow /32 the model lands in band 6 at 0.723 V with Kvco 0.70 GHz/V
     - vco and model benches (signoff, every corner); tests/test_vco_bench.py
   * - C7
     - The pump bench takes band and vctrl from a typed table (LOCK)
     - medium
     - Every pump run, each mismatch sample too, finds its own lock points on the model bench's
       loaded VCO (pllmeas/lockpoint.py). Bands 0 and 7 run at the ladder tap, as the logic's
       search does, both neighbours run there within 25 MHz of a band midpoint, and vctrl
       follows a secant to within 2 MHz; the log gives each step. At slow /31 lands in band 5
       at 0.528 V and /32 in band 6 at 0.724 V (the table had 0.526 and 0.732 V). The bench's
       CPU time rose from about 10 to 33 core-minutes over the three corners (signoff/pending,
       ci_time)
     - Pump bench (signoff, every corner); tests/test_lockpoint.py, tests/test_model_bench.py
   * - C8
     - The settling run's divider is a comparator with no delay (transistors 206 / 259 / 336
       ps), and div4 and outbuf loads are bare resistors
     - medium
     - The settling run's divider stand-in takes its delay (a lossless line) and fb's rise time
       from the held transistor run at the corner (255–307 ps), and each div4 is its clock input's
       capacitance measured at the corner (7.0 fF at typ). The fitted oscillator's tank is an
       ideal source whose fit was taken with the divider, the output buffer and the serializer's
       input on the real tank, so the output buffer keeps its stand-in.
     - Loop bench (signoff, every corner): settle_div_delay, settle_div_edge;
       tests/test_loopbench.py (the divider fit on a chain with known delays)
   * - C9
     - /31 uses /32's divider delay and noise sources; lock_us uses the typical div4 delay; the
       logic bench runs on the typical parameters at pump code 4
     - medium
     - Each ratio's divider delay is measured at the corner, and a ratio that must take the
       other's says so in the bench's log. The model bench clocks the fb div4 from each ratio's
       replayed fb and gives the cold start that delay (251.4 ps at typ, 352.5 ps at slow). The
       logic bench runs on the model bench's parameters at typ at the default code 2
       (benches/logic/loop_params.toml, written by scripts/logic_params.py through `make
       logic-params`, its first line naming the run); its 12 cases pass
     - Model bench (signoff, every corner); logic bench; tests/test_logic_params.py,
       tests/test_model_fit.py, tests/test_model_bench.py
   * - C10
     - An ideal Q = 10 tank reads FOM 199.85 dB through the noise code, 3.05 dB above the 196.8 dB
       ceiling
     - high
     - Open: the one-sided LTV formula, with the noise estimate's rework
     - noise tests and the vconoise bench, then
   * - C11
     - About 15 tests pass with a factor of 2 or a flipped sign; three functions have no test
     - medium
     - Open: tolerances in the value's unit, with the noise estimate's rework. The tests added
       here give theirs in the value's unit.
     - pytest, then
   * - C12
     - pump_offset at the window's ends: −53 / +6 ps (typ, schematic), +98 ps (slow, extracted)
     - high
     - Each steering pair is driven as complements, upb and dnb through an inverter and up and
       dn through a transmission gate from the flip-flop's output. The final inverters turn
       their switches on hard (up and upb pull-downs 30 µm, dn and dnb pull-ups 32 µm), so the
       pmos pair crosses at 0.16–0.18 V and the nmos pair at 1.07–1.16 V (extracted). The
       replica is a folded-cascode amplifier with complementary inputs and a Miller-compensated
       output (57.5–80.5 dB of loop gain, vrep within 0.65 mV of vctrl). Extracted, the lead
       is +2.9 / −0.2 / −1.1 ps (typ, lo / mid / hi), +0.4 / −5.0 / −8.2 (slow) and +5.5 /
       +4.2 / +1.8 (fast); on the schematic it reaches +10.2 ps at fast mid-window
     - pumpcell (pfdcp.toml, extracted at every corner; schematic by hand), which also prints
       the pairs' on-times, crossing levels and the timing gain near lock; the replica bench
       by hand (`make bench B=replica`, every corner)
   * - C13
     - Extracted, the pump's gain near lock falls by a third and the bandwidth to 2.14–2.83 MHz
     - high
     - The reset nor's two pull-up stacks take each input at the top of one and the bottom of
       the other, so the later edge sees the same stack whichever side it is. The timing gain
       near lock is 1.25–1.42 extracted (1.41–1.60 on the schematic). The loop's benches
       simulate the extracted cell, and the filter was chosen from the model on it (R 3.10 kΩ,
       C1 40.2 pF, C2 0.63 pF, code 2): 3.471–5.587 MHz and 62.2–67.3° over the corners and
       ratios (CI on 9356b19). The reset delay's remaining dependence on the spacing stays in the
       model through its measured charge curve
     - Model bench (signoff, every corner, extracted pfdcp); pumpcell gain_near_lock
   * - C14
     - Fast: 1.499 V across the retimer's stage-2 data nmos (xm7)
     - medium
     - A 0.5 µm nmos on d holds n1 at vss while d is high. The divider bench's new probe of every
       thin-oxide device finds the retimer's stage-1 clocked pmos at 1.49–1.54 V and the TSPC
       cells over 1.32 V too (X2), so the finding stays open there
     - Divider bench by hand at every corner (lv_max_v); signoff/pending (retime_overstress,
       divider_overstress)
   * - C15
     - A reference dropout takes the logic out of FAIL; several behaviours can be removed with
       every case passing
     - medium
     - Open: the RTL and the register manual made to agree, and a case for each behaviour, with
       the noise estimate's rework
     - logic bench, then
   * - C16
     - CI took 52 min wall and 262.8 core-minutes on 8 cores; the ten-cycle runs took 890–970 s
       inside it against about 140 s alone
     - medium
     - Every simulator run of every bench takes a slot of a machine-wide pool with one slot a
       core (pllmeas/cores.py), both configurations run side by side, the loop bench's
       transistor runs share their power-up in forked copies, its presets come from the model
       bench's fit, its settling run stops once settled, its div4 stand-in is a capacitance, and
       the model bench estimates jitter at its row's corner only. Each bench prints its wall and
       CPU time. A clean-clone CI on 0e02b0c took 30.2 min and 202.2 core-minutes with every
       corner's loop bench run to its end; the pump bench at 5 ps steps (a third of its time)
       and the pumpcell bench at 2.5 ps (40%), both checked against the finer steps, and the
       model bench's decks and noise runs side by side, followed. CI on ccfa163 then took 39.7
       min and 263.4 core-minutes on a machine about a third slower for the same work (the vco
       bench at typ 123.2 CPU-s against 100.3), and CI on 3e6b6ef 31.3 min and 222.0
       core-minutes, failing on the model bench's time-out at slow with its decks eight at once
       (since four again). CI on 1573aca took 27.6 min and 199.1 core-minutes, green. CI on
       364e6fe failed phase_margin in 72.6 min on a machine taking 2.2 times the CPU time; with
       time-outs of 60 minutes for the model bench and 90 for the loop bench, CI on 3f439a3 took
       71.4 min and 472.4 core-minutes, green (signoff/pending, ci_time)
     - ``.ci/run`` on a clean clone prints its wall time and core-minutes (README)
   * - C17
     - model/noise.py is 1,200 lines, 850 of them decks
     - low
     - Open: the decks go to the benches, with the noise estimate's rework
     - reading, then
   * - C18
     - Pending reasons and documents quoted earlier runs; step_err_pct was said never to have
       been printed
     - low
     - Every pending reason and document rewritten from this version's runs, each naming its run
     - reading
   * - C19
     - ``make logic`` takes 1 min 14 s; the README says about 20 s
     - low
     - The README gives the time as measured (67 s wall, 2026-12-23). Open: the logic's missing
       cases (C15)
     - reading, then
   * - W1
     - Slow /32: the settling run's error overshoots to about +45 ps at 0.45 µs and was still
       40.3 ps over its last 20 cycles at 0.5 µs, where the run stopped
     - high
     - The settling run goes on until its error has settled (checked every 0.1 µs from 0.4 µs,
       up to 1.5 µs): /32 at slow settles after 1.10 µs at 7.50 ps (by hand)
     - Loop bench (signoff, every corner): settle_us, phase_err_ps; tests/test_lock.py (an
       overshoot's flat top is not read as settled)
   * - X2
     - Every TSPC cell and cml2cmos exceed 1.32 V across a thin-oxide device (cell 3 1.54 / 1.44 /
       1.61 V, cells 4–5 up to 1.58 V, the retimer up to 1.54 V, cml2cmos's first pmos 1.70–1.77 V
       within 0.2 ns of a 10 ps supply ramp)
     - high
     - Open: the dynamic nodes are kicked past the rails by the clock's gate-drain charge, as in
       the old div4 (B3)
     - Divider bench by hand at every corner (lv_max_v); signoff/pending (divider_overstress)
   * - X3
     - Slow transistors at −40 °C, both supply ends: /31 miscounts (72–77 at 1.14 V, 47 at
       1.26 V), cml2cmos's swing falls to 0.73 V
     - high
     - Tail reference degenerated in rhigh, 1.5 mA into 0.76 kΩ, first inverter 9/4.5 µm
     - benches/crossings.toml (make crossings): count rows
   * - V4
     - Slow /31: model and transistors 20.41% apart (limit 20%) after cml2cmos's repair
     - low
     - The model takes each run's reference edges, so refbuf's settling no longer reads as a gap:
       16.54%
     - Loop bench (signoff, every corner): step_err_pct; tests/test_model_compare.py
