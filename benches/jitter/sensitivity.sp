* hull-chime DCO frequency against a small current into each control node, at the lock code

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/jitter/dco_setup.inc

ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)
@INJECTIONS@

.control
set num_threads=1
option method=trap
@CODES@
@RUNS@
.endc
.end
