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

Timestep too small at the start-up node
   The tdc bench stopped at slow (111.6 ns) and on mismatch sample 1 at tt with "timestep too small" at
   xbias.kick. A run that saved kick up to the stop showed it still at 5.34 mV, and the same deck with 10 fF
   added on kick ran past the stop, so the fault was numerical. kick was held a few millivolts above VSS by a
   0.3 uA trickle against a barely-on nMOS, and Newton did not converge there. The start-up now drives kick
   from an inverter fed by a copy of the core current, so kick sits at a rail through an on device.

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

SAR cut off by REF
   At slow the SAR reached only bit 2 when the falling REF edge dropped CONV and reset it. The pulse gate now
   holds CONV until RST, and RST waits for the SAR's DONE once an edge has been gated. CODE is latched at DONE.

CODE latch open for one gate
   The first output latch opened two gates after DONE and shut one gate after RST, which itself followed DONE by
   two gates. At slow the latch outputs were left between the rails. DONE now reaches RST through three
   inverters, and the latch opens straight from the last set cells.

Top plates not reset at slow
   With RST after DONE the reset lasts about 1.5 ns at slow. The 12u nMOS switches to vcm had about 0.15 V of
   overdrive at mid-rail, and the plates were still 60 to 90 mV apart at the next REF edge, so each code
   depended on the one before. The switches are transmission gates, a third gate shorts the two plates, and
   the vcm divider is 21 k.

Plates unsettled after a short reset
   With RST after DONE the reset lasts about 1.5 ns at slow, and the 0.3u pull-downs of the heavy bottom plates
   needed several nanoseconds there, so the plates were still moving at the next REF edge. The pull-downs of the
   16 to 64 unit plates are 1u to 2u.

First comparison during the pump's turn-off
   With CONV two gates after GATED, codes just below 64 read 64 (at slow from 324 to 404 ps). The first
   comparison came while the pump's steering switches were still turning off. CONV now follows GATED through
   four inverters.

Wrong single decisions (closed at tt and fast)
   Decisions of bits 5 to 3 went wrong by 1 to 10 LSB, because the comparator was clocked again while the
   switched bottom plate was still moving. The bottom-plate drivers now take the set cell's own node, two gates
   sooner, and the comparator is re-armed one gate after its decision has cleared. The transfer is monotonic
   over 513 ps at tt with a DNL of 0.35 LSB.

Pump out of headroom at slow
   TOPP started at vcm and climbed about 0.3 V over the longest pulses, so at 1.14 V the pMOS source left
   saturation and the step grew from 5.5 ps at low codes to 7.2 ps at high ones. The half-scale offset is now
   split, so TOPP starts 32 units low and TOPN 32 units high.

Reference loop off its preset at slow
   In the tdc bench at slow VB_PUMP moved 7.4 mV during the sweep, so the run failed its own drift check. Runs of
   pump_ref and bias alone over 800 ns showed three causes. The loop rang at slow with a damping of about 0.3 (a
   450 ns period), the vg preset was 1.7 mV below the settled point, and sum started 35 mV lower than that corner
   needs, which gave a first swing of 9 mV. The zero resistor is doubled to 106 k, and the bench presets vg and
   sum from the settled points and from the sum offset that gives the smallest first swing at each corner.
   VB_PUMP now moves 1.7 mV during the sweep at slow.

Count error at the slow top band
   The capture bench at slow counted 23 instead of 24 in one of nine cycles at 3.51 GHz. In that cycle REF rose
   just as CKV rose, so ARM reached only 0.9 V and CKGB fell late and for about 70 ps. GATED also carried the 4 um
   of gate of the new RST gate, so it reached only 0.8 V before CKGB returned, the latch hung near mid-rail for
   about 300 ps, and tap 0 sampled DIV2 after its next toggle. The RST gate now takes GATED through two
   inverters, and GATED carries the same load as in the first cut.

Conversion and reset late at slow
   DONE came 8.7 ns after REF at slow and the reset ran past the next REF edge. A bit took about 1 ns there, and
   most of it went into slow edges: validb (1.5u pull-ups into 8 um of gate), holdb (a 0.5u nMOS into the clock
   stack), enb and RST itself (0.4 ns into 40 fF through a 3u stack). The DONE path to RST was three minimum
   inverters. These are resized, and the DONE path is skewed so that it is fast when DONE rises and slow when it
   falls, which keeps the hold of RST through GATEDR in place. The reset then took 1.8 ns after DONE, because the
   half-scale plates flip back 0.3 ns into it and kick the plate difference by about 110 mV, which the 12u
   equaliser settled with a 0.22 ns time constant. The equaliser is now 36u, and the half-scale plate drivers
   and SW13 and SW6 are stronger. At slow DONE now comes at most 7.8 ns and the reset ends at most 9.0 ns after
   REF.

Wider comparator outputs slowed the conversion
   Widening the comparator's output inverters to 3u and the clock gate's pMOS stack to 12u made DONE about 0.35 ns
   later at slow, because DECP and DECN then carried more gate and the latch nodes more load. Both were put back.

Pump charge below the copy ratio (open)
   The top plates take about 15 % less charge than the mirror ratio gives, so the step is near 5.2 ps at tt and
   not the 4.5 ps of the formula at a ratio of 11. At slow the loss is larger and the step is 6.7 ps, above the
   6 ps limit. The loss is not located yet.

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
