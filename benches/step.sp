* hull-chime phase-step run: closed loop on transistors from lock, REF moved by one DCO period
.include spice/hull_chime_analog.spice
.include spice/tdc_front_end.spice
.include spice/tdc.spice
.include benches/closed_loop.inc

.include benches/step_presets.inc

* The logic leaves reset at close_at and loads its accumulator from the REF edge just after
* 40 ns, where the DCO edge sits at the mid-window target, so the loop starts in lock in the
* wide gear. The loop bench swaps the REF source for one whose edges from the next one on
* come one DCO period late. Run as it stands, with close_at past stop_ns, this deck is the
* open-loop run that sets the presets.
.param close_at=42n stop_ns=200
.csparam ref_fall_s={ref_fall}
.csparam supply_v={vdd}

.tran 6.25p {stop_ns * 1n} 0 6.25p

.control
set num_threads=1
option method=trap
save v(ckv) v(ref) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(band0) v(band1) v(band2) v(band3) v(band4)
run
set wr_singlescale
set wr_vecnames
wrdata step_edges.txt v(ckv) v(ref)
wrdata step_codes.txt v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(band0) v(band1) v(band2) v(band3) v(band4)
echo "divide_ratio = 32" > step_setup.txt
echo "ref_fall_s = $&ref_fall_s" >> step_setup.txt
echo "vdd_v = $&supply_v" >> step_setup.txt
.endc
