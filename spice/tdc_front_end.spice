* hull-chime TDC front end: pulse gate, pump and sampling arrays, the block that is drawn

.subckt tdc_front_end VDD VSS REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 DONE VB_PUMP
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13
+ CONV RST TOPP TOPN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5

xgate VDD VSS REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 DONE PULSE CONV RST
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 pulse_gate
xpump VDD VSS PULSE RST VB_PUMP TOPP TOPN tdc_pump
xcdac VDD VSS TOPP TOPN SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 tdc_cdac

* wire between the three blocks, estimated until the layout is extracted
cwpulse PULSE VSS 2f
cwrst RST VSS 6f
cwtp TOPP VSS 4f
cwtn TOPN VSS 4f
.ends tdc_front_end
