# Closing the loop: from behavioural blocks to transistors

The loop was closed first on behavioural stand-ins (benches/standins.sp: an XSPICE PFD and
divider, a B-source pump, an ideal-element filter, a phase-integrator VCO, ideal bias currents),
then blocks were swapped for their transistors a few at a time with `benches/loop.py --whole
--stand-ins ...` at typical. Each row is one run of both ratios side by side (schematic,
noiseless; the phase error is deterministic, not random jitter). Swaps that broke the loop have a
note in docs/failures.md.

| run | on transistors | stand-ins | start error | largest error, last 20 cycles (/31, /32) | ms a step |
|---|---|---|---|---|---|
| 1 | — | all | 260 ps, feedback lagging | 128, 175 ps: not settled; the PFD read the start as 1.74 ns the other way (docs/failures.md) | 0.05 |
| 2 | — | all | 250 ps, feedback leading | 13.9, 20.2 ps at 0.6 µs | 0.05 |
| 3 | refbuf, div4 ×2, outbuf | bias, pfd, cp, lf, vco, divider | 251, 249 ps | 7.5, 12.5 ps at 0.6 µs | 3.07 |
| 4 | bias, refbuf, lf, vco, coil, div4 ×2, outbuf | pfd, cp, divider | — | /32 ran to 0.6 µs (6.2 ms a step); /31 stopped at 431 ns on the bias sensor's NaN (docs/failures.md) | 6.2–12.5 |
| 5 | bias, refbuf, pfd, cp, lf | the fitted oscillator and dividers (the settling run of the two-run form) | 168, 168 ps | 12.8, 5.7 ps at 0.52 µs | 3.5 |

Run 4 also measured what the whole loop costs: with the VCO's 32 resistors, the CML divider and the
output buffer on transistors the step cost grows to tens of ms (each rppd ~40 µs, each PSP MOS
~11 µs, each npn13G2 ~8 µs a Newton iteration, 3.5–7 iterations a step). The whole loop on
transistors is then hours for 0.5 µs, over the specification's 30 minutes a corner, so the loop
bench in signoff uses the specification's two-run form at every corner, and `make lock` runs the
whole loop on transistors.

The two-run form in one `signoff run` on a clean clone (all three corners side by side):

| corner | settling run: start error, largest error over the last 20 cycles (/31, /32) | ten-cycle run on transistors (/31, /32) |
|---|---|---|
| typ | 166.1, 165.3 ps; 13.0, 5.8 ps | /31: 31 VCO cycles in each period but one 32 at the start, error −38.6 → −64.6 ps, pump charge +58 fC (wrong sign), 47.1 mW; /32: not run (its phase set's short run held one feedback edge) |
| slow | 167.1, 166.9 ps; 1.3, 13.7 ps | not run: the divider chain does not divide at slow |
| fast | 159.8, 159.5 ps; 13.8, 14.3 ps | 31 and 32 in every period; errors −41.5 → −36.7 and −40.5 → −40.6 ps; pump charge +20, +28 fC (wrong sign); 49.5, 49.6 mW |

So the settling runs lock at every corner, the transistor loop divides right at typ and fast, and
the check that ties the two together (the ten-cycle run's correction sign) does not pass yet:
lock_typ and lock_corners are pending (docs/failures.md, three attempts).
