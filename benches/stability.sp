* Coda-Ramp loop stability: the reference loop and the preamp's common-mode loop after small current steps
.include blocks/ramp_core.spice
.include blocks/preamp.spice
.include blocks/latch.spice
* As in the ramp bench, a 1 TOhm shunt from every node gives the reset-timing nodes between two off
* devices a DC path; without it the extracted core finds no operating point at ss, 1.32 V, -40 C.
.options method=gear reltol=1e-5 rshunt=1e12

* supply
vsupply vdd 0 {vdd}

* current steps of 2%, up at 100 ns and back at 1.1 us
.param step_low=10u step_high=10.2u

* reference loop
* The user's sink has 5 MOhm of output resistance and 1 pF of pin and route. The mirror gate
* vbp is tied to the iref pin inside bias_gen, so the pin voltage is the gate voltage.
vsink iref sink 0
iiref sink 0 pwl(0 {step_low} 100n {step_low} 101n {step_high} 1.1u {step_high} 1.101u {step_low})
riref iref 0 5meg
ciref iref 0 1p

* reset held open through a kit buffer
vrst rst_in 0 0
xrstbuf ramp_rst rst_in vdd 0 sg13g2_buf_2

* start level
vstart_src vstart_in 0 0.08
rstart vstart_in vstart 100

* ramp pin held mid-range, with the preamp on ibn
vramp ramp 0 0.25
vhold hold 0 0.25
xpre vdd 0 ramp hold ibn preamp_p preamp_n preamp
xdut vdd 0 iref ramp_rst vstart ramp ibn ramp_core

* preamp common-mode loop
* The resistive loads feed the output common mode back to the load gates. Its own tail
* current steps, with both inputs mid-range and the latch attached in reset.
vclk clk_src 0 0
rclk clk_src clk 50
vcm_in cm_in 0 0.25
vtail tail_in tail_sink 0
itail tail_sink 0 pwl(0 {step_low} 100n {step_low} 101n {step_high} 1.1u {step_high} 1.101u {step_low})
rtail tail_in 0 10meg
xpre_cm vdd 0 cm_in cm_in tail_in cm_p cm_n preamp
xlat_cm vdd 0 clk cm_p cm_n cm_cmp latch

.control
save v(iref) i(vramp) i(vsink) i(vtail) v(cm_p) v(cm_n)
tran 0.1n 2.1u 0 0.1n

let iref_sink = i(vsink)
let ramp_current = i(vramp)
let tail_sink = i(vtail)
let preamp_cm = (v(cm_p) + v(cm_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata stability.txt iref_sink v(iref) ramp_current tail_sink preamp_cm
.endc
.end
