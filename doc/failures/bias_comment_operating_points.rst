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

A second read, after the comparator front end and the ramp core were reworked, took every comment of
bias_gen, ramp_source and preamp against ``make op`` (the operating_point bench at tt, slow, fast and
the nine crossings, ramp and held level at 0.25 V), and the preamp tail against a trial operating
point with both inputs at 0.1 V at tt, slow, fast, ss 1.08 V 85 C and ss 1.08 V -40 C with bcs
passives. Fourteen ranges had drifted outside their comments and were rewritten: the mirror and source
units' gm/ID (12.5 to 17), the follower's current and gm/ID (1.5 to 2.1 uA, 22 to 35), the cascode sink
(2.6 to 3.2 uA), the preamp bias current (10.9 to 12.4 uA), the steering switch's drop (4 to 12 mV),
and in the preamp the bias gm/ID, the follower and leg currents, the tail (23 to 34 uA, 0.15 V at
slow with both inputs at 0.1 V, only 3 mV above VDsat at ss, 1.08 V, 85 C), the pair's gm/ID, the
output stage current and its common mode (0.33 to 0.50 V). The latch's comments state transient
figures of the comparator bench, which an operating point cannot show, and the sample-and-hold and
multiplexer comments state figures of the sample_hold bench at slow.

The preamp tail then grew from 20 to 28 um and the cross-coupled loads to 0.79 of the diode loads
(doc/failures/preamp_gain_hot_low_supply.rst), and the steering switch to 3/0.35 um. A third ``make op``
read gave the preamp comments their present ranges (tail 36 to 47 uA, 20 mV over VDsat at slow and 17 mV
under at ss, 1.08 V, 85 C with both inputs at 0.1 V; pair gm/ID 12 to 17.5; output stage 10 to 19 uA a side
and 0.34 to 0.52 V of common mode).
