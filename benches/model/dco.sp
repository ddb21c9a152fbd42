* hull-chime model bench: DCO at one band and fine code, loaded by the CML-to-CMOS stage

* The bench puts the corner's header, the cells and the code bits
* (.param band0 to band4 and fine0 to fine7, each 0 or 1) ahead of this deck.

* supplies
vcml VCML 0 {vcml}
vcmld VCML_DCO 0 {vcml}
vdd VDD 0 {vdd}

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

* oscillator and its load
xdco VCML_DCO VDD 0 IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN dco
xc2c VCML VDD 0 EN OUTP OUTN IB_CML CKV CKV_BUF cml2cmos
* inputs of div2 with the pulse gate, and of the clock buffer
cckv CKV 0 10f
cbuf CKV_BUF 0 8f

* wire
cw_outp OUTP 0 3f
cw_outn OUTN 0 3f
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
* The balanced ring is an equilibrium of the operating point, so a 100 ps
* pulse into OUTP starts it.
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)

* operating-point guess
* Taken from the dco bench, which fits them against the supplies. Far from the
* lock band, and at slow, the operating point still needs gmin stepping.
.nodeset v(xdco.ng)={0.895+0.43*(vcml-1.8)} v(xdco.xu)={0.417+0.9*(vcml-1.8)}
+ v(xdco.ta)={0.587+0.9*(vcml-1.8)}
+ v(xdco.x)={vcml-0.30} v(xdco.sx)={vcml-0.135}
+ v(xdco.oa)={1.12+1.72*(vcml-1.8)}
+ v(xdco.vg)={vcml-0.96} v(xdco.sum)=0.92
+ v(xdco.nd)=1.09 v(xdco.fa)={vcml-0.53} v(xdco.snd)=0.18
+ v(xdco.t1)=0.70 v(xdco.t2)=0.70 v(xdco.t3)=0.70 v(xdco.s1)=0.18 v(xdco.s2)=0.18 v(xdco.s3)=0.18
+ v(xdco.p1)={vcml-0.30} v(xdco.n1)={vcml-0.30} v(xdco.p2)={vcml-0.30} v(xdco.n2)={vcml-0.30}
+ v(OUTP)={vcml-0.30} v(OUTN)={vcml-0.30} v(IB_DCO)={0.918-0.48*(vcml-1.8)} v(VSW)={vcml*5/6}
+ v(xbias.vp)={0.583+2.0*(vdd-1.2)} v(xbias.vn)={0.467-0.96*(vdd-1.2)}
+ v(xbias.dhv)={0.80+1.43*(vcml-1.8)} v(xbias.src)={0.119-0.3*(vdd-1.2)}
+ v(IB_CML)={0.536-1.05*(vdd-1.2)} v(IB_OTA)={0.421-0.7*(vdd-1.2)}
+ v(xc2c.gp)={0.617+0.59*(vdd-1.2)} v(xc2c.s1p)={0.617+0.59*(vdd-1.2)}
+ v(xc2c.gn)={0.617+0.59*(vdd-1.2)} v(xc2c.s1n)={0.617+0.59*(vdd-1.2)}
+ v(xc2c.s2p)={0.617+0.59*(vdd-1.2)} v(xc2c.s2n)={0.617+0.59*(vdd-1.2)}
+ v(xc2c.s3p)={0.617+0.59*(vdd-1.2)} v(xc2c.s3n)={0.617+0.59*(vdd-1.2)}

* level shifters, as with every band bit low
* Their latches start undecided otherwise, and at slow the operating point of band 20
* failed every stepping method in the loop bench's runs. A high bit flips its latch
* from this guess in a few iterations.
.nodeset v(xdco.g0)={vcml} v(xdco.g1)={vcml} v(xdco.g2)={vcml} v(xdco.g3)={vcml} v(xdco.g4)={vcml}
+ v(xdco.h0)=0 v(xdco.h1)=0 v(xdco.h2)=0 v(xdco.h3)=0 v(xdco.h4)=0

* HBT self-heating nodes, in kelvin above ambient
* At 105 C the first Newton step otherwise sends the kit's temperature limiting a NaN.
.nodeset v(xdco.xq1a.t)=2 v(xdco.xq1b.t)=2 v(xdco.xq2a.t)=2 v(xdco.xq2b.t)=2
+ v(xdco.xq3a.t)=2 v(xdco.xq3b.t)=2

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
* 50 points a cycle at 3.2 GHz for every code, so that the trapezoidal error
* is common to the two codes of a gain measurement
* The swing servo still pulls the frequency by up to 80 ppm after 6 ns, so the
* window is no shorter than 7 ns, which reads within 14 ppm of 6 to 16 ns.
tran 6.25p 13n 6n 6.25p
wrdata dco_run.txt v(outp) v(outn)
.endc
.end
