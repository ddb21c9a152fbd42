* hull-chime CML to CMOS converter

.subckt cml2cmos VCML VDD VSS EN INP INN IB_CML CKV CKV_BUF

* current source bias
* The first two stages are nMOS under pMOS current sources. A self-biased inverter has almost no
* current at ss and -40 C, where the two thresholds take nearly the whole 1.14 V supply. Every stage
* swings hundreds of millivolts, so its speed follows its current, and a copy of IB_CML would fall to
* 12 uA at ss and -40 C. The sources therefore copy VCML/6 over rppd (xr1), held by an OTA that IB_CML
* only biases: 19.3 uA at tt, as IB_CML there, and 16.5 uA at ss and -40 C.
xmd IB_CML IB_CML VSS VSS sg13_lv_nmos w=1u l=0.5u          ; receiving diode, VGS about 0.5 (gm/ID table, sg13_lv_nmos)
xmn tp IB_CML VSS VSS sg13_lv_nmos w=0.25u l=0.5u           ; a quarter of IB_CML for the OTA's tail
xmp tp tp VDD VDD sg13_lv_pmos w=3u l=1u
xmot ta tp VDD VDD sg13_lv_pmos w=3u l=1u

* VCML/6, off with EN
xrd1 VCML rd1 VSS rppd w=0.5u l=112u b=0                    ; six units of the bias block's VSW divider, 5 uA
xrd2 rd1 rd2 VSS rppd w=0.5u l=112u b=0
xrd3 rd2 rd3 VSS rppd w=0.5u l=112u b=0
xrd4 rd3 rd4 VSS rppd w=0.5u l=112u b=0
xrd5 rd4 rb VSS rppd w=0.5u l=112u b=0
xrd6 rb rs VSS rppd w=0.5u l=112u b=0
xmsw rs EN VSS VSS sg13_hv_nmos w=2u l=0.45u                ; hv, it stands off VCML while disabled

* OTA and follower
xmia da rb ta VDD sg13_lv_pmos w=4u l=1u                    ; pMOS pair for inputs near 0.3 V
xmib ob cx ta VDD sg13_lv_pmos w=4u l=1u
xmla da da VSS VSS sg13_lv_nmos w=2u l=2u
xmlb ob da VSS VSS sg13_lv_nmos w=2u l=2u
xcc ob VSS cap_cmim w=10u l=10u                             ; 150 fF, dominant pole of the loop
xmei enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmeip enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmof ob enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; holds the follower off while disabled
xm1 vbp ob cx VSS sg13_lv_nmos w=4u l=0.5u
xr1 cx VSS VSS rppd w=0.5u l=29.6u b=0                      ; sets vbp as a copy of IB_CML did at tt
xpb vbp vbp VDD VDD sg13_lv_pmos w=1u l=0.25u
xcb vbp VDD cap_cmim w=4u l=4u                              ; 24 fF against kickback from the eight sources

* AC coupling
* The ring's outputs sit near VCML, so each is coupled onto a gate that an rppd holds at its own drain.
xccp INP gp cap_cmim w=6u l=6u              ; 54 fF, 0.9 of the swing reaches gp
xccn INN gn cap_cmim w=6u l=6u
xrfp gp s1p VSS rppd w=0.5u l=40u b=0       ; 21 kohm
xrfn gn s1n VSS rppd w=0.5u l=40u b=0

* stage 1
xn1p s1p gp VSS VSS sg13_lv_nmos w=4u l=0.13u       ; VGS 0.64 at tt, gm/ID 9 and 1.1 mS (gm/ID table), 3 fF more on the ring than the inverter
xn1n s1n gn VSS VSS sg13_lv_nmos w=4u l=0.13u
xp1p s1p vbp VDD VDD sg13_lv_pmos w=1u l=0.25u m=8  ; 8 x the reference, 5 x left CKV flat at slow_cold
xp1n s1n vbp VDD VDD sg13_lv_pmos w=1u l=0.25u m=8

* stage 2
* Stage 1 sits at the nMOS threshold, not at an inverter's trip point, so stage 2 is coupled again.
xc2p s1p g2p cap_cmim w=6u l=6u             ; 54 fF, 24 fF lost a third of the swing to the Miller load
xc2n s1n g2n cap_cmim w=6u l=6u
xr2p g2p s2p VSS rppd w=0.5u l=40u b=0
xr2n g2n s2n VSS rppd w=0.5u l=40u b=0
xn2p s2p g2p VSS VSS sg13_lv_nmos w=4u l=0.13u
xn2n s2n g2n VSS VSS sg13_lv_nmos w=4u l=0.13u
xp2p s2p vbp VDD VDD sg13_lv_pmos w=1u l=0.25u m=8
xp2n s2n vbp VDD VDD sg13_lv_pmos w=1u l=0.25u m=8

* stage 3, pseudo-differential
* Each side compares s2p with s2n through a mirror, so the output needs no trip point to match stage 2.
* The mirror gives 1.5 to its output to even out the slower pull-up, which sets the duty cycle.
xn3p s3p s2p VSS VSS sg13_lv_nmos w=2u l=0.13u      ; same density as stage 2, so its current follows IB_CML
xn3q m3p s2n VSS VSS sg13_lv_nmos w=2u l=0.13u
xp3q m3p m3p VDD VDD sg13_lv_pmos w=2u l=0.13u
xp3p s3p m3p VDD VDD sg13_lv_pmos w=3u l=0.13u
xn3n s3n s2n VSS VSS sg13_lv_nmos w=2u l=0.13u
xn3r m3n s2p VSS VSS sg13_lv_nmos w=2u l=0.13u
xp3r m3n m3n VDD VDD sg13_lv_pmos w=2u l=0.13u
xp3n s3n m3n VDD VDD sg13_lv_pmos w=3u l=0.13u

* outputs, one per side for isolation
xn4p CKV s3p VSS VSS sg13_lv_nmos w=1.8u l=0.13u    ; 10 fF of divider and pulse gate, nMOS 1.2 x for duty (inverter delay table)
xp4p CKV s3p VDD VDD sg13_lv_pmos w=3u l=0.13u
xn4n CKV_BUF s3n VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; about 8 fF of clock buffer input and wire, nMOS 1.2 x for duty
xp4n CKV_BUF s3n VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire
cw1 INP VSS 2f
cw2 INN VSS 2f
cw3 CKV VSS 3f
cw4 CKV_BUF VSS 3f
.ends cml2cmos
