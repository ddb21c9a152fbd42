Sizing tables
=============

Every hand-written subcircuit in hull-chime is sized from tables that ngspice makes on the kit models. The tables are rebuilt with

.. code-block:: sh

   python3 -m hull_chime.tables --corner tt      # also slow and fast
   python3 -m hull_chime.tables --out build/tables --corner slow --work /tmp/tables_run

which writes CSV files named after the table and the corner into ``build/tables`` (for example ``gmid_sg13_lv_nmos_tt.csv``). A corner takes about 30 s on one core. The decks are the templates in ``tables/``, filled in for the corner and run one at a time with ``num_threads=1``. ``--work`` keeps the run folder with its decks, logs and ``wrdata`` files.

The corners follow the sign-off corners.

========  =========  =========  =======  ========  ============
Corner    MOS        HBT        VDD      VCML      Temperature
========  =========  =========  =======  ========  ============
tt        mos_tt     hbt_typ    1.20 V   1.80 V    27 C
slow      mos_ss     hbt_wcs    1.14 V   1.71 V    105 C
fast      mos_ff     hbt_bcs    1.26 V   1.89 V    -40 C
========  =========  =========  =======  ========  ============

gm/ID tables
------------

``gmid_<device>_<corner>.csv`` holds a DC sweep of the gate voltage for sg13_lv_nmos and sg13_lv_pmos at L = 0.13, 0.26, 0.5 and 1 um, and for sg13_hv_nmos and sg13_hv_pmos at L = 0.45 and 0.9 um. The device is 2 um wide with one finger, source and bulk grounded, and its drain-source voltage is held at half its supply (VDD/2 for lv, VCML/2 for hv). Gate steps are 10 mV up to the supply. Junction areas are computed by the kit model from the width, because as and ad are left at 0. pMOS figures are given as magnitudes.

=================  ==========================================================
Column             Meaning
=================  ==========================================================
``l_um``           drawn length
``vgs_v``          gate-source voltage magnitude
``id_w_a_per_um``  drain current per um of width (A/um)
``gm_id_per_v``    gm/ID (1/V)
``ft_ghz``         gm / (2 pi Cgg) with overlap capacitance, from the PSP operating point (``fug``)
``gm_gds``         intrinsic gain
``vdsat_v``        saturation voltage from the operating point (``vdss``)
``vth_v``          threshold voltage from the operating point
=================  ==========================================================

gm, gds and the capacitances come from the operating-point values of the PSP instance at each sweep point, so no numeric derivative is taken. A few points at the typical corner:

=============  =======  ================  ==========  ============
Device         L (um)   gm/ID 15 at       fT there    gm/gds there
=============  =======  ================  ==========  ============
sg13_lv_nmos   0.13     5.6 uA/um         9.1 GHz     16
sg13_lv_nmos   0.26     4.8 uA/um         5.3 GHz     21
sg13_lv_pmos   0.13     3.5 uA/um         6.3 GHz     20
sg13_lv_pmos   0.26     1.7 uA/um         1.8 GHz     64
sg13_hv_nmos   0.45     1.9 uA/um         2.8 GHz     43
sg13_hv_pmos   0.45     0.33 uA/um        0.55 GHz    169
=============  =======  ================  ==========  ============

npn13G2 table
-------------

``npn13G2_<corner>.csv`` sweeps the base current of one npn13G2 (Nx = 1, substrate grounded) from 1 nA to 60 uA in 25 logarithmic steps with the collector held at 0.9 V, which is close to the collector-emitter voltage of a DCO stage. Columns are ``ic_a``, ``ib_a``, ``beta`` (DC), ``vbe_v`` (terminal voltage) and ``ft_ghz``. fT is the frequency times the magnitude of the small-signal current gain at 10 GHz. That holds on the -20 dB/decade slope, which covers the sweep from about 20 uA up, so the rows below 20 uA (fT under 30 GHz) are rough estimates only. Self-heating is left on as in the kit model. At the typical corner fT peaks at 341 GHz for Ic = 2.5 mA (VBE = 0.94 V), and it falls steeply above about 4 mA.

Delay tables
------------

``inverter_delay_<corner>.csv`` gives the delay of a minimum-length inverter with Wp = 2 Wn at fan-out 1 and 4, for Wn from 0.3 to 4 um. Each stage under test sits in a chain of three equal stages that all drive the same fan-out, fed from the pulse source through 100 ohm, so its input edge is the one it would see in a chain. No wire load is added. Delays are taken at VDD/2 (``tphl_ps``, ``tplh_ps`` and their mean ``tpd_ps``), and the output edges between 20 % and 80 % (``rise_ps``, ``fall_ps``). At the typical corner the fan-out-of-4 delay is 75 to 81 ps and the fan-out-of-1 delay 25 to 27 ps.

``tspc_div2_<corner>.csv`` gives a nine-transistor TSPC flip-flop wired as a divide-by-2, every nMOS Wn and every pMOS 2 Wn, clocked through an inverter of twice its size and loaded by one inverter of its own size. ``clk_to_q_ps`` is the mean delay from the clock's rising edge to either output edge at 2 GHz, and ``energy_fj_per_cycle`` is the flip-flop's own supply energy per clock cycle there. ``fmax_ghz`` is the highest clock frequency at which the output divides by exactly two over the last 8 of 16 clock cycles and still swings beyond 20 % and 80 % of VDD. It is searched in 2 GHz steps and then bisected three times, so it is resolved to 0.25 GHz. Because the load scales with the stage, fmax barely depends on width (6.0 GHz at tt, 4.25 GHz at slow, 8.25 GHz at fast). The output swing is what runs out first, so a stage that drives more than its own size is slower.

Citing a table
--------------

A device comment names the table, the device, the length and the point that was read, for example::

   xm3 tail bias vss vss sg13_lv_nmos w=4u l=0.26u  ; gm/ID table, sg13_lv_nmos, L = 0.26 um: gm/ID 15 at 4.8 uA/um

or ``inverter delay table, Wn = 1 um: 79 ps at fan-out 4``. The typical corner is meant unless another corner is named.
