TSPC divide-by-2 stage at one clock frequency and one corner
.lib cornerMOSlv.lib @MOS@
.temp @TEMP@

.subckt inv in out vdd vss wn=1u wp=2u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

vdd vdd 0 @VDD@
vddf vddf 0 @VDD@
vclk src 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rclk src clk_in 100
xbuf clk_in clk vdd 0 inv wn=@WBN@ wp=@WBP@

* true single-phase flip-flop, output fed back to its input
xp1 x1 q vddf vddf sg13_lv_pmos w=@WP@ l=0.13u ng=1
xp2 x clk x1 vddf sg13_lv_pmos w=@WP@ l=0.13u ng=1
xn1 x q 0 0 sg13_lv_nmos w=@WN@ l=0.13u ng=1
xp3 y clk vddf vddf sg13_lv_pmos w=@WP@ l=0.13u ng=1
xn2 y x y1 0 sg13_lv_nmos w=@WN@ l=0.13u ng=1
xn3 y1 clk 0 0 sg13_lv_nmos w=@WN@ l=0.13u ng=1
xp4 q y vddf vddf sg13_lv_pmos w=@WP@ l=0.13u ng=1
xn4 q clk q1 0 sg13_lv_nmos w=@WN@ l=0.13u ng=1
xn5 q1 y 0 0 sg13_lv_nmos w=@WN@ l=0.13u ng=1

* next stage: one inverter of the same size
xload q qb vdd 0 inv wn=@WN@ wp=@WP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata tspc.txt v(clk) v(q) i(vddf)
.endc
.end
