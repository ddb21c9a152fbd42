* small ring for the jitter netlist tests
.subckt dco VCML VSS OUTP OUTN
xq1a n1 OUTN t1 VSS npn13G2 Nx=1
xq1b p1 OUTP t1 VSS npn13G2 Nx=1
xq2a n2 p1 t2 VSS npn13G2 Nx=1
xq2b p2 n1 t2 VSS npn13G2 Nx=1
xq3a OUTN p2 t3 VSS npn13G2 Nx=1
xq3b OUTP n2 t3 VSS npn13G2 Nx=1
xmt1 t1 nd VSS VSS sg13_hv_nmos w=2u l=0.5u m=32   ; tail
xmt2 t2 nd s2 VSS sg13_hv_nmos w=2u l=0.5u m=32    ; degenerated tail
xrt2 s2 VSS VSS rppd w=2.5u l=1.6u b=0
xnd2 nd nd snd VSS sg13_hv_nmos w=2u l=0.5u m=2
xrnd snd VSS VSS rppd w=0.5u l=4.23u b=0
xr1p VCML p1 VSS rppd w=0.5u l=4.23u b=0
xr1n VCML n1 VSS rppd w=0.5u l=4.23u b=0
xrp10 p1 p1s0 VSS rppd w=0.5u l=40.1u b=0
xsp10 p1s0 g0 VCML VCML sg13_hv_pmos w=1.5u l=0.45u m=1
xnd nd nd VSS VSS sg13_hv_nmos w=2u
+ l=0.5u m=2
.ends dco
