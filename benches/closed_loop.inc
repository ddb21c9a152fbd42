* hull-chime closed loop: supplies, reference, analog core on transistors and the loop logic

* supplies
vcml VCML 0 {vcml}
vdd VDD 0 {vdd}

* enable and reset, through the logic's output resistance
ven ensrc 0 {vdd}
ren ensrc EN 200
vreset resetsrc 0 pwl(0 0 {close_at} 0 {close_at + 20p} {vdd})
rreset resetsrc RESETN 100

* reference, 100 MHz through 100 ohm with 30 ps edges
* REF starts high so that the pump reference holds C_ref charged at the operating point.
vref refsrc 0 pulse({vdd} 0 {ref_fall} 30p 30p 4.97n 10n)
rref refsrc REF 100

* analog core
xcore VCML VDD 0 EN REF BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 CLK_OUT CKV hull_chime_analog

* PHY clock spine
cspine CLK_OUT 0 150f

* loop logic
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=25e-12 t_fall=25e-12)
alogic_in [REF RESETN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5]
+ [d_ref d_resetn d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_count0 d_count1 d_count2 d_count3 d_count4 d_count5] logic_in
alogic [d_ref d_resetn d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_count0 d_count1 d_count2 d_count3 d_count4 d_count5]
+ [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7]
+ loop_logic
alogic_out [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7]
+ [lband0 lband1 lband2 lband3 lband4 lfine0 lfine1 lfine2 lfine3 lfine4 lfine5 lfine6 lfine7] logic_out

* logic outputs, 200 ohm drivers and wire
rlband0 lband0 BAND0 200
cwband0 BAND0 0 5f
rlband1 lband1 BAND1 200
cwband1 BAND1 0 5f
rlband2 lband2 BAND2 200
cwband2 BAND2 0 5f
rlband3 lband3 BAND3 200
cwband3 BAND3 0 5f
rlband4 lband4 BAND4 200
cwband4 BAND4 0 5f
rlfine0 lfine0 FINE0 200
cwfine0 FINE0 0 5f
rlfine1 lfine1 FINE1 200
cwfine1 FINE1 0 5f
rlfine2 lfine2 FINE2 200
cwfine2 FINE2 0 5f
rlfine3 lfine3 FINE3 200
cwfine3 FINE3 0 5f
rlfine4 lfine4 FINE4 200
cwfine4 FINE4 0 5f
rlfine5 lfine5 FINE5 200
cwfine5 FINE5 0 5f
rlfine6 lfine6 FINE6 200
cwfine6 FINE6 0 5f
rlfine7 lfine7 FINE7 200
cwfine7 FINE7 0 5f

* logic inputs, flip-flop pins and wire
cincode0 CODE0 0 3f
cincode1 CODE1 0 3f
cincode2 CODE2 0 3f
cincode3 CODE3 0 3f
cincode4 CODE4 0 3f
cincode5 CODE5 0 3f
cincode6 CODE6 0 3f
cincount0 COUNT0 0 3f
cincount1 COUNT1 0 3f
cincount2 COUNT2 0 3f
cincount3 COUNT3 0 3f
cincount4 COUNT4 0 3f
cincount5 COUNT5 0 3f

* operating-point guess, fitted to the block benches at tt, slow and fast
.nodeset v(xcore.xdco.ng)={0.895+0.43*(vcml-1.8)} v(xcore.xdco.xu)={0.417+0.9*(vcml-1.8)}
+ v(xcore.xdco.ta)={0.587+0.9*(vcml-1.8)}
+ v(xcore.xdco.x)={vcml-0.30} v(xcore.xdco.sx)={vcml-0.135}
+ v(xcore.xdco.oa)={1.12+1.72*(vcml-1.8)}
+ v(xcore.xdco.vg)={vcml-0.96} v(xcore.xdco.sum)=0.92
+ v(xcore.xdco.nd)=1.09 v(xcore.xdco.fa)={vcml-0.53} v(xcore.xdco.snd)=0.18
+ v(xcore.xdco.t1)=0.70 v(xcore.xdco.t2)=0.70 v(xcore.xdco.t3)=0.70 v(xcore.xdco.s1)=0.18 v(xcore.xdco.s2)=0.18 v(xcore.xdco.s3)=0.18
+ v(xcore.xdco.p1)={vcml-0.30} v(xcore.xdco.n1)={vcml-0.30}
+ v(xcore.xdco.p2)={vcml-0.30} v(xcore.xdco.n2)={vcml-0.30}
+ v(xcore.ib_dco)={0.918-0.48*(vcml-1.8)} v(xcore.vsw)={vcml*5/6}
+ v(xcore.xbias.vp)={0.583+2.0*(vdd-1.2)} v(xcore.xbias.vn)={0.467-0.96*(vdd-1.2)}
+ v(xcore.xbias.dhv)={0.80+1.43*(vcml-1.8)} v(xcore.xbias.src)={0.119-0.3*(vdd-1.2)}
+ v(xcore.ib_cml)={0.536-1.05*(vdd-1.2)} v(xcore.ib_ota)={0.421-0.7*(vdd-1.2)} v(xcore.xbias.sense)=1.12
+ v(xcore.outp)={vcml-0.30} v(xcore.outn)={vcml-0.30}
+ v(xcore.xc2c.gp)={0.617+0.59*(vdd-1.2)} v(xcore.xc2c.s1p)={0.617+0.59*(vdd-1.2)}
+ v(xcore.xc2c.gn)={0.617+0.59*(vdd-1.2)} v(xcore.xc2c.s1n)={0.617+0.59*(vdd-1.2)}
+ v(xcore.xc2c.s2p)={0.617+0.59*(vdd-1.2)} v(xcore.xc2c.s2n)={0.617+0.59*(vdd-1.2)}
+ v(xcore.xc2c.s3p)={0.617+0.59*(vdd-1.2)} v(xcore.xc2c.s3n)={0.617+0.59*(vdd-1.2)}

* HBT self-heating nodes, in kelvin above ambient
* At 105 C the first Newton step otherwise sends the kit's temperature limiting a NaN.
.nodeset v(xcore.xdco.xq1a.t)=2 v(xcore.xdco.xq1b.t)=2 v(xcore.xdco.xq2a.t)=2
+ v(xcore.xdco.xq2b.t)=2 v(xcore.xdco.xq3a.t)=2 v(xcore.xdco.xq3b.t)=2

* node set at fast
* At fast the operating point failed from the guess above with every stepping method, after a
* NaN in the HBTs' self-heating. There it starts from a whole operating point solved with the
* self-heating off (python3 -m hull_chime.node_set), which converges in true gmin stepping.
.if (vdd > 1.23)
.include benches/closed_loop_fast.inc
.endif

* preset voltages
* The pump reference starts from its settled gate voltage (0.633, 0.554 and 0.485 V at
* slow, typical and fast). The clock, divider and ripple bits are held low while the
* operating point is solved, because the CML-to-CMOS stage sits at its trip point there
* and the TSPC toggles have no stable solution with a clock at mid-rail.
.param vg0 = {0.5538 - 1.2308 * (vdd - 1.2) + 1.486 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xcore.xpref.vg)={vg0} v(xcore.xpref.vz)={vg0} v(xcore.vb_pump)={vg0} v(xcore.xpref.sum)={vdd / 2 - 0.02}
+ v(ckv)=0 v(xcore.div2)=0 v(xcore.q0)=0 v(xcore.q1)=0 v(xcore.q2)=0 v(xcore.q3)=0 v(xcore.q4)=0
+ v(xcore.xtdc.xfe.xgate.gated)=0 v(xcore.xtdc.topp)={vdd / 2} v(xcore.xtdc.topn)={vdd / 2}
+ v(xcore.xtdc.xfe.xpump.vcm)={vdd / 2}

* The balanced ring is an equilibrium of the operating point, so its last stage starts
* unbalanced by 0.2 V and the ring starts at once.
.ic v(xcore.outp)={vcml - 0.08} v(xcore.outn)={vcml - 0.28}
