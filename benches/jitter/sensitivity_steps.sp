* hull-chime DCO frequency against its control nodes: DC transfers, then one stepped transient

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/jitter/dco_setup.inc

* start-up kick
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)

* DC currents for the operating points, one node at a time
@OP_INJECTIONS@

* stepped currents into the ring's own control nodes for the transient
@STEP_INJECTIONS@

* KLU gave NaN operating points at slow after the injected currents were altered, so this
* deck goes back to the default sparse solver.
.option sparse

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
@CODES@
@OP_RUNS@
tran 3p @STOP@ @START@ 3p
wrdata sensitivity_steps.txt v(outp) v(outn) @NODES@
.endc
.end
