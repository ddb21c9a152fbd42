* hull-chime TDC bench: REF and a DCO edge through the front end into comparator and SAR, with the pump reference and its bias on transistors

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/bias.spice
.include spice/pump_ref.spice
.include spice/pulse_gate.spice
.include spice/tdc_pump.spice
.include spice/tdc_cdac.spice
.include spice/sar_comparator.spice
.include spice/sar_control.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice

* supplies, split to measure the TDC and its reference apart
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

* Start the reference loop at its settled point, which moves with the corner (vg is
* 0.577, 0.554 and 0.498 V at slow, typical and fast). REF starts low, so the first
* discharge of C_ref comes at 15 ns, and sum starts 10 ns of refill (0.12 V) below its
* usual level to make up for it. The loop still wanders by about 5 mV over its first
* 200 ns, so the sweep starts after 20 cycles. The post script checks that VB_PUMP does
* not move during the sweep.
.param vg0 = {0.5541 - 0.6583 * (vdd - 1.2) - 4.611 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.14}

* DCO edge
* One rising edge a REF cycle, 280 ps wide, through 100 ohm. Its period is 27 ps longer
* than REF's, so the edge walks 27 ps later every cycle: from before REF in the 20
* settling cycles, and from 50 to 860 ps in the 31 measured ones. The low end lies below the
* shortest pulse that the gate passes at every corner, so the bench finds that pulse.
* A running clock would toggle the count capture on every edge and cost more time than
* the whole TDC.
vckv ckv_src 0 pulse(0 {vdd} 9.51n 20p 20p 280p 10.027n)
rckv ckv_src CKV 100

* counter state, static
vcnt cnt_src 0 0
rdiv cnt_src DIV2 200
rq0 cnt_src Q0 200
rq1 cnt_src Q1 200
rq2 cnt_src Q2 200
rq3 cnt_src Q3 200
rq4 cnt_src Q4 200

* TDC with its front end, outputs loaded like logic inputs
xtdc VDDT 0 REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 VB_PUMP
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

.control
set num_threads=1
option method=trap
tran 100p 521n
set wr_singlescale
set wr_vecnames
wrdata tdc_codes.txt v(ref) v(ckv) v(xtdc.xfe.pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vb_pump) v(xtdc.rst) v(xtdc.topp) v(xtdc.topn)
meas tran vdd_v avg v(VDD) from=210n to=520n
meas tran i_tdc avg i(vddt) from=210n to=520n
meas tran i_ref avg i(vddr) from=210n to=520n
echo "settle_cycles = 20" > tdc_setup.txt
echo "vdd_v = $&vdd_v" >> tdc_setup.txt
let power_tdc_mw = -i_tdc * vdd_v * 1e3
let power_ref_mw = -i_ref * vdd_v * 1e3
print power_tdc_mw power_ref_mw
.endc
.end
