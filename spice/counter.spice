* counter: five-bit ripple counter of TSPC toggle stages
* Stage k toggles on the rising edge of Q(k-1) (Q(-1) is DIV2), so Q4..Q0 with DIV2 counts down;
* the capture in pulse_gate inverts Q to give an up count.
* Sizes from ngspice delay points on sg13_lv (FO4 68 ps at tt); MOS junction areas are left to the kit model.
.subckt counter VDD VSS DIV2 Q0 Q1 Q2 Q3 Q4

* stage 0
* small input latch, stage 3 sized for the ripple edge (Q rise 80 ps, fall 120 ps at tt)
XP1_0 A0  FB0 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XP2_0 X1_0 DIV2 A0  VDD sg13_lv_pmos w=0.22u l=0.13u
XN1_0 X1_0 FB0 VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_0 X2_0 DIV2 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_0 X2_0 DIV2 B0   VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_0 B0   X1_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_0 FB0  X2_0 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_0 FB0  DIV2 C0  VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_0 C0   X2_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6_0 Q0 FB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6_0 Q0 FB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_Q0 Q0 VSS 2f  $ wire to next stage and capture

* stage 1
XP1_1 A1  FB1 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XP2_1 X1_1 Q0 A1  VDD sg13_lv_pmos w=0.22u l=0.13u
XN1_1 X1_1 FB1 VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_1 X2_1 Q0 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_1 X2_1 Q0 B1   VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_1 B1   X1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_1 FB1  X2_1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_1 FB1  Q0 C1  VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_1 C1   X2_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6_1 Q1 FB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6_1 Q1 FB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_Q1 Q1 VSS 2f

* stage 2
XP1_2 A2  FB2 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XP2_2 X1_2 Q1 A2  VDD sg13_lv_pmos w=0.22u l=0.13u
XN1_2 X1_2 FB2 VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_2 X2_2 Q1 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_2 X2_2 Q1 B2   VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_2 B2   X1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_2 FB2  X2_2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_2 FB2  Q1 C2  VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_2 C2   X2_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6_2 Q2 FB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6_2 Q2 FB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_Q2 Q2 VSS 2f

* stage 3
XP1_3 A3  FB3 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XP2_3 X1_3 Q2 A3  VDD sg13_lv_pmos w=0.22u l=0.13u
XN1_3 X1_3 FB3 VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_3 X2_3 Q2 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_3 X2_3 Q2 B3   VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_3 B3   X1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_3 FB3  X2_3 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_3 FB3  Q2 C3  VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_3 C3   X2_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6_3 Q3 FB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6_3 Q3 FB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_Q3 Q3 VSS 2f

* stage 4
XP1_4 A4  FB4 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XP2_4 X1_4 Q3 A4  VDD sg13_lv_pmos w=0.22u l=0.13u
XN1_4 X1_4 FB4 VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_4 X2_4 Q3 VDD  VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_4 X2_4 Q3 B4   VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_4 B4   X1_4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_4 FB4  X2_4 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_4 FB4  Q3 C4  VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_4 C4   X2_4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6_4 Q4 FB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6_4 Q4 FB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_Q4 Q4 VSS 2f
.ends counter
