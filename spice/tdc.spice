* hull-chime TDC: front end, comparator and SAR control

.subckt tdc VDD VSS REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 VB_PUMP
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5

xfe VDD VSS REF CKV DIV2 Q0 Q1 Q2 Q3 Q4 DONE VB_PUMP
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13
+ CONV RST TOPP TOPN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 tdc_front_end
xcmp VDD VSS TOPP TOPN CMP_CLK DECP DECN sar_comparator
xsar VDD VSS CONV RST DECP DECN CMP_CLK SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DONE sar_control

* wire, front end to comparator and SAR
cwtp TOPP VSS 3f
cwtn TOPN VSS 3f
cwck CMP_CLK VSS 2f
cwdp DECP VSS 2f
cwdn DECN VSS 2f
cwcv CONV VSS 2f
cwrs RST VSS 3f
cwdo DONE VSS 2f
cws0 SW0 VSS 1f
cws1 SW1 VSS 1f
cws2 SW2 VSS 1f
cws3 SW3 VSS 1f
cws4 SW4 VSS 1f
cws5 SW5 VSS 1f
cws6 SW6 VSS 1f
cws7 SW7 VSS 1f
cws8 SW8 VSS 1f
cws9 SW9 VSS 1f
cws10 SW10 VSS 1f
cws11 SW11 VSS 1f
cws12 SW12 VSS 1f
cws13 SW13 VSS 1f
.ends tdc
