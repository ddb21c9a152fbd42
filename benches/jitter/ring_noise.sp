* hull-chime ring frozen at one point of its cycle: device noise at the ring and control nodes

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/jitter/dco_setup.inc

* ring nodes held at their voltages at this point of the cycle
vz1 xdco.p1 0 @V_P1@
vz2 xdco.n1 0 @V_N1@
vz3 xdco.p2 0 @V_P2@
vz4 xdco.n2 0 @V_N2@
vz5 outp 0 @V_OUTP@
vz6 outn 0 @V_OUTN@

* differential short-circuit current of each stage pair, as a voltage
hs1p s1 0 vz1 1
hs1n s1 d1 vz2 1
hs2p s2 0 vz3 1
hs2n s2 d2 vz4 1
hs3p s3 0 vz5 1
hs3n s3 d3 vz6 1

* sum of the two nodes that the ring answers to, for their cross-spectrum
esum1 ring_sum1 0 xdco.nd 0 1
esum2 ring_sum ring_sum1 xdco.vg 0 1

* noise input reference, unused
vref ref 0 dc 0 ac 1
rref ref 0 1k

* The corner's header selects KLU, which stops .noise with an error, so this deck
* goes back to the default sparse solver.
.option sparse

.control
set num_threads=1
set filetype=ascii
@CODES@
op
noise v(d1) vref dec 5 1k 1g 1
setplot previous
write @NAME@_d1.raw
noise v(d2) vref dec 5 1k 1g 1
setplot previous
write @NAME@_d2.raw
noise v(d3) vref dec 5 1k 1g 1
setplot previous
write @NAME@_d3.raw
@CONTROL_NOISE@
.endc
.end
