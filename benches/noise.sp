* Coda-Ramp noise estimates from .noise: preamp, latch input pair and hold capacitor
.include blocks/preamp.spice
.include blocks/latch.spice
.include blocks/sample_hold.spice
.include blocks/test_mux.spice

* supply, clock held low and the preamp bias
vdd vdd 0 {vdd}
vclk_low clk_low_src 0 0
rclk_low clk_low_src clk_low 50
vclk_high clk_high_src 0 {vdd}
rclk_high clk_high_src clk_high 50

* preamp, both inputs mid-range and the latch attached in reset
vpre_ramp pre_ramp 0 0.25
vpre_hold pre_hold 0 dc 0.25 ac 1
ipre_bias pre_ibn 0 10u
rpre_bias pre_ibn 0 10meg
xpre vdd 0 pre_ramp pre_hold pre_ibn pre_p pre_n preamp
xpre_latch vdd 0 clk_low pre_p pre_n pre_cmp latch

* latch input pair in its integration phase
* The clock is held high and the two integration nodes are held at 0.2 V, early in the
* integration, by sources whose currents are read through current-controlled sources.
* mid1 and mid2 are the latch's own nets, so a renamed net stops this deck.
vlat_p lat_p 0 dc 0.30 ac 1
vlat_n lat_n 0 0.30
xlat vdd 0 clk_high lat_p lat_n lat_cmp latch
vmid1 xlat.mid1 mid_level 0
vmid2 xlat.mid2 mid_level 0
vmid_level mid_level 0 0.2
hmid1 lat_half 0 vmid1 1k
hmid2 lat_diff lat_half vmid2 -1k

* hold capacitor in track, fed from 1 kOhm through the multiplexer, the preamp attached
vsh_src sh_src 0 dc 0.25 ac 1
rsh_src sh_src sh_pin 1k
vsel_high sel_high_src 0 {vdd}
vsel_low sel_low_src 0 0
xsel_in sel_in sel_high_src vdd 0 sg13g2_buf_2
xsel_zs sel_zs sel_low_src vdd 0 sg13g2_buf_2
xsel_fs sel_fs sel_low_src vdd 0 sg13g2_buf_2
vsh_zs sh_zs 0 0.1
vsh_fs sh_fs 0 0.4
xmux vdd 0 sh_pin sh_zs sh_fs sel_in sel_zs sel_fs sampled test_mux
xsamp samp sel_high_src vdd 0 sg13g2_buf_2
xsh vdd 0 sampled samp hold sample_hold
vsh_ramp sh_ramp 0 0.25
ish_bias sh_ibn 0 10u
rsh_bias sh_ibn 0 10meg
xsh_pre vdd 0 sh_ramp hold sh_ibn sh_p sh_n preamp

.control
op
let preamp_out_cm_v = (v(pre_p) + v(pre_n)) / 2
print preamp_out_cm_v
set wr_singlescale
set wr_vecnames

* preamp from 1 kHz to far past its bandwidth
noise v(pre_p, pre_n) vpre_hold dec 20 1k 10g 1
print all > noise_preamp.txt
setplot previous
wrdata noise_preamp_spectrum.txt onoise_spectrum inoise_spectrum

* latch pair up to 1/(2 T_int), T_int = 0.1 ns
noise v(lat_diff) vlat_p dec 20 1k 5g 1
print all > noise_latch.txt

* hold node to far past the track bandwidth, below the capacitor's own series resistance
noise v(hold) vsh_src dec 20 1k 10g 1
print all > noise_hold.txt
.endc
.end
