* hull-chime count bench: ring, converter, divider and counter at one band and fine code

* The bench puts the corner's header, the cells, the code bits (.param band0 to
* band4 and fine0 to fine7, each 0 or 1) and guess_temperature ahead of this deck.

* supplies
vcml VCML 0 {vcml}
vdd VDD 0 {vdd}
* The divider, counter, pulse gate and clock buffer come up in the first 300 ps. With
* CKV held by the operating point, nodes of their dynamic stages float, and Newton did
* not find the operating point at tt, slow, fast or fast and hot with them powered.
vddd VDDD 0 pwl(0 0 100p 0 300p {vdd})

* bias
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
* receiving diode of pump_ref, copied for IB_OTA
xmota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u

* band and fine codes, at CMOS levels through the logic's output resistance
vb0 cb0 0 {band0 * vdd}
vb1 cb1 0 {band1 * vdd}
vb2 cb2 0 {band2 * vdd}
vb3 cb3 0 {band3 * vdd}
vb4 cb4 0 {band4 * vdd}
rb0 cb0 BAND0 200
rb1 cb1 BAND1 200
rb2 cb2 BAND2 200
rb3 cb3 BAND3 200
rb4 cb4 BAND4 200
vf0 cf0 0 {fine0 * vdd}
vf1 cf1 0 {fine1 * vdd}
vf2 cf2 0 {fine2 * vdd}
vf3 cf3 0 {fine3 * vdd}
vf4 cf4 0 {fine4 * vdd}
vf5 cf5 0 {fine5 * vdd}
vf6 cf6 0 {fine6 * vdd}
vf7 cf7 0 {fine7 * vdd}
rf0 cf0 FINE0 200
rf1 cf1 FINE1 200
rf2 cf2 FINE2 200
rf3 cf3 FINE3 200
rf4 cf4 FINE4 200
rf5 cf5 FINE5 200
rf6 cf6 FINE6 200
rf7 cf7 FINE7 200

* clock path, as hull_chime_analog wires it
xdco VCML VDD 0 IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN dco
xc2c VCML VDD 0 EN OUTP OUTN IB_CML CKV CKV_BUF cml2cmos
xbuf VDDD 0 CKV_BUF CLK_OUT clock_buffer
cspine CLK_OUT 0 150f
xdiv VDDD 0 CKV DIV2 div2
xcnt VDDD 0 DIV2 Q0 Q1 Q2 Q3 Q4 counter

* the pulse gate as the rest of the CKV, DIV2 and Q load, idle with REF and DONE low
xgate VDDD 0 0 CKV DIV2 Q0 Q1 Q2 Q3 Q4 0 PULSE CONV RST
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 pulse_gate

* wire loads of hull_chime_analog
cw_outp OUTP 0 3f
cw_outn OUTN 0 3f
cw_ckv CKV 0 4f
cw_ckvbuf CKV_BUF 0 2f
cw_div2 DIV2 0 2f
cw_vsw VSW 0 5f
cw_ibdco IB_DCO 0 5f
cw_band0 BAND0 0 5f
cw_band1 BAND1 0 5f
cw_band2 BAND2 0 5f
cw_band3 BAND3 0 5f
cw_band4 BAND4 0 5f
cw_fine0 FINE0 0 5f
cw_fine1 FINE1 0 5f
cw_fine2 FINE2 0 5f
cw_fine3 FINE3 0 5f
cw_fine4 FINE4 0 5f
cw_fine5 FINE5 0 5f
cw_fine6 FINE6 0 5f
cw_fine7 FINE7 0 5f

* start-up kick
* The balanced ring is an equilibrium of the operating point, so a 100 ps pulse
* into OUTP starts it.
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)

* operating-point guess of the dco bench, at the corner's temperature
.nodeset v(xdco.ng)={0.895-0.16*(vcml-1.8)-0.00084*(guess_temperature-27)} v(xdco.xu)={0.417+0.9*(vcml-1.8)}
+ v(xdco.ta)={0.587+0.9*(vcml-1.8)}
+ v(xdco.x)={vcml-0.30} v(xdco.sx)={vcml-0.135}
+ v(xdco.oa)={1.12+1.72*(vcml-1.8)}
+ v(xdco.vg)={vcml-0.94+0.0005*(guess_temperature-27)} v(xdco.sum)={vcml-0.794+0.00107*(guess_temperature-27)}
+ v(xdco.nd)=1.09 v(xdco.fa)={vcml-0.52+0.0005*(guess_temperature-27)} v(xdco.snd)=0.18
+ v(xdco.t1)={vcml-1.09+0.00097*(guess_temperature-27)} v(xdco.t2)={vcml-1.09+0.00097*(guess_temperature-27)}
+ v(xdco.t3)={vcml-1.09+0.00097*(guess_temperature-27)} v(xdco.s1)=0.18 v(xdco.s2)=0.18 v(xdco.s3)=0.18
+ v(xdco.p1)={vcml-0.30} v(xdco.n1)={vcml-0.30} v(xdco.p2)={vcml-0.30} v(xdco.n2)={vcml-0.30}
+ v(OUTP)={vcml-0.30} v(OUTN)={vcml-0.30} v(IB_DCO)={0.918-0.48*(vcml-1.8)} v(VSW)={vcml*5/6}
+ v(xbias.vp)={0.583+2.0*(vdd-1.2)} v(xbias.vn)={0.467-0.96*(vdd-1.2)}
+ v(xbias.dhv)={0.80+1.43*(vcml-1.8)} v(xbias.src)={0.119-0.3*(vdd-1.2)}
+ v(IB_CML)={0.536-1.05*(vdd-1.2)} v(IB_OTA)={0.421-0.7*(vdd-1.2)}

* level shifters, as with every band bit low
.nodeset v(xdco.g0)={vcml} v(xdco.g1)={vcml} v(xdco.g2)={vcml} v(xdco.g3)={vcml} v(xdco.g4)={vcml}
+ v(xdco.h0)=0 v(xdco.h1)=0 v(xdco.h2)=0 v(xdco.h3)=0 v(xdco.h4)=0

* HBT self-heating nodes, in kelvin above ambient
.nodeset v(xdco.xq1a.t)=2 v(xdco.xq1b.t)=2 v(xdco.xq2a.t)=2 v(xdco.xq2b.t)=2
+ v(xdco.xq3a.t)=2 v(xdco.xq3b.t)=2

.option klu gminfactor=100
.save v(vdd) v(outp) v(outn) v(ckv) v(div2) v(q0)

* The first nanosecond, in which the ring starts and the divider and counter
* settle, is not saved. At 50 points a cycle of the ring's top at
* the fast corner (7.5 GHz), every code gets the same step.
.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
tran 2.67p 8n 1n 2.67p
wrdata count_run.txt v(vdd) v(outp) v(outn) v(ckv) v(div2) v(q0)
.endc
.end
