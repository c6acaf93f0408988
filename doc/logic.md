# Control logic

The control logic is SystemVerilog in `rtl/`, clocked by clk_ref4 (125 MHz, the
reference divided by 4). It contains the start-up sequencer `seq`, the binary band search
`search`, the lock and loss-of-lock detector `lockdet`, the frequency monitor `freqmon`, the
register block `regs` and the top `pll_ctrl`, with `fbcount` (the feedback's Gray count and its
copy), `refwatch` (the reference watchdog) and `rstsync`. Its ports, registers and sequence are in
the register manual (doc/registers.md). The only asynchronous inputs are the feedback
counts (Gray coded, two flip-flops) and rst_n (asynchronous assert, synchronous release). The
pump DAC's default code follows sel32 only (code 2 for both ratios today), with a register override.

Closing the loop, the sequencer releases the PFD's hold and the ladder tap (loop_open) in the
same reference period, after a reference edge and its feedback edge have both passed, so that
the first comparison is the true phase error. While the loop is open the pump's sources keep
running into the replica branch, so closing it restarts nothing.

## Rules

- **lockdet keeps a running count (R1).** Lock is declared and held on a feedback-minus-reference
  count that runs across windows and is never restarted, and lock drops when that count drifts
  beyond ±1. A fresh count each window would pass a clock up to 0.39% off frequency (255.2
  feedback cycles in a 256-cycle window reads 255 or 256) indefinitely. The model's lock_us ends
  only when the model's phase has settled as well as the count.
- **One Gray feedback count, copied (R2).** The second Gray value, half a clk_fb4 period from the
  first, is a register that copies the first's value on the opposite clk_fb4 edge, not a counter
  of its own, so the two can never start in either order. div4 has no reset, so the logic bench
  starts from every div4 power-up state.
