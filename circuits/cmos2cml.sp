* cmos2cml: the CMOS-to-CML return of the divider (F5). Supplies vdd (1.2 V) and vcc (2.5 V).
*   mod_in (cell 3's modout, 0/vdd, one 4 GHz period high once a division cycle)
*     -> mod_p/mod_n, CML levels at vcc for cell 2's modin (mod_n low while mod_in is high);
*   sel32 (static 1.2 V CMOS) -> p_p/p_n, the static CML program levels of cells 1-2:
*     sel32 = 0 (/31) gives p = 1 (p_p at vcc, p_n 0.4 V below); sel32 = 1 gives p = 0.
* Each is a tail current steered by a pair of sg13_lv nmos switches (gates at 0/vdd from the
* input and its inverse) into npn13G2 common-base cascodes whose collectors drive rppd loads at
* vcc. The cascodes (bases at vcas = vcc - Vbe, about 1.65 V at every corner) keep the switches'
* drains near 0.8 V (an off switch's drain near 1.0 V, held by a bleed): no sg13_lv terminal
* pair sees more than about 1.2 V at the fast corner, and the switches'
* sources sit high enough (vdd - Vgs) for the npn tails. The loads' swing is a current from
* the ib mirror times a like rppd: 0.4 V a side at every corner.
* mod path: 0.4 mA into 1 kohm (20 ps time constant into about 20 fF of wire and cell 2's input).
* p path: 0.1 mA into 4 kohm (static).
* Bias: ib (50 uA) sinks through a diode-connected npn13G2 with 2 kohm degeneration (pin about
* 0.9 V at the cold corner, <= 1.0 V); tails run 50 uA an emitter with 2 kohm / Nx (m = Nx).
* Current from vcc about 0.55 mA, from vdd a few uA static: about 1.4 mW.
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger each).
* Devices: 8 sg13_lv MOS, 9 npn13G2, 8 rppd, 4 rhigh, 1 cap_cmim.
.subckt cmos2cml mod_in sel32 mod_p mod_n p_p p_n ib vdd vcc vss
* ---- bias reference: Nx=1 diode at 50 uA, 2 kohm rppd (the unit of every degeneration here)
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=3.6u
* ---- cascode bias vcas = vcc - Vbe: follower with its base at vcc, 50 uA sink (Nx=1, 2 kohm)
xqd vcc vcc vcas vss npn13G2 Nx=1
xqds vcas ib eds vss npn13G2 Nx=1
xrds eds vss vss rppd w=0.5u l=3.6u
* 5 x 5 um cap_cmim (about 37 fF) on vcas: holds it while the cascodes' base currents switch
xcv vcas vss cap_cmim w=5u l=5u
* ---- inverses of the inputs: mod 3/1.5 um (drives one 3 um switch; the other switch takes
* mod_in directly, so the steering starts without the inverter's delay), sel32 1/0.5 um
xm1 modb mod_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 modb mod_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm3 selb sel32 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 selb sel32 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- mod path: switches 3 um (0.4 mA at about 0.6 V of Vgs, in the linear region)
xm5 c1 mod_in sm vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm6 c2 modb sm vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* tail 0.4 mA: Nx=8 at 50 uA an emitter, 8 x 2 kohm
xqt1 sm ib et1 vss npn13G2 Nx=8
xrt1 et1 vss vss rppd w=0.5u l=3.6u m=8
* cascodes Nx=2 (0.2 mA an emitter at the peak, fast at 0.4 mA)
xqc1 mod_n vcas c1 vss npn13G2 Nx=2
xqc2 mod_p vcas c2 vss npn13G2 Nx=2
* loads 1 kohm rppd: 0.4 V at 0.4 mA
xrl1 vcc mod_n vss rppd w=1u l=3.58u
xrl2 vcc mod_p vss rppd w=1u l=3.58u
* ---- p path: switches 1 um (static), tail 0.1 mA (Nx=2, 2 x 2 kohm), cascodes Nx=1
xm7 c3 selb sp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 c4 sel32 sp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqt2 sp ib et2 vss npn13G2 Nx=2
xrt2 et2 vss vss rppd w=0.5u l=3.6u m=2
xqc3 p_n vcas c3 vss npn13G2 Nx=1
xqc4 p_p vcas c4 vss npn13G2 Nx=1
* loads 4 kohm rppd: 0.4 V at 0.1 mA
xrl3 vcc p_n vss rppd w=0.5u l=7.4u
xrl4 vcc p_p vss rppd w=0.5u l=7.4u
* ---- bleeds, 200 kohm rhigh (147 squares) from each cascode emitter to vss (about 5 uA):
* an off cascode's emitter would otherwise float up to about vcas - 0.25 V (1.54 V at the fast
* corner) and put more than 1.32 V across its switch's drain-gate and drain-bulk; with the
* bleed it sits near vcas - Vbe (about 1.0 V). 5 uA in the loads moves the levels by 5-20 mV
xrb1 c1 vss vss rhigh w=0.5u l=73.5u
xrb2 c2 vss vss rhigh w=0.5u l=73.5u
xrb3 c3 vss vss rhigh w=0.5u l=73.5u
xrb4 c4 vss vss rhigh w=0.5u l=73.5u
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
xw7 modb vss cparasitic c=0.5f
xw8 selb vss cparasitic c=0.5f
xw9 c1 vss cparasitic c=0.5f
xw10 c2 vss cparasitic c=0.5f
xw11 c3 vss cparasitic c=0.5f
xw12 c4 vss cparasitic c=0.5f
xw13 sm vss cparasitic c=0.5f
xw14 sp vss cparasitic c=0.5f
* cascode bias line: 20 um; bias pin 10 um inside the block; degeneration nodes 3 um
xw15 vcas vss cparasitic c=2f
xw16 ib vss cparasitic c=1f
xw17 eb vss cparasitic c=0.3f
xw18 eds vss cparasitic c=0.3f
xw19 et1 vss cparasitic c=0.3f
xw20 et2 vss cparasitic c=0.3f
.ends cmos2cml
