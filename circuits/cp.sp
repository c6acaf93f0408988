.subckt cp up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss

* reference and DAC
* Icp = 135 uA (12 + code)/16; L = 1 um and 1 um fingers, ratios by finger count (the nmos
* narrow-width effect put dn 12% above up with unequal finger widths)
* reference: wide-swing cascode diode; 20 uA at VGS ~0.32 V keeps the icp_ref pin well under
* 0.75 V, and its cascode holds xmnref's VDS equal to the DAC devices' (DIBL matched)
xmnrefc icp_ref vcn nrs vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmnref nrs icp_ref vss vss sg13_lv_nmos w=12u l=1u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
* base: 1:1 with the reference, 12/16 of the nominal pump current
xmnb12 dsum icp_ref vss vss sg13_lv_nmos w=12u l=1u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
* bits: 1/12, 2/12, 4/12 of the reference (one sixteenth of Icp per LSB)
xmnb0 d0 icp_ref vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb1 d1 icp_ref vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmnb2 d2 icp_ref vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
* bit switches (static code inputs): minimum length, < 10 mV drop
xmsw0 dsum cp0 d0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsw1 dsum cp1 d1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsw2 dsum cp2 d2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* common cascode of the DAC (same gate as the reference's cascode)
xmndc pref vcn dsum vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* pmos reference for the DAC sum (20 .. 31.7 uA): wide-swing cascode mirror, 2 um fingers;
* xmpd runs near weak inversion (VSD(sat) ~0.1 V), its cascode holds its VSD equal to the sources'
xmpd pcs pref vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xmpdc pref vcp pcs vdd sg13_lv_pmos w=32u l=0.5u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

* up and dn sources, cascoded: DIBL alone gave ~8% per 0.3 V of vctrl
* UP source: 81 fingers against xmpd's 16 = x 5.0625 (135 uA at code 4); ~1 uA/um keeps
* VSD(sat) ~0.1 V, so source and cascode stay saturated up to vctrl = vdd - 0.3 V
xmpup pus pref vdd vdd sg13_lv_pmos w=162u l=1u ng=81 ad=31.08p as=31.08p pd=195.1u ps=195.1u
xmpupc pu vcp pus vdd sg13_lv_pmos w=162u l=0.5u ng=81 ad=31.08p as=31.08p pd=195.1u ps=195.1u
* 1:1 copy of the DAC sum into the nmos side (cascoded like xmpd)
xmpm2 m2s pref vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xmpm2c nb vcp m2s vdd sg13_lv_pmos w=32u l=0.5u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
* nmos reference (wide-swing cascode mirror, 1 um fingers) and DN source x 80/16 (see above),
* saturated down to vctrl = 0.3 V
xmnd2 ncs nb vss vss sg13_lv_nmos w=16u l=1u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xmnd2c nb vcn ncs vss sg13_lv_nmos w=16u l=0.5u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xmndn nds nb vss vss sg13_lv_nmos w=80u l=1u ng=80 ad=15.2p as=15.5p pd=110.4u ps=113u
xmndnc nd vcn nds vss sg13_lv_nmos w=81u l=0.5u ng=81 ad=15.54p as=15.54p pd=113.1u ps=113.1u
* cascode gate biases, both hung from icp_ref (no state without current but the off one):
* 20 uA into a pmos diode gives vcp ~vdd - 0.65 V (sources keep ~0.12 V); a copy of it into a
* narrow nmos diode gives vcn ~0.55 V (sources keep ~0.15 V)
xmnvcp vcp icp_ref vss vss sg13_lv_nmos w=12u l=1u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmpvcp vcp vcp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xmpvcn vcn vcp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xmnvcn vcn vcn vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* steering switches: each source runs into vctrl or into vrep, which the replica buffer holds at
* vctrl, so the sources' drains stay put
* wide (pmos 16 um, nmos 12 um): a few tens of mV at 160 uA keeps the cascodes saturated at
* vctrl = 0.3 V and vdd - 0.3 V
xmpsw vctrl upb pu vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xmpswi vrep up pu vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xmnsw vctrl dn nd vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xmnswi vrep dnb nd vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

* replica amplifier: vrep follows vctrl over the whole window and takes up the difference of the
* two sources. The nmos and pmos input pairs fold into one cascoded stage, so either pair alone
* holds the gain at a window end (the nmos pair is off at vctrl 0.3 V, the pmos pair at
* vdd - 0.3 V); an nmos common-source stage drives vrep
* ib_cp (20 uA) diode, pin ~0.41 V at typical
xmnbd ib_cp ib_cp vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* bias copies of ib_cp: pmos gate pb, cascode gates pc and nc
* pb at 3x ib_cp: the 1.4 pF of gates on pb (xmpo's mostly) then settle in 20 ns after power-up,
* where 20 uA took 35-40 ns and the input pairs' tails pulled vctrl by 8 mV meanwhile
xmnpb pb ib_cp vss vss sg13_lv_nmos w=12u l=1u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xmppb pb pb vdd vdd sg13_lv_pmos w=24u l=1u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xmnpc pc ib_cp vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* narrow diodes: the top sources and the mirror keep about 0.3 V at slow
xmppc pc pc vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpnc nc pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmnnc nc nc vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* input pairs, 20 uA tails; L = 1 um for matching
xmnt tn ib_cp vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmni1 fb vctrl tn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmni2 fa vrep tn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmpt tp pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmpi1 gb vctrl tp vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xmpi2 ga vrep tp vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* folded cascode, 20 uA tops; its output o1 is on the vctrl side, so the feedback passes the
* mirror, the inversion that the output stage needs
xmpfa fa pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmpfb fb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* short cascodes, for the speed of the mirror path
xmpca ma pc fa vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmpcb o1 pc fb vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmnca ma nc ga vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmncb o1 nc gb vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* mirror carries 10 to 30 uA across the window; 2 um wide keeps ma near o1 and the diode side's
* cascode saturated at 10 uA
xmnma ga ma vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnmb gb ma vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output stage, 300 uA: 2.4 mS against vrep's ~1.1 pF puts its pole near 350 MHz at typical
xmpo vrep pb vdd vdd sg13_lv_pmos w=120u l=1u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
* L = 1 um lifts o1 to ~0.5 V, headroom for the nmos cascode below it
xmno vrep o1 vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* miller compensation, ~0.43 pF; ~2.1 kohm puts its zero in the left half plane
xrz o1 oz vss rppd w=1u l=8u
xcc oz vrep cap_cmim w=17u l=17u
* 1 pF on vrep takes the switching steps
xcrep vrep vss cap_cmim w=25.8u l=25.8u

* loop_open: vctrl on the ladder tap for the band search
* The sources keep running into the replica branch (the PFD is held, so up = dn = 0), so closing
* the loop restarts nothing.
* ladder 2 x 2.5 kohm rppd, tap vdd/2; C1 settles through the 1.25 kohm tap in ~0.25 us
xrlt vdd tap vss rppd w=1u l=9.4u
xrlb tap lfoot vss rppd w=1u l=9.4u
* foot switch ~50 ohm, a 1% shift of the tap; the ladder draws nothing while the loop is closed
xmnlf lfoot loop_open vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* tap switch, a few hundred ohms at VGS ~0.6 V
xmntp vctrl loop_open tap vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends cp
