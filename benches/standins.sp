* behavioural stand-ins of the leaf blocks, for benches only
* XSPICE gates and bridges get explicit delays, because their default is 1 ns. The deck sets
* sb_ndiv, sb_f0 (Hz at vctrl = sb_v0 in the preset band), sb_v0 and sb_kv (Hz/V), and for the
* fitted oscillator fit_c0..fit_c2 and fit_n.

.subckt bias_b en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc vss
* ideal currents into the block pins: a stand-in only
i1 vcc ib_vco 200u
i2 vcc ib_cml1 100u
i3 vcc ib_cml2 100u
i4 vcc ib_c2c 50u
i5 vcc ib_m2c 50u
i6 vcc ib_ob 100u
i7 vdd ib_cp 20u
i8 vdd icp_ref 20u
* 100 kohm from each pin keeps a pin that a stand-in leaves open from floating
r1 ib_vco vss 100k
r2 ib_cml1 vss 100k
r3 ib_cml2 vss 100k
r4 ib_c2c vss 100k
r5 ib_m2c vss 100k
r6 ib_ob vss 100k
r7 ib_cp vss 100k
r8 icp_ref vss 100k
.ends bias_b

.subckt refbuf_b ref_in ref vdd vss
b1 rb vss v=v(vdd)*0.5*(1+tanh(20*(v(ref_in)-0.5*v(vdd))))
r1 rb ref 1k
c1 ref vss 20f
.ends refbuf_b

.subckt pfd_b ref fb hold up upb dn dnb vdd vss
aadc [ref fb hold] [dref dfb dhold] sb_adc
.model sb_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
aup one dref zero rstd dup dupn sb_dff
adn one dfb zero rstd ddn ddnn sb_dff
.model sb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0)
aand [dup ddn] rst sb_and
.model sb_and d_and(rise_delay=100p fall_delay=10p)
aor [rst dhold] rstd sb_or
.model sb_or d_or(rise_delay=1p fall_delay=1p)
aone one sb_pu
.model sb_pu d_pullup
azero zero sb_pd
.model sb_pd d_pulldown
adac [dup dupn ddn ddnn] [up upb dn dnb] sb_dac
.model sb_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends pfd_b

.subckt cp_b up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss
* Icp = 135 uA (12 + code)/16, switched by up and dn
b1 vss vctrl i=135u*(12+4*(v(cp2)>0.6)+2*(v(cp1)>0.6)+(v(cp0)>0.6))/16*(v(up)-v(dn))/1.2
.ends cp_b

.subckt vco_b vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss
* a phase integrator: 1 V on cph is 1 rad
bph vss ph i=2*3.14159265358979*(sb_f0 + sb_kv*(v(vctrl)-sb_v0))
cph ph vss 1
rph ph vss 1e15  $ a DC path; the deck presets v(ph) = 0
bp tank_p vss v=v(vcc)+0.4*tanh(4*sin(v(ph)))
bn tank_n vss v=v(vcc)-0.4*tanh(4*sin(v(ph)))
.ends vco_b

.subckt coil_b tank_p tank_n ct vss
.ends coil_b

.subckt divchain_b tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc vss
bd d vss v=v(tank_p)-v(tank_n)
aadc [d] [dd] sb_adc2
.model sb_adc2 adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
adiv dd dfb sb_div
.model sb_div d_fdiv(div_factor={sb_ndiv} high_cycles={floor(sb_ndiv/2)} i_count=0 rise_delay=30p fall_delay=30p)
adac [dfb] [fb] sb_dac2
.model sb_dac2 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends divchain_b

* div4 in the settling run: its clock input's charge an edge at the corner (fit_div4_c)
.subckt div4_fit clk q_i q_q vdd vss
c1 clk vss {fit_div4_c}
r1 q_i vss 1meg
r2 q_q vss 1meg
.ends div4_fit

.subckt div4_b clk q_i q_q vdd vss
r1 q_i vss 1meg
r2 q_q vss 1meg
.ends div4_b

.subckt outbuf_b in_p in_n out_p out_n ib vcc vss
r1 out_p vcc 100
r2 out_n vcc 100
.ends outbuf_b

.subckt lf_b vctrl vss
r1 vctrl nz 4.6k
c1 nz vss 40p
c2 vctrl vss 2.7p
r2 vctrl vss 1e12
.ends lf_b

* fitted oscillator of the settling run
* The tank carries the phase divided by the ratio, so that the run steps at the reference's pace
* and divchain_fit needs no 16 GHz waveform.
.subckt vco_fit vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss
bph vss ph i=2*3.14159265358979*(fit_c0 + fit_c1*v(vctrl) + fit_c2*v(vctrl)*v(vctrl))/fit_n
cph ph vss 1
rph ph vss 1e15  $ a DC path; the deck presets v(ph)
bp tank_p vss v=v(vcc)+0.4*sin(v(ph))
bn tank_n vss v=v(vcc)-0.4*sin(v(ph))
rib ib_vco vss 5k
.ends vco_fit

* fitted divider: a comparator on the divided phase, fitted to the transistor chain at the
* corner. fitdiv_k sets fb's rise time and a matched lossless line its delay from the tank's
* zero crossing (fitdiv_td); the deck sets both.
.subckt divchain_fit tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc vss
bfb fbi vss v=0.5*v(vdd)*(1+tanh(fitdiv_k*(v(tank_p)-v(tank_n))))
rs fbi fbs 50
tdl fbs vss fbd vss z0=50 td={fitdiv_td}
rt fbd vss 50
bo fbo vss v=2*v(fbd)
ro fbo fb 20
rk clk4 vss 1meg
r1 ib_cml1 vss 5k
r2 ib_cml2 vss 5k
r3 ib_c2c vss 5k
r4 ib_m2c vss 5k
.ends divchain_fit
