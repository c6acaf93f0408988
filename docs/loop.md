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
