* hull-chime ring impulse sensitivity at a given code: charge kicks on an inner and the output stage pair

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/jitter/dco_setup.inc

* start-up kick
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)

* charge kicks
* The two pairs take turns, one kick every interval, so each pair is kicked
* every second interval. Each source takes charge from the n node and gives it
* to the p node, and the 1 Mohm beside it is its source impedance.
ik1 xdco.n1 xdco.p1 pulse(0 @KICK_A@ @DELAY_1@ @EDGE@ @EDGE@ @WIDTH@ @REPEAT@)
rk1 xdco.n1 xdco.p1 1meg
ik3 OUTN OUTP pulse(0 @KICK_A@ @DELAY_3@ @EDGE@ @EDGE@ @WIDTH@ @REPEAT@)
rk3 OUTN OUTP 1meg

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
@CODES@
tran 1.5p @STOP@ @START@ 1.5p
wrdata @NAME@.txt v(xdco.p1) v(xdco.n1) v(xdco.p2) v(xdco.n2) v(outp) v(outn)
.endc
.end
