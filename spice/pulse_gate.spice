* pulse_gate: REF pulse, CKV edge gate, staggered count capture, CONV and RST
* Delays from the inverter delay and TSPC tables, sg13_lv at tt (0.3/0.6 inverter 27 ps FO1,
* 80 ps FO4; TSPC clock to Q 66 ps). MOS junction areas are left to the kit model.
.subckt pulse_gate VDD VSS REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 DONE PULSE CONV RST COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5

* REF inverted and buffered
* REFB fans out to about 4 um of gate, FO4 at 1.0/2.0 (table, 79 ps)
XPrefb REFB REF VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNrefb REFB REF VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* ARM latch: set while REF is high, CKV low and GATED low, held until GATED or REF low
* One complex gate, so ARM is up one gate after CKV falls, well inside the low phase
* (96 ps at 5.2 GHz) and never while CKV is high: the next CKV rising edge is whole.
* REFB sits next to ARM so that the stack above it is charged when REF rises.
XPar1 ar_p1 GATED VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XPar2 ar_p2 CKV ar_p1 VDD sg13_lv_pmos w=1.6u l=0.13u
XPar3 ar_p2 ARMB ar_p1 VDD sg13_lv_pmos w=0.8u l=0.13u
XPar4 ARM REFB ar_p2 VDD sg13_lv_pmos w=1.6u l=0.13u
XNar1 ARM REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNar2 ARM GATED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNar3 ARM CKV ar_n VSS sg13_lv_nmos w=0.3u l=0.13u
XNar4 ar_n ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XParb ARMB ARM VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNarb ARMB ARM VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* gated edge, active low: CKGB = NAND(CKV, ARM)
XPcg1 CKGB CKV VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPcg2 CKGB ARM VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNcg1 CKGB CKV cg_n VSS sg13_lv_nmos w=0.8u l=0.13u
XNcg2 cg_n ARM VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* GATED latch (NAND pair): set by CKGB, cleared while RST is high
* GATED rises through one pMOS one gate after CKGB falls. GATEDB falls one gate later,
* ahead of CKGB's return (GATED, ARM, CKGB), so the latch holds.
XPdo1 GATED CKGB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XPdo2 GATED GATEDB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNdo1 GATED CKGB do_n VSS sg13_lv_nmos w=0.6u l=0.13u
XNdo2 do_n GATEDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPdb1 GATEDB GATED VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPdb2 GATEDB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNdb1 GATEDB GATED db_n VSS sg13_lv_nmos w=0.4u l=0.13u
XNdb2 db_n RSTB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* PULSE = REF and not GATED
XPpu1 pu_p GATED VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPpu2 PULSE REFB pu_p VDD sg13_lv_pmos w=1.2u l=0.13u
XNpu1 PULSE REFB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNpu2 PULSE GATED VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* CONV, GATED delayed by four inverters
* The pump stops two gates after PULSE falls, and its steering switches kick the top
* plates as they turn off, so the first comparison waits two gates more than PULSE.
XPcv1 cv1 GATED VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNcv1 cv1 GATED VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPcv2 cv2 cv1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNcv2 cv2 cv1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPcv3 CONVB cv2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNcv3 CONVB cv2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPcv4 CONV CONVB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNcv4 CONV CONVB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* capture clocks: GATED rising edge down a tap chain
* Tap 0 (two pairs, about 140 ps) lands near the middle of the DIV2 window after the gated
* edge, which is one CKV period long (192 ps at 5.2 GHz). Each later pair stands in for one
* counter stage, so tap k+1 follows Q(k) and tracks it over corners. Only the rising edge is
* timed, and it is a level held until RST.
XPt0a T0A GATED VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt0a T0A GATED VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt0b T0B T0A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNt0b T0B T0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPt0c T0C T0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt0c T0C T0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt0d T0 T0C VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNt0d T0 T0C VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* replica pairs: 0.15/0.3 at about FO7 into 1.0/2.0 at about FO1, near the counter stage
* delay (93 to 127 ps at tt) from the table's FO4 80 ps and FO1 27 ps
XPt1a T1B T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt1a T1B T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt1b T1 T1B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNt1b T1 T1B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPt2a T2B T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt2a T2B T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt2b T2 T2B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNt2b T2 T2B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPt3a T3B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt3a T3B T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt3b T3 T3B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNt3b T3 T3B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPt4a T4B T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt4a T4B T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt4b T4 T4B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNt4b T4 T4B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPt5a T5B T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNt5a T5B T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPt5b T5 T5B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNt5b T5 T5B VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* COUNT0: TSPC flip-flop on T0, DIV2 kept as it is
* counter stage sizes (TSPC table 0.3/0.6 row, 66 ps clock to Q), input latch at 0.3u so
* that it settles within the tap's margin after DIV2 toggles
XP1_0 a0  DIV2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2_0 x1_0 T0 a0 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1_0 x1_0 DIV2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_0 x2_0 T0 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_0 x2_0 T0 b0 VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_0 b0 x1_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_0 qb0 x2_0 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_0 qb0 T0 c0 VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_0 c0 x2_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6_0 COUNT0 qb0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6_0 COUNT0 qb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* COUNT1..COUNT5: Q0..Q4 inverted, so the count runs up
* The flip-flop drives COUNT from its inverting output stage, which is static while the tap
* is high and floats once RST drops the taps. COUNT then holds dynamically until tap k
* rises in the next REF cycle, after the next gated edge, so the logic can take it on the
* next rising REF edge.
XP1_1 a1  Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2_1 x1_1 T1 a1 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1_1 x1_1 Q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_1 x2_1 T1 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_1 x2_1 T1 b1 VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_1 b1 x1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_1 COUNT1 x2_1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_1 COUNT1 T1 c1 VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_1 c1 x2_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XP1_2 a2  Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2_2 x1_2 T2 a2 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1_2 x1_2 Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_2 x2_2 T2 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_2 x2_2 T2 b2 VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_2 b2 x1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_2 COUNT2 x2_2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_2 COUNT2 T2 c2 VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_2 c2 x2_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XP1_3 a3  Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2_3 x1_3 T3 a3 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1_3 x1_3 Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_3 x2_3 T3 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_3 x2_3 T3 b3 VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_3 b3 x1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_3 COUNT3 x2_3 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_3 COUNT3 T3 c3 VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_3 c3 x2_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XP1_4 a4  Q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2_4 x1_4 T4 a4 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1_4 x1_4 Q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_4 x2_4 T4 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_4 x2_4 T4 b4 VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_4 b4 x1_4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_4 COUNT4 x2_4 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_4 COUNT4 T4 c4 VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_4 c4 x2_4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XP1_5 a5  Q4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2_5 x1_5 T5 a5 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1_5 x1_5 Q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3_5 x2_5 T5 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XN3_5 x2_5 T5 b5 VSS sg13_lv_nmos w=0.5u l=0.13u
XN2_5 b5 x1_5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4_5 COUNT5 x2_5 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XN4_5 COUNT5 T5 c5 VSS sg13_lv_nmos w=0.5u l=0.13u
XN5_5 c5 x2_5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reset after the conversion
* RST = not (REF or (GATED and not DONE)). While REF is low, RST waits for the SAR's DONE
* once an edge has been gated, and it releases one gate after REF rises. RSTB clears
* GATED two gates after RST rises, and not GATED then holds RST until REF rises. DONE
* reaches the gate through three inverters so that the SAR's output latch stays open for
* a few gates before RST shuts it.
* The chain is skewed: fast when DONE rises, slow when the SAR clears it, so the hold
* through GATEDR (five gates after RST) is in place before DONEB returns high.
XPdn1 dn1 DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNdn1 dn1 DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPdn2 dn2 dn1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNdn2 dn2 dn1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPdn DONEB dn2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNdn DONEB dn2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* GATED buffered for the RST gate
* On the latch node the RST gate's 4 um of gate slowed GATED so much that at slow a
* CKGB pulse cut short by a late ARM left the latch between the rails (one count short
* at 3.51 GHz). The falling edge is the fast one, because it takes over the hold of RST.
XPgr1 gr1 GATED VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNgr1 gr1 GATED VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPgr2 GATEDR gr1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNgr2 GATEDR gr1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* RST gate, sized for sharp edges into about 90 fF of reset switches and SAR reset
XPrs1 rs_p REF VDD VDD sg13_lv_pmos w=10u l=0.13u
XPrs2 RST GATEDR rs_p VDD sg13_lv_pmos w=10u l=0.13u
XPrs3 RST DONEB rs_p VDD sg13_lv_pmos w=10u l=0.13u
XNrs1 RST REF VSS VSS sg13_lv_nmos w=6u l=0.13u
XNrs2 RST GATEDR rs_n VSS sg13_lv_nmos w=1u l=0.13u
XNrs3 rs_n DONEB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPrb RSTB RST VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNrb RSTB RST VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* wire
CwPULSE PULSE VSS 2f
CwCONV CONV VSS 2f
CwRST RST VSS 2f
CwCOUNT0 COUNT0 VSS 2f
CwCOUNT1 COUNT1 VSS 2f
CwCOUNT2 COUNT2 VSS 2f
CwCOUNT3 COUNT3 VSS 2f
CwCOUNT4 COUNT4 VSS 2f
CwCOUNT5 COUNT5 VSS 2f
.ends pulse_gate
