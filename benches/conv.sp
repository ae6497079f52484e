* Coda-Ramp whole-circuit conversions with the controller in d_cosim
.include blocks/ramp_core.spice
.include blocks/test_mux.spice
.include blocks/sample_hold.spice
.include blocks/preamp.spice
.include blocks/latch.spice
.include blocks/coda_ramp.spice

* power-up
* rst_n rises as the supply and iref reach their final values, the earliest a user can release it.
.param tramp=400e-9 trel=400e-9
.include benches/frame.spice

.param lsbq=0.185e-3 lsbh=0.555e-3

* analog inputs through 1 kOhm
* The zero-scale and full-scale pins step by a quarter count at cycle 100, the input at cycle 150.
vzs_src vzs_in 0 pwl(0 {0.1-lsbh} {tc(2,100)} {0.1-lsbh} {tc(2,100)+1n} {0.1-lsbq}
+ {tc(3,100)} {0.1-lsbq} {tc(3,100)+1n} {0.1+lsbq} {tc(4,100)} {0.1+lsbq} {tc(4,100)+1n} {0.1+lsbh})
rzs vzs_in vzs 1k
vfs_src vfs_in 0 pwl(0 {0.4-lsbh} {tc(8,100)} {0.4-lsbh} {tc(8,100)+1n} {0.4-lsbq}
+ {tc(9,100)} {0.4-lsbq} {tc(9,100)+1n} {0.4+lsbq} {tc(10,100)} {0.4+lsbq} {tc(10,100)+1n} {0.4+lsbh})
rfs vfs_in vfs 1k
vin_src vin_in 0 pwl(0 0.15 {tc(14,150)} 0.15 {tc(14,150)+1n} 0.25 {tc(15,150)} 0.25 {tc(15,150)+1n} 0.35)
rin vin_in vin 1k

* digital inputs
* The first result after power-up is discarded. test goes 01 to 10 at cycle 264 of frame 5 and to
* 00 at cycle 305 of frame 11, both after a strobe, so the two results after each change are the
* ones to discard.
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
ven en 0 {vdd}
vtest0 test0 0 pwl(0 {vdd} {tc(5,264)} {vdd} {tc(5,264)+100p} 0)
vtest1 test1 0 pwl(0 0 {tc(5,264)} 0 {tc(5,264)+100p} {vdd} {tc(11,305)} {vdd} {tc(11,305)+100p} 0)

.tran 0.5n {tc(16,262)}
.control
save vdd clk rst_n samp sel_in sel_zs sel_fs test0 test1 vin_in vzs_in vfs_in xadc.ramp xadc.hold cmp
save xadc.xcore.vbc xadc.xcore.vbp vstart vstart_src#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid over
run
rusage everything
* The charge into the vstart source is integrated on the simulator's own time points, before the
* regular grid, because the reset edges are short against its step.
let vstart_charge = integ(vstart_src#branch)
linearize vdd clk rst_n samp sel_in sel_zs sel_fs test0 test1 vin_in vzs_in vfs_in xadc.ramp xadc.hold cmp xadc.xcore.vbc xadc.xcore.vbp vstart vstart_charge dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid over
set wr_singlescale
set wr_vecnames
wrdata conv.txt v(vdd) v(clk) v(rst_n) v(samp) v(sel_in) v(sel_zs) v(sel_fs) v(test0) v(test1) v(vin_in) v(vzs_in) v(vfs_in) v(xadc.ramp) v(xadc.hold) v(cmp) v(xadc.xcore.vbc) v(xadc.xcore.vbp) v(vstart) vstart_charge v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(valid) v(over)
.endc
.end
