* comparator sweep: delay against the held level at three ramp rates and four clock phases
.options method=gear reltol=1e-4

* supply and clock, rising edges at every 2 ns, delayed by a share of the period
* The delay moves with the phase at which the ramp crosses between two edges, so every rate
* runs with the clock shifted by 0, 1/4, 1/2 and 3/4 of a period.
.param shift = 0
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {shift * 2n} 60p 60p 940p 2n)
rclk clk_src clk 50

* ramp from 0.08 V at a multiple of the nominal 2.5 uA into 3.4 pF
.param rate = 1
.param slope = {rate * 2.5u / 3.4p}
iramp 0 ramp {rate * 2.5u}
rramp ramp 0 1g
cramp ramp 0 3.4p
.ic v(ramp)=0.08

* held level, 0.10 to 0.40 V in 50 mV steps
* Each step comes once the ramp is 20 mV past the old level, so the new level lies 30 mV ahead.
* That gives the held node and the preamp's output time to settle before the next crossing,
* even at twice the nominal rate.
.param past = 0.02
.param step1 = {(0.10 + past - 0.08) / slope}
.param step2 = {(0.15 + past - 0.08) / slope}
.param step3 = {(0.20 + past - 0.08) / slope}
.param step4 = {(0.25 + past - 0.08) / slope}
.param step5 = {(0.30 + past - 0.08) / slope}
.param step6 = {(0.35 + past - 0.08) / slope}
vhold hold_src 0 pwl(0 0.10 {step1} 0.10 {step1 + 1n} 0.15 {step2} 0.15 {step2 + 1n} 0.20
+ {step3} 0.20 {step3 + 1n} 0.25 {step4} 0.25 {step4 + 1n} 0.30 {step5} 0.30 {step5 + 1n} 0.35
+ {step6} 0.35 {step6 + 1n} 0.40)
rhold hold_src hold 1k
chold hold 0 1.8p

* comparator as in the comparator bench
ibn ibn 0 10u
rbn ibn 0 10meg
xpre vdd 0 ramp hold ibn pout pnout preamp
xlat vdd 0 clk pout pnout cmp latch
xflop q qn clk cmp vdd vdd 0 sg13g2_dfrbp_1

.control
set wr_singlescale
set wr_vecnames
save clk ramp hold pout pnout cmp

* one run a rate and clock shift, each to 25 mV past the last level
foreach rate 0.5 1 2
  foreach shift 0 0.25 0.5 0.75
    alterparam rate = $rate
    alterparam shift = $shift
    reset
    let stop = (0.425 - 0.08) * 3.4e-12 / ($rate * 2.5e-6)
    tran 20p $&stop
    wrdata comparator_sweep_{$rate}_{$shift}.txt v(clk) v(ramp) v(hold) v(pout) v(pnout) v(cmp)
  end
end
.endc
.end
