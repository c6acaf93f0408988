Design review
=============

The plan was read for faults once before any circuit existed (F1–F9), and a second reading of the
plan added R1 and R2. The first loop on transistors was then reviewed from its netlists, benches
and a clean-clone sign-off run (L1–L10), and the plan as changed for the PFD's hold and the pump's
replica was read for faults at mode changes (M1–M5). No limit was eased. The F and R cases are
worked from the plan's budgets, the L and M cases from schematic runs unless a row says otherwise.
"By hand" means ``make bench B=... CORNER=...`` with its figures in the README, and "signoff" means
a bench that ``signoff run`` runs at every corner.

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
     - Loop gain ×0.84 (Icp ≈ 135 µA, fc ≈ 2.8 MHz, −3 dB ≈ 4.25 MHz)
     - Model bench (bw_mhz, pm_deg at every corner and ratio) and its textbook-loop test: not
       built
   * - F2
     - Bandwidth at slow and fast: the loop gain's sub-budgets multiply to 2.3–2.4:1 against a
       2:1 window, and a beta multiplier's current moves 2.1× over temperature
     - high
     - Spread ≤ 1.7:1 as a product, and the pump reference is (VBE + k·ΔVBE)/R in rppd of the
       filter resistor's width
     - Bias bench by hand: Icp·R at each corner and at −40 and 125 °C. bw_mhz needs the model,
       not built
   * - F3
     - Bandwidth ×1.17 at fast and ×0.87 at slow, because a band-indexed pump table turns the
       band's shift with the capacitor corner into an Icp error
     - medium
     - The DAC's default follows sel32 only (5 for /31, 4 for /32), with a register override
     - Loop bench presets the code from sel32. The logic bench's check of the code: not built
   * - F4
     - Band overlap at slow, end bands: 25% at typical falls to 8–13%
     - high
     - Every adjacent pair ≥ 40% at typical, range 14.4–17.2 GHz, Kvco ≈ 0.9 GHz/V
     - vco bench (signoff, every corner): overlap_pct, row band_overlap
   * - F5
     - /31 never swallows (N = 28), because cell 3's TSPC modout cannot drive cell 2's CML modin
       and the return loop had no timing budget
     - high
     - Leaf cmos2cml, and cell 3 clocked from cell 2's inverted output (window 124–372 ps)
     - Divider bench by hand: 31 and 32 at typ and fast. At slow the chain does not divide (L4)
   * - F6
     - A count 4 low in 4–8% of windows, so the band search picks the wrong neighbour. The
       feedback counter and the div4 Gray pair were synchronised apart.
     - medium
     - Two Gray values half a clk_fb4 period apart, synchronised with the pair, and the one away
       from the pair's step is read
     - Logic bench over swept phases and offsets: not built
   * - F7
     - The loop bench takes ≥ 50 min a corner against the 30 min limit (800 k steps a ratio)
     - high
     - Ratios side by side, and the two-run form because the whole loop costs 17.7 ms a step
     - Loop bench (signoff, every corner): two-run form, each run's time and ms per step printed
   * - F8
     - static_phase_error: 15 ps systematic plus 25 ps at 3σ equals the limit, so a 20-sample
       estimate fails at close to even odds
     - high
     - ≤ 10 ps systematic and ≤ 20 ps at 3σ
     - Pumpcheck bench by hand: static offset. The pump bench with 20 mismatch samples: not built
   * - F9
     - A link that calibrates cold loses lock as it warms: the varactor walks 60–120 MHz against
       50–80 MHz of landing margin
     - high
     - Threshold-tracking varactor bias (drift ≤ 40 MHz), and loss of lock re-runs the search
     - vco bench (signoff, every corner): drift_mhz. The model's temperature ramp and the logic's
       re-search case: not built
   * - R1
     - The lock detector passes a clock 0.39% off, because each window starts afresh and its ±1
       counts never add up. lock_us can end while the loop still acquires.
     - medium
     - A running feedback-minus-reference count across windows, never restarted, and lock_us
       ends only once the model's phase has settled (doc/logic.md)
     - Logic bench and model: not built
   * - R2
     - Two Gray feedback counters on opposite clk_fb4 edges can start in either order (div4 has
       no reset), giving reads 4 cycles off
     - medium
     - The second count is a register that copies the first's Gray value on the opposite edge
     - Logic bench from every div4 power-up state: not built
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
     - At slow the divider chain does not divide: clk4 reaches 0.88 V of 1.14 V, and cell 3
       toggles to 4.37 GHz alone against 4.03 GHz in use
     - high
     - Open: cml2cmos and cell 3 are still to be mended
     - Divider bench by hand: no feedback edges at slow, and cell 3 short of 4.8 GHz
   * - L5
     - Typ /31 ten-cycle run counts one period of 32 after the start, because the chain misses
       its first swallow after start-up
     - medium
     - The ten-cycle window begins once the chain counts right. The miss itself is open with the
       divider repair.
     - Loop bench (signoff, every corner): the held run prints every period's count from the
       chain's start. With the PFD held, typ counts right from the first period and fast /31
       still counts 32 once.
   * - L6
     - The F5 return-loop margin printed −251.5 ps at fast beside a right count
     - medium
     - Open: whether the measure or the design is wrong is settled with the divider repair
     - Divider bench by hand: delay and margin at typ and fast
   * - L7
     - The closed-loop −3 dB at typ is 4.8–5.1 MHz by hand estimate, and the Kvco spread reaches
       24% at slow (37% at two crossings) against ±10%. Kvco came out near 1.0 GHz/V, and the
       drift compensation flattens the window's top when hot.
     - medium
     - The model's bw_mhz and pm_deg at every corner and ratio set the DAC defaults and the
       filter, with the margin printed
     - Model bench, rows bandwidth and phase_margin: not built
   * - L8
     - refbuf's first gate reaches 1.83 V at start-up with a square input, because the coupling
       capacitor starts uncharged
     - medium
     - Open: no sg13_lv device may exceed 1.32 V between two terminals in any run
     - refbuf bench printing the largest terminal voltage at every corner: not built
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
     - Locked, then ref_in stops: dn stays set, vctrl falls about 0.62 V within 12 ns, and the
       logic, clocked by the missing reference, freezes with lock = 1
     - high
     - A reference watchdog on clk_fb4 clears lock and asserts hold and loop_open, and the search
       restarts when the reference returns
     - Logic bench and model, reference off for 1 µs then back: not built
   * - M2
     - sel32 written 0 → 1 while locked moves the target 500 MHz past the band's reach, yet every
       window reads 255–256, so lock stays and no search runs
     - high
     - A write to sel32, BAND or CP restarts the sequence, and loss of lock is judged on a running
       sum of (count − 256)
     - Logic bench, a 20 MHz offset after lock and a sel32 write while locked: not built
   * - M3
     - refbuf at fast: a square input stopped and resumed puts about 1.9 V across the first
       inverter, and a 40% duty square peaks at 1.39 V, because the AC-coupled gate follows the
       input's history
     - medium
     - Open, with L8: the first gate must stay within the rails whatever came before
     - refbuf bench with the input stopped high and low, then resumed, at both temperature ends:
       not built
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
