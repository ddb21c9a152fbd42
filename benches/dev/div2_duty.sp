div2 and counter against CKV's duty cycle and edges, with the pulse gate as the rest of the load
* Hand runs: prepend the corner models, .param vdd, .temp and the div2, counter and pulse_gate cells.

.param fck=4.3e9
.csparam fck=fck

vvdd VDD 0 {vdd}

* one case: CKV from a 100 ohm source, the divider, the counter and the idle pulse gate
.subckt duty_case VDD CK D Q0 duty=0.5 edge=25p
vs src 0 pulse(0 {vdd} 0.1n {edge} {edge} {duty/fck - edge} {1/fck})
rs src CK 100
cw CK 0 7f
xdiv VDD 0 CK D div2
xcnt VDD 0 D Q0 Q1 Q2 Q3 Q4 counter
xgate VDD 0 0 CK D Q0 Q1 Q2 Q3 Q4 0 PULSE CONV RST C0 C1 C2 C3 C4 C5 pulse_gate
.ends duty_case

x0 VDD ck0 d0 q0 duty_case duty=0.40 edge=25p
x1 VDD ck1 d1 q1 duty_case duty=0.40 edge=60p
x2 VDD ck2 d2 q2 duty_case duty=0.45 edge=25p
x3 VDD ck3 d3 q3 duty_case duty=0.45 edge=60p
x4 VDD ck4 d4 q4 duty_case duty=0.50 edge=25p
x5 VDD ck5 d5 q5 duty_case duty=0.50 edge=60p
x6 VDD ck6 d6 q6 duty_case duty=0.55 edge=25p
x7 VDD ck7 d7 q7 duty_case duty=0.55 edge=60p
x8 VDD ck8 d8 q8 duty_case duty=0.60 edge=25p
x9 VDD ck9 d9 q9 duty_case duty=0.60 edge=60p

* The dynamic nodes float while CKV sits still at the operating point.
.option rshunt=1e12

.control
set num_threads=1
option method=trap
let step = 1 / (60 * fck)
set step = $&step
tran $step 8n 0 $step

* Periods over the last 6 ns, after the divider and counter have settled from the operating
* point. Each ratio is 2 and 4 when they follow CKV, and a dropped edge moves it by a third.
meas tran vdd_level avg v(vdd) from=2n to=8n
let mid = vdd_level / 2
set vmid = $&mid
set i = 0
while $i < 10
  meas tran ck_a when v(ck{$i})=$vmid rise=1 td=2n
  meas tran ck_b when v(ck{$i})=$vmid rise=17 td=2n
  meas tran d_a when v(d{$i})=$vmid rise=1 td=2n
  meas tran d_b when v(d{$i})=$vmid rise=7 td=2n
  meas tran q_a when v(q{$i})=$vmid rise=1 td=2n
  meas tran q_b when v(q{$i})=$vmid rise=3 td=2n
  let period = (ck_b - ck_a) / 16
  let div2_ratio = (d_b - d_a) / 6 / period
  let q0_ratio = (q_b - q_a) / 2 / period
  echo "div2_ratio_{$i} = $&div2_ratio"
  echo "q0_ratio_{$i} = $&q0_ratio"
  let next = $i + 1
  set i = $&next
end

* toggle delays of the 50 %, 25 ps case, from the CKV rising edge that moves DIV2
meas tran d_rise when v(d4)=$vmid rise=2 td=2n
let from = d_rise - 1 / fck
meas tran ck_rise when v(ck4)=$vmid rise=1 td=$&from
meas tran d_fall when v(d4)=$vmid fall=2 td=2n
let from = d_fall - 1 / fck
meas tran ck_fall when v(ck4)=$vmid rise=1 td=$&from
let rise_ps = (d_rise - ck_rise) * 1e12
let fall_ps = (d_fall - ck_fall) * 1e12
echo "div2_rise_ps = $&rise_ps"
echo "div2_fall_ps = $&fall_ps"
.endc
.end
