* hull-chime CML to CMOS converter

.subckt cml2cmos VCML VDD VSS INP INN IB_CML CKV CKV_BUF

* IB_CML termination
* A shared tail from IB_CML was tried under stage 1. It lifted the stage 1 trip point
* about 0.1 V above stage 2 and cut the slow-corner swing, so the current is only terminated.
xmd IB_CML IB_CML VSS VSS sg13_lv_nmos w=1u l=0.5u      ; receiving diode, VGS about 0.5 (gm/ID table, sg13_lv_nmos)

* AC coupling
* Each input is coupled by a MIM cap into an inverter held at its trip point
* by a feedback rppd. The DCO sees Cc in series with the inverter gate.
xccp INP gp cap_cmim w=6u l=6u              ; 54 fF, 0.85 of the swing reaches gp
xccn INN gn cap_cmim w=6u l=6u
xrfp gp s1p VSS rppd w=0.5u l=40u b=0           ; 21 kohm, short to keep its own capacitance off s1p
xrfn gn s1n VSS rppd w=0.5u l=40u b=0

* stage 1, self-biased
xn1p s1p gp VSS VSS sg13_lv_nmos w=1u l=0.13u     ; about 6 fF of gate, 25 uA at the trip point (gm/ID table, sg13_lv_nmos)
xp1p s1p gp VDD VDD sg13_lv_pmos w=2u l=0.13u     ; p/n 2 puts the trip point near VDD/2 (gm/ID table, sg13_lv_pmos)
xn1n s1n gn VSS VSS sg13_lv_nmos w=1u l=0.13u
xp1n s1n gn VDD VDD sg13_lv_pmos w=2u l=0.13u

* stages 2 and 3
* Stage 1 gives only about 1.8 at 3.2 GHz, so two more small inverters of gain
* are needed before the outputs reach the rails at the slow corner.
xn2p s2p s1p VSS VSS sg13_lv_nmos w=1u l=0.13u      ; fanout about 1 for gain, not drive (inverter delay table)
xp2p s2p s1p VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2n s2n s1n VSS VSS sg13_lv_nmos w=1u l=0.13u
xp2n s2n s1n VDD VDD sg13_lv_pmos w=2u l=0.13u

xn3p s3p s2p VSS VSS sg13_lv_nmos w=1u l=0.13u
xp3p s3p s2p VDD VDD sg13_lv_pmos w=2u l=0.13u
xn3n s3n s2n VSS VSS sg13_lv_nmos w=1u l=0.13u
xp3n s3n s2n VDD VDD sg13_lv_pmos w=2u l=0.13u

* outputs, one per side for isolation
xn4p CKV s3p VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; 10 fF of divider and pulse gate (inverter delay table)
xp4p CKV s3p VDD VDD sg13_lv_pmos w=3u l=0.13u
xn4n CKV_BUF s3n VSS VSS sg13_lv_nmos w=1u l=0.13u    ; about 8 fF of clock buffer input and wire
xp4n CKV_BUF s3n VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire
cw1 INP VSS 2f
cw2 INN VSS 2f
cw3 CKV VSS 3f
cw4 CKV_BUF VSS 3f
.ends cml2cmos
