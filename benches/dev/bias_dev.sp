bias start-up and enable, each output into its receiving diode
* Hand runs: prepend the corner models, .param vdd vcml, .temp and the bias cell.

* supplies ramp from zero, VCML first, VDD 0.3 us later
vvdd vdd_src 0 pwl(0 0 0.3u 0 1.3u {vdd})
rvdd vdd_src VDD 1
vvcml vcml_src 0 pwl(0 0 1u {vcml})
rvcml vcml_src VCML 1

* enable follows VDD, drops at 5 us and returns at 7 us
ven en_src 0 pwl(0 0 0.3u 0 1.3u {vdd} 5u {vdd} 5.00003u 0 7u 0 7.00003u {vdd})
ren en_src EN 200
cen EN 0 2f

xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias

* receiving diodes (dco, cml2cmos, pump_ref) through current monitors
vmd IB_DCO dco_in 0
xdd dco_in dco_in 0 0 sg13_lv_nmos w=2u l=1u m=2
vmc IB_CML cml_in 0
xdc cml_in cml_in 0 0 sg13_lv_nmos w=2u l=1u m=2
vmo IB_OTA ota_in 0
xdo ota_in ota_in 0 0 sg13_lv_nmos w=1u l=1u

.control
set num_threads=1
option method=trap xmu=0.49
tran 2n 10u
meas tran ib_dco_ua avg i(vmd) from=4u to=4.9u
meas tran ib_cml_ua avg i(vmc) from=4u to=4.9u
meas tran ib_ota_ua avg i(vmo) from=4u to=4.9u
meas tran vsw_v avg v(VSW) from=4u to=4.9u
let swing_drop = v(VCML) - v(VSW)
meas tran drop_mv avg swing_drop from=4u to=4.9u
meas tran i_vdd avg i(vvdd) from=4u to=4.9u
meas tran i_vcml avg i(vvcml) from=4u to=4.9u
meas tran vdd_avg avg v(VDD) from=4u to=4.9u
meas tran vcml_avg avg v(VCML) from=4u to=4.9u
let cml_rel = i(vmc)/ib_cml_ua
meas tran start_us when cml_rel=0.9 rise=1
meas tran off_dco_ua avg i(vmd) from=6.5u to=6.9u
meas tran off_cml_ua avg i(vmc) from=6.5u to=6.9u
meas tran off_ota_ua avg i(vmo) from=6.5u to=6.9u
meas tran off_vsw_v avg v(VSW) from=6.5u to=6.9u
meas tran off_i_vdd avg i(vvdd) from=6.5u to=6.9u
meas tran off_i_vcml avg i(vvcml) from=6.5u to=6.9u
meas tran restart_ns when cml_rel=0.9 rise=1 td=7u
meas tran again_cml_ua avg i(vmc) from=9u to=9.9u
let ib_dco_out = ib_dco_ua*1e6
let ib_cml_out = ib_cml_ua*1e6
let ib_ota_out = ib_ota_ua*1e6
let drop_out = drop_mv*1e3
let power_mw = (-i_vdd*vdd_avg - i_vcml*vcml_avg)*1e3
let start_out = start_us*1e6
let restart_out = (restart_ns - 7u)*1e9
let off_ua = (off_dco_ua + off_cml_ua + off_ota_ua)*1e6
let off_supply_ua = (-off_i_vdd - off_i_vcml)*1e6
let again_cml_out = again_cml_ua*1e6
echo "ib_dco_ua = $&ib_dco_out"
echo "ib_cml_ua = $&ib_cml_out"
echo "ib_ota_ua = $&ib_ota_out"
echo "vsw_v = $&vsw_v"
echo "vsw_drop_mv = $&drop_out"
echo "power_mw = $&power_mw"
echo "start_us = $&start_out"
echo "off_output_ua = $&off_ua"
echo "off_supply_ua = $&off_supply_ua"
echo "off_vsw_v = $&off_vsw_v"
echo "restart_ns = $&restart_out"
echo "reenabled_ib_cml_ua = $&again_cml_out"
wrdata bias_dev.txt i(vmd) i(vmc) i(vmo) v(VSW) v(VDD) v(VCML) v(EN)
.endc
.end
