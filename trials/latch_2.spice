* Trial copy for the recorded latch attempt 2, not product: attempt 1 with a shorter, wider regenerative NMOS pair
.subckt latch vdd vss clk inp inn cmp

* clock buffer
xmck1p clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u      $ sized for the tail, the reset gates and the second inverter
xmck1n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u
xmck2p clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u      $ drives tail2 only
xmck2n clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u

* input stage, integrates onto mid1 and mid2 while clk is high
xmtail1 tail clkb vdd vdd sg13_lv_pmos w=3u l=0.13u      $ limits the pair's current, so its higher gm/ID raises the first-stage gain
xmin1 mid1 inp tail vdd sg13_lv_pmos w=4u l=0.25u       $ 1 um2, the pair's own share of the offset near 3 mV sigma, L above minimum for a lower VT
xmin2 mid2 inn tail vdd sg13_lv_pmos w=4u l=0.25u
xmrst1 mid1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u    $ a full reset in the 1 ns low phase
xmrst2 mid2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* regenerative stage
* The output of the faster-rising mid node loses its pull-up first and falls, so out2 falls
* when inp is above inn. The cross-coupled pair works from the full supply, not under the input stack.
* The pull-ups are stronger than the NMOS pair, so the outputs stay high until the mid nodes near
* vdd - VT. A weaker pull-up let the pair regenerate on a small mid difference, and its own
* mismatch then reached the input almost six times over.
xmpre1 out1 mid1 vdd vdd sg13_lv_pmos w=3u l=0.13u      $ NMOS pair share of the offset a quarter of that at 1 um
xmpre2 out2 mid2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmlp1 out1 out2 vdd vdd sg13_lv_pmos w=2u l=0.13u       $ equal in width to the NMOS pair
xmlp2 out2 out1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmln1 out1 out2 tail2 vss sg13_lv_nmos w=2.86u l=0.35u  $ still 1 um2 against mismatch, twice the W/L of 2 x 0.5 um for a faster regeneration
xmln2 out2 out1 tail2 vss sg13_lv_nmos w=2.86u l=0.35u
xmtail2 tail2 clkd vss vss sg13_lv_nmos w=4u l=0.13u    $ wide against the pair, little drop at slow

* output inverters
* They keep the state held in the set-reset stage from loading out1 and out2 unequally,
* which showed as 12 mV of hysteresis at fast.
xmop1 set out2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u      $ skewed up, so set rises before out2 is halfway down
xmon1 set out2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmop2 reset out1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmon2 reset out1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* set-reset output, both inputs rest low
xmsp1 nor1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u      $ only holds cmp high, xmfp1 drives it up
xmsp2 cmp cmpb nor1 vdd sg13_lv_pmos w=1u l=0.13u
xmsn1 cmp reset vss vss sg13_lv_nmos w=2u l=0.13u       $ drives cmp down
xmsn2 cmp cmpb vss vss sg13_lv_nmos w=0.3u l=0.5u       $ weak keeper, so xmfp1 need not wait for cmpb to fall
xmsp3 nor2 set vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsp4 cmpb cmp nor2 vdd sg13_lv_pmos w=1u l=0.13u
xmsn3 cmpb set vss vss sg13_lv_nmos w=2u l=0.13u
xmsn4 cmpb cmp vss vss sg13_lv_nmos w=0.3u l=0.5u

* rising-edge assist
* A rising output of the set-reset stage would otherwise wait for the other side to fall first.
* Each device pulls its output up as soon as the regenerating node falls, and is off again
* once out1 and out2 are precharged. The pair is symmetric, so out1 and out2 see equal loads.
xmfp1 cmp out2 vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives cmp up from out2 against the weak keeper
xmfp2 cmpb out1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* route to the controller
cw_cmp cmp vss 10f $ wire estimate

.ends latch
