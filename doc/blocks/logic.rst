Loop logic
==========

The loop logic is synthesisable SystemVerilog on sg13g2_stdcell, clocked by REF at 100 MHz
(``ref_clock``) and by nothing else. The top module ``hull_chime_logic`` holds the register
block, the start-up sequencer, the band search, the gain calibration, the LMS calibration of the
TDC gain, the loop filter and the lock detector. The loop filter has a note of its own.

CODE and COUNT are sampled together on the rising REF edge after the SAR's DONE
(``phase_sampler``), so every module sees in cycle k the measurement of the reference edge before.
The count is turned into DCO cycles there (C = 2R - D mod 64), and every later module works with
the phase C - g * CODE in cycles, with 12 fractional bits and modulo 64.

Cold start
----------

A cold start runs when CONTROL is written with enable set and preset_mode clear. The sequencer
raises ``analog_enable`` and then steps through the states below. The cycle counts are those of
the Icarus testbench at N = 32, where the whole start took 839 reference cycles (8.39 us).

.. list-table::
   :header-rows: 1

   * - State
     - What happens
     - Cycles
   * - bias wait
     - bias and DCO start-up, FINE at the preset code
     - 50
   * - band search
     - five trials at mid-code and a count at each end of the chosen band, each 8 periods
       counted after 2 settling
     - 93 (119 with a step)
   * - gain calibration
     - frequency lock of FINE, two codes counted over 16 periods, two divisions
     - 159
   * - LMS
     - g learnt with FINE held off the locked code by about 0.1 cycle a period
     - 406
   * - acquisition
     - loop closed, 64 cycles in the wide gear, then 64 locked cycles to qualify
     - 129

Every frequency measurement counts phase, not whole cycles. The ``frequency_counter`` sums the
increments of C - g_nom * CODE over 8 or 16 periods and gives the deviation from N cycles a
period. g_nom is N times the NOMINAL_STEP register (4.7 ps times f_ref by default), so one count
resolves about g_nom / 8 of a cycle a period, about 0.2 MHz, where a whole-cycle count would be
uncertain by 12.5 MHz.

The band search is a binary search with FINE at 128 that keeps a trial band when its count is not
above N * f_ref. There is no threshold, so the search does not depend on the band spacing, which
the rebuilt DCO keeps about constant in Hz (the relative spacing falls from about 5 % at the bottom
of the range to about 2 % at the top). The search ends on band b, the highest band whose mid-code
frequency is at or below the target. The last band it rejected is always b + 1, so both counts are
at hand, and we take whichever of the two has its mid-code count nearer the target. This keeps the
locked code away from the ends of the fine range.

The chosen band is then counted at FINE 0 and at FINE 255. When the target lies below the first
count or above the second, the search steps one band toward it and counts both ends again. A band
law that rises with the band at every fine code, with each band's fine range overlapping the next,
always brackets the target in b or b + 1, so one step is enough. A second miss, or a step past band
0 or 31, is the band error. The margin for the count's resolution (about 0.2 MHz) is the overlap,
which the specification holds to at least 10 % of the narrower band's fine range. For example, with
bands 60 MHz apart, a 66.7 MHz fine range and mid-code at 42 % of it, a target 1 MHz below band 20
gives mid-code counts 29 MHz above (band 20) and 31 MHz below (band 19). The search picks band 20,
finds its FINE 0 count above the target and steps to band 19.

The gain calibration first locks the frequency with a binary search on bits 7 to 2 of FINE and
takes the code 2 above the result as the locked code. It then counts 16 periods at the two codes
32 below and 32 above it, clamped into 0 to 255. The difference of the two counts, in 2^-12
cycles, is K_DCO * T_ref in UQ0.22, because the two codes are 64 apart and the counts 16 periods
long. The logic keeps half of it, K_DCO * T_ref in UQ0.21, so that K_DCO up to 3.1 MHz per code
fits 16 bits (the fast corner's DCO reaches 1.9). A difference under 2622 (K_DCO of about 0.06 MHz
per code, where alpha would overflow) or over 131071 is the gain error, and so is a K_DCO of the
wrong sign. The gains
then come from a restoring divider, rounded to the nearest LSB:

.. code-block:: text

   alpha = round(Kp * 2^29 / K)     Kp = 2 * zeta * wn * T = 0.079922
   rho   = round(Ki * 2^29 / K)     Ki = (wn * T)^2        = 0.0011089

with fn = 0.53 MHz, zeta = 1.2 and T = 10 ns. At 0.43 MHz per code (K = 9018) this gives
alpha = 4758 (18.59 codes per cycle) and rho = 66 (0.258). A frequency lock that ends at code 0
or 252 is a saturation, which the sequencer handles as described below.

The LMS holds FINE above the locked code (below it, if that would pass 255) by alpha * 5 / 1024
codes, rounded and kept within 1 to 64. Because alpha is Kp / (K_DCO * T_ref), that offset puts the
DCO 1.25 * Kp, about 0.1 cycle a period, off N * f_ref at any K_DCO, so the fraction sweeps a whole
period about every ten cycles and wraps about 40 times in the run. With the loop open every
increment of C - g * CODE should be equal. Where g is wrong, an increment differs from the running
mean by (g_true - g) times the step of CODE, which is large at each wrap of the fraction. The update
is

.. code-block:: text

   d[k]  = (C[k] - C[k-1]) - g * (CODE[k] - CODE[k-1]) - mean
   g    += 2^-15 * d[k] * (CODE[k] - CODE[k-1])
   mean += d[k] / 8

over 400 cycles, with g kept to 24 fractional bits. A result outside 0.75 to 1.375 times g_nom
is the LMS error.

For example, alpha = 4804 gives 23 codes, which is 0.099 cycle at 0.43 MHz per code. A fixed offset
does not work on the rebuilt DCO, whose K_DCO spreads from 0.56 to 1.31 MHz per code over the
corners. 32 codes gave 0.18 to 0.42 cycle, near 2/7 at tt, so the edge visited only a few places in
the TDC window and the result depended on where it started. g comes out about 0.3 % high, because
the DCO runs faster by the offset while it is learnt (design failures, Trimmed TDC gain).

Closing the loop and tracking
-----------------------------

The loop closes with the integrator at the locked code and the reference accumulator loaded from
the measured phase at the target, so the first error is a fraction of a cycle. With wide_gear set
it runs 64 cycles with alpha doubled and rho quadrupled, which doubles the natural frequency at
the same damping, and then drops to the nominal gear. The integrator holds rho * e in code units,
so the gear change alters only later increments. ``lock_detect`` counts only in the nominal gear
and reports lock after 64 cycles in a row with abs(e) under 1/8 cycle. Lock is lost when 4 of the
last 8 errors exceed 1/4 cycle or FINE sits at a rail.

A lock that is lost without saturation reruns the LMS at the present code, with the present g as
its start, and closes the loop again. Acquisition has a time-out of 512 cycles, after which the
acquisition error is set.

Saturation and errors
---------------------

A fine code that sits at a rail for 16 cycles during acquisition, a frequency lock that ends at
a rail, or a loss of lock with FINE at a rail, is a saturation. The sequencer steps BAND one
toward that rail and repeats only the gain measurement, because g depends on the frequency and
not on the band. The saturation history is cleared whenever lock is reported, so a slow drift
across several bands steps through them. The band error is set only when a second saturation
comes without lock in between, or when no band is left in that direction. The LMS runs once after
every band search. When a saturation steps the band before it has run, the LMS follows the
repeated gain measurement, and after that a band step repeats only the gain measurement.

Every error state holds BAND and FINE, keeps the analog blocks enabled and never reports lock.
The error bits stay readable in STATUS until a new sequence starts (start, a fresh enable or an
accepted divide-ratio write).

Restarts
--------

A start, a fresh enable or an accepted divide-ratio write can come in any state. In the cycle
that the sequencer takes it, the band search, the gain calibration with its divider, the LMS and
the frequency counter all return to idle and drop any count request or done pulse they hold, so
the new sequence finds every block ready for its start. The frequency counter also takes a start
only from the block that the sequencer is running. Without the abort a block that is still busy
ignores the new start, and its next done pulse, counted with the old codes or the old N, is taken
as the new run's. A write 15 cycles into the band search then ends in the band error, for example.

A start or a fresh enable begins again with the bias wait. A divide-ratio write goes straight to
the band search, except during the bias wait, which runs to its end first because the DCO may not
oscillate yet. The loop filter needs no abort, because it starts again from its initial code
every time the loop closes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - ref_clock
     - 1
     - in
     - REF, 100 MHz, the only clock
   * - reset_n
     - 1
     - in
     - asynchronous reset, active low
   * - code
     - 7
     - in
     - SAR CODE, held from DONE to the next DONE
   * - count
     - 6
     - in
     - captured count: bit 0 the DIV2 state D, bits 5:1 the ripple value R, C = 2R - D mod 64
   * - band
     - 5
     - out
     - DCO band code
   * - fine
     - 8
     - out
     - DCO fine code
   * - analog_enable
     - 1
     - out
     - bias and DCO enable (EN)
   * - register_write
     - 1
     - in
     - write strobe, one write per rising ref_clock edge
   * - register_address
     - 4
     - in
     - register address for reads and writes
   * - register_write_data
     - 16
     - in
     - write data
   * - register_read_data
     - 16
     - out
     - combinational read of register_address
   * - locked
     - 1
     - out
     - lock is reported
   * - error
     - 1
     - out
     - any error bit of STATUS is set

Registers
---------

Unused bits read 0 and are ignored on writes. Fixed-point fields are written UQm.n (m integer
and n fractional bits).

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x0
     - CONTROL
     - [0] enable, [1] preset_mode, [2] wide_gear, [3] start (reads 0)
     - 0x0004
     - read/write
   * - 0x1
     - DIVIDE_RATIO
     - [5:0] N, 24 to 32
     - 32
     - read/write
   * - 0x2
     - PRESET_CODE
     - [12:8] band, [7:0] fine
     - 0x1080
     - read/write
   * - 0x3
     - PRESET_TDC_GAIN
     - [15:0] g, TDC step in DCO periods, UQ0.16
     - 986
     - read/write
   * - 0x4
     - PRESET_ALPHA
     - [14:0] alpha, codes per cycle, UQ7.8
     - 4758
     - read/write
   * - 0x5
     - PRESET_RHO
     - [10:0] rho, codes per cycle per cycle, UQ3.8
     - 66
     - read/write
   * - 0x6
     - TARGET
     - [11:0] g * CODE at which the phase error is zero, UQ0.12
     - 2703
     - read/write
   * - 0x7
     - NOMINAL_STEP
     - [9:0] nominal TDC step times f_ref, UQ0.20
     - 493
     - read/write
   * - 0x8
     - STATUS
     - [0] locked, [1] error, [2] band_error, [3] gain_error, [4] lms_error,
       [5] acquisition_error, [6] divide_ratio_refused, [11:8] state,
       [12] saturation_seen, [13] wide_gear_active
     - 0
     - read only
   * - 0x9
     - MEASURED_KDCO
     - [15:0] K_DCO * T_ref, DCO cycles per reference period per code, UQ0.21
     - 0
     - read only
   * - 0xA
     - MEASURED_TDC_GAIN
     - [15:0] g learnt by the LMS, UQ0.16
     - 0
     - read only
   * - 0xB
     - MEASURED_ALPHA
     - [14:0] alpha from the gain measurement, UQ7.8
     - 0
     - read only
   * - 0xC
     - MEASURED_RHO
     - [10:0] rho from the gain measurement, UQ3.8
     - 0
     - read only
   * - 0xD
     - MEASURED_CODE
     - [12:8] band of the last frequency lock, [7:0] fine code locked in that band
     - 0
     - read only
   * - 0xE
     - PHASE_ERROR
     - [15:0] last phase error e, signed Q5.10 cycles
     - 0
     - read only
   * - 0xF
     - LIVE_CODE
     - [12:8] band, [7:0] fine, as driven now
     - 0x1080
     - read only

The state field of STATUS reads 0 idle, 1 bias wait, 2 band search, 3 gain calibration, 4 LMS,
5 acquisition, 6 tracking and 7 error.

A cold calibration starts when CONTROL is written with enable set and preset_mode clear, or with
start set while enabled. Writing enable clear returns the sequencer to idle with the analog blocks
off. With preset_mode set, the sequencer skips the bias wait and every
calibration and closes the loop at once from PRESET_CODE, PRESET_TDC_GAIN, PRESET_ALPHA,
PRESET_RHO and TARGET, so the analog blocks must already be running. A deck that starts in lock
writes those registers and then CONTROL = 0x0003 (preset mode, nominal gear only).

A write to DIVIDE_RATIO outside 24 to 32 is refused. It sets divide_ratio_refused and changes
nothing else. The bit clears on the next accepted write or on start. An accepted write while
enabled restarts the band search (Restarts above).

Co-simulation
-------------

ngspice runs the logic through d_cosim and Icarus (``simulation="ivlng"``) with the top
``hull_chime_cosim``, whose image ``make logic`` builds into ``build/logic/hull_chime_cosim.vvp``.
It has one input vector [REF RESETN CODE0..CODE6 COUNT0..COUNT5] and one output vector
[BAND0..BAND4 FINE0..FINE7 EN LOCKED ERROR]. The settings come as plusargs in sim_args, each with
a compile-time default:

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Register
     - Default
   * - +divide_ratio
     - DIVIDE_RATIO
     - 32
   * - +tdc_step
     - PRESET_TDC_GAIN
     - 986
   * - +alpha
     - PRESET_ALPHA
     - 4758
   * - +rho
     - PRESET_RHO
     - 66
   * - +target_fraction
     - TARGET
     - 2703
   * - +preset_band, +preset_fine
     - PRESET_CODE
     - 16, 128
   * - +nominal_step
     - NOMINAL_STEP
     - 493
   * - +calibrate
     - CONTROL preset_mode clear
     - preset mode
   * - +wide_gear
     - CONTROL wide_gear
     - nominal gear only
   * - +phase_log
     -
     - writes loop_phase.txt in the run folder

The top forces these values onto the registers while RESETN is low and releases them with it,
which stands for writes made before reset is released and costs the transistor run no bus
cycles. The outputs show the preset codes during reset, and in preset mode the loop closes two
reference edges after RESETN rises, from the measurement of the edge before. The phase log has
one line a rising edge: time, RESETN, e (Q6.12), FINE, the filter's FINE with four fractional bits
and the sequencer state. The earlier top ``loop_cosim`` with the 13-bit output vector now runs
the same logic and takes the same plusargs.

Synthesis estimate
------------------

Before the flow is built, we map the logic with Yosys alone (``read_slang``, ``synth -booth``,
``dfflibmap`` and ``abc`` onto the slow sg13g2_stdcell Liberty at 1.08 V and 125 C) and time the
netlist in OpenSTA with an ideal 10 ns clock. The figures are estimates with no placement or
wires.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area, flattened
     - about 131,000 um2 (loop filter 40,000, LMS 30,000, frequency counter 13,000)
   * - flip-flops
     - 648
   * - worst path, loop filter (sample, g * CODE, error, gain product, sum, clamp, FINE)
     - about 27.6 ns
   * - worst path, LMS
     - about 19 ns

The worst path is more than twice the reference period and the area five times the
architecture's budget of 25,000 um2. ABC maps the adders as ripple chains, which sets most of the
delay, so the flow must give faster adders or the filter must be split further. One such split
(the error's two parts multiplied in parallel) gave about 24.5 ns for 35 % more area and was not
kept. Forming FINE as the last integrator value plus (alpha + rho) * e, which takes the
integrator's update off the path, made ABC run for over six minutes on the filter alone (34 s
before) without finishing, so that change was withdrawn too.

These figures predate the band search with end checks and the registered MEASURED_CODE. In Yosys's
generic synthesis (``synth -flatten``) those changes took the flip-flops from 648 to 713 and left
the cell count at about 10,900. The Liberty mapping and the timing were not run again.

Tests
-----

``make test`` runs the Icarus testbenches through pytest (``tests/test_logic_rtl.py`` and
``tests/test_loop_filter_rtl.py``). A testbench passes only when it builds, runs to its verdict
line and reports no failed check. The RTL is also read back through Yosys (``read_slang`` and
``synth``) with no latch allowed, and ``make logic-synth`` does the same by hand.

``tests/rtl/hull_chime_logic_tb.sv`` closes the logic around a sampled DCO, counter and TDC
(``tests/rtl/dco_plant.sv``, bands 2.8 % apart, 0.43 MHz per code at 3.2 GHz, a 4.7 ps TDC step
behind 50 ps of blanking). For the band search cases the plant can instead space its bands evenly
in Hz, with a fine range 1/0.9 of the spacing (the smallest overlap the specification allows) and
mid-code at 42 % or 58 % of that range. The results below are from that testbench (behavioural
plant, RTL in Icarus 13).

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - cold start at N = 32
     - lock after 839 cycles (8.39 us) in band 17
   * - K_DCO at the locked code
     - 17862 measured against 17876 in the plant (0.1 % low)
   * - alpha, rho from the measured K_DCO
     - 4804 and 67, each within one LSB of the formula
   * - FINE held by the LMS
     - 23 codes above the locked code for alpha = 4804 (0.098 cycle a period)
   * - g from the LMS
     - 987 against 985.7 (0.1 % high)
   * - phase error across the gear change
     - at most 0.018 cycle
   * - divide ratio 33 and 23
     - refused, divide_ratio_refused set, lock kept
   * - divide ratio 27
     - band search restarted, lock after 787 cycles in band 11
   * - two drifts of one band step, lock in between
     - band stepped down twice, no error
   * - phase slip of 0.45 cycle in lock
     - lock lost, LMS rerun, locked again
   * - DCO 40 % slow (target beyond the top band)
     - band error, no lock over 3000 cycles
   * - K_DCO bent to 0.7 to 1.3 of mid-scale across FINE
     - lock, K_DCO within 0.3 % of the local value at the locked code
   * - bands 60 and 160 MHz apart, mid-code at 42 and 58 %, 11 targets across a band step
       each
     - every band found brackets the target, search at most 106 cycles
   * - target 1 MHz below band 20, mid-code count of band 20 nearer
     - band 20 rejected at FINE 0, lock in band 19 after 852 cycles, g 983 against 985.7
   * - target 1 MHz above band 19, mid-code count of band 19 nearer
     - band 19 rejected at FINE 255, band 20 kept after 119 cycles
   * - target below band 0
     - band error at the end of the search
   * - DCO 4 % fast from the gain measurement on
     - frequency lock saturates low, band 17 to 16, LMS run in band 16, g 0.1 % high, lock after
       919 cycles
   * - MEASURED_CODE after the cold start and after the band step
     - band in use and the fine code locked in it
   * - preset mode from band 17, fine 170
     - lock after 111 cycles
   * - code step with zero phase error
     - FINE unchanged one edge after the sample, moved two edges after

The logic bench (its own note) closes the same RTL around the plant under cocotb. Its cases
restart_divide_ratio, restart_start and restart_enable restart a cold start in every state from
the bias wait to tracking and check that the run after it locks at the new N f_ref.

``tests/rtl/reset_tb.sv`` holds every input unknown before and during reset and checks every
output, with each register read back, for x or z during reset, for 20 cycles after it and over a
1000-cycle cold start. ``tests/rtl/cosim_tb.sv`` checks that the co-simulation top shows the
presets during reset, keeps them in its registers and locks in preset mode.

The logic fault ``tests/faults/gain_sign.patch`` swaps the sign of the two-code difference. The
gain calibration then ends in the gain error, no cold start locks, and 21 of the 32 checks of the
top testbench fail.
