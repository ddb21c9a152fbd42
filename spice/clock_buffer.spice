* hull-chime clock buffer: tapered inverter chain into the PHY clock spine

.subckt clock_buffer VDD VSS IN OUT

* stage 1, small to keep the cml2cmos load low
xn1 s1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u          ; about 5 fF on IN (inverter delay table)
xp1 s1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u            ; p/n 2 for equal edges (inverter delay table)

* stage 2, fanout about 4
xn2 s2 s1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xp2 s2 s1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* stage 3 drives the spine, fanout about 4
xn3 OUT s2 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7      ; full rail into 150 fF at slow 3.2 GHz (inverter delay table)
xp3 OUT s2 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14

* wire
cw1 s1 VSS 1f
cw2 s2 VSS 2f
.ends clock_buffer
