* hull-chime ring impulse sensitivity: small charge kicks at the lock code for 3.2 GHz

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/jitter/dco_setup.inc

* start-up kick, over long before any window
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)

* charge kicks, one stage pair a run
* Each source takes charge from the n node and gives it to the p node. The
* 1 Mohm beside it is its source impedance, 450 times a ring load.
ik1 xdco.n1 xdco.p1 pulse(0 0 1n 2p 2p 4p 3n)
rk1 xdco.n1 xdco.p1 1meg
ik2 xdco.n2 xdco.p2 pulse(0 0 1n 2p 2p 4p 3n)
rk2 xdco.n2 xdco.p2 1meg
ik3 OUTN OUTP pulse(0 0 1n 2p 2p 4p 3n)
rk3 OUTN OUTP 1meg

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
op
set high = $&v(vdd)

* Codes are found by successive approximation, band first at mid fine code,
* then fine. Both are taken as rising with frequency. Each trial needs eight
* cycles in its 6 ns window, which holds down to 1.5 GHz, below every corner's
* lowest band. A failed measure keeps the last frequency and would steer the search.
set target = 3.2e9
set band = 0
set fine = 128
set trial = 0
set bit = 4
while $bit >= 0
  let value = $band + 2^$bit
  set trial = $&value
  set level_bit = 0
  while $level_bit < 5
    let level = $high * (floor($trial / 2^$level_bit) % 2)
    alter vb{$level_bit} dc = $&level
    let next = $level_bit + 1
    set level_bit = $&next
  end
  set level_bit = 0
  while $level_bit < 8
    let level = $high * (floor($fine / 2^$level_bit) % 2)
    alter vf{$level_bit} dc = $&level
    let next = $level_bit + 1
    set level_bit = $&next
  end
  tran 6.25p 8n 2n 6.25p
  meas tran tfirst when v(outp)=v(outn) rise=1
  meas tran tlast when v(outp)=v(outn) rise=9
  let found = 8 / (tlast - tfirst)
  if found <= $target
    set band = $trial
  end
  let next = $bit - 1
  set bit = $&next
end

set level_bit = 0
while $level_bit < 5
  let level = $high * (floor($band / 2^$level_bit) % 2)
  alter vb{$level_bit} dc = $&level
  let next = $level_bit + 1
  set level_bit = $&next
end
set fine = 0
set bit = 7
while $bit >= 0
  let value = $fine + 2^$bit
  set trial = $&value
  set level_bit = 0
  while $level_bit < 8
    let level = $high * (floor($trial / 2^$level_bit) % 2)
    alter vf{$level_bit} dc = $&level
    let next = $level_bit + 1
    set level_bit = $&next
  end
  tran 6.25p 8n 2n 6.25p
  meas tran tfirst when v(outp)=v(outn) rise=1
  meas tran tlast when v(outp)=v(outn) rise=9
  let found = 8 / (tlast - tfirst)
  if found <= $target
    set fine = $trial
  end
  let next = $bit - 1
  set bit = $&next
end

* fine gain from codes 16 either side
let value = $fine - 16
if value < 0
  let value = 0
end
set low = $&value
let value = $low + 32
if value > 255
  let value = 255
end
set top = $&value
foreach code $low $top
  set level_bit = 0
  while $level_bit < 8
    let level = $high * (floor($code / 2^$level_bit) % 2)
    alter vf{$level_bit} dc = $&level
    let next = $level_bit + 1
    set level_bit = $&next
  end
  tran 6.25p 8n 2n 6.25p
  meas tran tfirst when v(outp)=v(outn) rise=1
  meas tran tlast when v(outp)=v(outn) rise=9
  let found = 8 / (tlast - tfirst)
  if $code = $low
    set frequency_low = $&found
  else
    set frequency_high = $&found
  end
end
set level_bit = 0
while $level_bit < 8
  let level = $high * (floor($fine / 2^$level_bit) % 2)
  alter vf{$level_bit} dc = $&level
  let next = $level_bit + 1
  set level_bit = $&next
end

* period at the lock code, after the same settling as the kick runs
tran 1.5p 26n 20n 1.5p
meas tran tfirst when v(outp)=v(outn) rise=1
meas tran tlast when v(outp)=v(outn) rise=16
let period = (tlast - tfirst) / 15
set period = $&period

echo "band = $band" > isf_setup.txt
echo "fine = $fine" >> isf_setup.txt
echo "fine_low = $low" >> isf_setup.txt
echo "fine_high = $top" >> isf_setup.txt
echo "frequency_low_hz = $frequency_low" >> isf_setup.txt
echo "frequency_high_hz = $frequency_high" >> isf_setup.txt
echo "period_s = $period" >> isf_setup.txt

* kick runs
* Kicks come every 8 + 1/40 periods, so 40 kicks step once through the cycle,
* and start after 20 ns, once the bias and the ring's swing have settled.
set kick = 100e-6
set width = 4e-12
set edge = 2e-12
set delay = 20e-9
let interval = 8.025 * period
set interval = $&interval
let stop = $delay + 41 * interval
set stop = $&stop
echo "kick_current_a = $kick" >> isf_setup.txt
echo "kick_width_s = $width" >> isf_setup.txt
echo "kick_edge_s = $edge" >> isf_setup.txt
echo "kick_delay_s = $delay" >> isf_setup.txt
echo "kick_interval_s = $interval" >> isf_setup.txt
foreach stage 1 2 3
  alter @ik1[pulse] = [ 0 0 $delay $edge $edge $width $interval ]
  alter @ik2[pulse] = [ 0 0 $delay $edge $edge $width $interval ]
  alter @ik3[pulse] = [ 0 0 $delay $edge $edge $width $interval ]
  alter @ik{$stage}[pulse] = [ 0 $kick $delay $edge $edge $width $interval ]
  tran 1.5p $stop 15n 1.5p
  wrdata isf_stage{$stage}.txt v(xdco.p1) v(xdco.n1) v(xdco.p2) v(xdco.n2) v(outp) v(outn)
end
.endc
.end
