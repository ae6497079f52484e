Preamp offset of the follower design
====================================

A comparator mismatch run of the follower preamp at typical failed in two of five samples, because
the preamp's differential output had not crossed zero when the held level stepped 15 ns after the
nominal crossing. The preamp's own offset was then measured in a trial deck that sweeps one input
of the preamp alone around 0.25 V and finds where its outputs cross, over 20 fixed-seed mismatch
samples at typical on the schematic. The first preamp (PMOS pair, resistor loads) gave a sigma of
2.55 mV, and the follower preamp 7.7 mV (-11.1 to 15.2 mV).

Trials that gave one group of devices four times its area at a time split the 7.7 mV into about
6.3 mV from the NMOS pair (4/0.3 um), 4.5 mV from the minimum-length PMOS loads, 2.3 mV from the
output stage and 1.8 mV from the followers. A longer pair (4/2 um) did not help; a wider one did. Every
step in area costs bandwidth, because the pair loads the followers and the loads set the poles at dp
and dn, and the power is already near the plan's 0.1 mW. The trials (same deck, and an AC trial at a
0.25 V common mode loaded by the latch, typical) traced this trade.

.. list-table::
   :header-rows: 1

   * - Pair and loads
     - Offset sigma (mV)
     - Gain
     - Time constant (ns)
   * - 4/0.3 um pair, 4/0.13 um loads (kept)
     - 7.7
     - 10.9
     - 0.94
   * - 16/0.3 um pair, cross-coupled ratios 0.65
     - 5.1
     - 10.2
     - 1.04
   * - 16/0.5 um pair, 6/0.2 um loads, ratio 0.6
     - 4.1
     - 12.0
     - 1.41
   * - 24/0.5 um pair, 6/0.2 um loads, ratio 0.75
     - 3.4
     - 18.1
     - 2.01

The kept design meets the plan's gain and time constant and leaves the offset open. An offset moves
the zero-scale and full-scale counts alike, and the test-mode correction removes it from the codes,
but at slow, where the full-scale count is 239 to 241 against a limit of 250, three sigma of 7.7 mV
is about 17 counts. The comparator bench now steps the held level 40 ns after each crossing, which
leaves room for about 30 mV of offset.

The preamp's tail later grew to 28 um (doc/failures/preamp_gain_hot_low_supply.rst), and the offset trial
was not repeated on it. ``signoff sim signoff/coda_ramp.toml comparator --corner tt --samples 5`` on the
present design reads, over its five mismatch samples, delays at 0.1 V of 2.5 to 16.5 ns against 1.2 ns
without mismatch. On the bench's ramp of 0.735 mV/ns that is as if the crossing moved by 0.9 to 11.2 mV,
which is of the same size as before. The offset stays on the pending list.

``signoff sim signoff/coda_ramp.toml conv --corner tt --samples 5`` with the ramp core still a schematic
showed what the offset does to the test counts: over its five samples the zero-scale count ranged from 3.5
to 17.75 and the full-scale count from 211.75 to 225 (11 and 219.25 without mismatch), while the corrected
code error stayed at 0.37 to 0.61 LSB. One sample's zero-scale count lay under the 4 counts of
zero_scale_count, a row that the specification judges without mismatch. With the extracted core the same
run read a zero-scale count of 10.25 to 20, a full-scale count of 218.25 to 228.75 and a code error of 0.16
to 0.49 LSB; the extracted core has its own devices, so the seeds draw other values. With the faster latch
(note "Latch output slowed by the set-reset stage", section Attempts) the CI run at c5601e5 reads 10.25 to 20, 218 to 229
and 0.16 to 0.53 LSB.

Attempts
--------

The three wider pairs of the table above are the recorded attempts at the plan's budget of 6 mV for every
offset together. Each is from the offset trial deck (20 fixed-seed samples, typical, schematic) and the AC
trial (0.25 V common mode, latch load, typical, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma (mV)
     - Gain
     - Time constant (ns)
     - Against the plan
   * - 1: pair 16/0.3 um, cross-coupled ratios 0.65
     - 5.1
     - 10.2
     - 1.04
     - offset alone takes 85% of the 6 mV budget, time constant over 1 ns
   * - 2: pair 16/0.5 um, loads 6/0.2 um, ratio 0.6
     - 4.1
     - 12.0
     - 1.41
     - time constant 41% over 1 ns
   * - 3: pair 24/0.5 um, loads 6/0.2 um, ratio 0.75
     - 3.4
     - 18.1
     - 2.01
     - time constant twice the target

The offset falls as the square root of the pair's area, but the pair's capacitance loads the followers, so
the time constant grows about as fast as the offset falls. By that trend, halving the offset within 1 ns would
need roughly twice the preamp's current against the plan's 0.1 mW for it (an estimate from the trials, not
a run). The best figure that keeps the plan's gain and
time constant is the kept design's 7.7 mV, and the target stays on the pending list as missed after three
attempts.
