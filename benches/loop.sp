* hull-chime settling run: closed loop on transistors from a 0.2-cycle phase error, N = 24
.include spice/hull_chime_analog.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
.include benches/closed_loop.inc

* REF falls at ref_fall and rises 5 ns later. The logic leaves reset at close_at and loads
* its accumulator from the measurement of the 40.0 ns REF edge, which ref_fall puts about
* 0.2 DCO cycle late of the mid-window target. Before the current-biased converter the edge
* came 320 ps after REF at code 88 (ref_fall 4.997n). An open-loop run at code 83 with the
* converter put it 245 ps after REF, and code 79 delays it by about 61 ps over the first
* 40 ns, so REF moves 15 ps earlier to keep the 320 ps.
.param ref_fall=4.982n close_at=42n

* preset codes, band 7 and fine code 79, the same as the logic's presets below
* The dco bench puts 2.4 GHz at code 87, but in this deck the ring runs about 3 MHz fast
* there (2.4031 GHz at code 83, open loop from 20 to 40 ns), and the loop settles between
* codes 79 and 80. The preset sits below the lock code, so the DCO's small frequency error
* first adds to the phase error. From code 80, above it, the error worked against the phase
* step, and the transient overshot to -0.09 cycle (model agreement 30 %, lock error 4.0 ps).
* A preset a few codes off makes the transient a frequency step, which had not settled after
* 70 cycles (13.1 ps) in a run from code 92 before the converter change.
* The output bridges give code 0 while the operating point is solved, and the DCO's
* bias lines would then take tens of nanoseconds to recover.
.ic v(band0)={vdd} v(band1)={vdd} v(band2)={vdd} v(band3)=0 v(band4)=0
+ v(fine0)={vdd} v(fine1)={vdd} v(fine2)={vdd} v(fine3)={vdd} v(fine4)=0 v(fine5)=0 v(fine6)={vdd} v(fine7)=0

* gains for K_DCO 0.933 MHz a code (dco bench, tt, band 7 at 2.4 GHz) at the two-cycle design,
* 0.53 MHz and zeta 1.2; g and the mid-window target (code 55.5) from the tdc bench's 5.19 ps
* step at tt
.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"
+ "+divide_ratio=24" "+tdc_step=815" "+alpha=2192" "+rho=30" "+target_fraction=2827"
+ "+preset_band=7" "+preset_fine=79" "+phase_log"])

* Length in reference cycles. The model's settling time for this loop is 1.11 us to 5 %,
* and with the 32 judged cycles the run lasts 145 cycles. That costs over two hours of one
* core with the loop's 820 MOSFETs, so the run is kept out of CI (make loop). The presets
* and the REF timing are the typical corner's, and the bench runs this deck at tt alone.
.param run_cycles=145
.param run_length={run_cycles}
.param tstop={run_length * 10n}
.tran 8.333p {tstop} 0 8.333p

.control
set num_threads=1
option method=trap
save v(ckv) v(ref) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(xcore.outp) v(xcore.outn)
run
set wr_singlescale
set wr_vecnames
wrdata loop_edges.txt v(ckv) v(ref)
echo "divide_ratio = 24" > loop_setup.txt
.endc
