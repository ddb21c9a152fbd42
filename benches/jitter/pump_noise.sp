* hull-chime TDC pump while pumping, top plates held mid-ramp: noise and plate capacitance

.include @HEADER@
.include @NETLIST@

vdd VDD 0 {vdd}

* pump bias
* The unit diode takes the switched-capacitor reference's mean current
* (1.5 C_ref VDD f_ref), and the kit rppd and cap_cmim copy its ripple filter.
* The reference's own noise is left out because it only exists while switching.
iref VDD vgref {1.5 * 142e-15 * vdd * 1e8}
xmref vgref vgref 0 0 sg13_lv_nmos w=1.5u l=1u
xrf vgref VB_PUMP 0 rppd w=0.5u l=192u b=0
xcf VB_PUMP 0 cap_cmim w=14u l=14u

* PULSE high and RST low through the gate's output resistance
vpulse pd 0 {vdd}
rpulse pd PULSE 200
vrst rd 0 0
rrst rd RST 200

xpump VDD 0 PULSE RST VB_PUMP TOPP TOPN tdc_pump
xcdac VDD 0 TOPP TOPN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tdc_cdac

* plates held half-way through a 0.2 V ramp
vtp TOPP 0 dc {vdd / 2 + 0.1} ac 0
vtn TOPN 0 dc {vdd / 2 + 0.1} ac 0
htp s 0 vtp 1
htn s d vtn 1

vref ref 0 dc 0 ac 1
rref ref 0 1k

* The corner's header selects KLU, which stops .noise with an error, so this deck
* goes back to the default sparse solver.
.option sparse

.control
set num_threads=1
set filetype=ascii
op
let current_p = i(vtp)
let current_n = i(vtn)
echo "pump_current_p_a = $&current_p" > pump_setup.txt
echo "pump_current_n_a = $&current_n" >> pump_setup.txt
noise v(d) vref dec 5 1k 1g 1
setplot noise1
write pump_noise.raw
alter vtp acmag = 1
ac lin 1 10meg 10meg
let capacitance = imag(i(vtp)) / (2 * pi * 10meg)
echo "plate_capacitance_f = $&capacitance" >> pump_setup.txt
.endc
.end
