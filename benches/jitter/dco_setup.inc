* hull-chime jitter decks: DCO with its bias, codes and load

* supplies
vcml VCML 0 {vcml}
vcmld VCML_DCO 0 {vcml}
vdd VDD 0 {vdd}

* bias
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u

* band and fine codes through the logic's output resistance
vb0 cb0 0 0
vb1 cb1 0 0
vb2 cb2 0 0
vb3 cb3 0 0
vb4 cb4 0 0
rb0 cb0 BAND0 200
rb1 cb1 BAND1 200
rb2 cb2 BAND2 200
rb3 cb3 BAND3 200
rb4 cb4 BAND4 200
vf0 cf0 0 0
vf1 cf1 0 0
vf2 cf2 0 0
vf3 cf3 0 0
vf4 cf4 0 0
vf5 cf5 0 0
vf6 cf6 0 0
vf7 cf7 0 0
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

* operating-point guess, copied from the dco bench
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
.nodeset v(xdco.xq1a.t)=2 v(xdco.xq1b.t)=2 v(xdco.xq2a.t)=2 v(xdco.xq2b.t)=2
+ v(xdco.xq3a.t)=2 v(xdco.xq3b.t)=2
