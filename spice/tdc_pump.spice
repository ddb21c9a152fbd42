* hull-chime TDC pump: pseudo-differential current steering into the sampling top plates

.subckt tdc_pump VDD VSS PULSE RST VB_PUMP TOPP TOPN

* Both sources copy the 22.4 uA unit of pump_ref (nMOS 1.5u/1u) by 11, so 246 uA
* flows into TOPP and out of TOPN for the length of PULSE. With unit capacitor Cu and
* single-sided SAR switching one code is Cu * VDD / (2 * 246 uA) = 5.2 ps, which the
* offset plate's margins need (the first cut copied by 12, 5.0 ps).
* Sizes from the gm/ID table, sg13_lv_nmos and sg13_lv_pmos, at tt.

* steering drive
* pulb turns the pMOS side on one gate delay before puld turns the nMOS side on, and
* both sides go off with the same skew, so each side sees the full pulse width.
xi1n pulb PULSE VSS VSS sg13_lv_nmos w=1u l=0.13u
xi1p pulb PULSE VDD VDD sg13_lv_pmos w=2u l=0.13u
xi2n puld pulb VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2p puld pulb VDD VDD sg13_lv_pmos w=2u l=0.13u

* TOPP side, sourcing
xmnb vbp VB_PUMP VSS VSS sg13_lv_nmos w=3u l=1u ng=2      ; 2 units, 45 uA
xmpd vbp vbp VDD VDD sg13_lv_pmos w=20u l=1u ng=4         ; 2.2 uA/um, gm/ID 8, vdsat 0.22
xmps xp vbp VDD VDD sg13_lv_pmos w=110u l=1u ng=22        ; x5.5, 246 uA, leaves 0.1 V over vdsat at slow
xspa TOPP pulb xp VDD sg13_lv_pmos w=6u l=0.13u           ; about 0.1 V at 246 uA
xspb VSS puld xp VDD sg13_lv_pmos w=6u l=0.13u            ; dump; xp idles near |VTP|, close to its pumping level

* TOPN side, sinking
xmns yn VB_PUMP VSS VSS sg13_lv_nmos w=16.5u l=1u ng=11   ; 11 units, 246 uA
xsna TOPN puld yn VSS sg13_lv_nmos w=3u l=0.13u
xsnb VDD pulb yn VSS sg13_lv_nmos w=3u l=0.13u            ; dump; yn idles near VDD - VTN

* bias decoupling
xcvb VB_PUMP VSS cap_cmim w=11u l=11u                   ; 0.18 pF against gate kicks
xcvp VDD vbp cap_cmim w=18u l=18u                       ; 0.49 pF

* top-plate reset to VCM = VDD/2
* TOPP then climbs about 0.25 V over the longest pulse, which leaves the pMOS source
* 0.2 V at the slow corner. TOPN starts higher (half scale) and falls.
* The reset starts only after DONE, so it must settle the plates within about 1 ns at
* slow. At mid-rail an nMOS or pMOS alone has about 0.15 V of overdrive there, so
* every switch is a transmission gate. The plates bring about 0.1 pC of common-mode
* charge back to vcm at each reset. A third gate shorts the plates, so their
* difference settles whatever vcm does, and a stiffer divider (20 k) restores vcm.
* The half-scale plates flip back about 0.3 ns into the reset and kick the difference
* by about 110 mV. The shorting gate is three times the others, because the difference
* must then settle to 1 mV within about 0.6 ns at slow (0.22 ns time constant at 12u).
xrc1 VDD vcm VSS rppd w=0.5u l=40u b=0                  ; 21 k
xrc2 vcm VSS VSS rppd w=0.5u l=40u b=0                  ; 21 k, 29 uA in all
xccm vcm VSS cap_cmim w=25.8u l=25.8u                   ; 1 pF
xrsi rstb RST VSS VSS sg13_lv_nmos w=3u l=0.13u
xrsj rstb RST VDD VDD sg13_lv_pmos w=6u l=0.13u         ; drives 60u of switch pMOS
xrsp TOPP RST vcm VSS sg13_lv_nmos w=12u l=0.13u
xrsq TOPP rstb vcm VDD sg13_lv_pmos w=12u l=0.13u
xrsn TOPN RST vcm VSS sg13_lv_nmos w=12u l=0.13u
xrso TOPN rstb vcm VDD sg13_lv_pmos w=12u l=0.13u
xrse TOPP RST TOPN VSS sg13_lv_nmos w=36u l=0.13u
xrsf TOPP rstb TOPN VDD sg13_lv_pmos w=36u l=0.13u

* wire
cw1 TOPP VSS 3f
cw2 TOPN VSS 3f
cw3 xp VSS 2f
cw4 yn VSS 2f
.ends tdc_pump
