# The control logic (not built yet): its description and the rules it must keep

SystemVerilog in `rtl/`, clocked by clk_ref4 (125 MHz, the reference's div4): `seq` (start-up
sequencer), `search` (binary band search with loop_open), `lockdet` (lock and loss of lock),
`freqmon` (counts clk_fb4 over 8,192 clk_ref4 cycles and flags |count − 8192| > 10), `regs`, and
the top `pll_ctrl`. The only asynchronous inputs are the feedback counts (Gray, two flip-flops)
and rst_n (asynchronous assert, synchronous release). The pump DAC's default code follows sel32
only (5 for /31, 4 for /32; docs/ports.md), with a register override.

Rules that the plan's second review added, each also a row of `signoff/pending` until built:

1. **lockdet keeps a running count (R1, pending row lockdet_drift).** Lock is declared and held
   on a feedback-minus-reference count that runs across windows and is never restarted, and lock
   drops when that count drifts beyond ±1. A fresh count each window passes a clock up to 0.39%
   off frequency (255.2 feedback cycles in a 256-cycle window reads 255 or 256) indefinitely.
   The model's lock_us ends only when the model's phase has settled as well as the count.
2. **One Gray feedback count, copied (R2, pending row div4_gray_order).** The second Gray value,
   half a clk_fb4 period from the first, is a register that copies the first's Gray value on the
   opposite clk_fb4 edge, not a counter of its own, so the two can never start in either order.
   div4 has no reset (circuits/div4.sp): the logic bench starts from every div4 power-up state.
