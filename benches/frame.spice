* Coda-Ramp macro with its controller, drivers and bench sources, shared by the conv and power decks
* The deck that includes this sets tramp and trel, and adds rst_n, en, test0, test1 and the sources
* behind vin, vzs and vfs.

* Trapezoidal integration at the default tolerances gives the same crossings as gear at reltol=1e-4
* in a third of the time. The charge tolerance is raised tenfold, which halves the time points that
* the latch's small nodes force on every clock edge and moves the hold node by under 0.07 mV.
.options method=trap chgtol=1e-13

* frame timing
* The controller leaves reset 11 cycles before its first sample switch edge, so frame 1 starts
* 119 ns after rst_n rises. tc(k, c) is cycle c of frame k.
.param tframe=624e-9 tclk=2e-9
.param tf1={trel+119e-9}
.func tc(k, c) {tf1+(k-1)*tframe+c*tclk}

* supply, clock and reference
* Supply and reference current rise together from zero over tramp, and the clock starts once
* they are up. tramp must be a whole number of clock periods, so that the edges keep their phase.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vclk clk_src 0 pulse(0 {vdd} {tramp+0.95n} 100p 100p 0.9n 2n)
rclk clk_src clk 50
iiref iref 0 pwl(0 0 {tramp} 10u)
riref iref 0 5meg
vstart_src vstart_in 0 0.08
rstart vstart_in vstart 100

* controller
abridge_in [clk rst_n en test0 test1 cmp] [d_clk d_rst_n d_en d_test0 d_test1 d_cmp] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
actrl [d_clk d_rst_n d_en d_test0 d_test1 d_cmp]
+ [d_samp d_ramp_rst d_sel_in d_sel_zs d_sel_fs d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_valid d_over]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coda_ramp_ctrl.vvp"] delay=100p
abridge_out [d_samp d_ramp_rst d_sel_in d_sel_zs d_sel_fs] [q_samp q_ramp_rst q_sel_in q_sel_zs q_sel_fs] to_level
abridge_obs [d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_valid d_over]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid over] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* switch drivers
xbuf_samp samp q_samp vdd 0 sg13g2_buf_2
xbuf_ramp_rst ramp_rst q_ramp_rst vdd 0 sg13g2_buf_2
xbuf_sel_in sel_in q_sel_in vdd 0 sg13g2_buf_2
xbuf_sel_zs sel_zs q_sel_zs vdd 0 sg13g2_buf_2
xbuf_sel_fs sel_fs q_sel_fs vdd 0 sg13g2_buf_2
cw_samp samp 0 10f $ wire estimate
cw_ramp_rst ramp_rst 0 10f $ wire estimate
cw_sel_in sel_in 0 10f $ wire estimate
cw_sel_zs sel_zs 0 10f $ wire estimate
cw_sel_fs sel_fs 0 10f $ wire estimate

* macro on its own supply, its comparator output loaded like a flip-flop D pin
vmacro vdd_macro 0 pwl(0 0 {tramp} {vdd})
xadc vdd_macro 0 clk iref vstart vin vzs vfs sel_in sel_zs sel_fs samp ramp_rst cmp coda_ramp
cload_cmp cmp 0 3f
