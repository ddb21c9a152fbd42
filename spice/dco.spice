* hull-chime DCO: three-stage npn13G2 CML ring, switched rppd load and tail bands, fine pMOS share

* Every tail and fine current is a copy of one unit current, which the reference
* OTA sets to (VCML - VSW) / R through a load segment's twin, so the ring's I * R
* holds in every band and the frequency follows 1 / (R * C). IB_DCO biases the
* OTA and nothing else. MOS junction areas are left at 0, so the kit model
* computes them from the widths.

.subckt dco VCML VDD VSS IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN

* OTA bias
xmib IB_DCO IB_DCO VSS VSS sg13_hv_nmos w=2u l=2u m=4        ; 20 uA from bias
xmta ta IB_DCO VSS VSS sg13_hv_nmos w=2u l=2u m=2            ; 10 uA tail of the reference OTA

* unit current reference
xsx sx VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=1        ; twin of a reference unit segment, switch always on
xrx x sx VSS rppd w=0.5u l=36.5u b=0                         ; 18.7 kohm, with the switch 35.5 kohm at tt
xcx x VDD xu VSS sg13_hv_nmos w=1u l=0.45u m=4               ; gate at VDD like the DAC switches, so the units see the same drain voltage
xux xu ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=60            ; 60 units share the 8.5 uA reference
xma1 oa x ta VSS sg13_hv_nmos w=4u l=1u                      ; weak inversion, long for a few mV of systematic offset (gm/ID table, sg13_hv_nmos)
xma2 ng VSW ta VSS sg13_hv_nmos w=4u l=1u
xma3 oa oa VCML VCML sg13_lv_pmos w=2u l=2u                  ; thin oxide keeps the diode near VCML - 0.7 V, so the input pair stays saturated
xma4 ng oa VCML VCML sg13_lv_pmos w=2u l=2u

* band dac
* An off bit's units are steered into VCML through a dump device on ng, so they stay
* saturated and a band step does not kick the unit current line.
xmb sum ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=66           ; 11 band units of 6 unit devices, band 0: 2.17 GHz at fast, so 2.4 GHz sits mid-band
xmb0 db0 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=7           ; 1.17 band units, see the note at the loads
xmb1 db1 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=12
xmb2 db2 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=24
xmb3 db3 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=48
xmb4 db4 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=96
xsb0 sum BAND0 db0 VSS sg13_hv_nmos w=1u l=0.45u m=2         ; wide, so an on switch holds db above where its dump device conducts
xdb0 VCML ng db0 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsb1 sum BAND1 db1 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdb1 VCML ng db1 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsb2 sum BAND2 db2 VSS sg13_hv_nmos w=1u l=0.45u m=4
xdb2 VCML ng db2 VSS sg13_hv_nmos w=0.3u l=0.45u m=8
xsb3 sum BAND3 db3 VSS sg13_hv_nmos w=1u l=0.45u m=8
xdb3 VCML ng db3 VSS sg13_hv_nmos w=0.3u l=0.45u m=16
xsb4 sum BAND4 db4 VSS sg13_hv_nmos w=1u l=0.45u m=16
xdb4 VCML ng db4 VSS sg13_hv_nmos w=0.3u l=0.45u m=32

* fine dac
* Each bit's current is steered between vg and VCML by a pair of equal switches on
* FINE and its complement, so the units' drain node does not move with the code and
* draws no charge from vg. A switch's gate overlap still injects charge into vg, a
* glitch several times a one-code step, so a half-width dummy on vg with both ends
* shorted is driven by the complement to take it back.
xmfk fk ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=150         ; offset that holds the shares past their square law at code 0, so the code steps evenly
xcfk vg VDD fk VSS sg13_hv_nmos w=2u l=0.45u m=2            ; cascode, so the offset's drain capacitance stays off vg
xmf0 df0 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=1           ; two unit currents a code, so vg needs half the rppd and settles in half the time
xmf1 df1 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=2
xmf2 df2 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=4
xmf3 df3 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=8
xmf4 df4 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=16
xmf5 df5 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=32
xmf6 df6 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=64
xmf7 df7 ng VSS VSS sg13_hv_nmos w=0.6u l=8.3u m=128
xsf0 vg FINE0 df0 VSS sg13_hv_nmos w=0.6u l=0.45u m=1         ; twice the narrowest device, so that its dummy can be half
xdf0 VCML fb0 df0 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xcf0 vg fb0 vg VSS sg13_hv_nmos w=0.3u l=0.45u m=1
xsf1 vg FINE1 df1 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xdf1 VCML fb1 df1 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xcf1 vg fb1 vg VSS sg13_hv_nmos w=0.3u l=0.45u m=1
xsf2 vg FINE2 df2 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xdf2 VCML fb2 df2 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xcf2 vg fb2 vg VSS sg13_hv_nmos w=0.3u l=0.45u m=1
xsf3 vg FINE3 df3 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xdf3 VCML fb3 df3 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xcf3 vg fb3 vg VSS sg13_hv_nmos w=0.3u l=0.45u m=1
xsf4 vg FINE4 df4 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xdf4 VCML fb4 df4 VSS sg13_hv_nmos w=0.6u l=0.45u m=1
xcf4 vg fb4 vg VSS sg13_hv_nmos w=0.3u l=0.45u m=1
xsf5 vg FINE5 df5 VSS sg13_hv_nmos w=1u l=0.45u m=1
xdf5 VCML fb5 df5 VSS sg13_hv_nmos w=1u l=0.45u m=1
xcf5 vg fb5 vg VSS sg13_hv_nmos w=0.5u l=0.45u m=1
xsf6 vg FINE6 df6 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf6 VCML fb6 df6 VSS sg13_hv_nmos w=1u l=0.45u m=2
xcf6 vg fb6 vg VSS sg13_hv_nmos w=1u l=0.45u m=1
xsf7 vg FINE7 df7 VSS sg13_hv_nmos w=1u l=0.45u m=4
xdf7 VCML fb7 df7 VSS sg13_hv_nmos w=1u l=0.45u m=4
xcf7 vg fb7 vg VSS sg13_hv_nmos w=2u l=0.45u m=1

* code complements at VDD
xif0 fb0 FINE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf0 fb0 FINE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif1 fb1 FINE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf1 fb1 FINE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif2 fb2 FINE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf2 fb2 FINE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif3 fb3 FINE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf3 fb3 FINE3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif4 fb4 FINE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf4 fb4 FINE4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif5 fb5 FINE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf5 fb5 FINE5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif6 fb6 FINE6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf6 fb6 FINE6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xif7 fb7 FINE7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xjf7 fb7 FINE7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* fine share drive
* The DAC current drops across the diode and an rppd, so the shares' gate voltage,
* and with it their conductance, moves nearly in proportion to the code with no loop
* in the way. The rppd matches the loads, so the drive follows (VCML - VSW) alone.
xpfd fa fa VCML VCML sg13_lv_pmos w=32u l=0.35u m=1           ; 20 shares wide, so its own overdrive stays small
xrvg fa vg VSS rppd w=0.5u l=8u b=0                           ; about 4.2 kohm, 0.3 V over the code range
xpft nd fa VCML VCML sg13_lv_pmos w=1.2u l=0.35u m=1          ; a 27th of the fine current onto the tail line, so the swing holds

* fold to the tail line
* A ring unit is twice the reference's, so the tail line carries three times the band sum.
xpd sum sum VCML VCML sg13_hv_pmos w=4u l=1u m=6             ; VSG about 1.0 V at 30 uA (gm/ID table, sg13_hv_pmos)
xpm nd sum VCML VCML sg13_hv_pmos w=4u l=1u m=18
xnd nd nd snd VSS sg13_hv_nmos w=2u l=0.5u m=4               ; tail line, 1/12 of a ring tail
xrnd snd VSS VSS rppd w=0.5u l=4.23u b=0                     ; twelve times the tails' degeneration

* level shifters
* g is low while the band bit is high and drives the load switches of that bit.
xla0 g0 BAND0 VSS VSS sg13_hv_nmos w=2u l=0.45u m=2          ; pulls g low against the cross-coupled pMOS when BAND is high
xlb0 h0 VDD BAND0 VSS sg13_hv_nmos w=2u l=0.45u m=2          ; common gate: BAND low pulls h low, so no inverter is needed
xlc0 g0 h0 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2         ; weak, so the nMOS wins; g swings 0 to VCML
xld0 h0 g0 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xla1 g1 BAND1 VSS VSS sg13_hv_nmos w=2u l=0.45u m=2
xlb1 h1 VDD BAND1 VSS sg13_hv_nmos w=2u l=0.45u m=2
xlc1 g1 h1 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xld1 h1 g1 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xla2 g2 BAND2 VSS VSS sg13_hv_nmos w=2u l=0.45u m=2
xlb2 h2 VDD BAND2 VSS sg13_hv_nmos w=2u l=0.45u m=2
xlc2 g2 h2 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xld2 h2 g2 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xla3 g3 BAND3 VSS VSS sg13_hv_nmos w=2u l=0.45u m=4
xlb3 h3 VDD BAND3 VSS sg13_hv_nmos w=2u l=0.45u m=4
xlc3 g3 h3 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=4
xld3 h3 g3 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=4
xla4 g4 BAND4 VSS VSS sg13_hv_nmos w=2u l=0.45u m=8          ; eight times, for the gates of 192 switch fingers
xlb4 h4 VDD BAND4 VSS sg13_hv_nmos w=2u l=0.45u m=8
xlc4 g4 h4 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=8
xld4 h4 g4 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=8

* ring
* Every stage is non-inverting as drawn, and the crossed input of stage 1 closes the ring.
* The ring is twice the first cut's current and capacitance, because its phase noise
* falls with the charge it swings.
xq1a n1 OUTN t1 VSS npn13G2 Nx=2                             ; two emitters halve r_b; 0.4 to 1.4 mA a stage
xq1b p1 OUTP t1 VSS npn13G2 Nx=2
xq2a n2 p1 t2 VSS npn13G2 Nx=2
xq2b p2 n1 t2 VSS npn13G2 Nx=2
xq3a OUTN p2 t3 VSS npn13G2 Nx=2
xq3b OUTP n2 t3 VSS npn13G2 Nx=2
xmt1 t1 nd s1 VSS sg13_hv_nmos w=2u l=0.5u m=48              ; 12 times the tail line, I * R of a stage is 1.78 * (VCML - VSW)
xmt2 t2 nd s2 VSS sg13_hv_nmos w=2u l=0.5u m=48
xmt3 t3 nd s3 VSS sg13_hv_nmos w=2u l=0.5u m=48
xrt1 s1 VSS VSS rppd w=2.5u l=1.6u b=0                        ; about 0.15 V of degeneration at 3.2 GHz, which halves the tail's flicker
xrt2 s2 VSS VSS rppd w=2.5u l=1.6u b=0
xrt3 s3 VSS VSS rppd w=2.5u l=1.6u b=0

* loads
* Each node has an always-on base and five binary segments, each an rppd with an
* sg13_hv pMOS switch at its VCML end. A ring unit is two reference units wide.
* An off segment still reaches AC ground through the switch's drain and the rppd's
* own capacitance, so every switch is small (R_on about 0.47 of the segment). The
* rppd's own capacitance alone keeps bits 0 and 1 above 10 % of their conductance
* at 3.2 GHz. Bit 0 keeps the most, so it is 1.17 units, which evens the band steps.
xrp1b p1 p1sb VSS rppd w=1u l=3.08u b=0                      ; 11 units, always on
xsp1b p1sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=22  ; gate at VSS, so the base carries the same switch resistance as the reference
xrp10 p1 p1s0 VSS rppd w=1u l=31.3u b=0                      ; 1.17 units, 8 kohm
xsp10 p1s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=2     ; switch on the VCML side, gate from the level shifter
xrp11 p1 p1s1 VSS rppd w=1u l=18.13u b=0                   ; 2 units, 14 % kept when off
xsp11 p1s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4     ; 0.56 um a unit, R_on 16.6 kohm: a larger switch raises what bits 2 to 4 keep when off
xrp12 p1 p1s2 VSS rppd w=1u l=8.93u b=0                    ; 4 units, 5 % kept when off
xsp12 p1s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrp13 p1 p1s3 VSS rppd w=1u l=4.33u b=0                     ; 8 units, 3 % kept when off
xsp13 p1s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xrp14 p1 p1s4 VSS rppd w=1u l=2.03u b=0                     ; 16 units
xsp14 p1s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=32
xfp1 p1 vg VCML VCML sg13_lv_pmos w=1.6u l=0.35u m=1         ; fine share in triode, 7.5 times the area of the first cut for its flicker
xrn1b n1 n1sb VSS rppd w=1u l=3.08u b=0
xsn1b n1sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=22
xrn10 n1 n1s0 VSS rppd w=1u l=31.3u b=0
xsn10 n1s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=2
xrn11 n1 n1s1 VSS rppd w=1u l=18.13u b=0
xsn11 n1s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrn12 n1 n1s2 VSS rppd w=1u l=8.93u b=0
xsn12 n1s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrn13 n1 n1s3 VSS rppd w=1u l=4.33u b=0
xsn13 n1s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xrn14 n1 n1s4 VSS rppd w=1u l=2.03u b=0
xsn14 n1s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=32
xfn1 n1 vg VCML VCML sg13_lv_pmos w=1.6u l=0.35u m=1
xrp2b p2 p2sb VSS rppd w=1u l=3.08u b=0
xsp2b p2sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=22
xrp20 p2 p2s0 VSS rppd w=1u l=31.3u b=0
xsp20 p2s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=2
xrp21 p2 p2s1 VSS rppd w=1u l=18.13u b=0
xsp21 p2s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrp22 p2 p2s2 VSS rppd w=1u l=8.93u b=0
xsp22 p2s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrp23 p2 p2s3 VSS rppd w=1u l=4.33u b=0
xsp23 p2s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xrp24 p2 p2s4 VSS rppd w=1u l=2.03u b=0
xsp24 p2s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=32
xfp2 p2 vg VCML VCML sg13_lv_pmos w=1.6u l=0.35u m=1
xrn2b n2 n2sb VSS rppd w=1u l=3.08u b=0
xsn2b n2sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=22
xrn20 n2 n2s0 VSS rppd w=1u l=31.3u b=0
xsn20 n2s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=2
xrn21 n2 n2s1 VSS rppd w=1u l=18.13u b=0
xsn21 n2s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrn22 n2 n2s2 VSS rppd w=1u l=8.93u b=0
xsn22 n2s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrn23 n2 n2s3 VSS rppd w=1u l=4.33u b=0
xsn23 n2s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xrn24 n2 n2s4 VSS rppd w=1u l=2.03u b=0
xsn24 n2s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=32
xfn2 n2 vg VCML VCML sg13_lv_pmos w=1.6u l=0.35u m=1
xropb OUTP opsb VSS rppd w=1u l=3.08u b=0
xsopb opsb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=22
xrop0 OUTP ops0 VSS rppd w=1u l=31.3u b=0
xsop0 ops0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=2
xrop1 OUTP ops1 VSS rppd w=1u l=18.13u b=0
xsop1 ops1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrop2 OUTP ops2 VSS rppd w=1u l=8.93u b=0
xsop2 ops2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrop3 OUTP ops3 VSS rppd w=1u l=4.33u b=0
xsop3 ops3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xrop4 OUTP ops4 VSS rppd w=1u l=2.03u b=0
xsop4 ops4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=32
xfop OUTP vg VCML VCML sg13_lv_pmos w=1.6u l=0.35u m=1
xronb OUTN onsb VSS rppd w=1u l=3.08u b=0
xsonb onsb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=22
xron0 OUTN ons0 VSS rppd w=1u l=31.3u b=0
xson0 ons0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=2
xron1 OUTN ons1 VSS rppd w=1u l=18.13u b=0
xson1 ons1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xron2 OUTN ons2 VSS rppd w=1u l=8.93u b=0
xson2 ons2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xron3 OUTN ons3 VSS rppd w=1u l=4.33u b=0
xson3 ons3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xron4 OUTN ons4 VSS rppd w=1u l=2.03u b=0
xson4 ons4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=32
xfon OUTN vg VCML VCML sg13_lv_pmos w=1.6u l=0.35u m=1

* timing capacitors
xc1 p1 n1 cap_cmim w=7.3u l=7.3u                             ; 80 fF across the stage sets the band scale
xc2 p2 n2 cap_cmim w=7.3u l=7.3u
xc3 OUTP OUTN cap_cmim w=7.3u l=7.3u

* wire
cw1 p1 VSS 3f
cw2 n1 VSS 3f
cw3 p2 VSS 3f
cw4 n2 VSS 3f
cw5 nd VSS 4f
cw6 vg VSS 4f
cw7 ng VSS 5f
cw8 g0 VSS 4f
cw9 g1 VSS 4f
cw10 g2 VSS 6f
cw11 g3 VSS 8f
cw12 g4 VSS 10f
.ends dco
