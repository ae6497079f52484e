* latch sweep: clock-to-cmp delay against a held overdrive at three common modes
.options method=gear reltol=1e-4

* supply and clock, one rising edge every 10 ns from 5 ns
* The clock stays low for 9 ns between edges, so the preamp settles on each new overdrive before
* the latch takes it. A free-running 2 ns clock would decide on an input still moving.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 60p 60p 940p 10n)
rclk clk_src clk 50

* overdrive at the preamp input, stepped 2 ns after each edge
* Two edges at -1 mV set cmp low. Each magnitude then comes up and down, so every later edge
* changes cmp, once rising and once falling.
vod od 0 pwl(0 -1m 17n -1m 17.1n 0.1m 27n 0.1m 27.1n -0.1m 37n -0.1m 37.1n 0.3m
+ 47n 0.3m 47.1n -0.3m 57n -0.3m 57.1n 1m 67n 1m 67.1n -1m 77n -1m 77.1n 3m
+ 87n 3m 87.1n -3m 97n -3m 97.1n 10m 107n 10m 107.1n -10m)

* one comparator at each common mode, the overdrive on the ramp side
* The ramp side has a low source resistance, so its own settling stays far inside the 8 ns.
vcm_lo cm_lo 0 0.10
eod_lo inp_src_lo cm_lo od 0 1
rinp_lo inp_src_lo inp_lo 100
cinp_lo inp_lo 0 3.4p
rinn_lo cm_lo inn_lo 1k
cinn_lo inn_lo 0 1.8p
ibn_lo ibn_lo 0 10u
rbn_lo ibn_lo 0 10meg
xpre_lo vdd 0 inp_lo inn_lo ibn_lo pout_lo pnout_lo preamp
xlat_lo vdd 0 clk pout_lo pnout_lo cmp_lo latch
xflop_lo q_lo qn_lo clk cmp_lo vdd vdd 0 sg13g2_dfrbp_1

vcm_mid cm_mid 0 0.25
eod_mid inp_src_mid cm_mid od 0 1
rinp_mid inp_src_mid inp_mid 100
cinp_mid inp_mid 0 3.4p
rinn_mid cm_mid inn_mid 1k
cinn_mid inn_mid 0 1.8p
ibn_mid ibn_mid 0 10u
rbn_mid ibn_mid 0 10meg
xpre_mid vdd 0 inp_mid inn_mid ibn_mid pout_mid pnout_mid preamp
xlat_mid vdd 0 clk pout_mid pnout_mid cmp_mid latch
xflop_mid q_mid qn_mid clk cmp_mid vdd vdd 0 sg13g2_dfrbp_1

vcm_hi cm_hi 0 0.40
eod_hi inp_src_hi cm_hi od 0 1
rinp_hi inp_src_hi inp_hi 100
cinp_hi inp_hi 0 3.4p
rinn_hi cm_hi inn_hi 1k
cinn_hi inn_hi 0 1.8p
ibn_hi ibn_hi 0 10u
rbn_hi ibn_hi 0 10meg
xpre_hi vdd 0 inp_hi inn_hi ibn_hi pout_hi pnout_hi preamp
xlat_hi vdd 0 clk pout_hi pnout_hi cmp_hi latch
xflop_hi q_hi qn_hi clk cmp_hi vdd vdd 0 sg13g2_dfrbp_1

.control
save clk inp_lo inn_lo pout_lo pnout_lo cmp_lo inp_mid inn_mid pout_mid pnout_mid cmp_mid
+ inp_hi inn_hi pout_hi pnout_hi cmp_hi
tran 20p 120n
set wr_singlescale
set wr_vecnames
wrdata latch_sweep.txt v(clk) v(inp_lo) v(inn_lo) v(pout_lo) v(pnout_lo) v(cmp_lo)
+ v(inp_mid) v(inn_mid) v(pout_mid) v(pnout_mid) v(cmp_mid)
+ v(inp_hi) v(inn_hi) v(pout_hi) v(pnout_hi) v(cmp_hi)
.endc
.end
