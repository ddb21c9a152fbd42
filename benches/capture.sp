capture bench: div2, counter and pulse gate from a CKV and a REF source

* CKV runs 1/10 of a period a REF cycle off a multiple of REF, so the gated edge walks
* across the DIV2 and ripple transitions. The top band follows the corner's supply.
.param ftop = '(vdd > 1.23) ? 5.21e9 : ((vdd > 1.17) ? 4.31e9 : 3.51e9)'
.param flow = 2.41e9
.param sel = 0
.param fck = 'sel > 0.5 ? flow : ftop'
.param fref = 100e6
.param tck = 25p
.param tref = 30p
.csparam ftop = ftop
.csparam flow = flow

* supplies
Vdd vdd 0 {vdd}

* CKV from a 100 ohm source
Vck ckv_src 0 pulse(0 {vdd} 0.3n {tck} {tck} {0.5/fck - tck} {1/fck})
Rck ckv_src ckv 100

* REF from a 100 ohm source
Vref ref_src 0 pulse(0 {vdd} 2n {tref} {tref} {0.5/fref - tref} {1/fref})
Rref ref_src ref 100

* SAR DONE, 8.5 ns after REF and 0.5 ns wide, from a 200 ohm source
* The SAR clears DONE once RST has reset it, so the width only has to cover that. The
* first DONE comes before the first REF edge, because the operating point may leave
* GATED set, and then only a DONE clears it.
Vdone done_src 0 pulse(0 {vdd} 0.5n {tref} {tref} 0.5n {1/fref})
Rdone done_src done 200

* blocks under test
Xdiv vdd 0 ckv div2 div2
Xcnt vdd 0 div2 q0 q1 q2 q3 q4 counter
Xgate vdd 0 ref ckv div2 q0 q1 q2 q3 q4 done pulse conv rst count0 count1 count2 count3 count4 count5 pulse_gate

* solver
* The dynamic nodes of the divider, counter and capture float at the operating point, where
* CKV sits still. At slow and -40 C Newton found no operating point for the widened divider
* without a 1 Tohm shunt on every node.
.option rshunt=1e12

* loads: TDC and cml2cmos on CKV, pump input, SAR start, reset switches and SAR reset, logic inputs
Cckv ckv 0 10f
Cpulse pulse 0 5f
Cconv conv 0 5f
Crst rst 0 80f
Ccount0 count0 0 2f
Ccount1 count1 0 2f
Ccount2 count2 0 2f
Ccount3 count3 0 2f
Ccount4 count4 0 2f
Ccount5 count5 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(ckv) v(pulse) v(conv) v(rst) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)

* top band
let tmax = 1/(40*ftop)
tran 2p 98n 0 $&tmax
wrdata capture_top.txt v(ref) v(ckv) v(pulse) v(conv) v(rst) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
destroy all

* 2.4 GHz
alterparam sel = 1
reset
let tmax = 1/(40*flow)
tran 2p 98n 0 $&tmax
wrdata capture_low.txt v(ref) v(ckv) v(pulse) v(conv) v(rst) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
.endc
.end
