* hull-chime TDC sampling array: two 7-bit binary cap_cmim arrays, bottom-plate drivers

.subckt tdc_cdac VDD VSS TOPP TOPN SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13

* Each bit is made of unit capacitors (1.14u square, 2.13 fF with its edge), so the
* binary ratios hold at every corner. SWk low raises bottom plate k to VDD. SW0..SW5
* drive the TOPP array (weights 1..32), SW7..SW12 the TOPN array.
* The half-scale offset is split between the two weight-64 plates. When RST falls, SW13
* raises 32 units of TOPN and SW6 lowers 32 units of TOPP, and the other 32 units of each
* stay at VSS. TOPP then starts low and TOPN high, which leaves the pump headroom on both
* sides at slow, where TOPP alone used to climb into the pMOS source's saturation limit.
* SW13 also raises the TOPP offset plate.
* The SAR only raises plates while it converts, so the pull-ups are sized for a
* 25 ps time constant. The pull-downs must finish within the reset, which lasts
* about 1.5 ns at slow, so the heavy plates have pull-downs of 1u to 4u.

* TOPP array
xdp0p bp0 SW0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdp0n bp0 SW0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcp0_0 TOPP bp0 cap_cmim w=1.14u l=1.14u
xdp1p bp1 SW1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xdp1n bp1 SW1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcp1_0 TOPP bp1 cap_cmim w=1.14u l=1.14u
xcp1_1 TOPP bp1 cap_cmim w=1.14u l=1.14u
xdp2p bp2 SW2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdp2n bp2 SW2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcp2_0 TOPP bp2 cap_cmim w=1.14u l=1.14u
xcp2_1 TOPP bp2 cap_cmim w=1.14u l=1.14u
xcp2_2 TOPP bp2 cap_cmim w=1.14u l=1.14u
xcp2_3 TOPP bp2 cap_cmim w=1.14u l=1.14u
xdp3p bp3 SW3 VDD VDD sg13_lv_pmos w=2u l=0.13u
xdp3n bp3 SW3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcp3_0 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_1 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_2 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_3 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_4 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_5 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_6 TOPP bp3 cap_cmim w=1.14u l=1.14u
xcp3_7 TOPP bp3 cap_cmim w=1.14u l=1.14u
xdp4p bp4 SW4 VDD VDD sg13_lv_pmos w=4u l=0.13u
xdp4n bp4 SW4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcp4_0 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_1 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_2 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_3 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_4 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_5 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_6 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_7 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_8 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_9 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_10 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_11 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_12 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_13 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_14 TOPP bp4 cap_cmim w=1.14u l=1.14u
xcp4_15 TOPP bp4 cap_cmim w=1.14u l=1.14u
xdp5p bp5 SW5 VDD VDD sg13_lv_pmos w=8u l=0.13u
xdp5n bp5 SW5 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcp5_0 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_1 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_2 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_3 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_4 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_5 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_6 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_7 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_8 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_9 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_10 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_11 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_12 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_13 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_14 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_15 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_16 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_17 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_18 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_19 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_20 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_21 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_22 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_23 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_24 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_25 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_26 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_27 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_28 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_29 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_30 TOPP bp5 cap_cmim w=1.14u l=1.14u
xcp5_31 TOPP bp5 cap_cmim w=1.14u l=1.14u
xdp6p bp6 SW6 VDD VDD sg13_lv_pmos w=4u l=0.13u   ; 32 of the 64 units: high during reset, low after
xdp6n bp6 SW6 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcp6_0 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_1 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_2 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_3 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_4 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_5 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_6 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_7 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_8 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_9 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_10 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_11 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_12 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_13 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_14 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_15 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_16 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_17 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_18 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_19 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_20 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_21 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_22 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_23 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_24 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_25 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_26 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_27 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_28 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_29 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_30 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_31 TOPP bp6 cap_cmim w=1.14u l=1.14u
xcp6_32 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_33 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_34 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_35 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_36 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_37 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_38 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_39 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_40 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_41 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_42 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_43 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_44 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_45 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_46 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_47 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_48 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_49 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_50 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_51 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_52 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_53 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_54 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_55 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_56 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_57 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_58 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_59 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_60 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_61 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_62 TOPP VSS cap_cmim w=1.14u l=1.14u
xcp6_63 TOPP VSS cap_cmim w=1.14u l=1.14u

* TOPN array
xdn0p bn0 SW7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdn0n bn0 SW7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcn0_0 TOPN bn0 cap_cmim w=1.14u l=1.14u
xdn1p bn1 SW8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xdn1n bn1 SW8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcn1_0 TOPN bn1 cap_cmim w=1.14u l=1.14u
xcn1_1 TOPN bn1 cap_cmim w=1.14u l=1.14u
xdn2p bn2 SW9 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdn2n bn2 SW9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcn2_0 TOPN bn2 cap_cmim w=1.14u l=1.14u
xcn2_1 TOPN bn2 cap_cmim w=1.14u l=1.14u
xcn2_2 TOPN bn2 cap_cmim w=1.14u l=1.14u
xcn2_3 TOPN bn2 cap_cmim w=1.14u l=1.14u
xdn3p bn3 SW10 VDD VDD sg13_lv_pmos w=2u l=0.13u
xdn3n bn3 SW10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcn3_0 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_1 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_2 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_3 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_4 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_5 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_6 TOPN bn3 cap_cmim w=1.14u l=1.14u
xcn3_7 TOPN bn3 cap_cmim w=1.14u l=1.14u
xdn4p bn4 SW11 VDD VDD sg13_lv_pmos w=4u l=0.13u
xdn4n bn4 SW11 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcn4_0 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_1 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_2 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_3 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_4 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_5 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_6 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_7 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_8 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_9 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_10 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_11 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_12 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_13 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_14 TOPN bn4 cap_cmim w=1.14u l=1.14u
xcn4_15 TOPN bn4 cap_cmim w=1.14u l=1.14u
xdn5p bn5 SW12 VDD VDD sg13_lv_pmos w=8u l=0.13u
xdn5n bn5 SW12 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcn5_0 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_1 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_2 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_3 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_4 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_5 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_6 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_7 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_8 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_9 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_10 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_11 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_12 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_13 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_14 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_15 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_16 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_17 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_18 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_19 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_20 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_21 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_22 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_23 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_24 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_25 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_26 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_27 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_28 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_29 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_30 TOPN bn5 cap_cmim w=1.14u l=1.14u
xcn5_31 TOPN bn5 cap_cmim w=1.14u l=1.14u
xdn6p bn6 SW13 VDD VDD sg13_lv_pmos w=2u l=0.13u   ; 32 of the 64 units: raised at reset release
xdn6n bn6 SW13 VSS VSS sg13_lv_nmos w=4u l=0.13u   ; flips back early in the reset
xcn6_0 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_1 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_2 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_3 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_4 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_5 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_6 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_7 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_8 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_9 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_10 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_11 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_12 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_13 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_14 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_15 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_16 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_17 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_18 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_19 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_20 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_21 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_22 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_23 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_24 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_25 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_26 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_27 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_28 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_29 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_30 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_31 TOPN bn6 cap_cmim w=1.14u l=1.14u
xcn6_32 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_33 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_34 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_35 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_36 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_37 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_38 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_39 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_40 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_41 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_42 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_43 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_44 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_45 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_46 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_47 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_48 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_49 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_50 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_51 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_52 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_53 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_54 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_55 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_56 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_57 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_58 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_59 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_60 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_61 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_62 TOPN VSS cap_cmim w=1.14u l=1.14u
xcn6_63 TOPN VSS cap_cmim w=1.14u l=1.14u

* offset plates, 14 units on each side
* The TOPP plate rises with plate 64 of TOPN when RST falls, so the SAR starts
* 14 LSB nearer zero and code 0 sits below the shortest pulse the gate passes. The
* TOPN plate stays at VSS and only keeps the two top plates equal.
xdpop bpo SW13 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xdpon bpo SW13 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcpo_0 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_1 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_2 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_3 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_4 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_5 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_6 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_7 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_8 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_9 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_10 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_11 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_12 TOPP bpo cap_cmim w=1.14u l=1.14u
xcpo_13 TOPP bpo cap_cmim w=1.14u l=1.14u
xcno_0 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_1 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_2 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_3 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_4 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_5 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_6 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_7 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_8 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_9 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_10 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_11 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_12 TOPN VSS cap_cmim w=1.14u l=1.14u
xcno_13 TOPN VSS cap_cmim w=1.14u l=1.14u

* attenuation
* 0.52 pF on each top plate brings it to about 0.85 pF with the offset plates, so
* 600 ps of pump current moves a plate by 0.2 V and one LSB is 3.0 mV differential.
* It does not set the step.
xcap TOPP VSS cap_cmim w=18.6u l=18.6u
xcan TOPN VSS cap_cmim w=18.6u l=18.6u

* wire
cwp0 bp0 VSS 1f
cwp1 bp1 VSS 1.5f
cwp2 bp2 VSS 2f
cwp3 bp3 VSS 2.5f
cwp4 bp4 VSS 3f
cwp5 bp5 VSS 3.5f
cwp6 bp6 VSS 4f
cwn0 bn0 VSS 1f
cwn1 bn1 VSS 1.5f
cwn2 bn2 VSS 2f
cwn3 bn3 VSS 2.5f
cwn4 bn4 VSS 3f
cwn5 bn5 VSS 3.5f
cwn6 bn6 VSS 4f
cwpo bpo VSS 1.5f
.ends tdc_cdac
