* hull-chime DCO fine DAC steps: the drop across the share drive's rppd at every code around the lock code

* lock band and code of the dco bench at tt
.param lock_band=14 lock_code=84

* supplies
vcml VCML 0 {vcml}
vdd VDD 0 {vdd}

* bias
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u

* band at the lock band, through the logic's output resistance
vb0 cb0 0 {vdd * (floor(lock_band / 1) - 2 * floor(lock_band / 2))}
vb1 cb1 0 {vdd * (floor(lock_band / 2) - 2 * floor(lock_band / 4))}
vb2 cb2 0 {vdd * (floor(lock_band / 4) - 2 * floor(lock_band / 8))}
vb3 cb3 0 {vdd * (floor(lock_band / 8) - 2 * floor(lock_band / 16))}
vb4 cb4 0 {vdd * (floor(lock_band / 16) - 2 * floor(lock_band / 32))}
rb0 cb0 BAND0 200
rb1 cb1 BAND1 200
rb2 cb2 BAND2 200
rb3 cb3 BAND3 200
rb4 cb4 BAND4 200

* fine code from one swept source
* The half code keeps every bit clear of the floor's step where the sweep value
* lands a rounding error below a whole code.
vcode code 0 0
bf0 cf0 0 v={vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bf1 cf1 0 v={vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bf2 cf2 0 v={vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bf3 cf3 0 v={vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bf4 cf4 0 v={vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bf5 cf5 0 v={vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bf6 cf6 0 v={vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bf7 cf7 0 v={vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rf0 cf0 FINE0 200
rf1 cf1 FINE1 200
rf2 cf2 FINE2 200
rf3 cf3 FINE3 200
rf4 cf4 FINE4 200
rf5 cf5 FINE5 200
rf6 cf6 FINE6 200
rf7 cf7 FINE7 200

* oscillator and its load, as in the dco bench
xdco VCML VDD 0 IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN dco
xc2c VCML VDD 0 EN OUTP OUTN IB_CML CKV CKV_BUF cml2cmos

* operating-point guess of the dco bench
.param guess_temperature=27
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
* Their latches start undecided otherwise, and at slow and -40 C Newton never
* settles them. A high bit flips its latch from this guess in a few iterations.
.nodeset v(xdco.g0)={vcml} v(xdco.g1)={vcml} v(xdco.g2)={vcml} v(xdco.g3)={vcml} v(xdco.g4)={vcml}
+ v(xdco.h0)=0 v(xdco.h1)=0 v(xdco.h2)=0 v(xdco.h3)=0 v(xdco.h4)=0

.nodeset v(xdco.xq1a.t)=2 v(xdco.xq1b.t)=2 v(xdco.xq2a.t)=2 v(xdco.xq2b.t)=2
+ v(xdco.xq3a.t)=2 v(xdco.xq3b.t)=2

.option klu gminfactor=100
.save v(code) v(xdco.fa) v(xdco.vg) v(xdco.ng)

.dc vcode {lock_code - 40} {lock_code + 40} 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totiter
wrdata dco_steps.txt v(code) v(xdco.fa) v(xdco.vg) v(xdco.ng)
.endc
.end
