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
* 0.633, 0.554 and 0.485 V at slow, typical and fast, from runs of the reference
* alone). REF starts low, so the first discharge of C_ref comes at 15 ns and sum
* starts 0.12 V below its usual level to make up for it, which keeps the first swing
* small at every corner. At fast 0.16 V stopped the run with "timestep too small" at
* 21 ns, and 0.11 V at 14 ns. The post script checks that VB_PUMP does not move during
* the sweep.
.param vg0 = {0.5538 - 1.2308 * (vdd - 1.2) + 1.486 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.12}

* DCO edge
* One rising edge a REF cycle, 280 ps wide, through 100 ohm: 300 ps after REF in the
* 10 settling cycles, then 13 measured ones at 65 to 145 ps in 20 ps steps, 255, 365, 475
* and 530 ps, and 580 to 700 ps in 40 ps steps. The settling cycles convert like the
* measured ones, because the pump's steering kicks VB_PUMP and the reference loop settles
* to a slightly different point when the pump runs. The low end holds the shortest pulse
* that the gate passes, and 475 and 530 ps lie within 30 ps of that pulse plus one 2.4 GHz
* period at every corner. The post script weights each point by the interval it stands
* for, so the sparse middle does not tilt the fit. A running clock would toggle the count
* capture on every edge and cost more time than the whole TDC.
vckv ckv_src 0 pwl(
+ 0 0 10.3000n 0 10.3200n {vdd} 10.6000n {vdd} 10.6200n 0 20.3000n 0 20.3200n {vdd}
+ 20.6000n {vdd} 20.6200n 0 30.3000n 0 30.3200n {vdd} 30.6000n {vdd} 30.6200n 0 40.3000n 0
+ 40.3200n {vdd} 40.6000n {vdd} 40.6200n 0 50.3000n 0 50.3200n {vdd} 50.6000n {vdd}
+ 50.6200n 0 60.3000n 0 60.3200n {vdd} 60.6000n {vdd} 60.6200n 0 70.3000n 0 70.3200n {vdd}
+ 70.6000n {vdd} 70.6200n 0 80.3000n 0 80.3200n {vdd} 80.6000n {vdd} 80.6200n 0 90.3000n 0
+ 90.3200n {vdd} 90.6000n {vdd} 90.6200n 0 100.3000n 0 100.3200n {vdd} 100.6000n {vdd}
+ 100.6200n 0 110.0650n 0 110.0850n {vdd} 110.3650n {vdd} 110.3850n 0 120.0850n 0
+ 120.1050n {vdd} 120.3850n {vdd} 120.4050n 0 130.1050n 0 130.1250n {vdd} 130.4050n {vdd}
+ 130.4250n 0 140.1250n 0 140.1450n {vdd} 140.4250n {vdd} 140.4450n 0 150.1450n 0
+ 150.1650n {vdd} 150.4450n {vdd} 150.4650n 0 160.2550n 0 160.2750n {vdd} 160.5550n {vdd}
+ 160.5750n 0 170.3650n 0 170.3850n {vdd} 170.6650n {vdd} 170.6850n 0 180.4750n 0
+ 180.4950n {vdd} 180.7750n {vdd} 180.7950n 0 190.5300n 0 190.5500n {vdd} 190.8300n {vdd}
+ 190.8500n 0 200.5800n 0 200.6000n {vdd} 200.8800n {vdd} 200.9000n 0 210.6200n 0
+ 210.6400n {vdd} 210.9200n {vdd} 210.9400n 0 220.6600n 0 220.6800n {vdd} 220.9600n {vdd}
+ 220.9800n 0 230.7000n 0 230.7200n {vdd} 231.0000n {vdd} 231.0200n 0
+ )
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
tran 100p 241n
set wr_singlescale
set wr_vecnames
wrdata tdc_codes.txt v(ref) v(ckv) v(xtdc.xfe.pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vb_pump) v(xtdc.rst) v(xtdc.topp) v(xtdc.topn)
meas tran vdd_v avg v(VDD) from=110n to=240n
meas tran i_tdc avg i(vddt) from=110n to=240n
meas tran i_ref avg i(vddr) from=110n to=240n
echo "settle_cycles = 10" > tdc_setup.txt
echo "vdd_v = $&vdd_v" >> tdc_setup.txt
let power_tdc_mw = -i_tdc * vdd_v * 1e3
let power_ref_mw = -i_ref * vdd_v * 1e3
print power_tdc_mw power_ref_mw
.endc
.end
