Design failures
===============

Each entry gives what failed, its cause and the fix. They are kept in the order they were met.

Loop filter
-----------

Plusarg carrying a path
   The co-simulation model failed with "Undefined parameter". ngspice evaluates any text after '=' in a
   ``.model`` line as an expression, so a plusarg cannot carry a path. The phase log became a flag that writes a
   fixed file name in the run folder.

DCO jump after lock in the behavioural loop
   The loop locked and then jumped away near 410 ns. Braces in the fine-code sum applied the division by VDD to
   the top bit alone, so any code other than 128 read wrong. Fixed with parentheses.

Phase drift in the first nanosecond
   The output bridges start at 0 V under ``uic``, so the behavioural DCO saw FINE = 0 until their first event.
   The behavioural phase integrator starts at 2 ns.

Testbench read a combinational sum
   The filter testbench read the sum after the rising edge, where it is no longer valid. It now keeps the value
   each edge registers.

Bias, CML-to-CMOS converter and clock buffer
--------------------------------------------

Shared tail under the converter's first stage
   A tail fed from IB_CML lifted the first stage's trip point about 0.1 V above the next stage's, and the swing
   was lost at 3.2 GHz. The tail was removed. IB_CML now ends in a diode and sets nothing.

Low first-stage gain in the converter
   The self-biased first stage had a gain of about 1.8 at 3.2 GHz and CKV reached only 64 % of the rail at slow,
   partly because the long feedback resistor adds its own capacitance. The resistor was shortened and a third
   gain inverter was added on each side.

Weak clock buffer at slow
   A 6/12 um last stage reached 66 % of the swing into 150 fF at slow. The last stage is 14/28 um.

Enable glitch in the bias (open)
   When EN falls, IB_CML and IB_OTA rise to about twice their value for about 0.5 ns before turning off. The
   current is capacitive and its path has not been traced. It is accepted for now because the receiving blocks
   are being disabled at that moment.

Ringing of the enable node in the bias bench
   The 200 ohm and 2 fF EN node made the trapezoidal integration ring after EN fell. The development bench damps
   it with ``xmu=0.49``.

DCO
---

Operating point of the DCO bench
   With ``.ic`` on the ring the operating point failed, and every operating point fell back to slow gmin stepping.
   The bench starts the ring with a 100 ps current pulse into OUTP, sets ``.nodeset`` values fitted to the corner
   supplies and pins the HBT self-heating nodes, which stops a NaN in the kit's temperature limiting at 105 C.

Band step against fine range moved with temperature
   The ratio moved 40 % between -40 and 105 C and the band overlap fell to 2.4 % at fast, because the DAC used
   devices of three sizes. Every copy of IB_DCO is now built from one unit device.

Fine step kicked IB_DCO
   A full-scale fine step kicked IB_DCO by 70 mV and left the ring about 30 % fast for over 20 ns, because the unit
   drains fell to 0 V under plain series switches. Wide steering pairs cut the kick to about 5 mV.

Swing servo did not regulate
   The OTA's first stage sat in triode and the replica ended 0.13 V off VSW. A thin-oxide pMOS mirror and a smaller
   input pair fixed it. A keep-alive current of four units in the fine fold lets the operating point converge at
   fast.

Wrong band for the fine sweep
   The bench picked the band from the first nanoseconds of the window, which read fast. It now uses about 85 % of
   the window, and one time step for a whole band, because the trapezoidal error moves with the step.

Fine pMOS share acted as a current source
   With a 0.3 um by 1.5 um pMOS servoed to a 0.3 V drop, the fine code moved the ring by 5 % at band 0 and not
   at all at band 31. The pMOS ran in saturation over most of the swing, so it added current but little
   conductance, and as its overdrive rose its channel capacitance moved from VCML to the ring node. The share is
   now a short device (0.5 um by 0.15 um), and the replica holds it at the 0.6 V drop of an on ring node.

Fine servo at its rail
   The replica first carried a full unit current in its rppd branch beside a fine current of a few percent. The
   two OTAs' systematic offsets (plus and minus 9 mV) asked for more rppd current than the tail supplied, so the
   servo drove vg to VCML. Longer OTA devices cut the offsets to 2 to 5 mV and a fine offset of 102 codes keeps
   the replica pMOS in charge of the node.

Band switches on the ring side
   With the switch between the rppd and the ring node, an off segment was isolated, but an on switch put its
   gate-channel capacitance on the node. Band 16 fell from 3.1 to 1.45 GHz, and to 2.3 GHz with complementary
   dummy switches. The switches sit at the VCML end.

Off segments kept their conductance
   With switches of R_on 0.3 of the segment, an off segment kept 13 % (bit 4) to 70 % (bit 0) of its
   conductance at 3.2 GHz, seen through the switch's drain capacitance and the rppd's own capacitance. The band
   steps at the carries grew to twice the others and bands 23 and 24 left a gap (overlap -58 % at tt, run
   ``dco`` at tt). Smaller switches (R_on 0.47 of the segment) bring bits 2 to 4 under 5 %. Bits 0 and 1 still
   keep about 60 % and 14 %, because a long minimum-width rppd alone has a time constant near 100 ps, and bit 0
   is sized 1.17 units to even out the steps.

Switch resistance widened the corner spread
   With R_on 0.47 of each segment, the ring ran at 0.67 of tt at slow and 1.47 of tt at fast, against the 0.82
   and 1.24 of rppd alone, because the hv pMOS resistance moves with the MOS corner and temperature. With a base
   of 18 units the lowest band at fast was 2.81 GHz. The base is now 12 units and the timing capacitors 40 fF,
   which widens the span at tt.

Fine range short of the widest band step
   With the fine fold at 20:1 the fine range was 1.08 times the widest band step and the overlap of bands 27 and
   28 was 7.6 % at tt. The fold is 18:1.

Base-collector forward bias at the wider span
   The same run gave a swing of 0.33 to 0.37 V and a base-collector voltage of up to 0.40 V. The ring tails are
   12 times nd instead of 13.5, which sets I * R to 1.78 * (VCML - VSW).

Operating point of the new DCO
   Every operating point of the bench fell back to gmin stepping until ``.nodeset`` values for the reference,
   replica, servo and tail nodes were added.

Divider, counter and pulse gate
-------------------------------

First pulse gate missed the top band
   The first gate passed a short CKG pulse down a chain of replica stages, where it shrank until the upper capture
   latches were never written, and used PULSE itself as the enable. The count was wrong in every cycle at 4.3 GHz
   and the shortest PULSE was 280 ps. The gate was redrawn: it arms only while CKV is low, CKGB sets a DONE latch,
   and the rising edge of DONE, a level held until REF falls, clocks the capture through the replica taps.

ARM too slow at 4.3 GHz
   A chain of three NOR gates set ARM 124 ps after CKV fell, longer than the 116 ps low phase. ARM is now one
   complex gate with a pMOS driven by CKV and an inverter, so it sets about 30 ps after CKV falls and can never rise
   while CKV is high.

DONE latched late
   A NOR latch behind an inverted CKG set DONE 139 ps after the edge, and a second CKG followed. CKGB now sets a
   NAND latch directly, three gates from CKV to PULSE falling.

COUNT0 captured too early
   One inverter pair clocked COUNT0 only 58 ps after DIV2 toggled, before the flip-flop's input latch had settled.
   Tap 0 is two pairs (about 140 ps at tt) and the input latch is wider.

Slow divider edge
   With the data nMOS at the top of the evaluate stack the divider's slow edge came 40 ps late. The clocked nMOS
   now sits on top.

TDC
---

SAR too slow (open)
   DONE comes 4.76 ns after REF at tt against 3.5 ns, and at slow only 5 of 7 bits finish before CONV falls. Each
   bit takes about 470 ps, a comparator decision and about six gates. Resizing did not close it. The fix needs a
   shorter self-timed loop.

Wrong single decisions (open)
   Decisions of bits 5 to 3 go wrong by 1 to 10 LSB, so the transfer is not monotonic and the range is 406 ps at
   tt. The comparator is clocked again while the switched bottom plate is still moving. Re-arming only after the
   plate has moved is the planned fix.

Reworked SAR not taken (open)
   A reworked control of 127 MOSFETs (one set cell a bit, comparator clock NOR(DECP, DECN, stop), equalisers in
   the comparator) was monotonic over the sweep at tt and fast, with DONE at 4.65 ns at tt. In the closed-loop
   deck its operating point failed, and there was no time left in this cut to find why, so the first control
   stays in.

Pump charge below the copy ratio (open)
   The top plates take about 15 % less charge than the mirror ratio gives, so the step is 5.0 ps and not the
   4.2 ps of the formula. The loss is not located yet.

Closed loop
-----------

Operating point of the whole loop
   The loop deck's operating point failed with a NaN in the HBT temperature limiting, through gmin and source
   stepping. The CML-to-CMOS converter sits at its trip point in DC, and with CKV at mid-rail the ripple counter's
   TSPC toggles have no stable solution. The deck holds CKV, DIV2 and the ripple bits low while the operating
   point is solved, and gives the ring's outputs their node set.

DCO still settling when the loop closed
   The open-loop frequency fell by about 140 MHz with a 45 ns time constant after start-up. The output bridges
   give code 0 while the operating point is solved, and IB_DCO (about 7 pF of gates) recovered slowly from the
   step to the preset code. The deck now holds BAND and FINE at the preset code in the operating point, and the
   ring settles within 10 ns.

Jitter estimate
---------------

Servoed loads and a mirrored bias current in the frequency path
   On the DCO of the first cut the estimate at tt is 123 ps against 12 ps. The swing servo's output (92 ps),
   the beta multiplier's current through IB_DCO (76 ps), the tail line and fine DAC (26 ps) and the swing
   reference (11 ps) all move the frequency directly, because the frequency follows the tail current over a
   swing that the servo sets with the whole pMOS load. The largest single devices are the replica's pMOS load
   and the bias core's mirrors, through their flicker noise. The DCO was rebuilt with switched rppd loads, all
   currents from (VCML - VSW) / R and a servo on a small fine share only. The figure on the rebuilt DCO is in
   the block note.
