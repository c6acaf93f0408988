* outbuf: 16 GHz CML output buffer, tank -> serializer clock input. Supply vcc (2.5 V).
* Input emitter followers on the tank (DC at vcc, 0.4-0.6 V a side), a first CML stage whose
* loads hang from a common-mode resistor (a level shift that keeps the second stage out of
* saturation), and a second CML stage that drives the serializer's clock input (40 fF of wire
* a side plus an npn13G2 pair). All tails mirror the 100 uA of `ib`, which the block sinks
* through a diode-connected npn13G2 with emitter degeneration (pin about 0.9 V, <= 1.0 V).
* Mirror: every tail runs the reference's current density (100 uA an emitter) with its
* degeneration scaled by the inverse of its emitter count (1 kohm for Nx=1), so the tail
* currents are a ratio of like rppd resistors with no Vbe-difference term: flat over
* process, supply and -40..125 C (measured: 7.9-8.1 mA in all over the three corners).
* A helper follower supplies the tails' base currents.
* Known compromise: at 0.6 V of tank swing the stage-1 pair sees up to 0.7 V of forward Vbc
* at its peaks (soft saturation); the swing and duty figures include it.
* Devices: 20 npn13G2, 2 sg13_hv_pmos (bias only) and 19 rppd as drawn. The parallel identical
* tail units (3 and 5) are written as one instance of m=N each (the simulator scales one device
* evaluation), so the netlist has 14 npn13G2, 2 sg13_hv_pmos and 13 rppd instances.
.subckt outbuf in_p in_n out_p out_n ib vcc vss
* ---- bias reference: diode-connected, Nx=1 at 100 uA, 1 kohm degeneration (100 mV)
xqr ib ib er vss npn13G2 Nx=1
* 1 kohm rppd: 100 mV at 100 uA; keeps the pin at or below 0.95 V at the fast (cold) corner
xrr er vss vss rppd w=0.5u l=1.674u
* ---- second reference with a base-current helper. The tails draw 7.5 mA / beta of base
* current (30 uA at the slow corner, 2 uA at fast); taken from ib it would move every tail by
* up to 30%. So the pin's reference only mirrors 100 uA (xqa, a copy of xqr) into a sg13_hv
* pmos mirror (1:4) that feeds a second reference xqr2 whose base line bl is driven by the
* emitter follower xqh: base-current error below 1% at every corner.
xqa pd ib ea vss npn13G2 Nx=1
* same 1 kohm as xrr: xqa copies the pin current
xra ea vss vss rppd w=0.5u l=1.674u
* hv pmos diode, W/L = 40/1 (4 fingers of 10 um) at 100 uA: Vsg about 1.3 V, so xqa keeps
* >= 0.5 V of Vce at the slow corner (4/1 needed 2.2 V and saturated xqa); L = 1 um for
* output resistance
xmpd pd pd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv pmos output, 16 fingers of the same 10 um: 400 uA into the second reference
xmpo x pd vcc vcc sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
* second reference: Nx=4 at 400 uA, the tails' density (100 uA an emitter), 250 ohm
xqr2 x bl er2 vss npn13G2 Nx=4
xrr2 er2 vss vss rppd w=1u l=0.69u
* helper follower: Nx=1; supplies the tails' base current from vcc
xqh vcc x bl vss npn13G2 Nx=1
* bleed 20 kohm in rppd: keeps the helper on (about 45 uA) when the base current is small
xrb bl vss vss rppd w=0.5u l=38.8u
* ---- input emitter followers: Nx=1 at 0.5 mA (well below the 2.5 mA fT peak, low input C)
xqep vcc in_p ep vss npn13G2 Nx=1
xqen vcc in_n en vss npn13G2 Nx=1
* follower tails: Nx=5 at 0.5 mA (100 uA an emitter), 200 ohm (250 ohm x 4 / 5)
xtep ep bl tep vss npn13G2 Nx=5
xten en bl ten vss npn13G2 Nx=5
xrep tep vss vss rppd w=1.5u l=0.89u
xren ten vss vss rppd w=1.5u l=0.89u
* ---- stage 1: pair Nx=1 each at 1.5 mA tail (1.5 mA peak an emitter, near the fT peak)
xq1a o1n ep t1 vss npn13G2 Nx=1
xq1b o1p en t1 vss npn13G2 Nx=1
* stage-1 tail: three Nx=5 units at 1.5 mA (100 uA an emitter), 200 ohm each, written as one
* instance of m=3 (one device evaluation; the simulator scales it by 3)
xt1 t1 bl r1t vss npn13G2 Nx=5 m=3
xr1t r1t vss vss rppd w=1.5u l=0.89u m=3
* stage-1 loads 200 ohm: 0.3 V a side, 0.6 V differential, enough to switch stage 2 fully
xr1a cm1 o1n vss rppd w=4u l=2.8u
xr1b cm1 o1p vss rppd w=4u l=2.8u
* common-mode resistor 360 ohm: 0.54 V level shift at 1.5 mA, so that stage 2's Vbc stays
* <= 0.5 V forward with its large output swing (found by sweep: swing at slow 280 -> 334 mV)
xr1c vcc cm1 vss rppd w=4u l=5.3u
* ---- stage 2: pair Nx=2 each (5 mA peak, 2.5 mA an emitter, the fT peak)
xq2a out_n o1p t2 vss npn13G2 Nx=2
xq2b out_p o1n t2 vss npn13G2 Nx=2
* stage-2 tail: five Nx=10 units (the model is valid to Nx=10) at 1 mA each (100 uA an
* emitter), 100 ohm each, written as one instance of m=5 with one m=5 resistor (the units are
* identical and in parallel; one device evaluation each); the 50 emitters put about 0.1 pF on
* t2, a common-mode node. Five, not six: six gave 385 mV at slow but 23.8 mW at fast; five
* keep >= 10% margin on both rows
xt2 t2 bl r2t vss npn13G2 Nx=10 m=5
xr2t r2t vss vss rppd w=2.5u l=0.69u m=5
* stage-2 loads 190 ohm, 8 um wide for 5 mA: with about 65 fF of load (40 fF wire, the
* serializer pair, this pair's junctions) the pole is near 13 GHz, so the 16 GHz swing is
* set mostly by I/(w*C); 190 ohm was the sweep's best before the output common mode (vcc -
* 0.48 V) starts to push the serializer pair and this pair towards saturation
xr2a vcc out_p vss rppd w=8u l=5.6u
xr2b vcc out_n vss rppd w=8u l=5.6u
* ---- estimated wire loads (about 0.1 fF/um, narrow Metal2)
* tank taps: 30 um from the tank to the follower bases
xw1 in_p vss cparasitic c=3f
xw2 in_n vss cparasitic c=3f
* follower outputs to stage 1: 20 um
xw3 ep vss cparasitic c=2f
xw4 en vss cparasitic c=2f
* stage 1 outputs to stage 2: 20 um
xw5 o1p vss cparasitic c=2f
xw6 o1n vss cparasitic c=2f
* stage 2 outputs inside the block: 10 um (the route to the serializer is its own 40 fF)
xw7 out_p vss cparasitic c=1f
xw8 out_n vss cparasitic c=1f
* bias pin to the two references: 20 um
xw9 ib vss cparasitic c=2f
* tail and degeneration nodes, load common node: 10 um each
xw10 t1 vss cparasitic c=1f
xw11 t2 vss cparasitic c=1f
xw12 cm1 vss cparasitic c=1f
xw13 er vss cparasitic c=1f
xw14 tep vss cparasitic c=1f
xw15 ten vss cparasitic c=1f
* the merged tail units' degeneration nodes: 10 um for each unit they stand for
xw16 r1t vss cparasitic c=3f
xw18 r2t vss cparasitic c=5f
* second reference, helper and pmos mirror nodes: 10 um each; base line bl 60 um
xw24 pd vss cparasitic c=1f
xw25 x vss cparasitic c=1f
xw26 ea vss cparasitic c=1f
xw27 er2 vss cparasitic c=1f
xw28 bl vss cparasitic c=6f
.ends outbuf
