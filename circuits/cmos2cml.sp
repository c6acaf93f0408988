* cmos2cml: the CMOS-to-CML return of the divider (F5). Supplies vdd (1.2 V) and vcc (2.5 V).
*   mod_in (cell 3's modout, 0/vdd, high one 4 GHz period once a division cycle)
*     -> mod_n, the CML level at vcc that cell 2's modulus gate reads (low while mod_in is
*        high); mod_p is a static level at vcc (cell 2's single-ended ECL input ignores it);
*   sel32 (static 1.2 V CMOS) -> p_n, the static CML program level of cells 1-2 (low for /31:
*        p = 1, at vcc for /32); p_p is a static level at vcc (ignored likewise).
* Each switched level is a common-base npn13G2 whose emitter is pulled through an rppd
* resistor Re by a CMOS gate: with the gate low the emitter sits at vcas - Vbe (about 0.8 V)
* and the npn carries (vcas - Vbe - 0) / Re into its collector load; with the gate at vdd the
* emitter follows it up and the npn is off (Vbe = vcas - vdd, 0.42-0.56 V over the corners).
* vcas = vcc - Vbe, so the current is (vcc - 2 Vbe) / Re: at slow vcc falls 0.125 V while
* 2 Vbe falls about 0.3 V at 125 C, at fast both rise: the swing stays within about +-15%.
* No MOS switch hangs on a floating node (the gates' terminals stay within 0..vdd), so no
* sg13_lv terminal pair sees more than vdd; no tail saturates (there is none).
* mod path: one inverter (mod_in -> drv), Re 2.1 kohm, 0.35 mA into a 1 kohm load (0.35 V;
* about 15 ps into cell 2's input and 60 um of wire). The inverter is the whole CMOS load on
* cell 3's modout (about 4 fF): the return is inverter + common-base stage.
* p path: two inverters (so sel32, a logic output, carries no DC load), Re 8 kohm, 0.1 mA into
* 4 kohm (static).
* Bias: ib (50 uA) sinks through a diode-connected npn13G2 with 2 kohm degeneration (pin
* about 0.9 V, <= 1.0 V at the cold corner); its mirror (Nx=1, 2 kohm) sinks vcas's follower.
* Current from vcc about 0.5 mA when mod_in is high, 0.15 mA otherwise; from vdd the same
* currents through the gates while they sink: about 0.6 mW average.
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger each).
* Devices: 6 sg13_lv MOS, 5 npn13G2, 8 rppd, 1 cap_cmim.
.subckt cmos2cml mod_in sel32 mod_p mod_n p_p p_n ib vdd vcc vss
* ---- bias reference: Nx=1 diode at 50 uA, 2 kohm rppd degeneration (0.1 V)
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=3.6u
* ---- vcas = vcc - Vbe: diode-connected npn from vcc, sunk by a 50 uA mirror of the reference
* (Nx=1 and 2 kohm, like the diode): a defined Vbe at every corner, and the bases' currents
* (a few uA) are small against it
xqd vcc vcc vcas vss npn13G2 Nx=1
xqds vcas ib eds vss npn13G2 Nx=1
xrds eds vss vss rppd w=0.5u l=3.6u
* 5 x 5 um cap_cmim (about 37 fF) holds vcas while the common-base stages switch
xcv vcas vss cap_cmim w=5u l=5u
* ---- mod path: drv = not mod_in; nmos 2 um sinks 0.35 mA with about 0.1 V; pmos 2 um lifts
* Re's end to vdd (the npn's emitter node, a few fF) within about 20 ps
xm1 drv mod_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 drv mod_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Re 2.1 kohm (w 0.5 um, 3.8 um): (0.8 V - 0.1 V) / 2.1 kohm = 0.33 mA at typ
xre1 drv em vss rppd w=0.5u l=3.8u
* common-base npn Nx=1 (0.35 mA, near its fT peak; small collector capacitance on mod_n)
xqc1 mod_n vcas em vss npn13G2 Nx=1
* loads 1 kohm rppd: 0.35 V at 0.35 mA; mod_p's load carries no current (static at vcc)
xrl1 vcc mod_n vss rppd w=1u l=3.58u
xrl2 vcc mod_p vss rppd w=1u l=3.58u
* ---- p path: selb = not sel32, seld = sel32 buffered (1/0.5 um: static); current flows while
* seld is low (sel32 = 0, /31), so p_n is low for p = 1
xm3 selb sel32 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 selb sel32 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 seld selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 seld selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Re 8 kohm (w 0.5 um, 15 um): 0.1 mA
xre2 seld ep vss rppd w=0.5u l=15u
xqc2 p_n vcas ep vss npn13G2 Nx=1
* loads 4 kohm rppd: 0.4 V at 0.1 mA; p_p's load carries no current (static at vcc)
xrl3 vcc p_n vss rppd w=0.5u l=7.4u
xrl4 vcc p_p vss rppd w=0.5u l=7.4u
* ---- estimated wire loads, about 0.1 fF/um of narrow Metal2
* mod outputs to cell 2 (cell 3 sits in the CMOS area): 60 um each
xw1 mod_p vss cparasitic c=6f
xw2 mod_n vss cparasitic c=6f
* p outputs to cells 1 and 2: 100 um each
xw3 p_p vss cparasitic c=10f
xw4 p_n vss cparasitic c=10f
* inputs: mod_in 20 um inside the block, sel32 20 um
xw5 mod_in vss cparasitic c=2f
xw6 sel32 vss cparasitic c=2f
* internal nodes: 5 um each
xw7 drv vss cparasitic c=0.5f
xw8 em vss cparasitic c=0.5f
xw9 selb vss cparasitic c=0.5f
xw10 seld vss cparasitic c=0.5f
xw11 ep vss cparasitic c=0.5f
* cascode bias line: 20 um; bias pin 10 um inside the block; degeneration nodes 3 um
xw12 vcas vss cparasitic c=2f
xw13 ib vss cparasitic c=1f
xw14 eb vss cparasitic c=0.3f
xw15 eds vss cparasitic c=0.3f
.ends cmos2cml
