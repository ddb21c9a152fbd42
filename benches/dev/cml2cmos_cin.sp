cml2cmos input capacitance and resistance at 3.2 GHz as the DCO outputs see them, differential drive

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
ac lin 1 3.2e9 3.2e9

* csp is the bench's own wire, not the converter's
let yin = (v(srcp) - v(inp))/200/v(inp)
let cin = 1e15*imag(yin)/(2*pi*3.2e9) - 10
let rin = 1e-3/real(yin)
echo "cin_ff = $&cin"
echo "rin_kohm = $&rin"
.endc
.end
