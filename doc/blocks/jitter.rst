Jitter estimate
===============

Every figure on this page is an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so we never simulate random jitter. We measure how the ring's phase responds to charge, take
each device's noise from ``.noise`` with the ring frozen at points of its cycle, and put the two together with
Hajimiri's model of phase noise and the loop's own transfer functions. The code is ``hull_chime/jitter.py``
and the decks are in ``benches/jitter/``.

The estimate comes in two forms that share every formula below. The model bench runs a cut estimate at
every corner, at the lock code, K_DCO and TDC step that it has just measured and through the loop model
it has just built, and prints ``jitter_ps`` with one ``jitter_<source>_ps`` a source. ``make jitter``
runs the full estimate, which finds its own code and takes about three times the simulation. The full
estimate stays outside CI and serves as the reference for the cut.

Impulse sensitivity of the ring
-------------------------------

We kick a stage pair with a current source from its n node into its p node. Each kick carries 0.6 fC
(100 uA for 4 ps with 2 ps edges), about 5 % of the charge that moves the pair by its peak, so the ring
stays linear. A 1 Mohm resistor across the pair is the source's impedance. The first kick comes 20 ns
after the start. The first DCO's swing servo needed that long to settle to about 0.1 %, and the start
stays there for the present DCO, whose bias settles well within it.

In the cut estimate (``kicks.sp``) one transient kicks inner pair 1 and the output pair in turn, one
kick every 8 + 1/40 periods, 20 kicks on each. A pair is then kicked every 16 + 1/20 periods, so its 20
kicks step once through the cycle. The output pair carries the CML-to-CMOS load and is measured on its
own. Pair 2 is drawn like pair 1 and takes its ISF, read later by the delay from pair 1's crossing to
pair 2's (about 0.17 of a cycle), which the same run gives before the first kick. The full estimate
(``isf.sp``) kicks each of the three pairs in a transient of its own, 40 kicks every 8 + 1/40 periods.

For each kick we fit a line with a common period and a small quadratic drift to the four rising crossings of
OUTP - OUTN before it and to four crossings starting three after it. The step between the two gives the edge
shift, and the phase per charge is

    g(theta) = -2 pi * shift / (T * q)

A positive g means that a positive charge into the p node advances the edges. A Fourier series of eight
harmonics is fitted to the points of each pair. Every second kick of the full estimate's pair 1 run at
tt gives Gamma_rms within 0.5 % of all 40 kicks and Gamma_dc within 4 % with eight harmonics, where six
or four are up to 47 % off in Gamma_dc. Gamma is g times q_max, the charge that moves the pair by its
peak differential voltage, which we take from the voltage step that each kick causes against the same
span one period earlier. Only g enters the phase noise, so the choice of
q_max changes the quoted Gamma and nothing else.

Where the fit window starts
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A kick leaves the ring's amplitude (and, on the first DCO, its swing servo) off the settled state, and the
edges go on moving until it recovers. If the fit read the edges too early it would miss part of the phase that the
kick leaves. ``kicks.sp`` was run once at tt (band 14, fine 117) with the kicks 64 + 1/10 periods apart,
10 kicks alternating between pair 1 and the output pair, and every kick was fitted with the window
starting 1 to 48 crossings after it. The table gives the change of the shift against a start three crossings after
the kick. The shifts themselves are 2.55 ps rms.

=================================== ====================== ======================
Crossings between kick and window   rms change (fs)        largest change (%)
=================================== ====================== ======================
1                                   19.7                   2.3
2                                   2.3                    0.24
3                                   0 (reference)          0
4                                   0.6                    0.05
6                                   1.1                    0.22
8                                   1.3                    0.17
12                                  2.1                    0.19
16                                  2.7                    0.21
24                                  2.9                    0.48
48                                  12.4                   2.6
=================================== ====================== ======================

The shift is complete from the second crossing after a kick and holds to about 0.2 % for another 14
cycles, so the servo of that DCO added no slow tail that this window misses. From about 24 crossings on, the read
wanders with the ring's own drift, which is largest for the first kick at 20 ns. The window therefore
stays at four crossings starting three after the kick, which leaves one crossing of margin and lets the
kicks come 8 + 1/40 periods apart.

Device noise with the ring frozen
---------------------------------

``ring_noise.sp`` holds the six ring nodes with voltage sources at their values at one of 12 points of an
unperturbed cycle, and runs ``.noise`` with current-controlled sources that turn each pair's differential
short-circuit current (i_p - i_n) into the output. A kick from n into p is the same as a floating current of
half that difference, so the floating current's spectrum is a quarter of the output. The same deck also
runs ``.noise`` at the DCO's control nodes. We hold the nodes with sources rather than through large
resistors, because a held node gives the short-circuit current directly, which is what the ISF asks for,
and the ring's own gain can't pull it away from the chosen point. The cycle comes from the run before the
first kick in the full estimate, and from a kick-free run of the same length in the cut estimate.

The corner's header selects KLU for every run, and KLU stops ``.noise`` with an error, so the two noise
decks set ``.option sparse``. The transients keep KLU.

The devices are split by the netlist. A device that touches a ring node, a pair's emitter node, or a node
that hangs from a ring node through an rppd is a ring device. Its white level W and flicker coefficient F
(S = W + F / f) are fitted at each point, and with S_phi the single-sided phase noise

    S_phi(f) = <g^2 W / 4> / (2 pi f)^2 + <g s sqrt(F / 4)>^2 / (f (2 pi f)^2)

summed over the three pairs. The averages run over the cycle. The sign s is fixed by the side for a load or
a collector. For a tail it follows the pair's input, because the tail's current leaves from whichever side is
on. Without it the tail's flicker would not convert at all.

Control nodes
-------------

Every other device reaches the ring through the DCO's control nodes: the bias current IB_DCO, the swing
reference VSW, the unit current line (``ng``), the tail line (``nd``) and the fine shares' gate drive
(``vg``). Of these the ring itself answers only to ``nd`` (the tails) and ``vg`` (the fine shares), so a
device's frequency noise is

    S_f = k_nd^2 S_nd + k_vg^2 S_vg + 2 k_nd k_vg Re(S_nd,vg)

with k the ring's df/dV at each of the two and S the device's noise voltage there, averaged over the 12
points. ``ring_noise.sp`` gives the cross-spectrum from one more ``.noise`` output, the sum of the two
nodes, as Re(S_nd,vg) = (S_sum - S_nd - S_vg) / 2. The cross term matters for the fine DAC, whose current
drives ``vg`` through the diode and rppd and reaches ``nd`` through the tail trim, both raising the
frequency.
Its phase noise is then S_f / f^2.

Each device is reported under one control node, the one where its current enters. We follow its current
from drain and source (collector and emitter, a resistor's two ends) through the channels it can flow in,
and where it turns into a gate voltage on to the channels that gate drives, and stop at the first control
node. For example, a band DAC device (``xmb4``) has its gate on ``ng``, but its drain current goes to
``sum`` and is folded onto ``nd``, so it is reported under "tail and fine DAC", while a fine DAC device
(``xmf7``) sinks its current from ``vg`` and is reported under "fine share drive". The former rule took the
first node that carried 1 % of a device's largest contribution, and counted only what that node's
sensitivity gave. It put three DAC devices on ``ng``, where they show almost nothing, and counted the
other fine DAC devices at ``vg`` alone. A device whose walk reaches no control node (the CML-to-CMOS stage
and its bias outputs) is reported where its voltage noise times that node's df/dV is largest. The node
names are the one part of the method that follows the DCO's netlist, and they sit in ``CONTROL_NODES``.

df/dV at a node is the change of frequency per change of the node's voltage when a small DC current is
injected there, with everything downstream free to follow. The full estimate (``sensitivity.sp``) runs
ten transients, each from an operating point with the current in one direction at one node, and takes
k_nd and k_vg from its own df/dV at those two. The cut estimate (``sensitivity_steps.sp``) runs one
transient that steps a current into ``nd`` and then into ``vg``, up and down, each held for 25 ns, and
reads k_nd and k_vg from the four windows, the frequency over the last 5 ns against each node's mean
voltage over the same cycles. Each window waits 20 ns, four thermal time constants of the ring's HBTs
(about 5 ns), because a step moves their temperature as well. The same deck runs an operating point with
every node pushed up and down, which gives each node's DC transfer onto ``nd`` and ``vg``, and so its
df/dV for the report. Stepping every node in turn would not work in a short run, because VSW settles
with 25 ns (and the first DCO's servo took 15 to 20 ns).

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
``LoopModel.closed_loop``. The jitter is sqrt(integral of S_phi) / (2 pi f0) from 10 kHz to 50 MHz, by
source and as the root sum of squares. In the model bench the loop is the model that the bench has just
built, the fine step is its local K_DCO over 16 codes and the TDC step is its own measured step. The full
estimate builds its loop with ``design_model`` from the fine step of its own search and the TDC step in
``CORNER_INPUTS``. Both take the shortest pulse from ``CORNER_INPUTS`` (136, 189 and 103 ps at tt, slow and
fast, from the capture bench).

Running the estimate
--------------------

In the model bench the estimate is four jobs in the bench's pool (``LOCK_CODE_JOBS`` in
``hull_chime/bench_model.py``), each called with the bench's simulator, band and fine code:

=================== ======================================================================= ======================
Job                 Runs                                                                    Folder
=================== ======================================================================= ======================
``kick_job``        one transient of 40 kicks, 123 ns at 1.5 ps steps                       ``jitter_kicks``
``noise_job``       a kick-free transient to 21 ns for the cycle, then 12 ``.noise`` points ``jitter_noise``
``sensitivity_job`` ten operating points and one stepped transient of 100 ns at 3 ps steps  ``jitter_sensitivity``
``pump_job``        the pump's operating point, ``.noise`` and a small-signal run           ``jitter_pump``
=================== ======================================================================= ======================

The pool runs three ngspice processes at once, one thread each. The TDC sweep starts beside the DCO
search. As soon as the search has the lock code, the kick run and the rest of the DCO runs (K_DCO and
the band ends) start, and the other jobs follow as workers free up. The kick run is the longest job and
sets the bench's wall time.

When every run is done, the hook ``hull_chime.jitter:model_jitter`` reads the four
folders and gives ``jitter_ps``, one ``jitter_<source>_ps`` a source, Gamma_rms and Gamma_dc of the inner
and output pairs (``isf_gamma_*``), df/dV at every control node (``dfdv_*_ghz_per_v``) and the largest
frequency drift within a stepped window as a fraction of its step (``dfdv_window_drift``). A run that
fails, or a file that is missing or can't be read, leaves every jitter figure out with an error line, so
the row jitter fails while the bench's other rows keep their figures. Another lock-code run is added by
one more entry in ``LOCK_CODE_JOBS``, and a job that returns a dict adds those figures to the bench's.

``make jitter`` runs the full estimate at tt, slow and fast with the configuration
``benches/jitter/jitter.toml``, which adds this one bench to the project's configuration and is not among
those that CI signs off. It took 46 to 51 minutes of one core a corner with the default solver, and 36
minutes at tt with KLU for its transients. ``make -j2 jitter`` runs two corners at once. Each corner's
report is copied to ``build/jitter/CORNER.log``, and ``python3 -m hull_chime.jitter --table build/jitter``
writes the table by source and corner to ``build/jitter/by_source.txt``. Every deck runs through
``hull_chime/spice.py``, which fails a run on a non-zero exit, an error line in the log or a missing
output, and sets no time limit.

Results
-------

Every figure here is an estimate on the schematic.

The DCO with the feed-forward fine drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench in CI on a clean clone of commit 5c37b22 (``signoff run``, schematic, the 11-unit load
base) gave the figures below. The DCO's fine shares are driven straight from the fine DAC, so ``vg`` is the shares' gate drive
and no longer a servo's output. The subsections after this one are of the first rebuilt DCO, with its
swing servo, and are kept for comparison. The full estimate was not run on the present DCO.

================================== ================= ================= =================
Figure                             tt                slow              fast
================================== ================= ================= =================
lock code (band, fine)             14, 84            29, 123           4, 150
K_DCO over 16 codes (MHz per code) 1.033             0.495             1.925
TDC step (ps)                      5.17              5.14              5.36
loop bandwidth (MHz)               2.18              1.76              1.83
Gamma_rms, inner and output pair   0.943, 0.914      0.857, 0.840      1.092, 1.025
df/dV at IB_DCO (GHz/V)            -0.014            -0.018            -0.015
df/dV at VSW (GHz/V)               -1.009            -0.970            -1.310
df/dV at ng (GHz/V)                2.060             1.803             2.899
df/dV at nd (GHz/V)                0.338             0.487             -0.500
df/dV at vg (GHz/V)                -0.673            -0.415            -1.087
drift within a stepped window (%)  0.05              0.09              0.23
jitter, DCO ring (ps)              4.67              4.89              5.75
jitter, DCO bias current (ps)      0.08              0.11              0.09
jitter, DCO swing reference (ps)   1.14              1.37              1.44
jitter, DCO unit current line (ps) 2.48              3.20              2.99
jitter, DCO tail and fine DAC (ps) 0.86              1.48              1.12
jitter, DCO fine share drive (ps)  0.59              0.45              0.98
jitter, DCO fine step (ps)         0.78              0.37              1.44
jitter, TDC quantisation (ps)      0.38              0.34              0.36
jitter, TDC pump and sampling (ps) 0.16              0.14              0.15
jitter, reference (ps)             0.13              0.12              0.12
jitter, total (ps)                 5.58              6.23              6.97
================================== ================= ================= =================

Against the first rebuilt DCO the ring term fell from 9.3 to 10.0 ps to 4.7 to 5.8 ps, with twice the
charge swung, two-emitter HBTs, degenerated tails and shares of 7.5 times the area. The servo's 7.5 to
10.5 ps is gone: the shares' drive gives 0.5 to 1.0 ps, because a wide diode and an rppd set ``vg`` at
low impedance and nothing multiplies a small device's noise onto it. The unit current line now leads
the control-node terms, and it is not filtered.

The cut against the full estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full estimate was run once at tt on the first rebuilt DCO's netlists (``signoff sim benches/jitter/jitter.toml
jitter --corner tt``, before the cross-spectrum and the new naming rule were added, so its own report
still uses the 1 % rule). Its search ended at band 13, fine 239, where the model bench locks at band 14,
fine 117. The cut's four jobs were then run at band 13, fine 239 with the same header and cells, and both
were combined through the same loop (fine step 0.863 MHz from the full's search, TDC step 5.19 ps).

======================================== ===================== =====================
Figure                                   full                  cut
======================================== ===================== =====================
frequency at the code (GHz)              3.2026                3.2009
Gamma_rms, pairs 1, 2, 3                 0.991, 0.965, 0.939   0.991, 0.991, 0.937
Gamma_dc, pairs 1, 2, 3                  -0.0108, -0.0086,     -0.0098, -0.0098,
                                         -0.0170               -0.0085
df/dV at IB_DCO (GHz/V)                  -0.021                -0.019
df/dV at VSW (GHz/V)                     -1.094                -1.092
df/dV at ng (GHz/V)                      3.034                 3.019
df/dV at nd (GHz/V)                      1.055                 1.052
df/dV at vg (GHz/V)                      -1.060                -0.959
jitter, DCO ring (ps)                    9.03                  9.13
jitter, DCO bias current (ps)            0.12                  0.15
jitter, DCO swing reference (ps)         1.69                  1.52
jitter, DCO unit current line (ps)       4.27                  4.27
jitter, DCO tail and fine DAC (ps)       1.44                  1.86
jitter, DCO swing servo (ps)             12.14                 10.93
jitter, DCO fine step (ps)               0.64                  0.64
jitter, TDC quantisation (ps)            0.36                  0.36
jitter, TDC pump and sampling (ps)       0.15                  0.15
jitter, reference (ps)                   0.12                  0.12
jitter, total (ps)                       15.89                 15.08
time of one core (minutes)               36                    13.4
======================================== ===================== =====================

Gamma_rms agrees within 2.7 % (pair 2, which the cut takes from pair 1) and the ring term within 0.10 ps.
Taking pair 1's ISF for pair 2 without the stage delay gave a ring term 0.74 ps high, because the noise of
each pair is taken at the same points of the cycle and must meet its own stage's sensitivity. Gamma_dc
differs by up to a factor of two on the output pair, but it hardly moves the ring term, which follows the
correlation of the ISF with the cyclostationary noise rather than its mean.

The control terms differ for two reasons. The fine DAC now counts through ``nd`` and ``vg`` together
(1.86 against 1.44 ps), and the cut reads the ring's df/dV at ``vg`` as -0.959 GHz/V against the full's
-1.060, which takes the servo term from 12.1 to 10.9 ps. In the cut's transient the local slope stays
between -0.93 and -0.96 GHz/V over the whole excursion of about 30 mV either way, while the full pairs
the operating point's voltage with the running ring's frequency. With the full's slopes at ``nd`` and
``vg`` the cut gives 12.08 ps for the servo and 16.04 ps in all. The full estimate's 12 noise points
were also rerun with the present ``ring_noise.sp`` and combined the present way, which gives 15.98 ps
(servo 12.07, unit current line 4.59, tail and fine DAC 1.94 ps), so the difference in the total is the
slope at ``vg``. The times are for a machine that was shared with other runs. The full estimate took 46
to 51 minutes a corner on the default solver before the header chose KLU for its transients.

The model bench at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each corner was run once with ``signoff sim signoff/hull_chime.toml model --corner CORNER --samples 0``
(schematic, one corner at a time on a machine shared with other runs). The figures are the bench's own,
at the lock code, K_DCO and TDC step it measured and through the loop model it built. These runs were made
before the model bench took the DCO's measured fine step into its loop. Since then the estimate is shaped by
the loop with the measured fine step, which at tt gives 13.66 ps in place of 12.92 (``make model`` on the
merged change, ring devices 9.26 ps and swing servo 8.66 ps); slow and fast were not run again that way
outside CI.

================================== ================= ================= =================
Figure                             tt                slow              fast
================================== ================= ================= =================
lock code (band, fine)             14, 117           29, 183           5, 82
frequency at the lock code (GHz)   3.1996            3.2000            3.2004
K_DCO over 16 codes (MHz per code) 0.895             0.551             1.348
TDC step (ps)                      5.18              5.14              5.36
loop bandwidth (MHz)               1.90              1.78              1.83
Gamma_rms, inner and output pair   0.998, 0.942      0.893, 0.865      1.130, 1.043
Gamma_dc, inner and output pair    -0.0090, -0.0092  -0.0067, -0.0061  -0.0192, -0.0093
df/dV at IB_DCO (GHz/V)            -0.017            -0.025            -0.008
df/dV at VSW (GHz/V)               -1.038            -1.258            -0.550
df/dV at ng (GHz/V)                2.754             2.762             2.187
df/dV at nd (GHz/V)                1.465             1.655             -0.114
df/dV at vg (GHz/V)                -0.822            -0.562            -1.204
drift within a stepped window (%)  1.1               1.7               2.2
jitter, DCO ring (ps)              8.69              8.49              9.76
jitter, DCO bias current (ps)      0.13              0.20              0.09
jitter, DCO swing reference (ps)   1.44              2.01              0.74
jitter, DCO unit current line (ps) 3.91              5.41              2.38
jitter, DCO tail and fine DAC (ps) 2.26              3.04              1.15
jitter, DCO swing servo (ps)       8.26              7.08              10.25
jitter, DCO fine step (ps)         0.67              0.41              1.00
jitter, TDC quantisation (ps)      0.36              0.35              0.37
jitter, TDC pump and sampling (ps) 0.15              0.14              0.15
jitter, reference (ps)             0.12              0.12              0.12
jitter, total (ps)                 12.92             12.85             14.46
wall time of the bench (minutes)   14.8              13.6              16.6
time of all cores (minutes)        30.3              31.2              34.9
================================== ================= ================= =================

The row stays unmet at every corner, as expected before the DCO's repair, and fast is worst at 14.5 ps.
The swing servo and the ring's own devices lead everywhere, and the unit current line and the tail and
fine DAC come next. At fast the servo's share grows with df/dV at ``vg`` (-1.20 GHz/V), while the tails
hardly move the ring (-0.11 GHz/V at ``nd``), so the lines upstream of ``nd`` weigh less than at tt. At tt the
bench's lock code (band 14, fine 117) gives 12.9 ps where the full estimate's code (band 13, fine 239)
gave 15.1 ps in the cut, largely because the ring's df/dV at ``vg`` falls from -0.96 to -0.82 GHz/V at the
lower fine code. The wall times include the DCO search, the TDC sweep and the cold start in Icarus. They
were taken with the machine shared with other runs (a load of about 7 on 8 cores), where the kick run
alone took 9 to 12 minutes against 7.4 minutes in a quieter moment, so the bench took 14 to 17 minutes
there rather than about 10. The jitter runs took 13.4 minutes of one core at tt (band 13, fine 239) on
their own (kicks 7.4, noise 2.5, stepped sensitivities 3.5 and the pump under 0.1), and 21 minutes
inside the bench at tt.

Earlier full estimates
~~~~~~~~~~~~~~~~~~~~~~

The full estimate was run at every corner on the netlists before the pump reference change, with the
1 % rule and the TDC steps and shortest pulses of ``CORNER_INPUTS`` (``make jitter``, default solver).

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
- Noise that reaches the ring outside ``nd`` and ``vg`` is not counted: the level shifters acting on the
  load switches' gates, and IB_CML acting on the CML-to-CMOS stage's input.
- The cut takes pair 2's ISF from pair 1. At tt this put its Gamma_rms 2.7 % above the full estimate's.
- The stepped windows of the cut wait four thermal time constants, so about 2 % of the HBTs' self-heating
  is still missing from df/dV at ``nd`` and ``vg``.
- Kicks are 3 to 5 % of the pair's peak charge and were not repeated at another size to check linearity.
- The full estimate finds its code from a window that can still read about 1 % fast, so its kicks may
  run a little below 3.2 GHz (3.178 GHz on the first cut at tt).
- Comparator noise and the pump reference's switched noise are not included.
