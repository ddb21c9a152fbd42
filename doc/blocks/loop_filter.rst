Loop filter
===========

The loop filter turns each reference cycle's phase measurement into the DCO fine code. It is
clocked by REF at 100 MHz. CODE and COUNT are sampled on the falling REF edge, when the SAR
has finished, and BAND and FINE change on the next rising edge, so the loop has exactly one
reference cycle of latency on top of the DCO's own integration.

Operation
---------

The phase of the DCO at reference edge k, in DCO cycles and modulo 64, is

.. code-block:: text

   C[k]   = 2 * R - D  (mod 64)      R = COUNT[5:1], D = COUNT[0]
   phi[k] = C[k] - g * CODE[k]
   e[k]   = R_acc[k] - phi[k]        wrapped into -32 .. +32 cycles
   R_acc[k+1] = R_acc[k] + N

The count formula sits in one function (``count_cycles``), so a change of the capture
encoding touches one line. A DCO that is late gives a positive e, and a positive e raises
FINE, which raises the frequency when K_DCO is positive.

The PI filter works in fine-code units:

.. code-block:: text

   I[k]      = I[k-1] + rho * e[k]
   FINE_F[k] = I[k] + alpha * e[k]     (four fractional bits, clamped to 0 .. 255)

The integrator stores rho * e in code units, so a later change of rho alters only later
increments. It holds while the code sits at a rail and the error pushes it further, and it
is itself clamped to the code range, so it never winds up. A first-order sigma-delta at the
reference rate adds the carry of the four fractional bits to the 8-bit FINE, so the mean of
FINE equals FINE_F.

The filter sees the error limited to plus or minus 8 cycles with 10 fractional bits. A larger
error drives the code to a rail in any case, and the smaller operands keep the two
multipliers inside the half-cycle path from the falling-edge registers.

Closing the loop
----------------

Until the first sample after reset the outputs show the preset band and fine code, and the
integrator starts from the preset fine code. At the first rising edge after a sample the
accumulator is loaded with C - target, so the first error is g * CODE - target. With the
target at 0.5 + 50 ps / T_dco (0.66 at 3.2 GHz) this is a fraction of a cycle whatever the
count, and e = 0 puts the gated DCO edge in the middle of the TDC window.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Format
     - Meaning
   * - ref_clock
     - 1
     -
     - REF, 100 MHz
   * - reset_n
     - 1
     -
     - asynchronous reset, active low
   * - code
     - 7
     - unsigned
     - SAR code, sampled on the falling edge
   * - count
     - 6
     - COUNT0 = D, COUNT5..1 = R
     - captured count, sampled on the falling edge
   * - divide_ratio
     - 6
     - unsigned
     - N, 24 to 32
   * - tdc_step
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
   * - preset_band, preset_fine
     - 5, 8
     - unsigned
     - codes from reset until the loop closes
   * - band, fine
     - 5, 8
     - unsigned
     - DCO codes, change on the rising edge
   * - phase_error
     - 18
     - signed Q6.12
     - e, for monitoring

The widths of tdc_step, the phase, alpha, rho and the integrator's fraction are parameters
(``TDC_STEP_FRAC``, ``PHASE_FRAC``, ``ALPHA_WIDTH``, ``ALPHA_FRAC``, ``RHO_WIDTH``, ``RHO_FRAC``,
``INTEGRATOR_FRAC``).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Clock edge
     - Reset
     - Contents
   * - code_sample, count_sample
     - falling
     - 0
     - CODE and COUNT of the present cycle
   * - sample_valid
     - falling
     - 0
     - a sample has been taken since reset
   * - closed
     - rising
     - 0
     - the accumulator has been loaded
   * - reference_phase
     - rising
     - 0
     - R_acc, Q6.12 modulo 64
   * - integrator
     - rising
     - 0 (preset code used while open)
     - I, signed Q9.16 codes
   * - residue
     - rising
     - 0
     - sigma-delta remainder, four bits
   * - fine_register, band_register
     - rising
     - 0 (presets shown while open)
     - output codes
   * - phase_error
     - rising
     - 0
     - e of the last sample

Design values
-------------

We design for a damping factor of 1.2 and a natural frequency of 0.60 MHz, which with
T = 10 ns gives Kp = alpha * K_DCO * T = 0.0905 and Ki = rho * K_DCO * T = 0.00142. At
K_DCO = 0.43 MHz per code this is alpha = 5388/256 (21.05) and rho = 85/256 (0.332). The sampled
loop with one cycle of latency then has a 3 dB bandwidth of 1.97 MHz and 1.0 dB of peaking.
A phase step settles within 5 % in 99 cycles (0.99 us) and within 2 % in 146 cycles
(1.46 us).

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Value
   * - tests/test_loop_filter_rtl.py, sampled-loop model
     - bandwidth, peaking
     - 1.975 MHz, 1.02 dB
   * - tests/rtl/loop_filter_tb.sv (Icarus)
     - checks passed
     - 16 of 16
   * - tests/rtl/loop_filter_tb.sv, RTL against sampled model
     - worst difference over 200 cycles
     - 0.012 cycle
   * - tests/rtl/loop_filter_tb.sv, lock from 0.2 cycle
     - rms error, cycles 88 to 119
     - 3.9 ps
   * - benches/dev/loop_behavioural.sp (ngspice 45, d_cosim, behavioural DCO, TDC and counter)
     - lock error, rms over the last 32 REF cycles of 1.2 us, from 62.5 ps
     - 3.9 ps (mean -3.6 ps)
   * - benches/dev/loop_behavioural.sp
     - CPU time
     - 3 s

The behavioural lock error is measured on the DCO phase against the target, so it contains
the TDC's quantisation. The loop settles to within one TDC step (4.7 ps) of the target and
then holds there, so most of the figure is that static step.

Co-simulation
-------------

ngspice runs the filter through d_cosim and Icarus (``simulation="ivlng"``) with the top
``loop_cosim``, which has one input vector [REF RESETN CODE0..CODE6 COUNT0..COUNT5] and one
output vector [BAND0..BAND4 FINE0..FINE7]. The settings are passed as plusargs in sim_args
(for example ``"+alpha=5388"``), and each defaults to a compile-time define. A plusarg must
not carry a path, because ngspice evaluates the text after '=' in a .model line as an
expression. The bridges must have their delays set, because XSPICE defaults them to 1 ns, and
the input bridge needs in_low equal to in_high, because a level between them reaches Icarus
as x and a REF edge through x is seen as two rising edges.
