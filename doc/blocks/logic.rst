Loop logic
==========

The loop logic is synthesisable SystemVerilog on sg13g2_stdcell, clocked by REF at 100 MHz
(``ref_clock``). The top module ``hull_chime_logic`` holds the register block, the start-up
sequencer, the band search, the gain calibration, the LMS calibration of the TDC gain, the loop
filter and the lock detector. The loop filter is described in its own note.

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
     - [15:0] K_DCO * T_ref, DCO cycles per reference period per code, UQ0.22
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
     - [12:8] band found by the search, [7:0] frequency-locked fine code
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
start set while enabled. With preset_mode set, the sequencer skips the bias wait and every
calibration and closes the loop at once from PRESET_CODE, PRESET_TDC_GAIN, PRESET_ALPHA,
PRESET_RHO and TARGET, so the analog blocks must already be running. A deck that starts in lock
writes those registers and then CONTROL = 0x0003 (preset mode, nominal gear only).

A write to DIVIDE_RATIO outside 24 to 32 is refused. It sets divide_ratio_refused and changes
nothing else. The bit clears on the next accepted write or on start. An accepted write while
enabled restarts the band search.
