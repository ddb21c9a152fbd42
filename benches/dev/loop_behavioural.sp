hull-chime loop logic in a behavioural loop (development bench, no transistors)
* The DCO is an excess-phase integrator around 3.2 GHz at 0.43 MHz per code, and the counter
* and TDC (4.7 ps step, 50 ps blanking) are computed from that phase and held at each rising
* REF edge. The logic runs in Icarus through d_cosim with the same bridges as the loop deck.
* Hand run from a run folder: sed "s|\$ROOT|$ROOT|" benches/dev/loop_behavioural.sp > run.sp

.param vdd=1.2
.param fref=100e6 ndiv=32 kdco=0.43e6 fine0=128
.param blanking=50e-12 tdcstep=4.7e-12
.param xstart=0.14 xtarget=0.34

* phase modulo 64 and bit extraction
.func wrap(a, b) {a - b * floor(a / b)}
.func bit(a, i) {floor(wrap(a, pow(2, i + 1)) / pow(2, i))}

* REF and reset through a real source impedance
Vref refsrc 0 pulse(0 {vdd} {1 / fref - 10p} 20p 20p {0.5 / fref - 20p} {1 / fref})
Rref refsrc ref 100
Cref ref 0 5f
Vreset resetsrc 0 pwl(0 0 12n 0 12.02n {vdd})
Rreset resetsrc resetn 100
Vzero zero 0 0

* Fine code seen by the DCO
Bfine fine 0 V = (v(f0) + 2 * v(f1) + 4 * v(f2) + 8 * v(f3) + 16 * v(f4) + 32 * v(f5)
+ + 64 * v(f6) + 128 * v(f7)) / {vdd}

* DCO excess phase in cycles against ndiv * fref. The integrator starts at 2 ns, because
* the output bridges start from 0 V under uic and would pull the phase before their first event.
Bphase 0 x I = {kdco} * (v(fine) - {fine0}) * (time > 2n ? 1 : 0)
Cphase x 0 1 ic={xstart}
Bfrequency freq 0 V = {ndiv * fref} + {kdco} * (v(fine) - {fine0})

* Total phase at the present REF edge; ndiv * k modulo 64 is 32 on odd edges
Bparity parity 0 V = wrap(floor(time * {fref} + 0.25), 2)
Bphi phi 0 V = wrap(32 * v(parity) + v(x), 64)
Bgated gated 0 V = ceil(v(phi) + v(freq) * {blanking})
Bcode code 0 V = min(127, floor((v(gated) - v(phi)) / (v(freq) * {tdcstep}) + 0.5))
Bcount count 0 V = wrap(v(gated), 64)
Bripple ripple 0 V = wrap((v(count) + wrap(v(count), 2)) / 2, 32)

Bc0 c0 0 V = {vdd} * bit(v(code), 0)
Bc1 c1 0 V = {vdd} * bit(v(code), 1)
Bc2 c2 0 V = {vdd} * bit(v(code), 2)
Bc3 c3 0 V = {vdd} * bit(v(code), 3)
Bc4 c4 0 V = {vdd} * bit(v(code), 4)
Bc5 c5 0 V = {vdd} * bit(v(code), 5)
Bc6 c6 0 V = {vdd} * bit(v(code), 6)
Bn0 n0 0 V = {vdd} * wrap(v(count), 2)
Bn1 n1 0 V = {vdd} * bit(v(ripple), 0)
Bn2 n2 0 V = {vdd} * bit(v(ripple), 1)
Bn3 n3 0 V = {vdd} * bit(v(ripple), 2)
Bn4 n4 0 V = {vdd} * bit(v(ripple), 3)
Bn5 n5 0 V = {vdd} * bit(v(ripple), 4)

* Hold at the rising REF edge, as the pulse gate and SAR would
Ain [ref resetn zero c0 c1 c2 c3 c4 c5 c6 n0 n1 n2 n3 n4 n5]
+ [dref dresetn dzero dc0 dc1 dc2 dc3 dc4 dc5 dc6 dn0 dn1 dn2 dn3 dn4 dn5] bridge_in
Ahc0 dc0 dref dzero dzero hc0 nhc0 hold
Ahc1 dc1 dref dzero dzero hc1 nhc1 hold
Ahc2 dc2 dref dzero dzero hc2 nhc2 hold
Ahc3 dc3 dref dzero dzero hc3 nhc3 hold
Ahc4 dc4 dref dzero dzero hc4 nhc4 hold
Ahc5 dc5 dref dzero dzero hc5 nhc5 hold
Ahc6 dc6 dref dzero dzero hc6 nhc6 hold
Ahn0 dn0 dref dzero dzero hn0 nhn0 hold
Ahn1 dn1 dref dzero dzero hn1 nhn1 hold
Ahn2 dn2 dref dzero dzero hn2 nhn2 hold
Ahn3 dn3 dref dzero dzero hn3 nhn3 hold
Ahn4 dn4 dref dzero dzero hn4 nhn4 hold
Ahn5 dn5 dref dzero dzero hn5 nhn5 hold

* Loop logic
Alogic [dref dresetn hc0 hc1 hc2 hc3 hc4 hc5 hc6 hn0 hn1 hn2 hn3 hn4 hn5]
+ [db0 db1 db2 db3 db4 df0 df1 df2 df3 df4 df5 df6 df7] loop_logic
Aout [db0 db1 db2 db3 db4 df0 df1 df2 df3 df4 df5 df6 df7]
+ [b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7] bridge_out
Cf0 f0 0 2f
Cf1 f1 0 2f
Cf2 f2 0 2f
Cf3 f3 0 2f
Cf4 f4 0 2f
Cf5 f5 0 2f
Cf6 f6 0 2f
Cf7 f7 0 2f

.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=25e-12 t_fall=25e-12)
.model hold d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"
+ "+divide_ratio=32" "+tdc_step=986" "+alpha=5388" "+rho=85" "+target_fraction=2703"
+ "+preset_band=16" "+preset_fine=128" "+phase_log"])

.control
set num_threads=1
option method=trap reltol=1e-5 vntol=1e-7
tran 10p 1.22u 0 50p uic
rusage cputime

* lock error over the last 32 REF edges, from the DCO phase against its target
* (control vectors repeat fref = 100 MHz, xtarget = 0.34 and a 312.5 ps DCO period)
let target = 0.34
let period_ps = 312.5
let edge = 89
let sum = 0
let mean = 0
while edge <= 120
  let at_edge = edge * 10e-9
  meas tran xk find v(x) at=$&at_edge
  let sum = sum + (target - xk) * (target - xk)
  let mean = mean + (target - xk)
  let edge = edge + 1
end
let lock_error = sqrt(sum / 32) * period_ps
let lock_mean = mean / 32 * period_ps
meas tran x_start find v(x) at=10n
let start_error = (target - x_start) * period_ps
print start_error lock_error lock_mean
.endc
.end
