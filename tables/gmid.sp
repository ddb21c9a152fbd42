gm/ID sweeps of the kit MOSFETs at one corner
.lib cornerMOSlv.lib @MOS@
.lib cornerMOShv.lib @MOS@
.temp @TEMP@

* gate and drain drives
vgn gn 0 0
vdn dn 0 @VDS_LV@
vgp gp 0 0
vdp dp 0 -@VDS_LV@
vghn ghn 0 0
vdhn dhn 0 @VDS_HV@
vghp ghp 0 0
vdhp dhp 0 -@VDS_HV@

* devices under test, source and bulk at ground
@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
@SWEEPS@
.endc
.end
