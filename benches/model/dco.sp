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
xc2c VCML VDD 0 OUTP OUTN IB_CML CKV CKV_BUF cml2cmos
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
ikick 0 OUTP pulse(0 200u 10p 20p 20p 100p)

* No node set: the operating point comes from gmin stepping. A node set on the
* ports alone made it fail at fast (band 13, fine 119) and saved no time.

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
* 50 points a cycle at 3.2 GHz for every code, so that the trapezoidal error
* is common to the two codes of a gain measurement
tran 6.25p 16n 6n 6.25p
wrdata dco_run.txt v(outp) v(outn)
.endc
.end
