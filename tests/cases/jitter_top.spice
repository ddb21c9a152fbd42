* top of the jitter netlist tests
vcml VCML 0 1.8
xdco VCML 0 OUTP
+ OUTN dco
