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
.param vg0 = {0.5541 - 0.6583 * (vdd - 1.2) - 4.611 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.14}

* DCO edge, 27 ps later every REF cycle: -166 to 23 ps while the reference settles,
* then 50 to 833 ps in 30 measured cycles
vckv ckv_src 0 pulse(0 {vdd} 9.834n 20p 20p 280p 10.027n)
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
* DONE comes 5.5 ns after REF, so RST rises then. Plate 64 and the offset plate of TOPN
* follow RST through two inverters, as in sar_control. The other plates stay low, but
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
rsw6 hold_src SW6 200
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
