.subckt div23_cml clk_p clk_n modin_p modin_n p_p p_n out_p out_n modout_p modout_n ib vcc vss
* modin_p and p_p only carry their wire load, because the ecl inputs are single-ended against vref

* bias reference, 100 uA
xqb ib ib eb vss npn13G2 Nx=1
* 1 kohm, the degeneration unit
xrb eb vss vss rppd w=0.5u l=1.674u

* input followers, Nx=1 for a light tank load
xqf1 vcc clk_p fp vss npn13G2 Nx=1
xqf2 vcc clk_n fn vss npn13G2 Nx=1
* follower tails, 0.5 mA
xqf3 fp ib fpe vss npn13G2 Nx=5
xrf3 fpe vss vss rppd w=2.5u l=1.674u
xqf4 fn ib fne vss npn13G2 Nx=5
xrf4 fne vss vss rppd w=2.5u l=1.674u
* attenuator, about 0.55x
* keeps the clock pairs' base-collector junctions under 0.45 V forward at the peaks
xra1 fp ckp vss rppd w=2u l=0.5u
xra2 fn ckn vss rppd w=2u l=0.5u
xra3 ckp ckn vss rppd w=1u l=1.27u

* ecl reference, half a swing below vcc
xqv vref ib ve vss npn13G2 Nx=1
xrv ve vss vss rppd w=0.5u l=1.674u
* 1.5 kohm, tracks the loads
xrvl vcc vref vss rppd w=1u l=5.5u
* 37 fF holds vref
xcv vref vcc cap_cmim w=5u l=5u

* master q, mqp = not q or m
* the gates sit in the data stages, because 2.375 V leaves room for two stacked levels only
* 500 ohm loads, 0.3 V swing
xrl1 vcc mqp vss rppd w=1u l=1.654u
xrl2 vcc mqn vss rppd w=1u l=1.654u
* data inputs
xq1 mqn out_n mqd vss npn13G2 Nx=1
xq2 mqn modout_p mqd vss npn13G2 Nx=1
xq3 mqp vref mqd vss npn13G2 Nx=1
* regenerative pair
xq4 mqn mqp mqr vss npn13G2 Nx=1
xq5 mqp mqn mqr vss npn13G2 Nx=1
* clock pair, tracks while clk is low
xq6 mqd ckn mqt vss npn13G2 Nx=1
xq7 mqr ckp mqt vss npn13G2 Nx=1
* tail 0.6 mA, Nx=6
xq8 mqt ib mqe vss npn13G2 Nx=6
xr8 mqe vss vss rppd w=3u l=1.674u

* slave q
xrl3 vcc out_p vss rppd w=1u l=1.654u
xrl4 vcc out_n vss rppd w=1u l=1.654u
xq9 out_n mqp sqd vss npn13G2 Nx=1
xq10 out_p mqn sqd vss npn13G2 Nx=1
xq11 out_n out_p sqr vss npn13G2 Nx=1
xq12 out_p out_n sqr vss npn13G2 Nx=1
xq13 sqd ckp sqt vss npn13G2 Nx=1
xq14 sqr ckn sqt vss npn13G2 Nx=1
xq15 sqt ib sqe vss npn13G2 Nx=6
xr15 sqe vss vss rppd w=3u l=1.674u

* master m, mmp = not(modin_n or q or p_n)
xrl5 vcc mmp vss rppd w=1u l=1.654u
xrl6 vcc mmn vss rppd w=1u l=1.654u
xq16 mmp modin_n mmd vss npn13G2 Nx=1
xq17 mmp out_p mmd vss npn13G2 Nx=1
xq18 mmp p_n mmd vss npn13G2 Nx=1
xq19 mmn vref mmd vss npn13G2 Nx=1
xq20 mmn mmp mmr vss npn13G2 Nx=1
xq21 mmp mmn mmr vss npn13G2 Nx=1
xq22 mmd ckn mmt vss npn13G2 Nx=1
xq23 mmr ckp mmt vss npn13G2 Nx=1
xq24 mmt ib mme vss npn13G2 Nx=6
xr24 mme vss vss rppd w=3u l=1.674u

* slave m
xrl7 vcc modout_p vss rppd w=1u l=1.654u
xrl8 vcc modout_n vss rppd w=1u l=1.654u
xq25 modout_n mmp smd vss npn13G2 Nx=1
xq26 modout_p mmn smd vss npn13G2 Nx=1
xq27 modout_n modout_p smr vss npn13G2 Nx=1
xq28 modout_p modout_n smr vss npn13G2 Nx=1
xq29 smd ckp smt vss npn13G2 Nx=1
xq30 smr ckn smt vss npn13G2 Nx=1
xq31 smt ib sme vss npn13G2 Nx=6
xr31 sme vss vss rppd w=3u l=1.674u

* wire loads
* latch collectors, 15 um each
xw1 mqp vss cparasitic c=1.5f
xw2 mqn vss cparasitic c=1.5f
xw5 mmp vss cparasitic c=1.5f
xw6 mmn vss cparasitic c=1.5f
* latch emitters and tails, 5 um each
xw9 mqd vss cparasitic c=0.5f
xw10 mqr vss cparasitic c=0.5f
xw11 mqt vss cparasitic c=0.5f
xw12 sqd vss cparasitic c=0.5f
xw13 sqr vss cparasitic c=0.5f
xw14 sqt vss cparasitic c=0.5f
xw15 mmd vss cparasitic c=0.5f
xw16 mmr vss cparasitic c=0.5f
xw17 mmt vss cparasitic c=0.5f
xw18 smd vss cparasitic c=0.5f
xw19 smr vss cparasitic c=0.5f
xw20 smt vss cparasitic c=0.5f
* clock lines, 30 um each
xw21 ckp vss cparasitic c=3f
xw22 ckn vss cparasitic c=3f
* follower outputs, 5 um each
xw23 fp vss cparasitic c=0.5f
xw24 fn vss cparasitic c=0.5f
* vref and bias lines, 40 um each
xw25 vref vss cparasitic c=4f
xw26 ib vss cparasitic c=4f
* ports, 20 um each
xw27 clk_p vss cparasitic c=2f
xw28 clk_n vss cparasitic c=2f
xw29 modin_p vss cparasitic c=2f
xw30 modin_n vss cparasitic c=2f
xw31 p_p vss cparasitic c=2f
xw32 p_n vss cparasitic c=2f
xw33 out_p vss cparasitic c=2f
xw34 out_n vss cparasitic c=2f
xw35 modout_p vss cparasitic c=2f
xw36 modout_n vss cparasitic c=2f
* degeneration nodes, 3 um each
xw37 eb vss cparasitic c=0.3f
xw38 fpe vss cparasitic c=0.3f
xw39 fne vss cparasitic c=0.3f
xw40 ve vss cparasitic c=0.3f
xw41 mqe vss cparasitic c=0.3f
xw42 sqe vss cparasitic c=0.3f
xw43 mme vss cparasitic c=0.3f
xw44 sme vss cparasitic c=0.3f
.ends div23_cml
