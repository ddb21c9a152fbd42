* hull-chime locked run: ten reference cycles on transistors from lock, 200 points a cycle
.include spice/hull_chime_analog.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
.include benches/closed_loop.inc

* The logic leaves reset at close_at and loads its accumulator from the measurement of the
* 9.6 ns REF edge, which ref_fall puts about 0.25 DCO cycle late of the target (DCO edge
* 369 ps after REF against 291 ps at mid-window): the imposed phase error. The open-loop
* edge time came from a run of the settling deck's presets with the loop held open.
.param ref_fall=4.629n close_at=12n

* preset codes, band 14 and fine code 132, the same as the logic's presets below
* At 200 points a cycle the ring runs about 1.5 MHz faster than at 50, which is the
* trapezoidal error of the coarser step, so the preset sits two codes below the 3.2 GHz
* code of the dco bench (134).
.ic v(band0)=0 v(band1)={vdd} v(band2)={vdd} v(band3)={vdd} v(band4)=0
+ v(fine0)=0 v(fine1)=0 v(fine2)={vdd} v(fine3)=0 v(fine4)=0 v(fine5)=0 v(fine6)=0 v(fine7)={vdd}

* gains for K_DCO 0.886 MHz a code (dco bench, tt) at the two-cycle design, 0.53 MHz and
* zeta 1.2; g and the mid-window target (code 50.5) from the tdc bench's 5.19 ps step at tt
.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"
+ "+divide_ratio=32" "+tdc_step=1086" "+alpha=2309" "+rho=32" "+target_fraction=3428"
+ "+preset_band=14" "+preset_fine=132" "+phase_log"])

* The presets and the REF timing are the typical corner's, so the whole run is made there
* alone. At slow and fast the deck stops after 2 ns and its figures are left unmeasured.
.param tstop={abs(vdd - 1.2) < 0.001 ? 122n : 2n}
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
