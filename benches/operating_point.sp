* Coda-Ramp operating point of every analog block, mid-range; coda_ramp.operating_point adds the analysis
.include blocks/ramp_core.spice
.include blocks/preamp.spice
.include blocks/latch.spice
.options method=gear reltol=1e-4

* supply, clock low, so the latch sits in reset
vsupply vdd 0 {vdd}
vclk clk_src 0 0
rclk clk_src clk 50

* reference and start level
iiref iref 0 10u
riref iref 0 5meg
vstart_src vstart_in 0 0.08
rstart vstart_in vstart 100

* input selected and sampled, ramp reset open
vin_src vin_src 0 0.25
rin vin_src vin 1k
vzs_src vzs_src 0 0.1
rzs vzs_src vzs 1k
vfs_src vfs_src 0 0.4
rfs vfs_src vfs 1k
vhigh high 0 {vdd}
vlow low 0 0
xbuf_in sel_in high vdd 0 sg13g2_buf_2
xbuf_zs sel_zs low vdd 0 sg13g2_buf_2
xbuf_fs sel_fs low vdd 0 sg13g2_buf_2
xbuf_samp samp high vdd 0 sg13g2_buf_2
xbuf_rst ramp_rst low vdd 0 sg13g2_buf_2

* The ramp pin is held by a source, at 0.25 V and then at the ends of its range.
xmux vdd 0 vin vzs vfs sel_in sel_zs sel_fs sampled test_mux
xsample vdd 0 sampled samp hold sample_hold
xcore vdd 0 iref ramp_rst vstart ramp ibn ramp_core
vramp ramp 0 0.25
xpreamp vdd 0 ramp hold ibn preamp_p preamp_n preamp
xlatch vdd 0 clk preamp_p preamp_n cmp latch

* The operating point finds the set-reset output at its balanced state, so its rows are not read.

.end
