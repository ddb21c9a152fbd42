* hull-chime front end bench: REF and a walking DCO edge into pulse gate, pump and sampling arrays, top plates sampled

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/bias.spice
.include spice/pump_ref.spice
.include spice/pulse_gate.spice
.include spice/tdc_pump.spice
.include spice/tdc_cdac.spice
.include spice/tdc_front_end.spice

* supplies
vdd VDD 0 {vdd}
vcml VCML 0 {vcml}

* bias and pump reference, started at the reference loop's settled point
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmdco IB_DCO IB_DCO 0 0 sg13_lv_nmos w=2u l=1u m=2
xmcml IB_CML IB_CML 0 0 sg13_lv_nmos w=2u l=1u m=2
vref ref_src 0 pulse(0 {vdd} 10n 30p 30p 4.97n 10n)
rref ref_src REF 100
xpref VDD 0 REF IB_OTA VB_PUMP pump_ref
* reference preset as in the tdc bench
.param vg0 = {0.5538 - 1.2308 * (vdd - 1.2) + 1.486 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.12}

* DCO edge, 300 ps after REF in the 8 settling cycles, so that the pump runs and
* the reference settles with it, then 50 ps + k * 27 ps in the 30 measured ones (k = 0
* to 29, up to 833 ps)
vckv ckv_src 0 pwl(
+ 0 0 10.3000n 0 10.3200n {vdd} 10.6000n {vdd} 10.6200n 0 20.3000n 0 20.3200n {vdd}
+ 20.6000n {vdd} 20.6200n 0 30.3000n 0 30.3200n {vdd} 30.6000n {vdd} 30.6200n 0
+ 40.3000n 0 40.3200n {vdd} 40.6000n {vdd} 40.6200n 0 50.3000n 0 50.3200n {vdd}
+ 50.6000n {vdd} 50.6200n 0 60.3000n 0 60.3200n {vdd} 60.6000n {vdd} 60.6200n 0
+ 70.3000n 0 70.3200n {vdd} 70.6000n {vdd} 70.6200n 0 80.3000n 0 80.3200n {vdd}
+ 80.6000n {vdd} 80.6200n 0 90.0500n 0 90.0700n {vdd} 90.3500n {vdd} 90.3700n 0
+ 100.0770n 0 100.0970n {vdd} 100.3770n {vdd} 100.3970n 0 110.1040n 0 110.1240n {vdd}
+ 110.4040n {vdd} 110.4240n 0 120.1310n 0 120.1510n {vdd} 120.4310n {vdd} 120.4510n 0
+ 130.1580n 0 130.1780n {vdd} 130.4580n {vdd} 130.4780n 0 140.1850n 0 140.2050n {vdd}
+ 140.4850n {vdd} 140.5050n 0 150.2120n 0 150.2320n {vdd} 150.5120n {vdd} 150.5320n 0
+ 160.2390n 0 160.2590n {vdd} 160.5390n {vdd} 160.5590n 0 170.2660n 0 170.2860n {vdd}
+ 170.5660n {vdd} 170.5860n 0 180.2930n 0 180.3130n {vdd} 180.5930n {vdd} 180.6130n 0
+ 190.3200n 0 190.3400n {vdd} 190.6200n {vdd} 190.6400n 0 200.3470n 0 200.3670n {vdd}
+ 200.6470n {vdd} 200.6670n 0 210.3740n 0 210.3940n {vdd} 210.6740n {vdd} 210.6940n 0
+ 220.4010n 0 220.4210n {vdd} 220.7010n {vdd} 220.7210n 0 230.4280n 0 230.4480n {vdd}
+ 230.7280n {vdd} 230.7480n 0 240.4550n 0 240.4750n {vdd} 240.7550n {vdd} 240.7750n 0
+ 250.4820n 0 250.5020n {vdd} 250.7820n {vdd} 250.8020n 0 260.5090n 0 260.5290n {vdd}
+ 260.8090n {vdd} 260.8290n 0 270.5360n 0 270.5560n {vdd} 270.8360n {vdd} 270.8560n 0
+ 280.5630n 0 280.5830n {vdd} 280.8630n {vdd} 280.8830n 0 290.5900n 0 290.6100n {vdd}
+ 290.8900n {vdd} 290.9100n 0 300.6170n 0 300.6370n {vdd} 300.9170n {vdd} 300.9370n 0
+ 310.6440n 0 310.6640n {vdd} 310.9440n {vdd} 310.9640n 0 320.6710n 0 320.6910n {vdd}
+ 320.9710n {vdd} 320.9910n 0 330.6980n 0 330.7180n {vdd} 330.9980n {vdd} 331.0180n 0
+ 340.7250n 0 340.7450n {vdd} 341.0250n {vdd} 341.0450n 0 350.7520n 0 350.7720n {vdd}
+ 351.0520n {vdd} 351.0720n 0 360.7790n 0 360.7990n {vdd} 361.0790n {vdd} 361.0990n 0
+ 370.8060n 0 370.8260n {vdd} 371.1060n {vdd} 371.1260n 0 380.8330n 0 380.8530n {vdd}
+ 381.1330n {vdd} 381.1530n 0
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

* SAR side
* DONE comes 5.5 ns after REF, so RST rises then. SW13 follows RST through two
* inverters and SW6 through three, as in sar_control. The other plates stay low, but
* the TOPP LSB plate rises from 3.0 ns to 6.0 ns, between the two samples, to give the
* LSB on the same array.
vdone done_src 0 pulse(0 {vdd} 15.5n 30p 30p 0.5n 10n)
rdone done_src DONE 200
vlsb lsb_src 0 pulse({vdd} 0 13n 30p 30p 3n 10n)
rlsb lsb_src SW0 200
vhold hold_src 0 {vdd}
rsw1 hold_src SW1 200
rsw2 hold_src SW2 200
rsw3 hold_src SW3 200
rsw4 hold_src SW4 200
rsw5 hold_src SW5 200
rsw7 hold_src SW7 200
rsw8 hold_src SW8 200
rsw9 hold_src SW9 200
rsw10 hold_src SW10 200
rsw11 hold_src SW11 200
rsw12 hold_src SW12 200
xi1n rstb RST 0 0 sg13_lv_nmos w=1.5u l=0.13u
xi1p rstb RST VDD VDD sg13_lv_pmos w=3u l=0.13u
xi2n SW13 rstb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xi2p SW13 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u
xi3n SW6 SW13 0 0 sg13_lv_nmos w=0.5u l=0.13u
xi3p SW6 SW13 VDD VDD sg13_lv_pmos w=1u l=0.13u

* front end, loaded with the comparator's input pair and the SAR's CONV and RST gates
xfe VDD 0 REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 DONE VB_PUMP
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13
+ CONV RST TOPP TOPN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 tdc_front_end
ctopp TOPP 0 6f
ctopn TOPN 0 6f
cconv CONV 0 8f
ccount0 COUNT0 0 3f
ccount1 COUNT1 0 3f
ccount2 COUNT2 0 3f
ccount3 COUNT3 0 3f
ccount4 COUNT4 0 3f
ccount5 COUNT5 0 3f

* Half an LSB is 1.5 mV on the difference of two plates near 0.6 V, about the error
* that the default reltol leaves, so the run is made ten times tighter.
.option reltol=1e-4

.control
set num_threads=1
option method=trap
tran 100p 391n
set wr_singlescale
set wr_vecnames
wrdata front_end.txt v(ref) v(ckv) v(xfe.pulse) v(done) v(topp) v(topn) v(vb_pump)
meas tran vdd_v avg v(VDD) from=80n to=390n
echo "settle_cycles = 8" > front_end_setup.txt
echo "vdd_v = $&vdd_v" >> front_end_setup.txt
.endc
.end
