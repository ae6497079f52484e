Size comments not true at every corner
======================================

Reading the bias generator against its operating point at each corner showed three reasons that did
not hold. The follower's feed device sat in triode at a VSD of about one VOV and carried 2.2 uA, not
about 2.5 uA. The four preamp tail units carried 10.8 to 12.2 uA, not 10 uA, because their VDS lies
well above that of their diode. The follower's VSG was 10 mV above VT at slow, not under it.

The feed is in triode by design, because the follower holds its drain one VOV below vdd, so the
comments now say so and give the current (2.3 to 2.4 uA a unit, two units). The follower is four
times wider (160 um) for twice the current, and its VSG lies 8 to 45 mV under VT at every corner. The
tail units keep their size, and the comment gives 10.9 to 12.2 uA with the cause. Every range in the
comments of bias_gen and ramp_source comes from an operating-point run of ramp_core with the preamp
attached at tt, slow and fast (ngspice's show command on every device), with the ramp at 0.25 V.
