* hull-chime DCO: three-stage npn13G2 CML ring, current bands, servoed loads

* Bands and fine code set the ring's tail current, and the OTA servoes a
* triode pMOS beside each rppd load so that the replica drop stays at VSW.
* The frequency then follows I / (swing * C) with the swing held, and every
* band and fine switch is an nMOS to VSS driven straight from 1.2 V CMOS.
* Switched rppd loads were dropped because each of 30 load switches would
* need its own 1.8 V gate drive and a level shifter per bit.
* MOS junction areas are left at 0, so the kit model computes them.

.subckt dco VCML VDD VSS IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN

* IB_DCO termination
xmib IB_DCO IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=112  ; 112 units of 0.18 uA, weak inversion (gm/ID table, sg13_hv_nmos)

* band dac
* Every copy of IB_DCO is made of the one unit device. Units of other sizes
* moved the band step against the fine range by 40 % between -40 and 105 C.
* The ring's frequency rises as about I^0.8, so a base of 65 units and steps
* of 4 are needed to span 1.8 to 4.2 GHz.
xmb sum IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=65      ; 11.6 uA, band 0
xmb0 db0 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=4      ; 0.71 uA a band step
xmb1 db1 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=8
xmb2 db2 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=16
xmb3 db3 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=32
xmb4 db4 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=64
xsb0 sum BAND0 db0 VSS sg13_hv_nmos w=1u l=0.45u m=1     ; on, it cascodes the unit with db near VDD - 0.75 V
xsb1 sum BAND1 db1 VSS sg13_hv_nmos w=1u l=0.45u m=1
xsb2 sum BAND2 db2 VSS sg13_hv_nmos w=1u l=0.45u m=1
xsb3 sum BAND3 db3 VSS sg13_hv_nmos w=1u l=0.45u m=2
xsb4 sum BAND4 db4 VSS sg13_hv_nmos w=1u l=0.45u m=4

* fine dac
* One unit a code, divided by 27 in the fold, where a band step is 6 units, so
* 255 codes span 1.6 band steps.
* Each unit is steered between fsum and VCML and so stays in saturation. With a
* plain series switch its drain fell to 0 V when off, and the change of channel
* charge on turn-on kicked IB_DCO up by 70 mV, which held the ring about 30 %
* fast for over 20 ns after a full-scale step. Both sides are wide so that the
* drain moves little between them, and a full-scale step now kicks IB_DCO by 5 mV.
xmf0 df0 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=1   ; long, so that 0.18 uA is a whole device
xmf1 df1 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=2
xmf2 df2 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=4
xmf3 df3 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=8
xmf4 df4 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=16
xmf5 df5 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=32
xmf6 df6 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=64
xmf7 df7 IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=128
xmfk fsum IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=4      ; keeps the fold alive at code 0, an offset of 4 codes
xsf0 fsum FINE0 df0 VSS sg13_hv_nmos w=1u l=0.45u m=2         ; on: df near 0.45 V, so the dump side is cut off
xdf0 VCML IB_DCO df0 VSS sg13_hv_nmos w=0.3u l=0.45u m=4      ; dump side, gate on the IB_DCO line
xsf1 fsum FINE1 df1 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf1 VCML IB_DCO df1 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf2 fsum FINE2 df2 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf2 VCML IB_DCO df2 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf3 fsum FINE3 df3 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf3 VCML IB_DCO df3 VSS sg13_hv_nmos w=0.3u l=0.45u m=4
xsf4 fsum FINE4 df4 VSS sg13_hv_nmos w=1u l=0.45u m=2
xdf4 VCML IB_DCO df4 VSS sg13_hv_nmos w=0.3u l=0.45u m=8
xsf5 fsum FINE5 df5 VSS sg13_hv_nmos w=1u l=0.45u m=4
xdf5 VCML IB_DCO df5 VSS sg13_hv_nmos w=0.3u l=0.45u m=16
xsf6 fsum FINE6 df6 VSS sg13_hv_nmos w=1u l=0.45u m=8
xdf6 VCML IB_DCO df6 VSS sg13_hv_nmos w=0.3u l=0.45u m=32
xsf7 fsum FINE7 df7 VSS sg13_hv_nmos w=1u l=0.45u m=16
xdf7 VCML IB_DCO df7 VSS sg13_hv_nmos w=0.3u l=0.45u m=64

* fold to the tail line
xpd sum sum VCML VCML sg13_hv_pmos w=4u l=1u m=4         ; VSG about 0.95 at 30 uA keeps the dac drains above 0.5 V (gm/ID table, sg13_hv_pmos)
xpm nd sum VCML VCML sg13_hv_pmos w=4u l=1u m=6          ; 1.5 times the band sum
xpf fsum fsum VCML VCML sg13_hv_pmos w=4u l=1u m=27      ; 27:1 divide of the fine sum
xpfm nd fsum VCML VCML sg13_hv_pmos w=4u l=1u m=1
xnd nd nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=2          ; tail line, unit of the ring tails

* replica half-stage
* Its tail is 1/16 of a ring tail and its load 3/32 of a ring load, so the ring
* itself is driven 1.5 times harder than VSW. A three-stage ring runs near sine
* and reaches only about 0.65 of I*R, which brings the ring back to about 0.3 V.
xqr xr VCML er VSS npn13G2 Nx=1                          ; base at VCML like an on device of the ring
xrr VCML xr VSS rppd w=0.5u l=45.1u b=0                  ; 23.5 kohm, 32/3 of a ring load
xpr xr vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=3
xmtr er nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=2

* swing servo
* A rising replica node raises vg and weakens the pMOS loads.
xmo5 ot IB_DCO VSS VSS sg13_hv_nmos w=0.3u l=8.3u m=112   ; 20 uA tail
xmo1 o1 xr ot VSS sg13_hv_nmos w=2u l=0.5u               ; VGS about 0.85 keeps the output floor near 0.7 V (gm/ID table, sg13_hv_nmos)
xmo2 vg VSW ot VSS sg13_hv_nmos w=2u l=0.5u
xmo3 o1 o1 VCML VCML sg13_lv_pmos w=2u l=1u              ; thin oxide, so o1 sits near 1.2 V and xmo1 stays saturated
xmo4 vg o1 VCML VCML sg13_lv_pmos w=2u l=1u
xcvg VCML vg cap_cmim w=4u l=4u                          ; 24 fF, about 70 MHz loop, referenced to VCML like the pMOS sources

* ring
* Every stage is non-inverting as drawn, and the crossed input of stage 1 closes the ring.
xq1a n1 OUTN t1 VSS npn13G2 Nx=1                         ; 0.3 to 0.8 mA, smallest emitter against the timing cap
xq1b p1 OUTP t1 VSS npn13G2 Nx=1
xq2a n2 p1 t2 VSS npn13G2 Nx=1
xq2b p2 n1 t2 VSS npn13G2 Nx=1
xq3a OUTN p2 t3 VSS npn13G2 Nx=1
xq3b OUTP n2 t3 VSS npn13G2 Nx=1
xmt1 t1 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=32         ; 16 times the tail line, VDS about 0.8
xmt2 t2 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=32
xmt3 t3 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=32

* loads
* Each rppd alone is lighter than the lowest band needs at the fast corner, so the
* pMOS beside it always conducts. The OTA output cannot fall below about 0.5 V,
* which holds the thin-oxide pMOS within 1.3 V of gate stress.
xr1p VCML p1 VSS rppd w=0.5u l=4.23u b=0                 ; 2.2 kohm
xr1n VCML n1 VSS rppd w=0.5u l=4.23u b=0
xr2p VCML p2 VSS rppd w=0.5u l=4.23u b=0
xr2n VCML n2 VSS rppd w=0.5u l=4.23u b=0
xr3p VCML OUTP VSS rppd w=0.5u l=4.23u b=0
xr3n VCML OUTN VSS rppd w=0.5u l=4.23u b=0
xp1p p1 vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=32    ; 2.5 mS at VSG 1.0 and VDS 0.3 (gm/ID table, sg13_lv_pmos)
xp1n n1 vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=32
xp2p p2 vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=32
xp2n n2 vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=32
xp3p OUTP vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=32
xp3n OUTN vg VCML VCML sg13_lv_pmos w=0.3u l=0.15u m=32

* timing capacitors
xc1 p1 n1 cap_cmim w=6.32u l=6.32u                         ; 60 fF across the stage sets the band scale
xc2 p2 n2 cap_cmim w=6.32u l=6.32u
xc3 OUTP OUTN cap_cmim w=6.32u l=6.32u

* wire
cw1 p1 VSS 2f
cw2 n1 VSS 2f
cw3 p2 VSS 2f
cw4 n2 VSS 2f
cw5 nd VSS 3f
cw6 vg VSS 3f
.ends dco
