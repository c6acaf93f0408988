.subckt cmos2cml mod_in sel32 mod_p mod_n p_p p_n ib vdd vcc vss
* mod_p and p_p rest at vcc, because cell 2's ecl inputs are single-ended

* bias reference, 50 uA
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=3.6u

* cascode base, vcas one vbe below vcc
* each switched current is then (vcc - 2 vbe)/re, within 15% over the corners
xqd vcc vcc vcas vss npn13G2 Nx=1
xqds vcas ib eds vss npn13G2 Nx=1
xrds eds vss vss rppd w=0.5u l=3.6u
* 37 fF holds vcas
xcv vcas vss cap_cmim w=5u l=5u

* mod path
* inverter, 2 um to sink 0.35 mA
xm1 drv mod_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 drv mod_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* re 2.1 kohm
xre1 drv em vss rppd w=0.5u l=3.8u
* common-base switch
xqc1 mod_n vcas em vss npn13G2 Nx=1
* 1 kohm loads, 0.35 V swing
xrl1 vcc mod_n vss rppd w=1u l=3.58u
xrl2 vcc mod_p vss rppd w=1u l=3.58u

* p path, p_n low for /31
* two inverters, so sel32 carries no dc load
xm3 selb sel32 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 selb sel32 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 seld selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 seld selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* re 8 kohm, 0.1 mA
xre2 seld ep vss rppd w=0.5u l=15u
xqc2 p_n vcas ep vss npn13G2 Nx=1
* 4 kohm loads, 0.4 V
xrl3 vcc p_n vss rppd w=0.5u l=7.4u
xrl4 vcc p_p vss rppd w=0.5u l=7.4u

* wire loads
* mod outputs to cell 2, 60 um each
xw1 mod_p vss cparasitic c=6f
xw2 mod_n vss cparasitic c=6f
* p outputs to cells 1 and 2, 100 um each
xw3 p_p vss cparasitic c=10f
xw4 p_n vss cparasitic c=10f
* inputs, 20 um each
xw5 mod_in vss cparasitic c=2f
xw6 sel32 vss cparasitic c=2f
* internal nodes, 5 um each
xw7 drv vss cparasitic c=0.5f
xw8 em vss cparasitic c=0.5f
xw9 selb vss cparasitic c=0.5f
xw10 seld vss cparasitic c=0.5f
xw11 ep vss cparasitic c=0.5f
* vcas 20 um, bias pin 10 um, degeneration nodes 3 um
xw12 vcas vss cparasitic c=2f
xw13 ib vss cparasitic c=1f
xw14 eb vss cparasitic c=0.3f
xw15 eds vss cparasitic c=0.3f
.ends cmos2cml
