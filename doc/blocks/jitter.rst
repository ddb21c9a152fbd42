Jitter estimate
===============

Every figure on this page is an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so we never simulate random jitter. We measure how the ring's phase responds to charge, take
each device's noise from ``.noise`` with the ring frozen at points of its cycle, and put the two together with
Hajimiri's model of phase noise and the loop's own transfer functions. The code is ``hull_chime/jitter.py``
and the decks are in ``benches/jitter/``.

Impulse sensitivity of the ring
-------------------------------

``isf.sp`` first finds the lock code at the corner. It searches the band by successive approximation at mid
fine code and then the fine code, reading the frequency over eight cycles between 2 and 8 ns, and measures the fine step from
the codes 16 either side. It then runs the ring at that code for 20 ns, so that the swing servo has settled,
and kicks one stage pair with a current source from its n node into its p node. Each kick carries 0.6 fC
(100 uA for 4 ps with 2 ps edges), about 3 % of the charge that moves the pair by its peak, so the ring stays
linear. A 1 Mohm resistor across the pair is the source's impedance. The kicks repeat every 8 + 1/40
periods, so 40 of them step once through the cycle in one transient. There is one transient a stage pair,
which covers both node types (the inner stages and the output stage with the CML-to-CMOS load).

For each kick we fit a line with a common period and a small quadratic drift to the four rising crossings of
OUTP - OUTN before it and to four crossings starting three after it. The step between the two gives the edge
shift, and the phase per charge is

    g(theta) = -2 pi * shift / (T * q)

A positive g means that a positive charge into the p node advances the edges. A Fourier series of eight
harmonics is fitted to the 40 points. Gamma is g times q_max, the charge that moves the pair by its peak
differential voltage, which we take from the voltage step that each kick causes against the same span one
period earlier. Only g enters the phase noise, so the choice of q_max changes the quoted Gamma and nothing
else.

Device noise with the ring frozen
---------------------------------

``ring_noise.sp`` holds the six ring nodes with voltage sources at their values at one of 12 points of an
unperturbed cycle, and runs ``.noise`` with current-controlled sources that turn each pair's differential
short-circuit current (i_p - i_n) into the output. A kick from n into p is the same as a floating current of
half that difference, so the floating current's spectrum is a quarter of the output. The same deck also
runs ``.noise`` at the DCO's control nodes. We hold the nodes with sources rather than through large
resistors, because a held node gives the short-circuit current directly, which is what the ISF asks for,
and the ring's own gain can't pull it away from the chosen point.

The devices are split by the netlist. A device that touches a ring node, a pair's emitter node, or a node
that hangs from a ring node through an rppd is a ring device. Its white level W and flicker coefficient F
(S = W + F / f) are fitted at each point, and with S_phi the single-sided phase noise

    S_phi(f) = <g^2 W / 4> / (2 pi f)^2 + <g s sqrt(F / 4)>^2 / (f (2 pi f)^2)

summed over the three pairs. The averages run over the cycle. The sign s is fixed by the side for a load or
a collector. For a tail it follows the pair's input, because the tail's current leaves from whichever side is
on. Without it the tail's flicker would not convert at all.

Every other device reaches the ring through a control node: the bias current IB_DCO, the swing reference
VSW, the tail line (``nd``) and the swing servo's output (``vg``). ``sensitivity.sp`` injects a small DC
current into each node in turn, in both directions, and measures df/dV from the change in frequency and in
the node's voltage. A device is counted once, at the first of these nodes that carries at least 1 % of its
largest contribution, because a sensitivity measured at a node already includes everything downstream of it.
Counting a bias device at ``vg`` as well would add the servo's partial correction as a source of its own.
Its phase noise is (df/dV)^2 S_v / f^2 with S_v averaged over the 12 points. The node names are the one part
of the method that follows the DCO's netlist, and they sit in ``CONTROL_NODES``.

TDC, fine step and reference
----------------------------

``pump_noise.sp`` holds the pump on, with both top plates half-way through their 0.2 V ramp and the
sampling arrays attached, and biases VB_PUMP from a unit diode fed with the switched-capacitor reference's
mean current through a copy of its ripple filter. It gives the pump current, the differential current noise
and, from a small-signal run, each plate's capacitance. The reference's own noise is left out, because it
exists only while the reference switches. The time errors are:

- pump white noise integrated over the mean pulse, sqrt(W * T_p / 2) / (2 I);
- kT/C of both plates, sqrt(2 k T C) / (2 I);
- pump flicker as a slowly varying gain, T_p / (2 I) times the current noise;
- quantisation, step / sqrt(12).

The mean pulse T_p is the shortest pulse at the corner plus half a DCO period. The comparator's noise is not
included. Each white time error sigma becomes DCO phase noise of 2 (2 pi f0 sigma)^2 / f_ref.

The fine code is dithered by a first-order sigma-delta from four fractional bits. The frequency error of each
reference cycle is the step times the difference of two quantisation errors, so the phase error telescopes to
step * T_ref * e[k], white with variance (1 - 1/256) / 12 and interpolated linearly between edges. The
reference is taken as a floor of -150 dBc/Hz at 100 MHz, which is an assumption and not a measurement, and
is multiplied by N^2.

Loop shaping and integration
----------------------------

DCO sources are shaped by ``LoopModel.dco_noise_transfer`` and the TDC and reference by
``LoopModel.closed_loop``, both from the sampled loop model with the gains that ``design_model`` gives for
the measured fine step and TDC step. The jitter is sqrt(integral of S_phi) / (2 pi f0) from 10 kHz to
50 MHz, by source and as the root sum of squares.

Running the estimate
--------------------

``python3 -m hull_chime.jitter`` is a command bench. It runs the decks through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and prints ``jitter_ps`` and one ``jitter_<source>_ps`` line a source. The TDC step
and the shortest pulse come from ``--tdc-step-ps`` and ``--shortest-pulse-ps``, or else from the tdc and
capture benches' figures for the corner in ``CORNER_INPUTS`` (5.19, 6.70 and 4.86 ps, 136, 189 and
103 ps at tt, slow and fast). Every deck runs through ``hull_chime/spice.py``, which fails a run on a
non-zero exit, an error line in the log or a missing output, and sets no time limit.

One corner takes 46 to 51 minutes of one core, which is more than the model bench may take, so the
estimate is kept out of CI and the row jitter has no figure there. ``make jitter`` runs it at tt, slow
and fast with the configuration ``benches/jitter/jitter.toml``, which adds this one bench to the
project's configuration and is not among those that CI signs off. ``make -j2 jitter`` runs two corners at
once. Each corner's report is copied to ``build/jitter/CORNER.log``, and ``python3 -m hull_chime.jitter
--table build/jitter`` writes the table by source and corner to ``build/jitter/by_source.txt``.

Results
-------

All figures here are estimates on the schematic, made by ``python3 -m hull_chime.jitter`` as a command bench
at one corner. The present netlists were run at tt, slow and fast with ``make jitter``'s runs (``signoff sim
benches/jitter/jitter.toml jitter --corner CORNER --out build/jitter/CORNER``), with the TDC steps and shortest
pulses of ``CORNER_INPUTS``. The jitter lines are those of ``build/jitter/by_source.txt``.

======================================= ========= ========= =========
Figure                                  tt        slow      fast
======================================= ========= ========= =========
lock code (band, fine)                  14, 129   29, 201   4, 199
frequency at the lock code (GHz)        3.203     3.203     3.202
fine step near the lock code (MHz)      0.891     0.544     1.363
Gamma_rms, stages 1, 2, 3               0.970,    0.877,    1.075,
                                        0.950,    0.867,    1.077,
                                        0.940     0.872     1.028
df/dV at IB_DCO (GHz/V)                 -0.015    -0.025    -0.013
df/dV at VSW (GHz/V)                    -0.990    -1.226    -0.759
df/dV at the unit current line (GHz/V)  2.683     2.740     2.922
df/dV at nd, the tail line (GHz/V)      1.261     1.550     -0.766
df/dV at vg, the servo output (GHz/V)   -0.940    -0.688    -1.656
jitter, DCO ring (ps)                   8.44      8.09      10.08
jitter, DCO bias current (ps)           0.09      0.17      0.06
jitter, DCO swing reference (ps)        1.53      2.19      1.00
jitter, DCO unit current line (ps)      3.78      5.12      3.12
jitter, DCO tail and fine DAC (ps)      1.73      2.62      0.83
jitter, DCO swing servo (ps)            9.60      8.50      15.68
jitter, DCO fine step (ps)              0.67      0.41      1.02
jitter, TDC quantisation (ps)           0.36      0.47      0.34
jitter, TDC pump and sampling (ps)      0.15      0.14      0.15
jitter, reference (ps)                  0.12      0.12      0.12
jitter, total (ps)                      13.55     13.27     18.98
CPU time of the run (minutes)           50.8      49.3      45.9
======================================= ========= ========= =========

Every corner is over the specification's 12 ps, and fast by the most. At fast the estimate's search ends
in band 4 at fine code 199, where the fine step is 1.36 MHz, and the servo output moves the frequency by
-1.66 GHz/V against -0.94 at tt, so the servo alone gives 15.7 ps. At slow the unit current line and the
tail line weigh more than at tt, and the ring and servo a little less. Note that the estimate finds its
own lock code by successive approximation (the highest band whose mid-code frequency is at most 3.2 GHz),
so at slow and fast it runs at a different band and code from the model bench (30, 78 and 5, 79).

The earlier runs below were made at tt only (TDC step 5.00 ps and shortest pulse 125 ps), the first on
the DCO of the first cut, whose frequency follows the tail current over a swing that a servo sets with the
whole pMOS load, and the second on the rebuilt DCO with switched rppd loads, before its 16:1 fine fold.

======================================= ================= =================
Figure                                  first-cut DCO     rebuilt DCO
======================================= ================= =================
lock code (band, fine)                  17, 151           14, 158
frequency at the lock code (GHz)        3.178             3.203
fine step near the lock code (MHz)      0.465             0.790
Gamma_rms, stages 1, 2, 3               0.84, 0.82, 0.82  0.97, 0.95, 0.937
Gamma_dc, stages 1, 2, 3                -0.011, -0.010,   -0.011, -0.008,
                                        -0.008            -0.0061
q_max of a stage pair (fC)              18.3              13.1
df/dV at IB_DCO (GHz/V)                 15.09             -0.015
df/dV at VSW (GHz/V)                    7.12              -0.988
df/dV at the unit current line (GHz/V)  (no such node)    2.685
df/dV at nd, the tail line (GHz/V)      19.45             1.262
df/dV at vg, the servo output (GHz/V)   -15.59            -0.940
pump current (uA), plate (pF)           292, 0.995        292, 0.995
jitter, DCO ring (ps)                   8.84              8.44
jitter, DCO bias current (ps)           75.76             0.09
jitter, DCO swing reference (ps)        11.09             1.52
jitter, DCO unit current line (ps)      (no such node)    3.78
jitter, DCO tail and fine DAC (ps)      26.37             1.73
jitter, DCO swing servo (ps)            92.46             9.59
jitter, DCO fine step (ps)              0.35              0.59
jitter, TDC quantisation (ps)           0.35              0.35
jitter, TDC pump and sampling (ps)      0.15              0.15
jitter, reference (ps)                  0.12              0.12
jitter, total (ps)                      123.2             13.5
CPU time of the run (minutes)           23.7              46.2
======================================= ================= =================

The first cut misses the specification's 12 ps by a factor of ten, and the rebuilt DCO was made for that
reason. The rebuilt DCO comes to 13.5 ps at tt, still over 12 ps, with the swing servo (9.6 ps) and the
ring's own devices (8.4 ps) ahead of everything else (see Design failures, under Jitter estimate). On the first cut, the sensitivity to VSW of 7.1 GHz/V and its
11 ps agree with the design review's own estimate for the swing reference (CR-2), which we take as a check
of the control-path method. The fine step here comes from the search window between 2 and 8 ns, which still
reads a little fast, so the dco bench's figure is the one to hold against its 0.7 MHz limit.

Limits of the estimate
----------------------

- A device that injects into two stage pairs is added in power, not in amplitude.
- The entry-node rule places each control-path device at one node. It is exact for a device whose noise
  enters at that node and an approximation for one that enters between two of them.
- Kicks are 3 to 5 % of the pair's peak charge and were not repeated at another size to check linearity.
- The lock code is found from a window that can still read about 1 % fast, so the kicks may run a little
  below 3.2 GHz (3.178 GHz on the first cut at tt).
- Comparator noise and the pump reference's switched noise are not included.
