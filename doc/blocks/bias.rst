Bias
====

The bias block is a beta multiplier on rppd. Two nMOS of width ratio 4 (xmn1, xmn2) share a gate,
the wider one has an rppd (xrs) in its source, and a pMOS mirror forces equal currents, so each branch
settles at about 10 uA. The pMOS gate (vp) and the nMOS gate (vn) then feed the outputs. IB_OTA is a
pMOS copy from VDD. IB_DCO must come from VCML, so an nMOS copy sinks 10 uA from an hv pMOS diode on
VCML, and its hv mirror sources 20 uA. IB_CML is not a copy of the core current but VCML/6 over an rppd
(below). Each output flows into a diode-connected nMOS inside the block that receives it.

The current goes as 1/(mu R^2), but the temperature coefficient of rppd and the moderate inversion of
the core keep it within +10 % and -11 % over the three corners (see the results). Away from the corners
it moves further: a copy of 2x the core gave 12.1 uA at ss, -40 C and 1.14 V and 30.3 uA at ff, 105 C
and 1.14 V, against 19.3 uA at tt. The DCO tail is not
set by this current. The DCO servos its replica load drop to VSW instead.

Swing reference
---------------

VSW is VCML times 5/6, taken from six equal rppd units (about 58 kohm each, 5 uA). The drop below VCML
is VCML/6, which is 0.30 V at 1.8 V and depends on the supply alone. We chose the divider over a bias
current through rppd because such a drop goes as 1/(mu R) and would move the DCO swing by the same
1.3 (slow) and 0.75 (fast) that the replica servo exists to remove. The unit resistors match one another,
so the sheet spread of rppd cancels. A 0.6 pF MIM cap from VCML to VSW filters the node, referenced to
VCML so that supply ripple moves VSW and the DCO loads together.

IB_CML
------

The CML-to-CMOS converter's stages swing hundreds of millivolts, so their speed is set by their current
and not by their gm, and a copy of the core current would leave the converter at 0.68 mA at ss and
-40 C, too slow for the codes that the band search counts there. IB_CML therefore follows VCML / R. An OTA (pMOS input
pair, because both inputs sit near 0.3 V) holds the lowest tap of the VSW divider, rb4 at VCML/6, across
xr1 (rppd, 0.5 by 24 um) through the follower xm1, and a 1:1 pMOS mirror sources the follower's current
as IB_CML. The OTA's tail is a 5 uA copy of the core. A 150 fF MIM cap on the OTA's output sets the
loop's dominant pole near 40 MHz, and xmof holds the follower off while EN is low.

The current moves with VCML and with rppd's corner and temperature coefficient, 19.6 to 27.4 uA over
the corners and the crossings (results below). The OTA's systematic offset, about 25 mV because its output
sits near 0.72 V and its diode near 0.5 V, is part of the sizing of xr1.

Start-up and enable
-------------------

A pMOS copy of the core current (xmss, 5 uA) drives node sense against a long nMOS sink
(xmsl, 0.15u/10u, about 1 uA), and an inverter (xmki, xmkp) turns sense into kick. While the core carries
no current, sense sits at VSS, kick is high and xmsk pulls vp down, which starts the loop. Once the core
runs, sense rises to near VDD and kick is held at VSS by an nMOS with its full gate drive. Every node
of the start-up is therefore driven by an on device in both states. EN low parks vp at VDD and vn at VSS,
blocks the kick (xmse), and opens the divider switch (xmsw, hv because it stands off VCML), so VSW goes
to VCML. The lv sink under the hv diode has a cascode with its gate on VDD, because the diode pulls that
node toward VCML when the bias is off.

The first start-up held kick about 5 mV above VSS with a 0.3 uA trickle (a 0.15u/10u pMOS with its gate
at VSS) against a 1u/1u nMOS at barely more than its threshold. That node stopped the tdc bench at slow
(111.6 ns) and mismatch sample 1 at tt with "timestep too small". A debug run saved kick up to the stop,
and it sat still at 5.34 mV, so the circuit did not misbehave there. The same deck with 10 fF added on kick
and no other change ran past the stop, so the fault was numerical, in the Newton iteration at a node that
only a weak, nearly off device held. We removed that node instead of loading it. With the inverter-driven
kick the same slow deck runs to its end.

MOS junction areas are left at 0, which the kit model computes from the width. Wire loads of 3 to 5 fF
sit on every output.

Ports
-----

====== ========= =====================================================
Port   Direction Function
====== ========= =====================================================
VCML   supply    1.8 V, source of IB_DCO and the divider
VDD    supply    1.2 V, core, IB_CML, IB_OTA
VSS    supply    ground
EN     input     high (VDD) enables, low turns every output off
IB_DCO output    20 uA sourced from VCML into a diode nMOS in the DCO
VSW    output    VCML * 5/6, the DCO's replica load target
IB_CML output    23 uA at tt, VCML/6 over rppd, sourced from VDD into a diode nMOS in cml2cmos
IB_OTA output    5 uA sourced from VDD into a diode nMOS in pump_ref
====== ========= =====================================================

The block has 29 MOSFETs (3 of them hv), 8 rppd and two cap_cmim.

Results
-------

Run ``bias_dev`` (schematic, ``signoff sim benches/crossings/crossings.toml bias --corner
tt,slow,fast,slow_cold,fast_hot -j 1``). VCML ramps from 0 to full in 1 us and VDD from 0.3 us to 1.3 us,
EN follows VDD through 200 ohm, drops at 5 us and returns at 7 us. Each output drives a diode nMOS like the
one in its receiving block. Start-up is the time at which IB_CML reaches 90 % of its final value, counted
from 0, and the restart is counted from EN's return.

======================== ======= ======= ======= ========= ========
Figure                   tt      slow    fast    slow_cold fast_hot
======================== ======= ======= ======= ========= ========
IB_DCO (uA)              20.1    21.8    19.4    12.5      30.8
IB_CML (uA)              23.2    19.6    27.4    19.8      24.2
IB_OTA (uA)              4.84    5.47    4.46    3.04      7.62
VSW (V)                  1.502   1.428   1.576   1.427     1.428
VCML - VSW (mV)          298     282     314     283       282
power (mW)               0.157   0.147   0.173   0.108     0.197
start-up (us)            1.10    1.15    1.05    1.14      1.10
restart after EN (ns)    16.3    25.5    10.5    23.4      15.7
outputs with EN low (nA) 4.1     16.8    2.3     2.1       167
supply with EN low (nA)  10.1    47      6.7     2.4       451
======================== ======= ======= ======= ========= ========

The restart after EN is set by IB_CML's loop, whose OTA starts from its parked output. It ends well
inside the sequencer's bias wait.

When EN falls, IB_OTA rises to about twice its value for about 0.5 ns before it turns off (9.9 against
4.8 uA at tt), while IB_CML rises by 4 % at most. The pMOS channel current falls throughout, so the extra
current is capacitive, and its path has not been traced. The receiving blocks are being disabled at that moment,
so we accept it.
