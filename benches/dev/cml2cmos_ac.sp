cml2cmos small-signal gain of each stage at 3.2 GHz, inputs at the common mode of the DCO outputs

vinp srcp 0 dc {vcml-0.15} ac 0.5
vinn srcn 0 dc {vcml-0.15} ac 0.5 180
rsp srcp INP 200
rsn srcn INN 200
csp INP 0 10f
csn INN 0 10f
vvdd VDD 0 {vdd}
vvdd_conv VDDC 0 {vdd}
vvdd_buf VDDK 0 {vdd}
vvcml VCML 0 {vcml}
xbias VCML VDD 0 VDD IB_DCO VSW IB_CML IB_OTA bias
xdd IB_DCO IB_DCO 0 0 sg13_lv_nmos w=2u l=1u m=2
xdo IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u
xconv VCML VDDC 0 VDD INP INN IB_CML CKV CKV_BUF cml2cmos
xln ckv_load CKV 0 0 sg13_lv_nmos w=1u l=0.13u
xlp ckv_load CKV VDD VDD sg13_lv_pmos w=2u l=0.13u
cwl CKV 0 4f
xbuf VDDK 0 CKV_BUF CLK_OUT clock_buffer
cspine CLK_OUT 0 150f

.control
set num_threads=1
op
let s1 = v(xconv.s1p)
let i1 = -i(vvdd_conv)*1e6
set s1v = $&s1
set i1v = $&i1
ac lin 1 3.2e9 3.2e9
let g1 = mag(v(xconv.s1p)/v(xconv.gp))
let g2 = mag(v(xconv.s2p)/v(xconv.s1p))
let g3 = mag(v(xconv.s3p)/v(xconv.s2p))
let g4 = mag(v(ckv)/v(xconv.s3p))
let gall = mag(v(ckv)/(v(inp)-v(inn)))
echo "trip_v = $s1v"
echo "conv_current_ua = $i1v"
echo "gain1 = $&g1"
echo "gain2 = $&g2"
echo "gain3 = $&g3"
echo "gain4 = $&g4"
echo "gain_total = $&gall"
.endc
.end
