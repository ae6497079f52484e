* comparator bench: delay against the held level, preamp gain and latch offset
.options method=gear reltol=1e-4

* supply and clock, rising edges at every 2 ns
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 60p 60p 940p 2n)
rclk clk_src clk 50

* ramp and held level
* One preamp and latch see all four levels, so a mismatch run keeps one offset for all of them.
* The ramp runs from 0.08 V as in a conversion, so each crossing meets the clock at its own
* phase, and the held level steps to the next one 40 ns after each crossing. The 30 mV that the
* ramp covers in that time leaves room for the preamp's offset in a mismatch run.
.param slope = {2.5u/3.4p}
.param step_0p1 = {(0.1 - 0.08)/slope + 40n}
.param step_0p2 = {(0.2 - 0.08)/slope + 40n}
.param step_0p3 = {(0.3 - 0.08)/slope + 40n}
iramp 0 ramp 2.5u
rramp ramp 0 1g
cramp ramp 0 3.4p
vhold hold_src 0 pwl(0 0.1 {step_0p1} 0.1 {step_0p1 + 1n} 0.2 {step_0p2} 0.2 {step_0p2 + 1n} 0.3
+ {step_0p3} 0.3 {step_0p3 + 1n} 0.4)
rhold hold_src hold 1k
chold hold 0 1.8p

* comparator, the preamp on its own supply for its power
vddp vddp 0 {vdd}
ibn ibn 0 10u
rbn ibn 0 10meg
xpre vddp 0 ramp hold ibn pout pnout preamp
xlat vdd 0 clk pout pnout cmp latch
xflop q qn clk cmp vdd vdd 0 sg13g2_dfrbp_1
.ic v(ramp)=0.08

* preamp at balance, which gives the output common mode for the latch alone
* In a mismatch run the preamp's offset would drive a copy with tied inputs to one side, so an
* ideal gain of 10 steers its input to balance. The 1 ms filter keeps that loop out of the transient.
vddc vddc 0 {vdd}
vcm_in cm_in 0 0.25
ecm_servo cm_steer cm_in cm_n cm_p 10
rcm_servo cm_steer cm_inp 1meg
ccm_servo cm_inp 0 1n
ibn_cm ibn_cm 0 10u
rbn_cm ibn_cm 0 10meg
xpre_cm vddc 0 cm_inp cm_in ibn_cm cm_p cm_n preamp

* latch alone, a differential ramp from -100 mV to 100 mV and back around the preamp's output common mode
* The ramp is wide enough to find a latch offset of several times its sigma, and its 1.8 mV a clock
* is under 0.2 mV at the preamp input. Each input sees about the preamp's differential output
* resistance (27 kOhm at tt) and the capacitance of its own devices and wire.
vddl vddl 0 {vdd}
vcm_lo cm_lo 0 0.35
vdp_lo dp_lo cm_lo pwl(0 -50m 4n -50m 224n 50m 444n -50m)
vdn_lo cm_lo dn_lo pwl(0 -50m 4n -50m 224n 50m 444n -50m)
rdp_lo dp_lo inp_lo 27k
rdn_lo dn_lo inn_lo 27k
cdp_lo inp_lo 0 25f
cdn_lo inn_lo 0 25f
xlat_lo vddl 0 clk inp_lo inn_lo cmp_lo latch
xflop_lo q_lo qn_lo clk cmp_lo vdd vdd 0 sg13g2_dfrbp_1

.control
op
let preamp_cm_v = (v(cm_p) + v(cm_n)) / 2
print preamp_cm_v
alter vcm_lo dc = preamp_cm_v

save clk ramp hold pout pnout cmp inp_lo inn_lo cmp_lo vddp#branch vddl#branch vddp vddl
tran 20p 480n

meas tran preamp_current avg i(vddp) from=4n to=444n
meas tran latch_current avg i(vddl) from=4n to=444n
let preamp_uw = -preamp_current * v(vddp)[0] * 1e6
let latch_uw = -latch_current * v(vddl)[0] * 1e6
print preamp_uw latch_uw

set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(ramp) v(hold) v(pout) v(pnout) v(cmp) v(inp_lo) v(inn_lo) v(cmp_lo)
.endc
.end
