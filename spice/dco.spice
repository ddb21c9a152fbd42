* hull-chime DCO: three-stage npn13G2 CML ring, switched rppd load and tail bands, fine pMOS share

* Every tail and fine current is a copy of one unit current, which the reference
* OTA sets to (VCML - VSW) / R through a load segment's twin, so the ring's I * R
* holds in every band and the frequency follows 1 / (R * C). IB_DCO biases the two
* OTAs and nothing else. MOS junction areas are left at 0, so the kit model
* computes them from the widths.

.subckt dco VCML VDD VSS IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN

* OTA bias
xmib IB_DCO IB_DCO VSS VSS sg13_hv_nmos w=2u l=2u m=4        ; 20 uA from bias
xmta ta IB_DCO VSS VSS sg13_hv_nmos w=2u l=2u m=2            ; 10 uA tail of the reference OTA
xmtb ot IB_DCO VSS VSS sg13_hv_nmos w=2u l=2u m=1            ; 5 uA tail of the fine servo

* unit current reference
xsx sx VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=1        ; twin of a unit load segment, switch always on
xrx x sx VSS rppd w=0.5u l=36.5u b=0                         ; 18.7 kohm, with the switch 35.5 kohm at tt (one band unit)
xcx x VDD xu VSS sg13_hv_nmos w=1u l=0.45u m=4               ; gate at VDD like the band switches, so the units see the same drain voltage
xux xu ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=60            ; 60 units share the 8.5 uA reference
xma1 oa x ta VSS sg13_hv_nmos w=4u l=1u                      ; weak inversion, long for a few mV of systematic offset (gm/ID table, sg13_hv_nmos)
xma2 ng VSW ta VSS sg13_hv_nmos w=4u l=1u
xma3 oa oa VCML VCML sg13_lv_pmos w=2u l=2u                  ; thin oxide keeps the diode near VCML - 0.7 V, so the input pair stays saturated
xma4 ng oa VCML VCML sg13_lv_pmos w=2u l=2u

* band dac
xmb sum ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=72           ; 12 band units of 6 unit devices, band 0
xmb0 db0 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=7           ; 1.17 band units, see the note at the loads
xmb1 db1 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=12
xmb2 db2 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=24
xmb3 db3 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=48
xmb4 db4 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=96
xsb0 sum BAND0 db0 VSS sg13_hv_nmos w=1u l=0.45u m=1         ; on, it cascodes the units with db near VDD - 0.75 V
xsb1 sum BAND1 db1 VSS sg13_hv_nmos w=1u l=0.45u m=1
xsb2 sum BAND2 db2 VSS sg13_hv_nmos w=1u l=0.45u m=1
xsb3 sum BAND3 db3 VSS sg13_hv_nmos w=1u l=0.45u m=2
xsb4 sum BAND4 db4 VSS sg13_hv_nmos w=1u l=0.45u m=4

* fine dac
xmfk fsum ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=102        ; offset that keeps the fine pMOS share conducting at code 0
xmf0 df0 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=1           ; one unit device a code
xmf1 df1 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=2
xmf2 df2 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=4
xmf3 df3 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=8
xmf4 df4 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=16
xmf5 df5 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=32
xmf6 df6 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=64
xmf7 df7 ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=128
xsf0 fsum FINE0 df0 VSS sg13_hv_nmos w=1u l=0.45u m=2        ; steered pair: the unit stays saturated, so code steps kick ng little
xdf0 VCML ng df0 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf1 fsum FINE1 df1 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf1 VCML ng df1 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf2 fsum FINE2 df2 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf2 VCML ng df2 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf3 fsum FINE3 df3 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf3 VCML ng df3 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf4 fsum FINE4 df4 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf4 VCML ng df4 VSS sg13_hv_nmos w=0.3u l=0.45u m=8
xsf5 fsum FINE5 df5 VSS sg13_hv_nmos w=1u l=0.45u m=4
xdf5 VCML ng df5 VSS sg13_hv_nmos w=0.3u l=0.45u m=16
xsf6 fsum FINE6 df6 VSS sg13_hv_nmos w=1u l=0.45u m=8
xdf6 VCML ng df6 VSS sg13_hv_nmos w=0.3u l=0.45u m=32
xsf7 fsum FINE7 df7 VSS sg13_hv_nmos w=1u l=0.45u m=16
xdf7 VCML ng df7 VSS sg13_hv_nmos w=0.3u l=0.45u m=64

* fold to the tail line
xpd sum sum VCML VCML sg13_hv_pmos w=4u l=1u m=6             ; VSG about 1.0 V at 30 uA (gm/ID table, sg13_hv_pmos)
xpm nd sum VCML VCML sg13_hv_pmos w=4u l=1u m=9              ; 1.5 times the band sum
xpf fsum fsum VCML VCML sg13_hv_pmos w=4u l=1u m=18          ; 18:1 fold, so 255 codes give 1.57 band units
xpfm nd fsum VCML VCML sg13_hv_pmos w=4u l=1u m=1
xpfr nr fsum VCML VCML sg13_hv_pmos w=4u l=1u m=1            ; fine copy for the replica
xnd nd nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=2               ; tail line, 1/13.5 of a ring tail
xnr nr nr VSS VSS sg13_hv_nmos w=0.3u l=2u m=2

* replica half-stage
xqr xr VCML er VSS npn13G2 Nx=1                              ; base at VCML like the on device of a ring stage
xsr sr VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=1        ; same unit segment as the reference
xrr tap sr VSS rppd w=0.5u l=36.5u b=0                       ; the OTA holds the tap at VSW, so xr drops 2 * (VCML - VSW) like an on ring node
xrr2 xr tap VSS rppd w=0.5u l=70u b=0                        ; about one unit, only sets the replica's drop
xpr xr vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1          ; same device as each ring node's fine share
xmtr er nr VSS VSS sg13_hv_nmos w=0.3u l=2u m=27             ; 13.5/12 of a ring tail's fine current, at the replica's larger drop
xcr er VDD xru VSS sg13_hv_nmos w=1u l=0.45u m=4
xur xru ng VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=60           ; unit current for the replica's rppd branch

* fine servo
* A rising tap raises vg and weakens every fine pMOS share.
xmo1 o1 tap ot VSS sg13_hv_nmos w=4u l=1u                    ; pair as in the reference OTA
xmo2 vg VSW ot VSS sg13_hv_nmos w=4u l=1u
xmo3 o1 o1 VCML VCML sg13_lv_pmos w=2u l=2u
xmo4 vg o1 VCML VCML sg13_lv_pmos w=2u l=2u
xcvg VCML vg cap_cmim w=10u l=10u                            ; 150 fF, keeps the servo stable with the replica node at about 70 kohm

* level shifters
* g is low while the band bit is high and drives the load switches of that bit.
xla0 g0 BAND0 VSS VSS sg13_hv_nmos w=2u l=0.45u m=1          ; pulls g low against the cross-coupled pMOS when BAND is high
xlb0 h0 VDD BAND0 VSS sg13_hv_nmos w=2u l=0.45u m=1          ; common gate: BAND low pulls h low, so no inverter is needed
xlc0 g0 h0 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=1         ; weak, so the nMOS wins; g swings 0 to VCML
xld0 h0 g0 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=1
xla1 g1 BAND1 VSS VSS sg13_hv_nmos w=2u l=0.45u m=1
xlb1 h1 VDD BAND1 VSS sg13_hv_nmos w=2u l=0.45u m=1
xlc1 g1 h1 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=1
xld1 h1 g1 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=1
xla2 g2 BAND2 VSS VSS sg13_hv_nmos w=2u l=0.45u m=1
xlb2 h2 VDD BAND2 VSS sg13_hv_nmos w=2u l=0.45u m=1
xlc2 g2 h2 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=1
xld2 h2 g2 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=1
xla3 g3 BAND3 VSS VSS sg13_hv_nmos w=2u l=0.45u m=2
xlb3 h3 VDD BAND3 VSS sg13_hv_nmos w=2u l=0.45u m=2
xlc3 g3 h3 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xld3 h3 g3 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=2
xla4 g4 BAND4 VSS VSS sg13_hv_nmos w=2u l=0.45u m=4          ; four times, for the gates of 96 switch fingers
xlb4 h4 VDD BAND4 VSS sg13_hv_nmos w=2u l=0.45u m=4
xlc4 g4 h4 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=4
xld4 h4 g4 VCML VCML sg13_hv_pmos w=0.5u l=0.45u m=4

* ring
* Every stage is non-inverting as drawn, and the crossed input of stage 1 closes the ring.
xq1a n1 OUTN t1 VSS npn13G2 Nx=1                             ; smallest emitter against the timing cap, 0.2 to 0.7 mA
xq1b p1 OUTP t1 VSS npn13G2 Nx=1
xq2a n2 p1 t2 VSS npn13G2 Nx=1
xq2b p2 n1 t2 VSS npn13G2 Nx=1
xq3a OUTN p2 t3 VSS npn13G2 Nx=1
xq3b OUTP n2 t3 VSS npn13G2 Nx=1
xmt1 t1 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=24             ; 12 times the tail line, I * R of a stage is 1.78 * (VCML - VSW)
xmt2 t2 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=24
xmt3 t3 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=24

* loads
* Each node has an always-on base and five binary segments, each an rppd with an
* sg13_hv pMOS switch at its VCML end. An off segment still reaches AC ground
* through the switch's drain and the rppd's own capacitance, so every switch is
* small (R_on about 0.47 of the segment). The rppd's own capacitance alone keeps
* bits 0 and 1 above 10 % of their conductance at 3.2 GHz. Bit 0 keeps the most,
* so it is 1.17 units, which evens the band steps over the span.
xrp1b p1 p1sb VSS rppd w=0.5u l=2.79u b=0                    ; 12 units, always on
xsp1b p1sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=12   ; gate at VSS, so the base carries the same switch resistance as the reference
xrp10 p1 p1s0 VSS rppd w=0.5u l=31.3u b=0                    ; 1.17 units, 16 kohm
xsp10 p1s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=1     ; switch on the VCML side, gate from the level shifter
xrp11 p1 p1s1 VSS rppd w=0.5u l=18.13u b=0                   ; 2 units, 14 % kept when off
xsp11 p1s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=2     ; 0.56 um a unit, R_on 16.6 kohm: a larger switch raises what bits 2 to 4 keep when off
xrp12 p1 p1s2 VSS rppd w=0.5u l=8.93u b=0                    ; 4 units, 5 % kept when off
xsp12 p1s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrp13 p1 p1s3 VSS rppd w=0.5u l=4.33u b=0                     ; 8 units, 3 % kept when off
xsp13 p1s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrp14 p1 p1s4 VSS rppd w=0.5u l=2.03u b=0                     ; 16 units
xsp14 p1s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xfp1 p1 vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1         ; fine share, short so that its channel adds little capacitance (gm/ID table, sg13_lv_pmos)
xrn1b n1 n1sb VSS rppd w=0.5u l=2.79u b=0
xsn1b n1sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=12
xrn10 n1 n1s0 VSS rppd w=0.5u l=31.3u b=0
xsn10 n1s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=1
xrn11 n1 n1s1 VSS rppd w=0.5u l=18.13u b=0
xsn11 n1s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=2
xrn12 n1 n1s2 VSS rppd w=0.5u l=8.93u b=0
xsn12 n1s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrn13 n1 n1s3 VSS rppd w=0.5u l=4.33u b=0
xsn13 n1s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrn14 n1 n1s4 VSS rppd w=0.5u l=2.03u b=0
xsn14 n1s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xfn1 n1 vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1
xrp2b p2 p2sb VSS rppd w=0.5u l=2.79u b=0
xsp2b p2sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=12
xrp20 p2 p2s0 VSS rppd w=0.5u l=31.3u b=0
xsp20 p2s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=1
xrp21 p2 p2s1 VSS rppd w=0.5u l=18.13u b=0
xsp21 p2s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=2
xrp22 p2 p2s2 VSS rppd w=0.5u l=8.93u b=0
xsp22 p2s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrp23 p2 p2s3 VSS rppd w=0.5u l=4.33u b=0
xsp23 p2s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrp24 p2 p2s4 VSS rppd w=0.5u l=2.03u b=0
xsp24 p2s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xfp2 p2 vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1
xrn2b n2 n2sb VSS rppd w=0.5u l=2.79u b=0
xsn2b n2sb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=12
xrn20 n2 n2s0 VSS rppd w=0.5u l=31.3u b=0
xsn20 n2s0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=1
xrn21 n2 n2s1 VSS rppd w=0.5u l=18.13u b=0
xsn21 n2s1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=2
xrn22 n2 n2s2 VSS rppd w=0.5u l=8.93u b=0
xsn22 n2s2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrn23 n2 n2s3 VSS rppd w=0.5u l=4.33u b=0
xsn23 n2s3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrn24 n2 n2s4 VSS rppd w=0.5u l=2.03u b=0
xsn24 n2s4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xfn2 n2 vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1
xropb OUTP opsb VSS rppd w=0.5u l=2.79u b=0
xsopb opsb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=12
xrop0 OUTP ops0 VSS rppd w=0.5u l=31.3u b=0
xsop0 ops0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=1
xrop1 OUTP ops1 VSS rppd w=0.5u l=18.13u b=0
xsop1 ops1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=2
xrop2 OUTP ops2 VSS rppd w=0.5u l=8.93u b=0
xsop2 ops2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xrop3 OUTP ops3 VSS rppd w=0.5u l=4.33u b=0
xsop3 ops3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xrop4 OUTP ops4 VSS rppd w=0.5u l=2.03u b=0
xsop4 ops4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xfop OUTP vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1
xronb OUTN onsb VSS rppd w=0.5u l=2.79u b=0
xsonb onsb VSS VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=12
xron0 OUTN ons0 VSS rppd w=0.5u l=31.3u b=0
xson0 ons0 g0 VCML VCML sg13_hv_pmos w=0.65u l=0.45u m=1
xron1 OUTN ons1 VSS rppd w=0.5u l=18.13u b=0
xson1 ons1 g1 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=2
xron2 OUTN ons2 VSS rppd w=0.5u l=8.93u b=0
xson2 ons2 g2 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=4
xron3 OUTN ons3 VSS rppd w=0.5u l=4.33u b=0
xson3 ons3 g3 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=8
xron4 OUTN ons4 VSS rppd w=0.5u l=2.03u b=0
xson4 ons4 g4 VCML VCML sg13_hv_pmos w=0.56u l=0.45u m=16
xfon OUTN vg VCML VCML sg13_lv_pmos w=0.5u l=0.15u m=1

* timing capacitors
xc1 p1 n1 cap_cmim w=5.16u l=5.16u                           ; 40 fF across the stage sets the band scale
xc2 p2 n2 cap_cmim w=5.16u l=5.16u
xc3 OUTP OUTN cap_cmim w=5.16u l=5.16u

* wire
cw1 p1 VSS 2f
cw2 n1 VSS 2f
cw3 p2 VSS 2f
cw4 n2 VSS 2f
cw5 nd VSS 3f
cw6 vg VSS 3f
cw7 ng VSS 5f
cw8 g0 VSS 4f
cw9 g1 VSS 4f
cw10 g2 VSS 4f
cw11 g3 VSS 4f
cw12 g4 VSS 4f
.ends dco
