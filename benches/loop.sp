* hull-chime settling run: closed loop on transistors from a 0.2-cycle phase error, N = 32
.include spice/hull_chime_analog.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
.include benches/closed_loop.inc

* REF falls at ref_fall and rises 5 ns later. The logic leaves reset at close_at and loads
* its accumulator from the 40 ns measurement, which ref_fall puts about 0.2 DCO cycle late of the
* target (0.18 as the logic measured it; found by an open-loop run with close_at beyond the end).
.param ref_fall=4.80n close_at=42n

* preset codes, band 17 and fine code 211, the same as the logic's presets below
* The output bridges give code 0 while the operating point is solved, and the DCO's
* IB_DCO line (about 7 pF of gates) would then take some 50 ns to recover.
.ic v(band0)={vdd} v(band1)=0 v(band2)=0 v(band3)=0 v(band4)={vdd}
+ v(fine0)={vdd} v(fine1)={vdd} v(fine2)=0 v(fine3)=0 v(fine4)={vdd} v(fine5)=0 v(fine6)={vdd} v(fine7)={vdd}

.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"
+ "+divide_ratio=32" "+tdc_step=893" "+alpha=4982" "+rho=78" "+target_fraction=2848"
+ "+preset_band=17" "+preset_fine=211" "+phase_log"])

* The presets and the REF timing are the typical corner's, so the whole run is made there
* alone. At slow and fast the deck stops after 30 ns and its figures are left unmeasured.
.param tstop={abs(vdd - 1.2) < 0.001 ? 1.255u : 30n}
.tran 6.25p {tstop} 0 6.25p

.control
set num_threads=1
option method=trap
save v(ckv) v(ref) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(xcore.pulse) v(xcore.outp) v(xcore.outn)
run
set wr_singlescale
set wr_vecnames
wrdata loop_edges.txt v(ckv) v(ref)
echo "divide_ratio = 32" > loop_setup.txt
.endc
