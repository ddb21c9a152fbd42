* hull-chime TDC bench: REF and a DCO edge through the pulse gate into pump, CDAC, comparator and SAR, with the pump reference and its bias on transistors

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
* 0.580, 0.554 and 0.498 V at slow, typical and fast). REF starts low, so the first
* discharge of C_ref comes at 15 ns, and sum starts 10 ns of refill (0.12 V) below its
* usual level to make up for it. The post script checks that VB_PUMP does not move
* during the sweep.
.param vg0 = {0.5541 - 0.6883 * (vdd - 1.2) - 4.194 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.14}

* DCO edge
* One rising edge a REF cycle, 230 to 950 ps after REF in 40 steps (300 ps in
* the settling cycles), through 100 ohm. A running clock would toggle the
* count capture on every edge and cost more time than the whole TDC. The pulse gate
* passes no edge that comes before about 200 ps at tt, so the sweep starts past that and
* ends beyond the full range.
vckv ckv_src 0 pwl(
+ 0.0000n 0 10.3000n 0 10.3200n {vdd} 10.6000n {vdd} 10.6200n 0 20.3000n 0
+ 20.3200n {vdd} 20.6000n {vdd} 20.6200n 0 30.3000n 0 30.3200n {vdd} 30.6000n {vdd}
+ 30.6200n 0 40.3000n 0 40.3200n {vdd} 40.6000n {vdd} 40.6200n 0 50.3000n 0
+ 50.3200n {vdd} 50.6000n {vdd} 50.6200n 0 60.3000n 0 60.3200n {vdd} 60.6000n {vdd}
+ 60.6200n 0 70.3000n 0 70.3200n {vdd} 70.6000n {vdd} 70.6200n 0 80.3000n 0
+ 80.3200n {vdd} 80.6000n {vdd} 80.6200n 0 90.2300n 0 90.2500n {vdd} 90.5300n {vdd}
+ 90.5500n 0 100.2485n 0 100.2685n {vdd} 100.5485n {vdd} 100.5685n 0 110.2669n 0
+ 110.2869n {vdd} 110.5669n {vdd} 110.5869n 0 120.2854n 0 120.3054n {vdd} 120.5854n {vdd}
+ 120.6054n 0 130.3038n 0 130.3238n {vdd} 130.6038n {vdd} 130.6238n 0 140.3223n 0
+ 140.3423n {vdd} 140.6223n {vdd} 140.6423n 0 150.3408n 0 150.3608n {vdd} 150.6408n {vdd}
+ 150.6608n 0 160.3592n 0 160.3792n {vdd} 160.6592n {vdd} 160.6792n 0 170.3777n 0
+ 170.3977n {vdd} 170.6777n {vdd} 170.6977n 0 180.3962n 0 180.4162n {vdd} 180.6962n {vdd}
+ 180.7162n 0 190.4146n 0 190.4346n {vdd} 190.7146n {vdd} 190.7346n 0 200.4331n 0
+ 200.4531n {vdd} 200.7331n {vdd} 200.7531n 0 210.4515n 0 210.4715n {vdd} 210.7515n {vdd}
+ 210.7715n 0 220.4700n 0 220.4900n {vdd} 220.7700n {vdd} 220.7900n 0 230.4885n 0
+ 230.5085n {vdd} 230.7885n {vdd} 230.8085n 0 240.5069n 0 240.5269n {vdd} 240.8069n {vdd}
+ 240.8269n 0 250.5254n 0 250.5454n {vdd} 250.8254n {vdd} 250.8454n 0 260.5438n 0
+ 260.5638n {vdd} 260.8438n {vdd} 260.8638n 0 270.5623n 0 270.5823n {vdd} 270.8623n {vdd}
+ 270.8823n 0 280.5808n 0 280.6008n {vdd} 280.8808n {vdd} 280.9008n 0 290.5992n 0
+ 290.6192n {vdd} 290.8992n {vdd} 290.9192n 0 300.6177n 0 300.6377n {vdd} 300.9177n {vdd}
+ 300.9377n 0 310.6362n 0 310.6562n {vdd} 310.9362n {vdd} 310.9562n 0 320.6546n 0
+ 320.6746n {vdd} 320.9546n {vdd} 320.9746n 0 330.6731n 0 330.6931n {vdd} 330.9731n {vdd}
+ 330.9931n 0 340.6915n 0 340.7115n {vdd} 340.9915n {vdd} 341.0115n 0 350.7100n 0
+ 350.7300n {vdd} 351.0100n {vdd} 351.0300n 0 360.7285n 0 360.7485n {vdd} 361.0285n {vdd}
+ 361.0485n 0 370.7469n 0 370.7669n {vdd} 371.0469n {vdd} 371.0669n 0 380.7654n 0
+ 380.7854n {vdd} 381.0654n {vdd} 381.0854n 0 390.7838n 0 390.8038n {vdd} 391.0838n {vdd}
+ 391.1038n 0 400.8023n 0 400.8223n {vdd} 401.1023n {vdd} 401.1223n 0 410.8208n 0
+ 410.8408n {vdd} 411.1208n {vdd} 411.1408n 0 420.8392n 0 420.8592n {vdd} 421.1392n {vdd}
+ 421.1592n 0 430.8577n 0 430.8777n {vdd} 431.1577n {vdd} 431.1777n 0 440.8762n 0
+ 440.8962n {vdd} 441.1762n {vdd} 441.1962n 0 450.8946n 0 450.9146n {vdd} 451.1946n {vdd}
+ 451.2146n 0 460.9131n 0 460.9331n {vdd} 461.2131n {vdd} 461.2331n 0 470.9315n 0
+ 470.9515n {vdd} 471.2315n {vdd} 471.2515n 0 480.9500n 0 480.9700n {vdd} 481.2500n {vdd}
+ 481.2700n 0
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
tran 100p 490n
set wr_singlescale
set wr_vecnames
wrdata tdc_codes.txt v(ref) v(ckv) v(pulse) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vb_pump)
meas tran vdd_v avg v(VDD) from=80n to=490n
meas tran i_tdc avg i(vddt) from=80n to=490n
meas tran i_ref avg i(vddr) from=80n to=490n
echo "settle_cycles = 8" > tdc_setup.txt
echo "vdd_v = $&vdd_v" >> tdc_setup.txt
let power_tdc_mw = -i_tdc * vdd_v * 1e3
let power_ref_mw = -i_ref * vdd_v * 1e3
print power_tdc_mw power_ref_mw
.endc
.end
