* hull-chime model bench: short TDC sweep from REF and a DCO edge through the pulse gate

* The bench puts the corner's header and the cells ahead of this deck, and
* includes the TDC wrapper, which is not a leaf cell.

* supplies
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}
vddr VDDR 0 {vdd}
vcml VCML 0 {vcml}

* bias and pump reference
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmdco IB_DCO IB_DCO 0 0 sg13_lv_nmos w=2u l=1u m=2
xmcml IB_CML IB_CML 0 0 sg13_lv_nmos w=2u l=1u m=2
vref ref_src 0 pulse(0 {vdd} 10n 30p 30p 4.97n 10n)
rref ref_src REF 100
xpref VDDR 0 REF IB_OTA VB_PUMP pump_ref

* The reference loop rings for a few hundred ns from its operating point, so
* it starts at its settled point. These are the one set of inner nodes that the
* deck names, and a reference that has not settled fails the bench's drift check.
.param vg0 = {0.5541 - 0.6883 * (vdd - 1.2) - 4.194 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.14}

* DCO edge
* One rising edge a REF cycle through 100 ohm. Its period is 20 ps short of
* REF's, so the edge comes 850 ps after REF in the first cycle and 20 ps
* earlier in every cycle after it. The eight settling cycles end at 710 ps and
* the 24 measured ones run from 690 to 230 ps.
vckv ckv_src 0 pulse(0 {vdd} 10.85n 20p 20p 280p 9.98n)
rckv ckv_src CKV 100

* counter state, static
vcnt cnt_src 0 0
rdiv cnt_src DIV2 200
rq0 cnt_src Q0 200
rq1 cnt_src Q1 200
rq2 cnt_src Q2 200
rq3 cnt_src Q3 200
rq4 cnt_src Q4 200

xgate VDD 0 REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 PULSE CONV RST COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 pulse_gate

* TDC, its outputs loaded like logic inputs
xtdc VDDT 0 PULSE CONV RST VB_PUMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE tdc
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

.control
set num_threads=1
option method=trap
tran 100p 330n
set wr_singlescale
set wr_vecnames
wrdata tdc_codes.txt v(ref) v(ckv) v(pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vb_pump)
meas tran vdd_v avg v(VDD) from=80n to=330n
echo "settle_cycles = 8" > tdc_setup.txt
echo "vdd_v = $&vdd_v" >> tdc_setup.txt
.endc
.end
