* hull-chime locked run: ten reference cycles on transistors from lock, 200 points a cycle
.include spice/hull_chime_analog.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
.include benches/closed_loop.inc

* The logic leaves reset at close_at and loads its accumulator from the 10 ns measurement,
* which ref_fall puts about 0.25 DCO cycle late of the target: the imposed phase error.
.param ref_fall=4.77n close_at=12n

* preset codes, band 17 and fine code 208, the same as the logic's presets below
* At 200 points a cycle the ring runs about 1.5 MHz faster than at 50, which is the
* trapezoidal error of the coarser step, so the preset sits three codes below the loop's.
.ic v(band0)={vdd} v(band1)=0 v(band2)=0 v(band3)=0 v(band4)={vdd}
+ v(fine0)=0 v(fine1)=0 v(fine2)=0 v(fine3)=0 v(fine4)={vdd} v(fine5)=0 v(fine6)={vdd} v(fine7)={vdd}

.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"
+ "+divide_ratio=32" "+tdc_step=893" "+alpha=4982" "+rho=78" "+target_fraction=2848"
+ "+preset_band=17" "+preset_fine=208" "+phase_log"])

* The presets and the REF timing are the typical corner's, so the whole run is made there
* alone. At slow and fast the deck stops after 30 ns and its figures are left unmeasured.
.param tstop={abs(vdd - 1.2) < 0.001 ? 112n : 30n}
.tran 1.5625p {tstop} 0 1.5625p

.control
set num_threads=1
option method=trap
save v(ckv) v(ref) v(vcml) v(vdd) i(vcml) i(vdd) v(fine0) v(fine1) v(fine2) v(fine3)
+ v(fine4) v(fine5) v(fine6) v(fine7) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
run
set wr_singlescale
set wr_vecnames
wrdata locked_edges.txt v(ckv) v(ref)
wrdata locked_codes.txt v(ref) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
wrdata locked_supply.txt v(vcml) i(vcml) v(vdd) i(vdd)
echo "divide_ratio = 32" > locked_setup.txt
echo "imposed_phase_cycles = 0.25" >> locked_setup.txt
echo "fine_gain_sign = 1" >> locked_setup.txt
.endc
