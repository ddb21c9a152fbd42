* div2: TSPC divide-by-2 clocked by CKV
* Sizes from ngspice delay points on sg13_lv (FO4 68 ps at tt); MOS junction areas are left to the kit model.
.subckt div2 VDD VSS CKV DIV2

* input p-latch, transparent while CKV low
XP1 A  FB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; 0.5u pair passes FB within a 60 ps low phase at ss, -40 C
XP2 X1 CKV A   VDD sg13_lv_pmos w=0.5u l=0.13u
XN1 X1 FB  VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* precharge and evaluate
* The clocked device sits on top so that X1 does not couple down through N2's gate-source
* capacitance during evaluation; that droop made the slow toggle 40 ps later at tt.
XP3 X2 CKV VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; 0.3u leaves X2 low after a short low phase and divides by 3 at 4.2 GHz at ss, -40 C
XN3 X2 CKV B   VSS sg13_lv_nmos w=0.6u l=0.13u
XN2 B  X1  VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* output stage, fed back to the input latch
XP4 FB X2  VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XN4 FB CKV C   VSS sg13_lv_nmos w=0.6u l=0.13u
XN5 C  X2  VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* buffer into counter and capture, keeps FB light
XP6 DIV2 FB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XN6 DIV2 FB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* wire to counter and pulse gate
Cw_div2 DIV2 VSS 2f
.ends div2
