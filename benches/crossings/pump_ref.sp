* hull-chime pump reference settling: bias and pump_ref alone from the tdc bench's preset

* supplies
vdd VDD 0 {vdd}
vddr VDDR 0 {vdd}
vcml VCML 0 {vcml}

* bias, IB_DCO and IB_CML into their receiving diodes
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias
xmdco IB_DCO IB_DCO 0 0 sg13_lv_nmos w=2u l=1u m=2
xmcml IB_CML IB_CML 0 0 sg13_lv_nmos w=2u l=1u m=2

* REF as in the tdc bench
vref ref_src 0 pulse(0 {vdd} 10n 30p 30p 4.97n 10n)
rref ref_src REF 100
xpref VDDR 0 REF IB_OTA VB_PUMP pump_ref

* load of the pump: its filter capacitor and the gates of its current sources
xcvb VB_PUMP 0 cap_cmim w=11u l=11u
xmgate 0 VB_PUMP 0 0 sg13_lv_nmos w=19.5u l=1u
cw VB_PUMP 0 5f

* preset of the tdc bench, which follows the supply alone
.param vg0 = {0.5538 - 0.6833 * (vdd - 1.2) - 4.306 * (vdd - 1.2) * (vdd - 1.2)}
.ic v(xpref.vg)={vg0} v(xpref.vz)={vg0} v(VB_PUMP)={vg0} v(xpref.sum)={vdd / 2 - 0.14 - 0.583 * (vdd - 1.2)}
.csparam vg0 = vg0

.control
set num_threads=1
option method=trap
tran 100p 1.5u
meas tran vb_early avg v(VB_PUMP) from=1.3u to=1.4u
meas tran vb_late avg v(VB_PUMP) from=1.4u to=1.5u
meas tran vb_low min v(VB_PUMP) from=10n to=1.5u
meas tran vb_high max v(VB_PUMP) from=10n to=1.5u
meas tran i_ref avg i(vddr) from=1.4u to=1.5u
meas tran vdd_v avg v(VDD) from=1.4u to=1.5u
let vb_settled_v = vb_late
let vb_drift_mv = (vb_late - vb_early) * 1e3
let vb_preset_error_mv = (vb_late - vg0) * 1e3
let power_ref_mw = -i_ref * vdd_v * 1e3
print vb_settled_v vb_drift_mv vb_preset_error_mv power_ref_mw
.endc
.end
