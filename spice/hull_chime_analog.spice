* hull-chime analog core, every block on transistors; the logic closes the loop from outside
.subckt hull_chime_analog VCML VDD VSS EN REF
+ BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 CLK_OUT CKV

* bias and references
xbias VCML VDD VSS EN IB_DCO VSW IB_CML IB_OTA bias
xpref VDD VSS REF IB_OTA VB_PUMP pump_ref

* oscillator and clock path
xdco VCML VDD VSS IB_DCO VSW BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN dco
xc2c VCML VDD VSS EN OUTP OUTN IB_CML CKV CKV_BUF cml2cmos
xbuf VDD VSS CKV_BUF CLK_OUT clock_buffer

* integer phase
xdiv VDD VSS CKV DIV2 div2
xcnt VDD VSS DIV2 Q0 Q1 Q2 Q3 Q4 counter

* fractional phase and count capture
xtdc VDD VSS REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 VB_PUMP
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 tdc

* wire loads, estimated from the floorplan
cw_outp OUTP VSS 3f
cw_outn OUTN VSS 3f
cw_ckv CKV VSS 4f
cw_ckvbuf CKV_BUF VSS 2f
cw_div2 DIV2 VSS 2f
cw_ref REF VSS 6f
cw_vsw VSW VSS 5f
cw_ibdco IB_DCO VSS 5f
cw_vbpump VB_PUMP VSS 5f
.ends hull_chime_analog
