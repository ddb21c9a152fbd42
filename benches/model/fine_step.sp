* hull-chime model bench: DCO answer to a one-code fine step, against an unstepped copy

* The bench puts the corner's header, the cells, the band bits (band0 to band4), the fine
* bits before and after the step (fine0 to fine7 and step0 to step7, each 0 or 1) and the
* step time t_step ahead of this deck. Both copies have their own bias, so the step does not
* reach the reference copy, and they share one time grid, so the trapezoidal error of the
* ring is common to both and drops out of their phase difference.

vcml VCML 0 {vcml}
vdd VDD 0 {vdd}

.subckt fine_step_dco VCML VDD F0 F1 F2 F3 F4 F5 F6 F7 OUTP OUTN CKV
vcmld VCML_DCO 0 {vcml}
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u

* band at CMOS levels through the logic's output resistance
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
rf0 F0 FINE0 200
rf1 F1 FINE1 200
rf2 F2 FINE2 200
rf3 F3 FINE3 200
rf4 F4 FINE4 200
rf5 F5 FINE5 200
rf6 F6 FINE6 200
rf7 F7 FINE7 200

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

* start-up kick, as in the model bench's DCO deck
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)
.ends

* fine codes: the stepped copy moves at t_step with the logic's 25 ps edges
vs0 s0 0 pwl(0 {fine0 * vdd} {t_step} {fine0 * vdd} {t_step + 25p} {step0 * vdd})
vs1 s1 0 pwl(0 {fine1 * vdd} {t_step} {fine1 * vdd} {t_step + 25p} {step1 * vdd})
vs2 s2 0 pwl(0 {fine2 * vdd} {t_step} {fine2 * vdd} {t_step + 25p} {step2 * vdd})
vs3 s3 0 pwl(0 {fine3 * vdd} {t_step} {fine3 * vdd} {t_step + 25p} {step3 * vdd})
vs4 s4 0 pwl(0 {fine4 * vdd} {t_step} {fine4 * vdd} {t_step + 25p} {step4 * vdd})
vs5 s5 0 pwl(0 {fine5 * vdd} {t_step} {fine5 * vdd} {t_step + 25p} {step5 * vdd})
vs6 s6 0 pwl(0 {fine6 * vdd} {t_step} {fine6 * vdd} {t_step + 25p} {step6 * vdd})
vs7 s7 0 pwl(0 {fine7 * vdd} {t_step} {fine7 * vdd} {t_step + 25p} {step7 * vdd})
vh0 h0 0 {fine0 * vdd}
vh1 h1 0 {fine1 * vdd}
vh2 h2 0 {fine2 * vdd}
vh3 h3 0 {fine3 * vdd}
vh4 h4 0 {fine4 * vdd}
vh5 h5 0 {fine5 * vdd}
vh6 h6 0 {fine6 * vdd}
vh7 h7 0 {fine7 * vdd}

xstep VCML VDD s0 s1 s2 s3 s4 s5 s6 s7 SOUTP SOUTN SCKV fine_step_dco
xheld VCML VDD h0 h1 h2 h3 h4 h5 h6 h7 HOUTP HOUTN HCKV fine_step_dco

* operating-point guess of the model bench's DCO deck, for both copies
.nodeset v(xstep.xdco.ng)={0.895+0.43*(vcml-1.8)} v(xstep.xdco.xu)={0.417+0.9*(vcml-1.8)}
+ v(xstep.xdco.ta)={0.587+0.9*(vcml-1.8)}
+ v(xstep.xdco.x)={vcml-0.30} v(xstep.xdco.sx)={vcml-0.135}
+
+ v(xstep.xdco.oa)={1.12+1.72*(vcml-1.8)}
+ v(xstep.xdco.vg)={vcml-0.96} v(xstep.xdco.sum)=0.92
+ v(xstep.xdco.nd)=1.09 v(xstep.xdco.fa)={vcml-0.53} v(xstep.xdco.snd)=0.18 v(xstep.xdco.t1)=0.70 v(xstep.xdco.t2)=0.70
+ v(xstep.xdco.t3)=0.70 v(xstep.xdco.s1)=0.18 v(xstep.xdco.s2)=0.18 v(xstep.xdco.s3)=0.18 v(xstep.xdco.p1)={vcml-0.30} v(xstep.xdco.n1)={vcml-0.30}
+ v(xstep.xdco.p2)={vcml-0.30} v(xstep.xdco.n2)={vcml-0.30} v(SOUTP)={vcml-0.30}
+ v(SOUTN)={vcml-0.30} v(xstep.IB_DCO)={0.918-0.48*(vcml-1.8)} v(xstep.VSW)={vcml*5/6}
+ v(xstep.xbias.vp)={0.583+2.0*(vdd-1.2)} v(xstep.xbias.vn)={0.467-0.96*(vdd-1.2)}
+ v(xstep.xbias.dhv)={0.80+1.43*(vcml-1.8)} v(xstep.xbias.src)={0.119-0.3*(vdd-1.2)}
+ v(xstep.IB_CML)={0.536-1.05*(vdd-1.2)} v(xstep.IB_OTA)={0.421-0.7*(vdd-1.2)}
+ v(xstep.xc2c.gp)={0.617+0.59*(vdd-1.2)} v(xstep.xc2c.s1p)={0.617+0.59*(vdd-1.2)}
+ v(xstep.xc2c.gn)={0.617+0.59*(vdd-1.2)} v(xstep.xc2c.s1n)={0.617+0.59*(vdd-1.2)}
+ v(xstep.xc2c.s2p)={0.617+0.59*(vdd-1.2)} v(xstep.xc2c.s2n)={0.617+0.59*(vdd-1.2)}
+ v(xstep.xc2c.s3p)={0.617+0.59*(vdd-1.2)} v(xstep.xc2c.s3n)={0.617+0.59*(vdd-1.2)}
+ v(xheld.xdco.ng)={0.895+0.43*(vcml-1.8)} v(xheld.xdco.xu)={0.417+0.9*(vcml-1.8)}
+ v(xheld.xdco.ta)={0.587+0.9*(vcml-1.8)}
+ v(xheld.xdco.x)={vcml-0.30} v(xheld.xdco.sx)={vcml-0.135}
+
+ v(xheld.xdco.oa)={1.12+1.72*(vcml-1.8)}
+ v(xheld.xdco.vg)={vcml-0.96} v(xheld.xdco.sum)=0.92
+ v(xheld.xdco.nd)=1.09 v(xheld.xdco.fa)={vcml-0.53} v(xheld.xdco.snd)=0.18 v(xheld.xdco.t1)=0.70 v(xheld.xdco.t2)=0.70
+ v(xheld.xdco.t3)=0.70 v(xheld.xdco.s1)=0.18 v(xheld.xdco.s2)=0.18 v(xheld.xdco.s3)=0.18 v(xheld.xdco.p1)={vcml-0.30} v(xheld.xdco.n1)={vcml-0.30}
+ v(xheld.xdco.p2)={vcml-0.30} v(xheld.xdco.n2)={vcml-0.30} v(HOUTP)={vcml-0.30}
+ v(HOUTN)={vcml-0.30} v(xheld.IB_DCO)={0.918-0.48*(vcml-1.8)} v(xheld.VSW)={vcml*5/6}
+ v(xheld.xbias.vp)={0.583+2.0*(vdd-1.2)} v(xheld.xbias.vn)={0.467-0.96*(vdd-1.2)}
+ v(xheld.xbias.dhv)={0.80+1.43*(vcml-1.8)} v(xheld.xbias.src)={0.119-0.3*(vdd-1.2)}
+ v(xheld.IB_CML)={0.536-1.05*(vdd-1.2)} v(xheld.IB_OTA)={0.421-0.7*(vdd-1.2)}
+ v(xheld.xc2c.gp)={0.617+0.59*(vdd-1.2)} v(xheld.xc2c.s1p)={0.617+0.59*(vdd-1.2)}
+ v(xheld.xc2c.gn)={0.617+0.59*(vdd-1.2)} v(xheld.xc2c.s1n)={0.617+0.59*(vdd-1.2)}
+ v(xheld.xc2c.s2p)={0.617+0.59*(vdd-1.2)} v(xheld.xc2c.s2n)={0.617+0.59*(vdd-1.2)}
+ v(xheld.xc2c.s3p)={0.617+0.59*(vdd-1.2)} v(xheld.xc2c.s3n)={0.617+0.59*(vdd-1.2)}

* HBT self-heating nodes, in kelvin above ambient
.nodeset v(xstep.xdco.xq1a.t)=2 v(xstep.xdco.xq1b.t)=2 v(xstep.xdco.xq2a.t)=2
+ v(xstep.xdco.xq2b.t)=2 v(xstep.xdco.xq3a.t)=2 v(xstep.xdco.xq3b.t)=2
+ v(xheld.xdco.xq1a.t)=2 v(xheld.xdco.xq1b.t)=2 v(xheld.xdco.xq2a.t)=2
+ v(xheld.xdco.xq2b.t)=2 v(xheld.xdco.xq3a.t)=2 v(xheld.xdco.xq3b.t)=2

* 200 points a cycle at 3.2 GHz. At 50 the edges of the two copies wander apart
* by 10 to 20 fs, which is 15 % of a one-code step read over 1 ns.
.tran 1.5625p {t_stop} 6n 1.5625p

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
run
wrdata fine_step_run.txt v(soutp) v(soutn) v(houtp) v(houtn)
.endc
.end
