* hull-chime SAR comparator: StrongARM latch with skewed output inverters

.subckt sar_comparator VDD VSS TOPP TOPN CMP_CLK DECP DECN

* CMP_CLK low precharges every node and holds DECP and DECN low. On CMP_CLK high the
* side whose input is higher pulls its output node down first, so DECP high means
* TOPP > TOPN. The inputs sit between 0.6 and 0.85 V and rise as the SAR converts,
* which keeps the nMOS pair well on even at the slow corner.

* input pair and tail
* 4u/0.2u: about 2.5 mV offset sigma against a 3.1 mV LSB (untrimmed), and still fast
xmt s CMP_CLK VSS VSS sg13_lv_nmos w=8u l=0.13u       ; wide, the pair has little overdrive at slow
xm1 x1 TOPP s VSS sg13_lv_nmos w=4u l=0.2u
xm2 x2 TOPN s VSS sg13_lv_nmos w=4u l=0.2u

* latch
xm3 an ap x1 VSS sg13_lv_nmos w=2u l=0.13u
xm4 ap an x2 VSS sg13_lv_nmos w=2u l=0.13u
xm5 an ap VDD VDD sg13_lv_pmos w=1u l=0.13u
xm6 ap an VDD VDD sg13_lv_pmos w=1u l=0.13u

* precharge
xp1 an CMP_CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
xp2 ap CMP_CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
xp3 x1 CMP_CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xp4 x2 CMP_CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* outputs
* Both latch nodes fall together before they split, so the output threshold is set
* low (about 0.45 V, nMOS twice the usual share) to keep the common fall off both
* outputs at once. Each output drives seven set-cell stacks and the valid gate.
xo1n DECP an VSS VSS sg13_lv_nmos w=2u l=0.13u
xo1p DECP an VDD VDD sg13_lv_pmos w=2u l=0.13u
xo2n DECN ap VSS VSS sg13_lv_nmos w=2u l=0.13u
xo2p DECN ap VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire
cw1 DECP VSS 2f
cw2 DECN VSS 2f
.ends sar_comparator
