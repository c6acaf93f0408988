* serdes_load: bench-only load of the output buffer, the serializer's clock input.
* An npn13G2 differential pair whose bases are the clock pins, 40 fF of wire a side
* (about 400 um of Metal2 from the PLL's output buffer to the serializer's clock tree),
* a resistor tail and resistor collector loads in rppd (no ideal source inside).
* DC: bases at the buffer's output level (about vcc - 0.35 V), emitters about 0.9 V below,
* tail about 2 mA at typical, collector drop 0.15-0.3 V so the pair stays out of saturation.
.subckt serdes_load in_p in_n vcc vss
* clock-input pair: Nx=2 runs 1 mA an emitter at balance, near the npn13G2's fT peak
xqa ca in_p te vss npn13G2 Nx=2
xqb cb in_n te vss npn13G2 Nx=2
* tail 650 ohm: (2.15 V - 0.88 V) / 650 = 2 mA at typical
xrt te vss vss rppd w=1u l=2.24u
* collector loads 150 ohm: 0.3 V drop at full switching, Vbc stays below 0.4 V forward
xrca vcc ca vss rppd w=2u l=0.89u
xrcb vcc cb vss rppd w=2u l=0.89u
* wire: 400 um a side from the buffer to the serializer (the 40 fF of the interface)
xw1 in_p vss cparasitic c=40f
xw2 in_n vss cparasitic c=40f
* wire: local nets of the pair, 20 um each
xw3 ca vss cparasitic c=2f
xw4 cb vss cparasitic c=2f
xw5 te vss cparasitic c=2f
.ends serdes_load
