* coil: the VCO's differential coil as a pi model (the kit has no inductor).
* Plain L, R and C elements: the coil lies outside every drawn block, and this is the one
* cell where plain elements stand for a device. Figures are the model's, at 16 GHz.
*   L   = 1.0 nH differential (two 0.5 nH halves about the centre tap)
*   Rs  = 2 x 5.03 ohm = 10.05 ohm series, so Q = 2*pi*16 GHz*1.0 nH / 10.05 = 10.0
* L is 1.0 nH rather than the plan's 0.5 nH: at 0.5 nH the tank needs ~400 fF a side, so the
* bank and varactor grow 2x with lossier switches and the tail needs 2x the current for the
* same swing; at 1.0 nH the VCO reaches 14.5-17.2 GHz with a 1.2 mA tail (schematic, typ).
*   each port: 12 fF oxide capacitance to a lossy substrate (150 ohm); 4 fF between the ports
* ct is the centre tap; pll.sp ties it to vcc. vss is the substrate contact.
.subckt coil tank_p tank_n ct vss
* series branch, split at the centre tap
L1 tank_p n1 0.5n
R1 n1 ct 5.027
L2 tank_n n2 0.5n
R2 n2 ct 5.027
* interwinding capacitance between the two ports
C12 tank_p tank_n 4f
* shunt path of each port to the substrate: oxide C in series with the substrate R
Cox1 tank_p s1 12f
Rsub1 s1 vss 150
Cox2 tank_n s2 12f
Rsub2 s2 vss 150
* the centre tap's own oxide capacitance (it sits at an AC ground)
Coxc ct vss 6f
.ends coil
