* hull-chime DCO bench: every band at both ends of the fine code and a band step, loaded by the CML-to-CMOS stage

* supplies
vcml VCML 0 {vcml}
vcmld VCML_DCO 0 {vcml}
vdd VDD 0 {vdd}

* bias
ven ven 0 {vdd}
ren ven EN 200
xbias VCML VDD 0 EN IB_DCO VSW IB_CML IB_OTA bias

* 0 V in the swing reference line, raised by 10 mV once to measure df/dVSW
vsws VSW VSW_DCO 0
* receiving diode of pump_ref, copied for IB_OTA
xmota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=1u l=1u

* band and fine codes, at CMOS levels through the logic's output resistance
vb0 cb0 0 0
vb1 cb1 0 0
vb2 cb2 0 0
vb3 cb3 0 0
vb4 cb4 0 0
rb0 sb0 BAND0 200
rb1 sb1 BAND1 200
rb2 sb2 BAND2 200
rb3 sb3 BAND3 200
rb4 sb4 BAND4 200

* band step with the logic's 25 ps edges
* Idle, each pulse waits 1 s, so it adds no breakpoint to the other runs. The band
* step run sets its size and time.
vbs0 sb0 cb0 pulse(0 0 1 25p 25p 1 2)
vbs1 sb1 cb1 pulse(0 0 1 25p 25p 1 2)
vbs2 sb2 cb2 pulse(0 0 1 25p 25p 1 2)
vbs3 sb3 cb3 pulse(0 0 1 25p 25p 1 2)
vbs4 sb4 cb4 pulse(0 0 1 25p 25p 1 2)
vf0 cf0 0 0
vf1 cf1 0 0
vf2 cf2 0 0
vf3 cf3 0 0
vf4 cf4 0 0
vf5 cf5 0 0
vf6 cf6 0 0
vf7 cf7 0 0
rf0 cf0 FINE0 200
rf1 cf1 FINE1 200
rf2 cf2 FINE2 200
rf3 cf3 FINE3 200
rf4 cf4 FINE4 200
rf5 cf5 FINE5 200
rf6 cf6 FINE6 200
rf7 cf7 FINE7 200

* oscillator and its load
xdco VCML_DCO VDD 0 IB_DCO VSW_DCO BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN dco
xc2c VCML VDD 0 EN OUTP OUTN IB_CML CKV CKV_BUF cml2cmos
* inputs of div2 with the pulse gate, and of the clock buffer
cckv CKV 0 10f
cbuf CKV_BUF 0 8f

* wire, from the logic's output bridges and to cml2cmos
cw_outp OUTP 0 3f
cw_outn OUTN 0 3f
cw_band0 BAND0 0 5f
cw_band1 BAND1 0 5f
cw_band2 BAND2 0 5f
cw_band3 BAND3 0 5f
cw_band4 BAND4 0 5f
cw_fine0 FINE0 0 5f
cw_fine1 FINE1 0 5f
cw_fine2 FINE2 0 5f
cw_fine3 FINE3 0 5f
cw_fine4 FINE4 0 5f
cw_fine5 FINE5 0 5f
cw_fine6 FINE6 0 5f
cw_fine7 FINE7 0 5f

* start-up kick
* The balanced ring is an equilibrium of the operating point, so a 100 ps pulse
* into OUTP starts it. It is over long before the saved window begins.
ikick 0 OUTP pulse(0 400u 10p 20p 20p 100p)

* temperature sensor for the drift run, tied to nothing else
btemp tsense 0 v=temper
rtemp tsense 0 1k

* operating-point guess
* Without it the operating points fall back to gmin stepping, which costs more
* than the transient itself. The values are fitted to the operating points at tt,
* slow, fast and the two crossings, and are only a start. The ring's emitters, the
* unit current line, the band fold diode and the share drive also follow the
* temperature, which the control section sets in guess_temperature after its first
* operating point: at slow and -40 C the emitters sit 0.12 V below a 27 C guess,
* and with that guess the high bands fell back to gmin stepping there.
.param guess_temperature=27
.nodeset v(xdco.ng)={0.895-0.16*(vcml-1.8)-0.00084*(guess_temperature-27)} v(xdco.xu)={0.417+0.9*(vcml-1.8)}
+ v(xdco.ta)={0.587+0.9*(vcml-1.8)}
+ v(xdco.x)={vcml-0.30} v(xdco.sx)={vcml-0.135}
+ v(xdco.oa)={1.12+1.72*(vcml-1.8)}
+ v(xdco.vg)={vcml-0.94+0.0005*(guess_temperature-27)} v(xdco.sum)={vcml-0.794+0.00107*(guess_temperature-27)}
+ v(xdco.nd)=1.09 v(xdco.fa)={vcml-0.52+0.0005*(guess_temperature-27)} v(xdco.snd)=0.18
+ v(xdco.t1)={vcml-1.09+0.00097*(guess_temperature-27)} v(xdco.t2)={vcml-1.09+0.00097*(guess_temperature-27)}
+ v(xdco.t3)={vcml-1.09+0.00097*(guess_temperature-27)} v(xdco.s1)=0.18 v(xdco.s2)=0.18 v(xdco.s3)=0.18
+ v(xdco.p1)={vcml-0.30} v(xdco.n1)={vcml-0.30} v(xdco.p2)={vcml-0.30} v(xdco.n2)={vcml-0.30}
+ v(OUTP)={vcml-0.30} v(OUTN)={vcml-0.30} v(IB_DCO)={0.918-0.48*(vcml-1.8)} v(VSW)={vcml*5/6} v(VSW_DCO)={vcml*5/6}
+ v(xbias.vp)={0.583+2.0*(vdd-1.2)} v(xbias.vn)={0.467-0.96*(vdd-1.2)}
+ v(xbias.dhv)={0.80+1.43*(vcml-1.8)} v(xbias.src)={0.119-0.3*(vdd-1.2)}
+ v(IB_CML)={0.536-1.05*(vdd-1.2)} v(IB_OTA)={0.421-0.7*(vdd-1.2)}

* level shifters, as with every band bit low
* Their latches start undecided otherwise, and at slow and -40 C Newton never
* settles them. A high bit flips its latch from this guess in a few iterations.
.nodeset v(xdco.g0)={vcml} v(xdco.g1)={vcml} v(xdco.g2)={vcml} v(xdco.g3)={vcml} v(xdco.g4)={vcml}
+ v(xdco.h0)=0 v(xdco.h1)=0 v(xdco.h2)=0 v(xdco.h3)=0 v(xdco.h4)=0

* solver
* At slow every operating point still needs gmin stepping, because the kit's HBT
* temperature limiting receives a NaN in the first Newton steps at ss and 105 C
* whatever the guess (the self-heating nodes guessed at 0 or 2 K, or without the
* first plain Newton attempt). KLU failed those with the default gmin factor and
* solves them with a factor of 100, and it runs the transients 5 to 15 % faster
* than Sparse.
.option klu gminfactor=100

* saved vectors
* Only what the control section and the post script read. Every node of the 73 runs
* took about 390 MB and 20 to 30 s of each bench run.
.save v(vdd) v(vcml_dco) v(tsense) v(outp) v(outn) i(vcmld) v(xdco.p1) v(xdco.n2)
+ v(band0) v(band1) v(band2) v(band3) v(band4)
+ v(xdco.ng) v(xdco.x) v(xdco.sx) v(xdco.xu) v(xdco.oa) v(xdco.ta) v(xdco.sum) v(xdco.fa)
+ v(xdco.nd) v(xdco.vg)
+ v(xdco.t1) v(xdco.g0) v(xdco.h0) v(ib_dco) v(vsw)

* HBT self-heating nodes, in kelvin above ambient
* At 105 C the first Newton step otherwise sends the kit's temperature limiting a NaN.
.nodeset v(xdco.xq1a.t)=2 v(xdco.xq1b.t)=2 v(xdco.xq2a.t)=2 v(xdco.xq2b.t)=2
+ v(xdco.xq3a.t)=2 v(xdco.xq3b.t)=2

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Loop counters are shell variables because each analysis starts a new plot
* and vectors made by let stay behind in the old one.
op
set high = $&v(vdd)
set cml = $&v(vcml_dco)
let ambient = v(tsense)
set ambient = $&ambient
wrdata dco_op.txt v(xdco.ng) v(xdco.x) v(xdco.sx) v(xdco.xu) v(xdco.oa) v(xdco.ta)
+ v(xdco.sum) v(xdco.fa) v(xdco.nd)
+ v(xdco.vg) v(xdco.t1) v(xdco.p1) v(xdco.g0) v(xdco.h0) v(ib_dco) v(vsw)

* guesses at the corner's temperature
* The reload keeps the shell variables, and every source is set again below.
alterparam guess_temperature = $ambient
reset

* Every run of a band, the fine sweep included, steps at 1/50 of the period at
* fine code 255 of the band below plus 5 %, so every corner gets 50 points a
* cycle. One step for the whole band matters because the trapezoidal error of
* about 0.1 % at 50 points a cycle moves with the step and would bend K_DCO.
* The first guess is above band 0 at the fast corner. The window of a band's end
* codes holds 4.5 periods of the band below at fine code 0, so at least three whole
* periods between its first and last rising crossing, because the run time goes
* with the cycles simulated. The fine range is up to a fifth of the frequency in
* the low bands, so a window taken from code 255 of the band below held only two
* at slow and -40 C. Band 0 has nothing below it and gets 4.5 ns, enough for 1 GHz
* at slow. The fine sweep and the runs at the lock code
* keep a 2.4 ns window, since K_DCO and the sensitivities are differences of a few
* MHz between runs.
set start = 0.4e-9
set stop = 2.8e-9
set guess = 2.4e9
set below = 1e9
set center = 0
set distance = 1e12

set b = 0
while $b < 32
  set bit = 0
  while $bit < 5
    let level = $high * (floor($b / 2^$bit) % 2)
    alter vb{$bit} dc = $&level
    let next = $bit + 1
    set bit = $&next
  end
  let step = 1 / (50 * $guess)
  set step = $&step
  let span = 4.5 / $below
  if $b = 0
    let span = 4.5e-9
  end
  let bandstop = $start + span
  set bandstop = $&bandstop
  set sum = 0
  set fc = 0
  while $fc < 256
    let level = $high * ($fc gt 0)
    alter vf0 dc = $&level
    alter vf1 dc = $&level
    alter vf2 dc = $&level
    alter vf3 dc = $&level
    alter vf4 dc = $&level
    alter vf5 dc = $&level
    alter vf6 dc = $&level
    alter vf7 dc = $&level
    tran $step $bandstop $start $step
    wrdata dco_b{$b}_f{$fc}.txt v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)
    meas tran tfirst when v(outp)=v(outn) rise=1
    meas tran tearly when v(outp)=v(outn) rise=3
    let count = floor(1.7 * ($bandstop - $start) / (tearly - tfirst))
    set count = $&count
    meas tran tlast when v(outp)=v(outn) rise=$count
    let found = ($count - 1) / (tlast - tfirst)
    let guess = 1.05 * found
    set guess = $&guess
    let sum = $sum + 0.5 * found
    set sum = $&sum
    if $fc = 0
      set low = $&found
    else
      set top = $&found
    end
    let next = $fc + 255
    set fc = $&next
  end
  set below = $low

  * nearest band so far for the fine sweep
  let gap = abs($sum - 3.2e9)
  if gap < $distance
    set distance = $&gap
    set center = $b
    set sweepstep = $step
    set f0 = $low
    set f255 = $top
  end
  let next = $b + 1
  set b = $&next
end

* fine sweep in the band whose mid-code frequency is nearest 3.2 GHz
set bit = 0
while $bit < 5
  let level = $high * (floor($center / 2^$bit) % 2)
  alter vb{$bit} dc = $&level
  let next = $bit + 1
  set bit = $&next
end
set previous = 0
set fprevious = $f0
set lock = -1
foreach fc 64 128 192 255
  if $fc < 255
    set bit = 0
    while $bit < 8
      let level = $high * (floor($fc / 2^$bit) % 2)
      alter vf{$bit} dc = $&level
      let next = $bit + 1
      set bit = $&next
    end
    tran $sweepstep $stop $start $sweepstep
    wrdata dco_b{$center}_f{$fc}.txt v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)
    meas tran tfirst when v(outp)=v(outn) rise=1
    meas tran tearly when v(outp)=v(outn) rise=3
    let count = floor(1.7 * ($stop - $start) / (tearly - tfirst))
    set count = $&count
    meas tran tlast when v(outp)=v(outn) rise=$count
    let found = ($count - 1) / (tlast - tfirst)
    set here = $&found
  else
    set here = $f255
  end

  * lock code by linear interpolation between swept codes
  if $lock < 0
    if $here >= 3.2e9
      let code = floor($previous + ($fc - $previous) * (3.2e9 - $fprevious) / ($here - $fprevious) + 0.5)
      set lock = $&code
    end
  end
  set previous = $fc
  set fprevious = $here
end
if $lock < 0
  set lock = 255
end

* runs at the lock code: nominal, swing reference +10 mV, VCML +10 mV, 5 K colder
* The drift is taken 5 K below the corner's temperature, as the earlier DCO's
* operating point 5 K above it failed at slow and -40 C.
set bit = 0
while $bit < 8
  let level = $high * (floor($lock / 2^$bit) % 2)
  alter vf{$bit} dc = $&level
  let next = $bit + 1
  set bit = $&next
end
tran $sweepstep $stop $start $sweepstep
wrdata dco_b{$center}_f{$lock}.txt v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)

alter vsws dc = 0.01
tran $sweepstep $stop $start $sweepstep
wrdata dco_vsw10m_b{$center}_f{$lock}.txt v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)
alter vsws dc = 0

let raised = $cml + 0.01
alter vcml dc = $&raised
alter vcmld dc = $&raised
tran $sweepstep $stop $start $sweepstep
wrdata dco_vcml10m_b{$center}_f{$lock}.txt v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)
alter vcml dc = $cml
alter vcmld dc = $cml

let colder = $ambient - 5
option temp = $&colder
tran $sweepstep $stop $start $sweepstep
wrdata dco_cold5k_b{$center}_f{$lock}.txt v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)
option temp = $ambient

* band step at the lock code, one band up at 4 ns, against a run held at the new band
* Both runs share one time step, so the trapezoidal error of the new band is common
* to both and drops out of their difference, and 25 points a cycle serve. At tt the
* kick so read was 15 % above the one at 50 points a cycle (1.18 against 1.03 MHz).
set from = $center
if $center > 30
  set from = 30
end
let upper = $from + 1
set upper = $&upper
let bandstep = 2 * $sweepstep
set bandstep = $&bandstep
set bit = 0
while $bit < 5
  let level = $high * (floor($from / 2^$bit) % 2)
  let delta = $high * (floor($upper / 2^$bit) % 2) - level
  set delta = $&delta
  alter vb{$bit} dc = $&level
  alter @vbs{$bit}[pulse] = [ 0 $delta 4e-9 25e-12 25e-12 1 2 ]
  let next = $bit + 1
  set bit = $&next
end
tran $bandstep 30e-9 3e-9 $bandstep
wrdata band_step_b{$from}_b{$upper}_f{$lock}.txt v(outp) v(outn) v(xdco.ng)
+ v(band0) v(band1) v(band2) v(band3) v(band4)

set bit = 0
while $bit < 5
  let level = $high * (floor($upper / 2^$bit) % 2)
  alter vb{$bit} dc = $&level
  alter @vbs{$bit}[pulse] = [ 0 0 1 25e-12 25e-12 1 2 ]
  let next = $bit + 1
  set bit = $&next
end
tran $bandstep 30e-9 3e-9 $bandstep
wrdata band_held_b{$upper}_f{$lock}.txt v(outp) v(outn) v(xdco.ng)
.endc
.end
