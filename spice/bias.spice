* hull-chime bias: beta multiplier on rppd, swing reference

.subckt bias VCML VDD VSS EN IB_DCO VSW IB_CML IB_OTA

* core, 10 uA a branch
* Both nMOS run at gm/ID about 8 (moderate inversion) with L = 2u for output resistance
* and matching (gm/ID table, sg13_lv_nmos). K = 4, so I = 2(1 - 1/sqrt(K))^2 / (beta R^2).
xmp1 vp vp VDD VDD sg13_lv_pmos w=3u l=2u m=2    ; 10 uA at VSG about 0.65 (gm/ID table, sg13_lv_pmos)
xmp2 vn vp VDD VDD sg13_lv_pmos w=3u l=2u m=2
xmn1 vn vn VSS VSS sg13_lv_nmos w=2u l=2u m=1    ; 10 uA at VGS about 0.5 (gm/ID table, sg13_lv_nmos)
xmn2 vp vn src VSS sg13_lv_nmos w=2u l=2u m=4    ; K = 4 unit copies
xrs src VSS VSS rppd w=1u l=48u b=0              ; 10 uA at tt, outputs within +10 % -11 % over the corners

* start-up
* A copy of the core current (5 uA) lifts sense against a 0.15u/10u sink (about 1 uA),
* and an inverter turns that into kick, so kick sits at a rail driven by an on device.
* With no core current sense falls, kick rises and xmsk pulls vp down to start the loop.
xmss sense vp VDD VDD sg13_lv_pmos w=3u l=2u m=1    ; 0.5x reference
xmsl sense VDD VSS VSS sg13_lv_nmos w=0.15u l=10u   ; about 1 uA, loses to xmss once the core runs
xmki kick sense VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmkp kick sense VDD VDD sg13_lv_pmos w=0.3u l=1u    ; weak high side, the kick only has to start the loop
xmsk vp kick kicks VSS sg13_lv_nmos w=1u l=0.5u     ; pulls vp down to start the loop
xmse kicks EN VSS VSS sg13_lv_nmos w=1u l=0.5u      ; no kick while disabled

* enable
xmei enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmeip enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmoffp vp EN VDD VDD sg13_lv_pmos w=1u l=0.13u     ; parks the mirrors off
xmoffn vn enb VSS VSS sg13_lv_nmos w=1u l=0.13u    ; parks the nMOS gates off

* IB_CML and IB_OTA, sourced from VDD
xmpc IB_CML vp VDD VDD sg13_lv_pmos w=3u l=2u m=4   ; 20 uA, 2x reference
xmpo IB_OTA vp VDD VDD sg13_lv_pmos w=3u l=2u m=1   ; 5 uA, 0.5x reference

* IB_DCO, sourced from VCML
* A cascode with its gate on VDD keeps the lv sink below about 0.7 V when the
* hv diode above it pulls its drain toward VCML while the bias is off.
xmnd dcas vn VSS VSS sg13_lv_nmos w=2u l=2u m=1     ; 10 uA into the hv diode
xmnc dhv VDD dcas VSS sg13_lv_nmos w=1u l=0.5u      ; cascode, VGS about 0.45
xmhd dhv dhv VCML VCML sg13_hv_pmos w=5u l=1u m=1   ; 10 uA at VSG about 1.0 (gm/ID table, sg13_hv_pmos)
xmho IB_DCO dhv VCML VCML sg13_hv_pmos w=5u l=1u m=2

* swing reference
* VSW = VCML * 5/6 from six equal rppd units. The drop (VCML/6, 0.30 V at 1.8 V) depends
* on the supply alone. A beta-multiplier current through rppd would give a drop of
* 1/(mu R), which moves with the corner exactly as the DCO tail would.
xrt VCML VSW VSS rppd w=0.5u l=112u b=0
xrb1 VSW rb1 VSS rppd w=0.5u l=112u b=0
xrb2 rb1 rb2 VSS rppd w=0.5u l=112u b=0
xrb3 rb2 rb3 VSS rppd w=0.5u l=112u b=0
xrb4 rb3 rb4 VSS rppd w=0.5u l=112u b=0
xrb5 rb4 rbs VSS rppd w=0.5u l=112u b=0
xmsw rbs EN VSS VSS sg13_hv_nmos w=2u l=0.45u       ; switch off the divider, holds VCML off-state
xcsw VCML VSW cap_cmim w=20u l=20u                  ; 0.6 pF, 25 ns filter referenced to VCML

* wire
cw1 IB_DCO VSS 5f
cw2 IB_CML VSS 3f
cw3 IB_OTA VSS 5f
cw4 VSW VSS 5f
.ends bias
