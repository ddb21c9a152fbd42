Loop filter
===========

The loop filter turns each reference cycle's phase measurement into the DCO fine code. It is
clocked by REF at 100 MHz and takes CODE and COUNT from the input registers of the logic
(``phase_sampler``), which sample them on the rising REF edge after the SAR's DONE. The filter
works on that sample in the following cycle and registers FINE at the end of it.

Latency
-------

The loop has two reference cycles of latency. The measurement of REF edge k is sampled at edge
k + 1, and the FINE that it sets is registered at edge k + 2, so it first moves the phase measured
at edge k + 3. The sampled loop is then

.. code-block:: text

   open loop  L(z) = (Kp + Ki / (1 - 1/z)) * z^-3 / (1 - 1/z)
   Kp = alpha * K_DCO * T        Ki = rho * K_DCO * T        T = 10 ns

where z^-3 holds the two cycles of latency and the cycle of the DCO's own integration. The logic
testbench checks the latency: with zero phase error a code step sampled at one edge leaves FINE
unchanged at the next edge and moves it at the edge after.

We design for a damping factor of 1.2 and a natural frequency of 0.53 MHz, which is what two
cycles of latency need to keep the bandwidth inside 1.6 to 2.4 MHz over the budget's loop-gain
factors of 0.88 to 1.14:

.. code-block:: text

   wn * T = 2 * pi * 0.53 MHz * 10 ns = 0.033301
   Kp = 2 * zeta * wn * T = 0.079922
   Ki = (wn * T)^2        = 0.0011089

At K_DCO = 0.43 MHz per code this is alpha = 4758/256 (18.59 codes per cycle) and rho = 66/256
(0.258). The gain calibration divides Kp and Ki by the measured K_DCO in the same way. The sampled
loop gives 1.905 MHz and 1.07 dB of peaking, and 1.65 to 2.23 MHz with at most 1.17 dB over the
loop-gain factors of 0.88 to 1.14. A phase step settles within 5 % in 111 cycles (1.11 us) and
within 2 % in 164 cycles (1.64 us).

Operation
---------

The DCO phase at reference edge k, in DCO cycles and modulo 64, is

.. code-block:: text

   C[k]   = 2 * R - D  (mod 64)      R = COUNT[5:1], D = COUNT[0]
   phi[k] = C[k] - g * CODE[k]
   e[k]   = R_acc[k] - phi[k]        wrapped into -32 .. +32 cycles
   R_acc[k+1] = R_acc[k] + N

The count is converted in ``phase_sampler`` (``count_cycles``), so a change of the capture encoding
touches one line. A DCO that is late gives a positive e, and a positive e raises FINE, which
raises the frequency when K_DCO is positive.

The PI filter works in fine-code units:

.. code-block:: text

   I[k]      = I[k-1] + rho * e[k]
   FINE_F[k] = I[k] + alpha * e[k]     (four fractional bits, clamped to 0 .. 255)

The integrator stores rho * e in code units, so a change of rho, as at the gear change, alters
only later increments. The wide gear doubles alpha and quadruples rho. The integrator holds while
the code sits at a rail and the error pushes it further, and it is itself clamped to the code
range, so it never winds up. A first-order sigma-delta at the reference rate adds the carry of
the four fractional bits to the 8-bit FINE, so the mean of FINE equals FINE_F.

The filter sees the error limited to plus or minus 8 cycles with 10 fractional bits. A larger
error drives the code to a rail in any case, and the smaller operands keep the two multipliers
short. The path from the input registers through the phase, both products and the sigma-delta to
FINE must close in one reference period.

Closing the loop
----------------

While ``run`` is low the filter drives ``initial_fine``. At the first rising edge with ``run`` high
the accumulator is loaded with C - target, so the first error is g * CODE - target, and the
integrator starts from ``initial_fine``. FINE shows ``initial_fine`` until that edge registers the
first update, so the DCO never sees a stale code. With the target at 0.5 + 50 ps / T_dco (0.66
at 3.2 GHz) the first error is a fraction of a cycle whatever the count, and e = 0 puts the
gated DCO edge in the middle of the TDC window.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Format
     - Meaning
   * - ref_clock, reset_n
     - 1, 1
     -
     - REF, and the asynchronous reset, active low
   * - run
     - 1
     -
     - loop closed while high
   * - wide_gear
     - 1
     -
     - alpha times 2 and rho times 4
   * - code_sample, cycles_sample
     - 7, 6
     - unsigned
     - CODE and C of the reference edge before
   * - divide_ratio
     - 6
     - unsigned
     - N, 24 to 32
   * - tdc_gain
     - 16
     - UQ0.16
     - g, TDC step in DCO periods (986 for 4.7 ps at 3.2 GHz)
   * - alpha
     - 15
     - UQ7.8
     - proportional gain, codes per cycle
   * - rho
     - 11
     - UQ3.8
     - integral gain, codes per cycle per cycle
   * - target_fraction
     - 12
     - UQ0.12
     - g * CODE at which e = 0
   * - initial_fine
     - 8
     - unsigned
     - code driven while open, and the integrator's start
   * - fine
     - 8
     - unsigned
     - DCO fine code, changes on the rising edge
   * - phase_error
     - 18
     - signed Q6.12
     - e of the last sample
   * - saturated_high, saturated_low
     - 1, 1
     -
     - the last update was clamped at 255 or 0

The widths of tdc_gain, the phase, alpha, rho and the integrator's fraction are parameters
(``TDC_GAIN_FRAC``, ``PHASE_FRAC``, ``ALPHA_WIDTH``, ``ALPHA_FRAC``, ``RHO_WIDTH``, ``RHO_FRAC``,
``INTEGRATOR_FRAC``).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Reset
     - Contents
   * - closed
     - 0
     - the accumulator has been loaded
   * - reference_phase
     - 0
     - R_acc, Q6.12 modulo 64
   * - integrator
     - 0 (initial_fine used while open)
     - I, signed Q9.16 codes
   * - residue
     - 0
     - sigma-delta remainder, four bits
   * - fine_register
     - 0 (initial_fine shown while open)
     - output code
   * - phase_error
     - 0
     - e of the last sample
   * - saturated_high, saturated_low
     - 0
     - clamp flags of the last update

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Value
   * - tests/test_loop_filter_rtl.py, sampled-loop model
     - bandwidth, peaking
     - 1.905 MHz, 1.07 dB
   * - tests/rtl/loop_filter_tb.sv (Icarus)
     - checks passed
     - 16 of 16
   * - tests/rtl/loop_filter_tb.sv, RTL against the sampled model with two cycles of latency
     - worst difference over 200 cycles
     - 0.013 cycle
   * - tests/rtl/loop_filter_tb.sv, lock from 0.2 cycle
     - rms error, cycles 88 to 119
     - 4.1 ps
   * - benches/dev/loop_behavioural.sp (ngspice 45, d_cosim through loop_cosim, behavioural DCO,
       TDC and counter), alpha 4758, rho 66
     - lock error, rms over the last 32 REF cycles of 1.2 us, from 62.5 ps
     - 5.4 ps (mean -5.3 ps)
   * - the same deck as committed, alpha 5388, rho 85
     - the same
     - 3.5 ps (mean -3.1 ps)
   * - benches/dev/loop_behavioural.sp
     - wall time
     - 4 s

Both testbench figures come from behavioural models in Icarus and the deck figures from a
behavioural loop in ngspice. The behavioural lock error is measured on the DCO phase against the
target, so it contains the TDC's quantisation. At 1.2 us the loop designed for 0.53 MHz sits one
to two TDC steps (4.7 ps each) from the target and is still closing, so most of the figure is
that static offset. The committed development deck still carries the gains of the earlier
one-cycle design.
