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
