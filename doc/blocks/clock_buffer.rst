Clock buffer
============

The clock buffer is a chain of three inverters tapered by about four that drives the 150 fF PHY clock
spine from CKV_BUF. The first inverter (1 um / 2 um) presents about 5 fF to the converter, the second is
4 um / 8 um and the last is 14 um / 28 um. The pMOS are twice the nMOS for roughly equal edges. The chain
inverts, so CLK_OUT is in phase with INP of the converter (CKV_BUF is in phase with INN).

A first cut with a 6 um / 12 um last stage reached only 66 % of the rail at the slow corner at
3.2 GHz, and 12 um / 24 um reached 92 %. The present sizes reach the rails at every corner at 3.2 GHz.

Ports
-----

===== ========= ====================================
Port  Direction Function
===== ========= ====================================
VDD   supply    1.2 V
VSS   supply    ground
IN    input     CKV_BUF from the converter
OUT   output    CLK_OUT, into the 150 fF spine
===== ========= ====================================

The block has 6 MOSFETs (drawn as 1, 2 + 4 and 7 + 14 fingers).

Results
-------

Run ``cml2cmos_dev`` (schematic), where the buffer is the load of CKV_BUF and drives 150 fF. Power is
the buffer's own VDD, load included.

============================= ====== ====== ======
Figure                        tt     slow   fast
============================= ====== ====== ======
power at 3.2 GHz (mW)         1.32   1.04   1.53
output swing at 3.2 GHz (%)   105    99.6   105
output swing at 4.2 GHz (%)   102
============================= ====== ====== ======

At tt the output swing is 70 % at 5 GHz, so the buffer toggles cleanly up to about 4.2 GHz. At slow it
reaches 74 % at 3.44 GHz, which is above the output range of 2.4 to 3.2 GHz.
