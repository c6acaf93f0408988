# Test inputs written for the measurement tests

## wrdata_small.txt
An ngspice `wrdata` file as ngspice 45 writes it with `set wr_singlescale` and `set wr_vecnames`:
one header line of vector names, then one line per time point, each value as `% .8e` followed by
a space (columns 16 characters wide). The values are chosen by hand so that every answer is known:

| time (ps) | v(ref) | v(fb) | v(vdd) | i(vdd) |
|---|---|---|---|---|
| 0  | 0.0 | 1.2 | 1.2 | -1 mA |
| 10 | 0.3 | 1.2 | 1.2 | -1 mA |
| 20 | 0.9 | 1.2 | 1.2 | -1 mA |
| 20 | 0.9 | 1.2 | 1.2 | -3 mA |
| 30 | 1.2 | 0.9 | 1.2 | -3 mA |
| 40 | 1.2 | 0.3 | 1.2 | -3 mA |
| 50 | 1.2 | 0.0 | 1.2 | -3 mA |

- The time 20 ps appears twice, as ngspice writes a breakpoint, with a step in the supply current.
- v(ref) rises through 0.6 V at 15 ps; v(fb) falls through 0.6 V at 35 ps (linear interpolation).
- The supply delivers 1.2 V x 1 mA for 20 ps and 1.2 V x 3 mA for 30 ps: 2.64 mW mean over the
  record. The current is negative because ngspice counts a source's current positive into its
  + terminal.

## wrdata_garbled.txt
The same file with one character changed on line 6 (`9.0000000O-01`, a letter O for the digit 0):
the reader must refuse it and name the line.

## ngspice_meas.sp, ngspice_meas.log
A deck and the stdout that ngspice 45 wrote for it (`ngspice -b ngspice_meas.sp`, stderr
apart): a 0-1 V pulse into 1 kohm that rises from 1 to 2 ns, stays high to 7 ns and falls by
8 ns. Its measures print `vmax = 1.000000e+00 at= ...` (with words after the number) and
`tup = 1.500000e-09` (the 0.5 V pass, halfway up the rise); `tnever` (5 V is never reached)
fails, so the log has no `tnever =` line, only `meas ... failed!` (its `Error: measure ...` line
goes to stderr). The deck echoes the source's current at its 51st time point, inside the pulse,
as `ia = -0.001` (1 V across 1 kohm, negative as ngspice counts a source's current into its +
terminal). The log also lists the node `a` in the operating point
without an `=`, which must not be read as a value.
