* pump_loads: bench-only stand-ins for the HBT blocks' bias inputs, as doc/ports.md describes
* them: a diode-connected npn13G2 with emitter degeneration sinking the pin's current to vss.
* re is chosen per pin so the pin sits near 0.95 V (the 1.0 V ceiling of an HBT block's pin),
* which is the worst case for the bias block's output headroom.
.subckt npn_load pin vss re=1k nx=1
xq pin pin e vss npn13G2 Nx={nx}
rre e vss {re}
.ends npn_load
