* Coda-Ramp whole-circuit conversions of the three test codes, raw counts for the model's agreement
.include blocks/ramp_core.spice
.include blocks/test_mux.spice
.include blocks/sample_hold.spice
.include blocks/preamp.spice
.include blocks/latch.spice
.include blocks/coda_ramp.spice

* power-up as in conv
.param tramp=400e-9 trel=400e-9
.include benches/frame.spice

* analog inputs through 1 kOhm
* The input steps at cycle 150 of frames 2 and 3, so frames 2 to 4 report 0.15, 0.25 and 0.35 V; the
* first result after power-up is discarded.
vzs_src vzs_in 0 0.1
rzs vzs_in vzs 1k
vfs_src vfs_in 0 0.4
rfs vfs_in vfs 1k
vin_src vin_in 0 pwl(0 0.15 {tc(2,150)} 0.15 {tc(2,150)+1n} 0.25 {tc(3,150)} 0.25 {tc(3,150)+1n} 0.35)
rin vin_in vin 1k

* digital inputs
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
ven en 0 {vdd}
vtest0 test0 0 0
vtest1 test1 0 0

.tran 0.5n {tc(4,262)}
.control
save vdd rst_n samp sel_in sel_zs sel_fs test0 test1 vin_in vzs_in vfs_in dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid over
run
rusage everything
linearize vdd rst_n samp sel_in sel_zs sel_fs test0 test1 vin_in vzs_in vfs_in dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid over
set wr_singlescale
set wr_vecnames
wrdata model_codes.txt v(vdd) v(rst_n) v(samp) v(sel_in) v(sel_zs) v(sel_fs) v(test0) v(test1) v(vin_in) v(vzs_in) v(vfs_in) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(valid) v(over)
.endc
.end
