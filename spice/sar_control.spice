* hull-chime SAR control: asynchronous, monotonic switching, dynamic set cells

* Set cell: RSTB low precharges n high. The nMOS stack pulls n low once all its gates
* are high, and the cell then latches (keeper and hold form the second inverter), so
* a decision pulse only has to take n past the inverter threshold. out = not n.
* SW is n itself, so the bottom-plate driver follows the decision one gate after it
* is latched. The wide cell serves bits 6 and 5, whose n carries the 32 and 16 unit
* plate drivers.
.subckt sar_set3 VDD VSS RSTB A B C OUT SW
xpre SW RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xs1 SW A s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xs2 s1 B s2 VSS sg13_lv_nmos w=1u l=0.13u
xs3 s2 C VSS VSS sg13_lv_nmos w=1u l=0.13u
xkp SW OUT VDD VDD sg13_lv_pmos w=0.22u l=0.5u
xkn SW OUT VSS VSS sg13_lv_nmos w=0.22u l=0.5u
xin OUT SW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip OUT SW VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sar_set3

.subckt sar_set3w VDD VSS RSTB A B C OUT SW
xpre SW RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u       ; resets 10 um of plate driver
xs1 SW A s1 VSS sg13_lv_nmos w=1u l=0.13u
xs2 s1 B s2 VSS sg13_lv_nmos w=2u l=0.13u
xs3 s2 C VSS VSS sg13_lv_nmos w=2u l=0.13u
xkp SW OUT VDD VDD sg13_lv_pmos w=0.22u l=0.5u
xkn SW OUT VSS VSS sg13_lv_nmos w=0.22u l=0.5u
xin OUT SW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip OUT SW VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sar_set3w

.subckt sar_set2 VDD VSS RSTB A B N OUT
xpre N RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xs1 N A s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xs2 s1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
xkp N OUT VDD VDD sg13_lv_pmos w=0.22u l=0.5u
xkn N OUT VSS VSS sg13_lv_nmos w=0.22u l=0.5u
xin OUT N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip OUT N VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sar_set2

* Token cell: set once either decision of the bit above is in and the comparator
* has reset (VALIDB high again), so one comparison never sets two bits.
.subckt sar_token VDD VSS RSTB P N VALIDB TN T
xpre TN RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xs1 TN VALIDB s1 VSS sg13_lv_nmos w=1u l=0.13u
xs2 s1 P VSS VSS sg13_lv_nmos w=1u l=0.13u
xs3 s1 N VSS VSS sg13_lv_nmos w=1u l=0.13u
xkp TN T VDD VDD sg13_lv_pmos w=0.22u l=0.5u
xkn TN T VSS VSS sg13_lv_nmos w=0.22u l=0.5u
xin T TN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip T TN VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sar_token

.subckt sar_control VDD VSS CONV RST DECP DECN CMP_CLK SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE

* Bit j is decided by the comparison made while token tj is set and t(j-1) is not.
* CONV is the token of bit 6. DECP sets nj (crj = 1) and raises TOPN plate j-1,
* DECN sets pj and raises TOPP plate j-1. When RST falls, SW13 raises half of TOPN
* plate 64 and the TOPP offset plate, and SW6 lowers half of TOPP plate 64.

* reset
xrin rstb RST VSS VSS sg13_lv_nmos w=3u l=0.13u              ; falling edge starts the plate reset
xrip rstb RST VDD VDD sg13_lv_pmos w=3u l=0.13u             ; 28 precharge gates, four of them wide
xr2n SW13 rstb VSS VSS sg13_lv_nmos w=1.5u l=0.13u            ; about 9 um of half-plate drivers
xr2p SW13 rstb VDD VDD sg13_lv_pmos w=3u l=0.13u
xr3n SW6 SW13 VSS VSS sg13_lv_nmos w=1.5u l=0.13u          ; SW6 = not SW13
xr3p SW6 SW13 VDD VDD sg13_lv_pmos w=3u l=0.13u

* decisions 6 to 1, with the tokens below them
xp6 VDD VSS rstb DECN CONV tn5 pout6 SW5 sar_set3w
xn6 VDD VSS rstb DECP CONV tn5 cr6 SW12 sar_set3w
xt5 VDD VSS rstb pout6 cr6 validb tn5 t5 sar_token
xp5 VDD VSS rstb DECN t5 tn4 pout5 SW4 sar_set3w
xn5 VDD VSS rstb DECP t5 tn4 cr5 SW11 sar_set3w
xt4 VDD VSS rstb pout5 cr5 validb tn4 t4 sar_token
xp4 VDD VSS rstb DECN t4 tn3 pout4 SW3 sar_set3
xn4 VDD VSS rstb DECP t4 tn3 cr4 SW10 sar_set3
xt3 VDD VSS rstb pout4 cr4 validb tn3 t3 sar_token
xp3 VDD VSS rstb DECN t3 tn2 pout3 SW2 sar_set3
xn3 VDD VSS rstb DECP t3 tn2 cr3 SW9 sar_set3
xt2 VDD VSS rstb pout3 cr3 validb tn2 t2 sar_token
xp2 VDD VSS rstb DECN t2 tn1 pout2 SW1 sar_set3
xn2 VDD VSS rstb DECP t2 tn1 cr2 SW8 sar_set3
xt1 VDD VSS rstb pout2 cr2 validb tn1 t1 sar_token
xp1 VDD VSS rstb DECN t1 tn0 pout1 SW0 sar_set3
xn1 VDD VSS rstb DECP t1 tn0 cr1 SW7 sar_set3
xt0 VDD VSS rstb pout1 cr1 validb tn0 t0 sar_token

* last decision
xp0 VDD VSS rstb DECN t0 np0 pout0 sar_set2
xn0 VDD VSS rstb DECP t0 nn0 cr0 sar_set2
xdn1 DONE np0 VDD VDD sg13_lv_pmos w=1u l=0.13u             ; DONE = NAND(np0, nn0)
xdn2 DONE nn0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdn3 DONE np0 dm VSS sg13_lv_nmos w=1u l=0.13u
xdn4 dm nn0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdbn doneb DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdbp doneb DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* comparator clock
* CMP_CLK = NOR(DECP, DECN, enb, holdb): a decision drops the clock, the precharge
* clears the decision, and the clock rises again once holdb, validb inverted, has
* followed. That is six gates after the decision, against two gates and the settling
* of the 32-unit plate for the plate path (set cell, bottom-plate driver), so every
* comparison sees a settled plate. validb also arms the token cells.
xv1 validb DECP vm VDD sg13_lv_pmos w=3u l=0.13u             ; validb = NOR(DECP, DECN)
xv2 vm DECN VDD VDD sg13_lv_pmos w=3u l=0.13u                ; rises into 7 token gates and holdb
xv3 validb DECP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xv4 validb DECN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhn holdb validb VSS VSS sg13_lv_nmos w=2u l=0.13u            ; falling holdb re-arms the clock
xhp holdb validb VDD VDD sg13_lv_pmos w=2u l=0.13u
xe1 enb CONV VDD VDD sg13_lv_pmos w=2u l=0.13u           ; enb = NAND(CONV, doneb)
xe2 enb doneb VDD VDD sg13_lv_pmos w=2u l=0.13u
xe3 enb CONV em VSS sg13_lv_nmos w=3u l=0.13u
xe4 em doneb VSS VSS sg13_lv_nmos w=3u l=0.13u                ; falling enb gives the first clock
xk1 k1 enb VDD VDD sg13_lv_pmos w=8u l=0.13u
xk2 k2 DECN k1 VDD sg13_lv_pmos w=8u l=0.13u
xk3 k3 DECP k2 VDD sg13_lv_pmos w=8u l=0.13u
xk4 CMP_CLK holdb k3 VDD sg13_lv_pmos w=6u l=0.13u          ; holdb last, nearest the output
xk5 CMP_CLK DECP VSS VSS sg13_lv_nmos w=2u l=0.13u
xk6 CMP_CLK DECN VSS VSS sg13_lv_nmos w=2u l=0.13u
xk7 CMP_CLK enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xk8 CMP_CLK holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output latches
* CODE follows the raw bits from the last decision until RST, and holds from RST
* until the next DONE. lat_en opens with DONE, straight from the last set cells, and
* shuts one gate after RST rises, two gates ahead of the raw bits' reset. The latch
* holds dynamically for up to about 10 ns.
xl1 lat_en np0 lat_n VSS sg13_lv_nmos w=0.5u l=0.13u      ; lat_en = not ((np0 and nn0) or RST)
xl2 lat_n nn0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl3 lat_en RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl4 lat_m np0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xl5 lat_m nn0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xl6 lat_en RST lat_m VDD sg13_lv_pmos w=1.5u l=0.13u
xl7 lat_enb lat_en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl8 lat_enb lat_en VDD VDD sg13_lv_pmos w=1u l=0.13u
xq0a q0p cr0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq0b lat0 lat_enb q0p VDD sg13_lv_pmos w=0.6u l=0.13u
xq0c lat0 lat_en q0n VSS sg13_lv_nmos w=0.3u l=0.13u
xq0d q0n cr0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq0e CODE0 lat0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq0f CODE0 lat0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq1a q1p cr1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq1b lat1 lat_enb q1p VDD sg13_lv_pmos w=0.6u l=0.13u
xq1c lat1 lat_en q1n VSS sg13_lv_nmos w=0.3u l=0.13u
xq1d q1n cr1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq1e CODE1 lat1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq1f CODE1 lat1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq2a q2p cr2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq2b lat2 lat_enb q2p VDD sg13_lv_pmos w=0.6u l=0.13u
xq2c lat2 lat_en q2n VSS sg13_lv_nmos w=0.3u l=0.13u
xq2d q2n cr2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq2e CODE2 lat2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq2f CODE2 lat2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq3a q3p cr3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq3b lat3 lat_enb q3p VDD sg13_lv_pmos w=0.6u l=0.13u
xq3c lat3 lat_en q3n VSS sg13_lv_nmos w=0.3u l=0.13u
xq3d q3n cr3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq3e CODE3 lat3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq3f CODE3 lat3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq4a q4p cr4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq4b lat4 lat_enb q4p VDD sg13_lv_pmos w=0.6u l=0.13u
xq4c lat4 lat_en q4n VSS sg13_lv_nmos w=0.3u l=0.13u
xq4d q4n cr4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq4e CODE4 lat4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq4f CODE4 lat4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq5a q5p cr5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq5b lat5 lat_enb q5p VDD sg13_lv_pmos w=0.6u l=0.13u
xq5c lat5 lat_en q5n VSS sg13_lv_nmos w=0.3u l=0.13u
xq5d q5n cr5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq5e CODE5 lat5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq5f CODE5 lat5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq6a q6p cr6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xq6b lat6 lat_enb q6p VDD sg13_lv_pmos w=0.6u l=0.13u
xq6c lat6 lat_en q6n VSS sg13_lv_nmos w=0.3u l=0.13u
xq6d q6n cr6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq6e CODE6 lat6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq6f CODE6 lat6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* wire
cw1 CMP_CLK VSS 3f
cw2 validb VSS 2f
cw3 rstb VSS 5f
cw4 CONV VSS 2f
cwt1 t1 VSS 1f
cwt2 t2 VSS 1f
cwt3 t3 VSS 1f
cwt4 t4 VSS 1f
cwt5 t5 VSS 1f
.ends sar_control
