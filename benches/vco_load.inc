* vco_load: transistor stand-in for what hangs on the tank besides the VCO (bench only).
* Divider cell 1's input emitter followers (1.0 mA a side) and the output buffer's input
* emitter followers (0.75 mA a side), each an npn13G2 pair whose bases sit on tank_p/tank_n.
* Each follower drives ~15 fF: the next differential pair's input and its wire.
* The emitter loads are plain resistors to vss sized for the currents at vcc = 2.5 V.
.subckt vco_load tank_p tank_n vcc vss
* divider cell 1 input followers
xqd1 vcc tank_p ed1 vss npn13G2 Nx=1
xqd2 vcc tank_n ed2 vss npn13G2 Nx=1
Red1 ed1 vss 1.65k
Red2 ed2 vss 1.65k
Ced1 ed1 vss 15f
Ced2 ed2 vss 15f
* output buffer input followers
xqb1 vcc tank_p eb1 vss npn13G2 Nx=1
xqb2 vcc tank_n eb2 vss npn13G2 Nx=1
Reb1 eb1 vss 2.2k
Reb2 eb2 vss 2.2k
Ceb1 eb1 vss 15f
Ceb2 eb2 vss 15f
* wire from the tank to the two followers, 60 um a side
Cwp tank_p vss 6f
Cwn tank_n vss 6f
.ends vco_load
