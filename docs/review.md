# Review table

Each finding of the plan's design review (F1–F9) and of its second review (R1, R2), with the test or
run that covers it now, or why none does yet. "Run by hand" means `make bench B=... CORNER=...`,
recorded in the README's table; "signoff" means a bench that `signoff run` runs at every corner.

| id | finding, in short | covered now by | not yet |
|---|---|---|---|
| F1 | closed-loop −3 dB is ≈ 1.55·fc at 60° margin, not 1.25·fc; bandwidth at the high-gain end | — | the model bench (bw_mhz, pm_deg per ratio at every corner) and its test of a textbook second-order loop: not built (signoff/pending: model) |
| F2 | the sub-budgets of the loop gain multiply to 2.3–2.4:1; a beta multiplier's current moves 2.1× over temperature | bias bench, run by hand at typ, slow, fast: Icp·R at the corner and at −40 and 125 °C (spread 2.0 / 2.3 / 3.8%, within ±8%); the pump reference is (VBE + k·ΔVBE)/R_ref in rppd of the filter resistor's width (circuits/bias.sp) | bw_mhz at every corner needs the model |
| F3 | a band-indexed pump table turns the band's corner shift into an Icp error | the pump DAC's default follows sel32 only (docs/ports.md): the loop bench presets code 5 for /31 and 4 for /32 whatever the band | the logic's check of the DAC code against sel32 (logic not built) |
| F4 | band overlap at slow, end bands, falls to 8–13% | vco bench in signoff at every corner: overlap_pct (row band_overlap), fmin_ghz, fmax_ghz | — |
| F5 | /31 never swallows: a TSPC modout can't drive a CML modin; the return loop had no timing budget | divider bench, run by hand at typ, slow, fast: count_31, count_32 (31/32 at typ and fast) and the return loop's margin; leaf cmos2cml; cml2cmos clocks cell 3 from cell 2's inverted output, which moves the return loop's window to 124–372 ps (the plan's ≤ 186 ps budget no longer applies; circuits/divchain.sp) | at slow the chain does not divide (cell 3 sticks; 4.37 GHz alone): open; not a signoff bench yet (no locked row names it) |
| F6 | a count 4 low in 4–8% of windows: counter and Gray pair synchronised apart | — | the logic and its bench (logic not built) |
| F7 | the transistor loop takes ≥ 50 min a corner | loop bench prints its time and ms per step per run; measured 17.7 ms a step on the whole loop (26–27 ms with three corners sharing the cores), about two hours a ratio for 0.52 µs, so signoff's loop bench uses the specification's two-run form at every corner (settling run 3.4 ms a step, 3 minutes) and `make lock` runs the whole transistor loop | the ten-cycle run's correction check does not pass yet (lock_typ pending); `make lock` not run to the end |
| F8 | static phase error 15 + 25 ps with a 20-sample estimate at even odds of failing | pumpcheck bench, run by hand: the pump's net charge with ref and fb in phase, as a static offset in ps | the pump bench with 20 mismatch samples (row static_phase_error): not built |
| F9 | a link that calibrates cold and warms up loses lock | vco bench in signoff: drift_mhz at fixed band and vctrl from −40 to 125 °C (threshold-tracking ladder with an rhigh foot section) | the model's temperature ramp after lock and the logic's loss-of-lock re-search case (model and logic not built) |
| R1 | lock detector passes a clock 0.39% off frequency: each window starts afresh, so ±1 counts never add up; lock_us can stop while the loop still acquires | — | the rule is in signoff/pending (lockdet_drift): a running feedback-minus-reference count across windows, never restarted, dropping lock beyond ±1; lock_us ends only when the model's phase has settled too (logic not built) |
| R2 | two Gray feedback counters on opposite clk_fb4 edges can start in either order (div4 has no reset), giving reads 4 cycles off | div4 has no reset and every power-up state counts (circuits/div4.sp) | the rule is in signoff/pending (div4_gray_order): the second count is a register copying the first's Gray value on the opposite edge; the logic bench starts from every div4 power-up state (logic not built) |
