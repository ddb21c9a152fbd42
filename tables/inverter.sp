Inverter delay at fan-out 1 and 4 at one corner
.lib cornerMOSlv.lib @MOS@
.temp @TEMP@

.subckt inv in out vdd vss wn=1u wp=2u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

vdd vdd 0 @VDD@
vin src 0 pulse(0 @VDD@ 100p 20p 20p 480p 1n)

* each chain: source resistance, two shaping stages, the stage under test, its fan-out
@CHAINS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p 2.2n 0 0.5p
wrdata inverter.txt @NODES@
.endc
.end
