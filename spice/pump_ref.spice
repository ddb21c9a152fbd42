* hull-chime pump reference: switched-capacitor current, I = C_ref * VDD * (1 + k) * f_ref

.subckt pump_ref VDD VSS REF IB_OTA VB_PUMP

* Sizes come from the gm/ID table, sg13_lv_nmos and sg13_lv_pmos, at tt.
* Every copy of the pump current is a multiple of xmref (1.5u/1u at 22.4 uA,
* gm/ID about 6, vdsat 0.27), so the pump and this loop share one unit device.

* non-overlapping phases
* PH1 (REF high) charges C_ref to VDD. PH2 (REF low) hangs it on the summing node.
xirp refb REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xirn refb REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn1a ph1 refb VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; ph1 = NOR(refb, ph2)
xn1b ph1 ph2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp1a p1m refb VDD VDD sg13_lv_pmos w=1u l=0.13u
xp1b ph1 ph2 p1m VDD sg13_lv_pmos w=1u l=0.13u
xn2a ph2 REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; ph2 = NOR(REF, ph1)
xn2b ph2 ph1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp2a p2m REF VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2b ph2 ph1 p2m VDD sg13_lv_pmos w=1u l=0.13u
xi1n ph1b ph1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi1p ph1b ph1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* sampling capacitor
* 124 fF: 1.5 fF/um2 on 9.05u squared plus 40 aF/um of edge. The top plate faces the
* summing node. The bottom plate is pulled up in PH1 and down in PH2 and floats in
* between, so the top plate is always tied to a node while the bottom one moves.
* PH2 must finish its transfer at every corner, or the unit current falls short of
* its formula by a corner-dependent amount (34 % at slow with a 0.3u pull-down). The
* capacitor is sized so that the settled unit matches the one the first cut gave at tt.
xcref cta cbot cap_cmim w=9.05u l=9.05u
xsa1 cta ph1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsa2 cta ph2 sum VSS sg13_lv_nmos w=2u l=0.13u            ; carries the 130 uA ramp with cta above VSS at slow
xsbp cbot ph1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xsbn cbot ph2 VSS VSS sg13_lv_nmos w=1u l=0.5u            ; 131 uA/um at slow, a 1.5 ns ramp that lets xsa2 close first

* summing node, held at VX = VDD/2
* Each PH2 takes C_ref * (VDD + VX) from sum. Two equal rppd make VX, so the charge
* is 1.5 * C_ref * VDD and follows the supply that the SAR uses as its full scale.
xrx1 VDD vx VSS rppd w=0.5u l=150u b=0                 ; 78 k each, 7.7 uA
xrx2 vx VSS VSS rppd w=0.5u l=150u b=0
xcvx vx VSS cap_cmim w=12u l=12u                       ; 0.22 pF
xcsum sum VSS cap_cmim w=36.5u l=36.5u                 ; 2 pF, about 0.12 V step per dump

* OTA, 5 uA tail from IB_OTA
* The pair runs in strong inversion (gm/ID about 4, L = 4u) for a low gm of 10 uS,
* which puts the loop crossover at a few MHz with 2 pF on sum.
xmb IB_OTA IB_OTA VSS VSS sg13_lv_nmos w=1u l=2u          ; diode, 5 uA
xmt tail IB_OTA VSS VSS sg13_lv_nmos w=1u l=2u
xmi1 om vx tail VSS sg13_lv_nmos w=0.3u l=4u
xmi2 vg sum tail VSS sg13_lv_nmos w=0.3u l=4u
xml1 om om VDD VDD sg13_lv_pmos w=1u l=2u
xml2 vg om VDD VDD sg13_lv_pmos w=1u l=2u

* compensation: pole-zero at vg
* zero at 1/(106k * 0.7p) = 74 ns, below the crossover. At 53k the loop rang with a
* damping of about 0.3 at slow (a 450 ns period) and took over 800 ns to settle.
xrz vg vz VSS rppd w=0.5u l=204u b=0
xcc vz VSS cap_cmim w=21.6u l=21.6u

* reference branch and return into sum
xmref dref vg VSS VSS sg13_lv_nmos w=1.5u l=1u            ; 22.4 uA unit
xmpd dref dref VDD VDD sg13_lv_pmos w=5u l=1u             ; 4.5 uA/um, gm/ID about 5.5
xmpa sum dref VDD VDD sg13_lv_pmos w=5u l=1u

* ripple filter
* VB_PUMP carries no DC current, so it equals vg on average. 100 k against 0.3 pF and
* the pump's gates (about 70 ns) cuts the 10 mV sawtooth on vg to about 0.2 mV. The
* resistor is large so that it barely loads the compensation at vg.
xrf vg VB_PUMP VSS rppd w=0.5u l=192u b=0               ; 100 k
xcf VB_PUMP VSS cap_cmim w=14u l=14u                    ; 0.3 pF

* wire
cw1 VB_PUMP VSS 5f
cw2 REF VSS 2f
.ends pump_ref
