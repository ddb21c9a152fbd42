* hull-chime locked run: ten reference cycles on transistors from lock, 200 points a cycle
.include spice/hull_chime_analog.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
.include benches/closed_loop.inc

.include benches/locked_presets.inc

* The logic leaves reset at close_at and loads its accumulator from the measurement of the
* 9.6 ns REF edge. ref_fall puts the DCO edge about 0.25 cycle late of the target there, which
* is the imposed phase error. The post-processing reads the error that the logic measured from
* its phase log (loop_phase.txt). Each corner's presets and ref_fall are in locked_presets.inc.
* The generator's open-loop runs hold the logic in reset to the end (close_at past stop_ns).
.param close_at=12n stop_ns=122
.csparam ref_fall_s={ref_fall}
.csparam supply_v={vdd}

.tran 1.5625p {stop_ns * 1n} 0 1.5625p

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
echo "fine_gain_sign = 1" >> locked_setup.txt
echo "ref_fall_s = $&ref_fall_s" >> locked_setup.txt
echo "vdd_v = $&supply_v" >> locked_setup.txt
.endc
