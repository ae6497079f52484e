* Trial copy for the recorded latch attempts, not product: node timing of the latch alone at 1 mV
.options method=gear reltol=1e-4

* supply and clock, rising edges at every 2 ns
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 60p 60p 940p 2n)
rclk clk_src clk 50

* preamp output common mode, as in the comparator bench
vddc vddc 0 {vdd}
vcm_in cm_in 0 0.25
ecm_servo cm_steer cm_in cm_n cm_p 10
rcm_servo cm_steer cm_inp 1meg
ccm_servo cm_inp 0 1n
ibn_cm ibn_cm 0 10u
rbn_cm ibn_cm 0 10meg
xpre_cm vddc 0 cm_inp cm_in ibn_cm cm_p cm_n preamp

* 1 mV at the latch input, its sign changed 0.5 ns after every third edge
.param overdrive=1m
vcm_lo cm_lo 0 0.35
vdiff diff 0 pwl(0 {-overdrive} 6.5n {-overdrive} 6.52n {overdrive} 12.5n {overdrive} 12.52n {-overdrive}
+ 18.5n {-overdrive} 18.52n {overdrive} 24.5n {overdrive} 24.52n {-overdrive})
edp dp_lo cm_lo diff 0 0.5
edn cm_lo dn_lo diff 0 0.5
rdp_lo dp_lo inp_lo 27k
rdn_lo dn_lo inn_lo 27k
cdp_lo inp_lo 0 25f
cdn_lo inn_lo 0 25f
xlat vdd 0 clk inp_lo inn_lo cmp latch
xflop q qn clk cmp vdd vdd 0 sg13g2_dfrbp_1

.control
op
let preamp_cm_v = (v(cm_p) + v(cm_n)) / 2
print preamp_cm_v
alter vcm_lo dc = preamp_cm_v
save clk cmp inp_lo inn_lo xlat.clkb xlat.clkd xlat.mid1 xlat.mid2 xlat.out1 xlat.out2 xlat.set xlat.reset xlat.tail xlat.tail2 xlat.cmpb
tran 5p 30n
set wr_singlescale
set wr_vecnames
wrdata latch_nodes.txt v(clk) v(cmp) v(inp_lo) v(inn_lo) v(xlat.clkb) v(xlat.clkd) v(xlat.mid1) v(xlat.mid2) v(xlat.out1) v(xlat.out2) v(xlat.set) v(xlat.reset) v(xlat.tail) v(xlat.tail2) v(xlat.cmpb)
.endc
.end
