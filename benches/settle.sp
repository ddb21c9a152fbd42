* hull-chime settling run: behavioural DCO, dividers and TDC around the loop logic
* The loop bench puts the corner's header ahead of this deck with settle_fit.inc, which it
* writes into the run folder. That file holds the fits to the blocks measured at the corner
* (bdf, the DCO's frequency offset against the fine code, and bcodereal, the TDC's code
* against the interval), the parameters below and the logic's settings.

.func wrap(a, b) {a - b * floor(a / b)}
.func bit(a, i) {floor(wrap(a, pow(2, i + 1)) / pow(2, i))}

* supplies of the bridges
vdd VDD 0 {vdd}

* REF rises at every multiple of 10 ns, through 100 ohm with 30 ps edges
vref refsrc 0 pulse({vdd} 0 {5n - 15p} 30p 30p {5n - 30p} 10n)
rref refsrc REF 100
cref REF 0 5f
vreset resetsrc 0 pwl(0 0 {close_at} 0 {close_at + 20p} {vdd})
rreset resetsrc RESETN 100
vzero zero 0 0

* fine code and band from the logic's bridges
bfine fine 0 V = (v(f0) + 2 * v(f1) + 4 * v(f2) + 8 * v(f3) + 16 * v(f4) + 32 * v(f5)
+ + 64 * v(f6) + 128 * v(f7)) / {vdd}
bband band 0 V = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / {vdd}

* DCO excess phase x, in cycles against N * f_ref
* The integrator starts at 2 ns, because the output bridges start from 0 V under uic and
* would pull the phase before the logic's first event.
bphase 0 x I = v(df) * (time > 2n ? 1 : 0)
cphase x 0 1 ic={x_start}

* phase at the nominal REF edge
* Taken back from the present time at the present frequency, so it does not depend on where
* in its time step the input bridge sees REF cross.
bedge edge 0 V = floor(time * {fref} + 0.5)
bphi phi 0 V = wrap(wrap({ndiv} * v(edge), 64) + v(x) - v(df) * (time - v(edge) / {fref}), 64)

* pulse gate and counter: the first CKV edge after the blanking ends PULSE and is counted
bfreq freq 0 V = {ndiv * fref} + v(df)
bgated gated 0 V = ceil(v(phi) + v(freq) * {blanking})
binterval interval 0 V = (v(gated) - v(phi)) / v(freq)
bcount count 0 V = wrap(v(gated), 64)
bripple ripple 0 V = wrap((v(count) + wrap(v(count), 2)) / 2, 32)
bcode code 0 V = min(127, max(0, floor(v(codereal) + 0.5)))

bc0 c0 0 V = {vdd} * bit(v(code), 0)
bc1 c1 0 V = {vdd} * bit(v(code), 1)
bc2 c2 0 V = {vdd} * bit(v(code), 2)
bc3 c3 0 V = {vdd} * bit(v(code), 3)
bc4 c4 0 V = {vdd} * bit(v(code), 4)
bc5 c5 0 V = {vdd} * bit(v(code), 5)
bc6 c6 0 V = {vdd} * bit(v(code), 6)
bn0 n0 0 V = {vdd} * wrap(v(count), 2)
bn1 n1 0 V = {vdd} * bit(v(ripple), 0)
bn2 n2 0 V = {vdd} * bit(v(ripple), 1)
bn3 n3 0 V = {vdd} * bit(v(ripple), 2)
bn4 n4 0 V = {vdd} * bit(v(ripple), 3)
bn5 n5 0 V = {vdd} * bit(v(ripple), 4)

* CODE and COUNT held from each rising REF edge, as the SAR and the capture hold them
ain [REF RESETN zero c0 c1 c2 c3 c4 c5 c6 n0 n1 n2 n3 n4 n5]
+ [dref dresetn dzero dc0 dc1 dc2 dc3 dc4 dc5 dc6 dn0 dn1 dn2 dn3 dn4 dn5] bridge_in
ahc0 dc0 dref dzero dzero hc0 nhc0 hold
ahc1 dc1 dref dzero dzero hc1 nhc1 hold
ahc2 dc2 dref dzero dzero hc2 nhc2 hold
ahc3 dc3 dref dzero dzero hc3 nhc3 hold
ahc4 dc4 dref dzero dzero hc4 nhc4 hold
ahc5 dc5 dref dzero dzero hc5 nhc5 hold
ahc6 dc6 dref dzero dzero hc6 nhc6 hold
ahn0 dn0 dref dzero dzero hn0 nhn0 hold
ahn1 dn1 dref dzero dzero hn1 nhn1 hold
ahn2 dn2 dref dzero dzero hn2 nhn2 hold
ahn3 dn3 dref dzero dzero hn3 nhn3 hold
ahn4 dn4 dref dzero dzero hn4 nhn4 hold
ahn5 dn5 dref dzero dzero hn5 nhn5 hold

* loop logic
alogic [dref dresetn hc0 hc1 hc2 hc3 hc4 hc5 hc6 hn0 hn1 hn2 hn3 hn4 hn5]
+ [db0 db1 db2 db3 db4 df0 df1 df2 df3 df4 df5 df6 df7] loop_logic
aout [db0 db1 db2 db3 db4 df0 df1 df2 df3 df4 df5 df6 df7]
+ [b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7] bridge_out
cf0 f0 0 2f
cf1 f1 0 2f
cf2 f2 0 2f
cf3 f3 0 2f
cf4 f4 0 2f
cf5 f5 0 2f
cf6 f6 0 2f
cf7 f7 0 2f
cb0 b0 0 2f
cb1 b1 0 2f
cb2 b2 0 2f
cb3 b3 0 2f
cb4 b4 0 2f

.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=25e-12 t_fall=25e-12)
.model hold d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* 50 ps is enough, because the phase integrator sees a current that steps at REF edges
.tran 10p {tstop} 0 50p uic

.control
set num_threads=1
option method=trap reltol=1e-5 vntol=1e-7
run
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(x) v(ref) v(fine) v(band)
.endc
.end
