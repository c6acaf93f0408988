* refbuf: 500 MHz reference input buffer. Supply vdd (1.2 V).
* ref_in is AC-coupled (cap_cmim) into a self-biased inverter (rhigh feedback from its output
* to its input holds both at its switching threshold), then squared up by three more inverters.
* It takes a sine of 0.3 Vpp or more, or a CMOS square, and drives `ref` (the PFD's TSPC clock
* input and the reference div4) with 20-80% edges of about 30-40 ps.
* Duty: inverters 1 and 2 have the same sizes and length, so the same threshold; a small sine
* is cut at its own mean by inverter 1 and at the same level by inverter 2 (50% +- a few %).
* ref follows ref_in (four inverters).
* Devices: 8 MOS (sg13_lv), 1 cap_cmim, 1 rhigh.
* Junction areas: ng = 1, as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).
.subckt refbuf ref_in ref vdd vss
* coupling capacitor 18 x 18 um (0.49 pF): with the bias node's Miller-reduced impedance
* (about 50 kohm / 7) the high-pass corner is near 45 MHz, a decade below 500 MHz
xcc ref_in a cap_cmim w=18u l=18u
* feedback resistor 50 kohm in rhigh (0.5 x 16 um): holds a at inverter 1's threshold; large
* enough not to load inverter 1's gain at 500 MHz
xrf a b vss rhigh w=0.5u l=16u
* inverter 1 (self-biased gain stage): Wn 1.0 / Wp 2.0 at L 0.13: gain about 6 at threshold,
* sits at its threshold with about 50 uA of crowbar current; 1.0 um (not 0.5) for its drive
xn1 b a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 b a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter 2: the same sizes as inverter 1, so the same threshold (duty for a small sine)
xn2 c b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 c b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter 3: 2x inverter 2 (a tapered chain: each stage drives about 3x its input)
xn3 d c vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 d c vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* inverter 4 (driver): 4x inverter 2, for <= 60 ps edges at the slow corner into about 20 fF
* (PFD clock input, div4 clock input, 100 um of route); three inverters gave 61 ps there
xn4 ref d vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 ref d vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ---- estimated wire loads (about 0.1 fF/um, narrow Metal2)
* ref_in: 100 um from the pad to the coupling capacitor
xw1 ref_in vss cparasitic c=10f
* a, b, c, d: 10 um each inside the cell
xw2 a vss cparasitic c=1f
xw3 b vss cparasitic c=1f
xw4 c vss cparasitic c=1f
xw6 d vss cparasitic c=1f
* ref: 100 um of route to the PFD and the reference div4
xw5 ref vss cparasitic c=10f
.ends refbuf
