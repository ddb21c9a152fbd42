* hull-chime running-clock TDC bench: REF and a running DCO clock through divider, counter and TDC

* signoff puts the corner's header and the listed cells ahead of this deck in
* place of the includes below.
.include spice/bias.spice
.include spice/pump_ref.spice
.include spice/div2.spice
.include spice/counter.spice
.include spice/pulse_gate.spice
.include spice/tdc_pump.spice
.include spice/tdc_cdac.spice
.include spice/sar_comparator.spice
.include spice/sar_control.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
*
* CKV runs without a break, as the DCO does, at 23 periods a REF cycle less
* 4.5 ps (2.3011 GHz), so the interval from REF to the first CKV edge that the
* gate passes falls by 4.5 ps (about 0.9 LSB) a REF cycle and wraps from the
* shortest pulse to one period past it. The period, 434.6 ps, is longer than
* the 414.9 ps of the LMS at N = 24 plus one slip, so the sweep always spans
* that window; at 24 periods a REF cycle it would fall short by up to 3 ps.
* 100 measured cycles cover the window once. Divider and counter run from CKV
* and drive the TDC's count capture, as the top wires them.

.param tref = 10n
.param slip = 4.5p
.param tck = {(tref - slip) / 23}
.param tedge = 30p
.param settle = 10
.param measured = 100
* a CKV rising edge near 300 ps after the first measured REF edge
.param lead = 300p
.param tfirst = {(settle + 1) * tref + lead - tck * floor(((settle + 1) * tref + lead) / tck)}
.csparam tstop = {(settle + 1 + measured) * tref + 2n}
.csparam tmeas = {(settle + 1 + measured) * tref}
.csparam settle = {settle}

* supplies, one for all the blocks as in the top
* The divider and counter come up in the first 300 ps: with CKV held by the
* operating point their dynamic nodes float, and the operating point was not
* found with them powered (gmin and source stepping failed, and the pump
* reference's initial conditions were lost).
vdd VDD 0 {vdd}
vddd VDDD 0 pwl(0 0 100p 0 300p {vdd})
vcml VCML 0 {vcml}

* bias and pump reference
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmdco IB_DCO IB_DCO 0 0 sg13_lv_nmos w=2u l=1u m=2
xmcml IB_CML IB_CML 0 0 sg13_lv_nmos w=2u l=1u m=2
xpref VDD 0 REF IB_OTA VB_PUMP pump_ref

* REF from a 30 ps-edge source through a two-inverter buffer, as the logic's clock driver
vref ref_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {tref / 2 - tedge} {tref})
xrb1p refb ref_src VDD VDD sg13_lv_pmos w=2u l=0.13u
xrb1n refb ref_src 0 0 sg13_lv_nmos w=1u l=0.13u
xrb2p REF refb VDD VDD sg13_lv_pmos w=8u l=0.13u
xrb2n REF refb 0 0 sg13_lv_nmos w=4u l=0.13u
cwref REF 0 5f

* CKV through a copy of the converter's output inverter (nMOS 1.8u, pMOS 3u)
* The source is inverted, so a falling source edge is a rising CKV edge.
vck ck_src 0 pulse({vdd} 0 {tfirst - tedge / 2} {tedge} {tedge} {tck / 2 - tedge} {tck})
xckn CKV ck_src 0 0 sg13_lv_nmos w=1.8u l=0.13u
xckp CKV ck_src VDD VDD sg13_lv_pmos w=3u l=0.13u
cwckv CKV 0 3f

* divider and counter, running
xdiv VDDD 0 CKV DIV2 div2
xcnt VDDD 0 DIV2 Q0 Q1 Q2 Q3 Q4 counter
cwdiv DIV2 0 2f

* TDC with its front end, outputs loaded like logic inputs
xtdc VDD 0 REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 VB_PUMP
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 tdc
ccode0 CODE0 0 3f
ccode1 CODE1 0 3f
ccode2 CODE2 0 3f
ccode3 CODE3 0 3f
ccode4 CODE4 0 3f
ccode5 CODE5 0 3f
ccode6 CODE6 0 3f
cdone DONE 0 3f
ccount0 COUNT0 0 3f
ccount1 COUNT1 0 3f
ccount2 COUNT2 0 3f
ccount3 COUNT3 0 3f
ccount4 COUNT4 0 3f
ccount5 COUNT5 0 3f

* The reference loop starts from the tdc bench's preset (benches/tdc.sp).
.param vg0 = {0.5538 - 1.2308 * (vdd - 1.2) + 1.486 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.12}

.control
set num_threads=1
option method=trap
save v(ref) v(ckv) v(xtdc.xfe.pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(vb_pump) v(xtdc.rst) v(xtdc.topp) v(xtdc.topn) v(vdd)
tran 100p $&tstop
set wr_singlescale
set wr_vecnames
wrdata tdc_codes.txt v(ref) v(ckv) v(xtdc.xfe.pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vb_pump) v(xtdc.rst) v(xtdc.topp) v(xtdc.topn)
meas tran vdd_v avg v(VDD) from=110n to=$&tmeas
echo "settle_cycles = $&settle" > tdc_setup.txt
echo "vdd_v = $&vdd_v" >> tdc_setup.txt
.endc
.end
