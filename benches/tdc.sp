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
* 21 ns. The post script checks that VB_PUMP does not move during the sweep.
.param vg0 = {0.5538 - 1.2308 * (vdd - 1.2) + 1.486 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.12}

* DCO edge
* One rising edge a REF cycle, 280 ps wide, through 100 ohm: 300 ps after REF in the
* 10 settling cycles, then 50 ps + k * 27 ps in the 31 measured ones (k = 0 to 30, up
* to 860 ps). The settling cycles convert like the measured ones, because the pump's
* steering kicks VB_PUMP and the reference loop settles to a slightly different point
* when the pump runs. The low end lies below the shortest pulse that the gate passes,
* so the bench finds that pulse. A running clock would toggle the count capture on every
* edge and cost more time than the whole TDC.
vckv ckv_src 0 pwl(
+ 0 0 10.3000n 0 10.3200n {vdd} 10.6000n {vdd} 10.6200n 0 20.3000n 0 20.3200n {vdd}
+ 20.6000n {vdd} 20.6200n 0 30.3000n 0 30.3200n {vdd} 30.6000n {vdd} 30.6200n 0
+ 40.3000n 0 40.3200n {vdd} 40.6000n {vdd} 40.6200n 0 50.3000n 0 50.3200n {vdd}
+ 50.6000n {vdd} 50.6200n 0 60.3000n 0 60.3200n {vdd} 60.6000n {vdd} 60.6200n 0
+ 70.3000n 0 70.3200n {vdd} 70.6000n {vdd} 70.6200n 0 80.3000n 0 80.3200n {vdd}
+ 80.6000n {vdd} 80.6200n 0 90.3000n 0 90.3200n {vdd} 90.6000n {vdd} 90.6200n 0
+ 100.3000n 0 100.3200n {vdd} 100.6000n {vdd} 100.6200n 0 110.0500n 0 110.0700n {vdd}
+ 110.3500n {vdd} 110.3700n 0 120.0770n 0 120.0970n {vdd} 120.3770n {vdd} 120.3970n 0
+ 130.1040n 0 130.1240n {vdd} 130.4040n {vdd} 130.4240n 0 140.1310n 0 140.1510n {vdd}
+ 140.4310n {vdd} 140.4510n 0 150.1580n 0 150.1780n {vdd} 150.4580n {vdd} 150.4780n 0
+ 160.1850n 0 160.2050n {vdd} 160.4850n {vdd} 160.5050n 0 170.2120n 0 170.2320n {vdd}
+ 170.5120n {vdd} 170.5320n 0 180.2390n 0 180.2590n {vdd} 180.5390n {vdd} 180.5590n 0
+ 190.2660n 0 190.2860n {vdd} 190.5660n {vdd} 190.5860n 0 200.2930n 0 200.3130n {vdd}
+ 200.5930n {vdd} 200.6130n 0 210.3200n 0 210.3400n {vdd} 210.6200n {vdd} 210.6400n 0
+ 220.3470n 0 220.3670n {vdd} 220.6470n {vdd} 220.6670n 0 230.3740n 0 230.3940n {vdd}
+ 230.6740n {vdd} 230.6940n 0 240.4010n 0 240.4210n {vdd} 240.7010n {vdd} 240.7210n 0
+ 250.4280n 0 250.4480n {vdd} 250.7280n {vdd} 250.7480n 0 260.4550n 0 260.4750n {vdd}
+ 260.7550n {vdd} 260.7750n 0 270.4820n 0 270.5020n {vdd} 270.7820n {vdd} 270.8020n 0
+ 280.5090n 0 280.5290n {vdd} 280.8090n {vdd} 280.8290n 0 290.5360n 0 290.5560n {vdd}
+ 290.8360n {vdd} 290.8560n 0 300.5630n 0 300.5830n {vdd} 300.8630n {vdd} 300.8830n 0
+ 310.5900n 0 310.6100n {vdd} 310.8900n {vdd} 310.9100n 0 320.6170n 0 320.6370n {vdd}
+ 320.9170n {vdd} 320.9370n 0 330.6440n 0 330.6640n {vdd} 330.9440n {vdd} 330.9640n 0
+ 340.6710n 0 340.6910n {vdd} 340.9710n {vdd} 340.9910n 0 350.6980n 0 350.7180n {vdd}
+ 350.9980n {vdd} 351.0180n 0 360.7250n 0 360.7450n {vdd} 361.0250n {vdd} 361.0450n 0
+ 370.7520n 0 370.7720n {vdd} 371.0520n {vdd} 371.0720n 0 380.7790n 0 380.7990n {vdd}
+ 381.0790n {vdd} 381.0990n 0 390.8060n 0 390.8260n {vdd} 391.1060n {vdd} 391.1260n 0
+ 400.8330n 0 400.8530n {vdd} 401.1330n {vdd} 401.1530n 0 410.8600n 0 410.8800n {vdd}
+ 411.1600n {vdd} 411.1800n 0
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
tran 100p 421n
set wr_singlescale
set wr_vecnames
wrdata tdc_codes.txt v(ref) v(ckv) v(xtdc.xfe.pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vb_pump) v(xtdc.rst) v(xtdc.topp) v(xtdc.topn)
meas tran vdd_v avg v(VDD) from=110n to=420n
meas tran i_tdc avg i(vddt) from=110n to=420n
meas tran i_ref avg i(vddr) from=110n to=420n
echo "settle_cycles = 10" > tdc_setup.txt
echo "vdd_v = $&vdd_v" >> tdc_setup.txt
let power_tdc_mw = -i_tdc * vdd_v * 1e3
let power_ref_mw = -i_ref * vdd_v * 1e3
print power_tdc_mw power_ref_mw
.endc
.end
