* hull-chime SAR control: asynchronous, monotonic switching, dynamic set cells

* Set cell: RSTB low precharges n high. The nMOS stack pulls n low once all its gates
* are high, and the cell then latches (keeper and hold form the second inverter), so
* a decision pulse only has to take n past the inverter threshold. The precharge
* overpowers the long, narrow hold device at reset. out = not n, sw = n, buffered.
.subckt sar_set3 VDD VSS RSTB A B C OUT SW
xpre n RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xs1 n A s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xs2 s1 B s2 VSS sg13_lv_nmos w=1u l=0.13u
xs3 s2 C VSS VSS sg13_lv_nmos w=1u l=0.13u
xkp n OUT VDD VDD sg13_lv_pmos w=0.22u l=0.5u
xkn n OUT VSS VSS sg13_lv_nmos w=0.22u l=0.5u
xin OUT n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip OUT n VDD VDD sg13_lv_pmos w=1u l=0.13u
xbn SW OUT VSS VSS sg13_lv_nmos w=2u l=0.13u            ; pulls 8.5 um of CDAC driver gate down in 20 ps
xbp SW OUT VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sar_set3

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
* CONV is the token of bit 6. DECP sets nj (CODEj = 1) and raises TOPN plate j-1,
* DECN sets pj and raises TOPP plate j-1. SW13 raises TOPN plate 64 when RST falls,
* which offsets the input by half scale. TOPP plate 64 stays low.

* reset
xrin rstb RST VSS VSS sg13_lv_nmos w=1u l=0.13u
xrip rstb RST VDD VDD sg13_lv_pmos w=2u l=0.13u             ; 28 precharge gates
xr2n SW13 rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr2p SW13 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u
xtie SW6 VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u           ; holds TOPP plate 64 low

* decisions 6 to 1, with the tokens below them
xp6 VDD VSS rstb DECN CONV tn5 pout6 SW5 sar_set3
xn6 VDD VSS rstb DECP CONV tn5 CODE6 SW12 sar_set3
xt5 VDD VSS rstb pout6 CODE6 validb tn5 t5 sar_token
xp5 VDD VSS rstb DECN t5 tn4 pout5 SW4 sar_set3
xn5 VDD VSS rstb DECP t5 tn4 CODE5 SW11 sar_set3
xt4 VDD VSS rstb pout5 CODE5 validb tn4 t4 sar_token
xp4 VDD VSS rstb DECN t4 tn3 pout4 SW3 sar_set3
xn4 VDD VSS rstb DECP t4 tn3 CODE4 SW10 sar_set3
xt3 VDD VSS rstb pout4 CODE4 validb tn3 t3 sar_token
xp3 VDD VSS rstb DECN t3 tn2 pout3 SW2 sar_set3
xn3 VDD VSS rstb DECP t3 tn2 CODE3 SW9 sar_set3
xt2 VDD VSS rstb pout3 CODE3 validb tn2 t2 sar_token
xp2 VDD VSS rstb DECN t2 tn1 pout2 SW1 sar_set3
xn2 VDD VSS rstb DECP t2 tn1 CODE2 SW8 sar_set3
xt1 VDD VSS rstb pout2 CODE2 validb tn1 t1 sar_token
xp1 VDD VSS rstb DECN t1 tn0 pout1 SW0 sar_set3
xn1 VDD VSS rstb DECP t1 tn0 CODE1 SW7 sar_set3
xt0 VDD VSS rstb pout1 CODE1 validb tn0 t0 sar_token

* last decision
xp0 VDD VSS rstb DECN t0 np0 pout0 sar_set2
xn0 VDD VSS rstb DECP t0 nn0 CODE0 sar_set2
xdn1 DONE np0 VDD VDD sg13_lv_pmos w=1u l=0.13u             ; DONE = NAND(np0, nn0)
xdn2 DONE nn0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdn3 DONE np0 dm VSS sg13_lv_nmos w=1u l=0.13u
xdn4 dm nn0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdbn doneb DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdbp doneb DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* comparator clock
* CMP_CLK = NOR(DECP, DECN, enb) is the whole self-timed loop: a decision drops the
* clock, the precharge clears the decision, and the clock rises for the next bit.
* The bit cells and the CDAC settle inside the 160 ps that this round trip takes.
* validb only arms the token cells.
xv1 validb DECP vm VDD sg13_lv_pmos w=1.5u l=0.13u             ; validb = NOR(DECP, DECN)
xv2 vm DECN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xv3 validb DECP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xv4 validb DECN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xe1 enb CONV VDD VDD sg13_lv_pmos w=2u l=0.13u           ; enb = NAND(CONV, doneb)
xe2 enb doneb VDD VDD sg13_lv_pmos w=2u l=0.13u
xe3 enb CONV em VSS sg13_lv_nmos w=1u l=0.13u
xe4 em doneb VSS VSS sg13_lv_nmos w=1u l=0.13u
xk1 k1 enb VDD VDD sg13_lv_pmos w=8u l=0.13u
xk2 k2 DECN k1 VDD sg13_lv_pmos w=8u l=0.13u
xk3 CMP_CLK DECP k2 VDD sg13_lv_pmos w=6u l=0.13u           ; DECP last, nearest the output
xk4 CMP_CLK DECP VSS VSS sg13_lv_nmos w=2u l=0.13u
xk5 CMP_CLK DECN VSS VSS sg13_lv_nmos w=2u l=0.13u
xk6 CMP_CLK enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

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
