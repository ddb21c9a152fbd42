* hull-chime DCO frequency against a small current into each control node, at the lock code

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/jitter/dco_setup.inc

ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)
@INJECTIONS@

* KLU gave NaN operating points at slow after the injected currents were altered, so this
* deck goes back to the default sparse solver.
.option sparse

.control
set num_threads=1
option method=trap
@CODES@
@RUNS@
.endc
.end
