Bias
====

The bias block is a beta multiplier on rppd. Two nMOS of width ratio 4 (xmn1, xmn2) share a gate,
the wider one has an rppd (xrs) in its source, and a pMOS mirror forces equal currents, so each branch
settles at about 10 uA. The pMOS gate (vp) and the nMOS gate (vn) then feed the outputs. IB_CML and
IB_OTA are pMOS copies from VDD. IB_DCO must come from VCML, so an nMOS copy sinks 10 uA from an hv pMOS
diode on VCML, and its hv mirror sources 20 uA. Each output flows into a diode-connected nMOS inside
the block that receives it.

The current goes as 1/(mu R^2), but the temperature coefficient of rppd and the moderate inversion of
the core keep it within +10 % and -11 % over the three corners (see the results). The DCO tail is not
set by this current. The DCO servos its replica load drop to VSW instead.

Swing reference
---------------

VSW is VCML times 5/6, taken from six equal rppd units (about 58 kohm each, 5 uA). The drop below VCML
is VCML/6, which is 0.30 V at 1.8 V and depends on the supply alone. We chose the divider over a bias
current through rppd because such a drop goes as 1/(mu R) and would move the DCO swing by the same
1.3 (slow) and 0.75 (fast) that the replica servo exists to remove. The unit resistors match one another,
so the sheet spread of rppd cancels. A 0.6 pF MIM cap from VCML to VSW filters the node, referenced to
VCML so that supply ripple moves VSW and the DCO loads together.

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
IB_CML output    20 uA sourced from VDD into a diode nMOS in cml2cmos
IB_OTA output    5 uA sourced from VDD into a diode nMOS in pump_ref
====== ========= =====================================================

The block has 21 MOSFETs (3 of them hv), 7 rppd and one cap_cmim. The start-up copy adds 5 uA from VDD
to the figures below, which were measured before it was added.

Results
-------

Run ``bias_dev`` (schematic). VCML ramps from 0 to full in 1 us and VDD from 0.3 us to 1.3 us, EN follows
VDD through 200 ohm, drops at 5 us and returns at 7 us. Each output drives a diode nMOS like the one in its
receiving block. Start-up is the time at which IB_CML reaches 90 % of its final value, counted from 0.

======================== ======= ======= =======
Figure                   tt      slow    fast
======================== ======= ======= =======
IB_DCO (uA)              20.1    21.8    19.4
IB_CML (uA)              19.3    21.9    17.8
IB_OTA (uA)              4.84    5.47    4.46
VSW (V)                  1.502   1.428   1.576
VCML - VSW (mV)          298     282     314
power (mW)               0.116   0.120   0.118
start-up (us)            1.11    1.16    1.10
restart after EN (ns)    2.8     4.8     1.9
outputs with EN low (nA) 2.5     8.1     1.6
supply with EN low (nA)  5.7     30      2.2
======================== ======= ======= =======

When EN falls, IB_CML and IB_OTA rise to about twice their value for about 0.5 ns before they turn off.
The pMOS channel current falls throughout, so the extra current is capacitive, and its path has not been
traced. The receiving blocks are being disabled at that moment, so we accept it.
