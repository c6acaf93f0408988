# Control registers and sequence

The control logic `pll_ctrl` (rtl/) runs on clk_ref4, the reference divided by 4 (125 MHz). It
powers the PLL up, picks the VCO band, closes the loop, watches lock and counts the feedback for
the frequency monitor. A second clock domain, clk_fb4 from the feedback div4, holds the feedback
count and the reference watchdog. rst_n is asserted asynchronously and released synchronously in
each domain.

## Ports

| port | direction | width | description |
|---|---|---|---|
| clk_ref4 | in | 1 | logic clock, reference div4 output q_i |
| rst_n | in | 1 | reset, active low |
| addr | in | 3 | register address |
| wdata | in | 8 | write data, taken on the clk_ref4 rising edge while we is high |
| we | in | 1 | write enable |
| rdata | out | 8 | read data, registered: the register at addr one cycle later |
| clk_fb4 | in | 1 | feedback div4 output q_i |
| fb4_q | in | 1 | feedback div4 output q_q |
| band | out | 3 | VCO band, 0 lowest |
| cp_code | out | 3 | pump DAC code |
| sel32 | out | 1 | divider ratio, 1 for /32 |
| loop_open | out | 1 | ties vctrl to the ladder tap |
| hold | out | 1 | holds both PFD flip-flops in reset |
| en | out | 1 | starts the sequence; en low returns the logic to OFF but does not switch the bias block off |

clk_fb4 and fb4_q form a 2-bit Gray count of the feedback clock (00, 01, 11, 10). The logic keeps
a Gray count of clk_fb4 rising edges and a copy of it taken on the falling edge, and synchronises
both with the pair through the same two flip-flops. For each sample it uses the count whose step
lies farther from the pair's state, so every count has a resolution of one feedback cycle and
never reads a clk_fb4 period short near a wrap. The div4 has no reset and may start in any state.

## Register map

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0 | CTRL | read/write | 0x02 | 0 en, 1 sel32, 2 start, 3 mon_start, 4 band override, 5 pump override, 7:6 reserved |
| 1 | BAND | read/write | 0x40 | 2:0 override band, 6:4 band in use (read-only), 3 and 7 reserved |
| 2 | CP | read/write | 0x20 | 2:0 override code, 6:4 code in use (read-only), 3 and 7 reserved |
| 3 | STATUS | read-only | 0x00 | 0 lock, 1 lol (sticky, write 1 to clear), 2 cal_fail, 3 mon_done, 4 mon_flag, 7:5 state |
| 4 | MON_LO | read-only | 0x00 | monitor count, bits 7:0 |
| 5 | MON_HI | read-only | 0x00 | monitor count, bits 15:8 |
| 6 | RELOCKS | read-only | 0x00 | searches re-run after a loss of lock, saturating at 255 |
| 7 | ID | read-only | 0x16 | identification |

start and mon_start are strobes and read as 0. Reserved bits read as 0 and ignore writes, and
writes to read-only registers and fields have no effect. Every address is in use.

| state | name | hold, loop_open |
|---|---|---|
| 0 | OFF | high |
| 1 | START | high |
| 2 | SEARCH | high |
| 3 | CLOSE | high |
| 4 | ACQUIRE | low |
| 5 | LOCKED | low |
| 6 | FAIL | high |

## Sequence

Writing en = 1 starts the sequence, with sel32 chosen in the same write. START waits 64 cycles
(0.51 µs) for the bias and the VCO. SEARCH then finds the band with loop_open high, so that vctrl
sits at the ladder tap. Each of its four compares lets the VCO settle for 0.1 µs after the band
changes and counts feedback cycles over 128 clk_ref4 cycles, 512 being the target. Three compares
form a binary search that keeps a band bit while the count is at most 512. The fourth measures
the other band of the pair that brackets the target, and the band whose count lies nearer 512 is
kept. Its tap frequency is then the nearest to the target, so vctrl lands near the middle of the
pump's window with margin for drift after calibration. CLOSE lets the band settle for 0.1 µs,
and hold and loop_open fall together on one clk_ref4 edge.

In ACQUIRE the lock detector counts feedback cycles in windows of 64 clk_ref4 cycles (256
expected) and keeps the running sum of count − 256. The sum starts again at a window end where it
lies beyond ±1, and lock is declared when it stays within ±1 at two window ends in a row. From
then on it is never restarted, so a clock off by less than one feedback cycle a window still
drifts out. The band and the pump code follow sel32 unless overridden, with code 2 for /31 and
code 2 for /32 (localparams in rtl/pll_ctrl.sv).

| figure (model with logic, typical) | /31 | /32 |
|---|---|---|
| lock after the en write, from the div4 power-up state that the bench uses; other states can add one or two detector windows of 0.51 µs | 6.32 µs | 6.32 µs |
| band | 3 | 4 |
| landing vctrl | 0.530 V | 0.711 V |

The figures come from the logic bench, `signoff sim signoff/newtxpll.toml logic --out
build/logic/run`, and lock counts both the lock flag and the model's phase error settling within
40 ps.

## Special cases

| event | response |
|---|---|
| target beyond the bank (band 7 count below 506, or band 0 count above 518) | cal_fail, state FAIL, parked on the end band with the loop held open |
| running count beyond ±1 while locked | lol set, RELOCKS + 1, search again |
| no lock 1,024 cycles (8.2 µs) after closing | RELOCKS + 1, search again |
| write changing sel32 or an override enable, any write to BAND or CP, or start | hold and loop_open rise on the next edge, then band, code and ratio change, then the search (skipped with the band override) |
| clk_ref4 silent for 8 clk_fb4 cycles | hold and loop_open rise from the clk_fb4 domain. When the reference returns, lock clears, lol is set, RELOCKS + 1 and the search starts again |
| en written low | state OFF with hold and loop_open high at the next edge; the bias block keeps running |

A written restart is not counted in RELOCKS. With the band override set, every return to the
search goes straight to CLOSE on the written band. After cal_fail the sequence stays in FAIL until
start, a restarting write or en low.

## Frequency monitor

A write of mon_start counts feedback cycles over 8,192 clk_ref4 cycles (65.5 µs), whatever the
loop is doing. The count goes to MON_HI and MON_LO in feedback cycles (quarters of a clk_fb4
cycle), 32,768 at the target. mon_flag is set when the count differs from 32,768 by more than 40
(10 clk_fb4 cycles, 0.12%), and mon_done is set at the end of the window. The next mon_start
clears both.

| figure (logic bench, 64 runs over start phases and div4 states) | value |
|---|---|
| offsets of ±0.2% flagged | 100% |
| offsets of ±0.05% flagged | 0% |
