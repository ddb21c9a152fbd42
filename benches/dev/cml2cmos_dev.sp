cml2cmos at one clock frequency, from a differential CML source
* Hand runs: prepend the corner models, .param vdd vcml, .temp and the bias, cml2cmos and clock_buffer cells.

.param fclk=3.2e9
.param period={1/fclk}
.param edge=30p

* differential CML source, 0.3 V single-ended swing, 30 ps edges, 200 ohm each side
vinp srcp 0 pulse({vcml-0.3} {vcml} 0 {edge} {edge} {period/2-edge} {period})
vinn srcn 0 pulse({vcml} {vcml-0.3} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp INP 200
rsn srcn INN 200
csp INP 0 10f
csn INN 0 10f

* supplies, the converter on its own source for its power
vvdd VDD 0 {vdd}
vvdd_conv VDDC 0 {vdd}
vvdd_buf VDDK 0 {vdd}
vvcml VCML 0 {vcml}

* real bias, IB_DCO and IB_OTA into receiving diodes
xbias VCML VDD 0 VDD IB_DCO VSW IB_CML IB_OTA bias
xdd IB_DCO IB_DCO 0 0 sg13_lv_nmos w=2u l=1u m=2
xdo IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u

xconv VCML VDDC 0 VDD INP INN IB_CML CKV CKV_BUF cml2cmos

* CKV load, a divider input copy (about 10 fF with wire)
xln ckv_load CKV 0 0 sg13_lv_nmos w=1u l=0.13u
xlp ckv_load CKV VDD VDD sg13_lv_pmos w=2u l=0.13u
cwl CKV 0 4f

* CKV_BUF load, the clock buffer into the 150 fF spine
xbuf VDDK 0 CKV_BUF CLK_OUT clock_buffer
cspine CLK_OUT 0 150f

.control
set num_threads=1
option method=trap
tran 0.5p 12n 0 1p

* levels and edges after 8 ns of settling
meas tran vdd_level avg v(VDD) from=8n to=12n
let ckv_rel = v(CKV)/vdd_level
let buf_rel = v(CKV_BUF)/vdd_level
let out_rel = v(CLK_OUT)/vdd_level
let in_diff = v(INP) - v(INN)
meas tran t_in when in_diff=0 rise=1 td=8n
meas tran t_rise1 when ckv_rel=0.5 rise=1 td=$&t_in
meas tran t_fall1 when ckv_rel=0.5 fall=1 td=$&t_rise1
meas tran t_rise2 when ckv_rel=0.5 rise=2 td=$&t_in
meas tran t_buf when buf_rel=0.5 rise=1 td=$&t_in
meas tran t_out when out_rel=0.5 rise=1 td=$&t_in
let period = t_rise2 - t_rise1
let t_stop = t_rise1 + 8*period
meas tran i_conv avg i(vvdd_conv) from=$&t_rise1 to=$&t_stop
meas tran i_buf avg i(vvdd_buf) from=$&t_rise1 to=$&t_stop
meas tran ckv_min min v(CKV) from=$&t_rise1 to=$&t_stop
meas tran ckv_max max v(CKV) from=$&t_rise1 to=$&t_stop
meas tran out_min min v(CLK_OUT) from=$&t_rise1 to=$&t_stop
meas tran out_max max v(CLK_OUT) from=$&t_rise1 to=$&t_stop
meas tran fall_last when ckv_rel=0.5 fall=1 td=$&t_stop

* figures
let freq_ghz = 1e-9/period
let duty_pct = 100*(t_fall1 - t_rise1)/period
let delay_ps = 1e12*(t_rise1 - t_in)
let buf_delay_ps = 1e12*(t_buf - t_in)
let out_delay_ps = 1e12*(t_out - t_in)
let power_mw = -1e3*i_conv*vdd_level
let buffer_power_mw = -1e3*i_buf*vdd_level
let ckv_swing_pct = 100*(ckv_max - ckv_min)/vdd_level
let out_swing_pct = 100*(out_max - out_min)/vdd_level
echo "freq_ghz = $&freq_ghz"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "buf_delay_ps = $&buf_delay_ps"
echo "out_delay_ps = $&out_delay_ps"
echo "power_mw = $&power_mw"
echo "buffer_power_mw = $&buffer_power_mw"
echo "ckv_swing_pct = $&ckv_swing_pct"
echo "out_swing_pct = $&out_swing_pct"
wrdata cml2cmos_dev.txt v(INP) v(INN) v(CKV) v(CKV_BUF) v(CLK_OUT) v(xconv.s1p) v(xconv.gp) v(xconv.s2p) v(xconv.s1n) v(xconv.s2n)
.endc
.end
