# newtxpll: a 16 GHz transmit clock PLL on IHP SG13G2

newtxpll is the transmit clock PLL of a 31/32 Gb/s half-rate serializer, in IHP's open SG13G2
BiCMOS kit. From a 500 MHz reference it multiplies by 31 or 32 (register `sel32`) to 15.5 or
16.0 GHz: an integer-N charge-pump loop with an LC VCO of npn13G2 and a 3-bit switched bank, a
CML/TSPC divider, and a loop whose bandwidth is held nearly constant by construction. Circuits are
hand-written ngspice SPICE, one block a file in `circuits/`; benches are in `benches/`; the
measurement code is the Python package `pllmeas/`.

```
 ref_in ─►[refbuf]─ref─►[pfd]─up/dn─►[cp + replica + DAC]─vctrl─►[lf]─┐                 vcc 2.5 V
            │                 ▲            ▲ cp2..0   ▲ loop_open      ▼
            │                 │fb          │                 [vco + bank + varactors]─(coil)
            │             [retime]◄─[div23_tspc 3..5]◄►[cml2cmos/cmos2cml]◄►[div23_cml 1..2]◄─tank
            ▼                 │                                                     │   ▲ band2..0
         [div4]─ref4_i/q      └─►[div4]─fb4_i/q                                     └─►[outbuf]─► out_p/n
 [bias] feeds every block; the pump's reference is (VBE + k·ΔVBE)/R in rppd, like the filter's R
```

The constant-bandwidth technique: the varactor is four sub-varactors, AC-coupled through
cap_cmim, whose gates sit on staggered taps of a ladder whose foot is a diode-connected sg13_lv
device, so the tuning curve is straightened and tracks the threshold; the pump's reference current
is a bandgap-type voltage over an rppd resistor of the filter resistor's width, so Icp·R is a flat
voltage times a ratio of like resistors; and the pump's 3-bit DAC default follows `sel32`, not
the band (docs/ports.md).

## Results

RESULTS_TABLE

## Set-up, the main job and the tests

On a fresh machine with the kit under `$PDK_ROOT` (IHP SG13G2) and the `signoff` command:

    make setup      # the Debian packages it needs (ngspice, python3-venv) and .venv from requirements.txt
    make lock       # the main job: the whole loop on transistors at typical, both ratios side by
                    # side, and the VCO's tuning: docs/lock_transient.png, docs/tuning.png (hours)
    make test       # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`.ci/run` installs what it uses and runs `make test`, then prints `signoff/pending`.
A block bench at one corner: `make bench B=vco|divider|bias|pumpcheck|outbuf|refbuf CORNER=typ|slow|fast`.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`): `signoff run
signoff/newtxpll.toml` runs the benches at the typical, slow and fast corners of the locked limits
(`signoff/newtxpll.limits.toml`, an equal copy of the specification's lock, never edited) and
judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which also
lists the parts not built yet. The project writes no check of its own for what signoff checks.

## Files

| path | what |
|---|---|
| circuits/*.sp | the leaf blocks (one subcircuit a file) and `pll.sp`, `divchain.sp`, which join them |
| docs/ports.md | ports, levels, bias currents and conventions of every block |
| benches/ | the benches (`loop.py`, `vco.py`, `divider.py`, `bias.py`, `pumpcheck.py`, `outbuf.py`, `refbuf.py`), bench-only loads and the behavioural stand-ins (`standins.sp`) |
| pllmeas/ | measurement code: edges, frequency, phase error, band overlap, power, duty, spice logs |
| tests/ | pytest tests of the measurement code (`tests/cases/`: inputs written for them); `tests/faults/`: the planted circuit fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/failures.md | each design failure: symptom, cause, fix |
| docs/review.md | the review table: each finding of the plan's reviews and what covers it |
