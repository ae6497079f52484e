Latch output slowed by the set-reset stage
==========================================

With the new preamp, whose output common mode is 0.49 V at slow, the
comparator bench at slow read a latch delay (clock to cmp at the trip of the latch-alone copy) of
0.92 ns, against 0.85 ns with the first preamp and the plan's 0.8 ns. A trial deck that timed each
node at slow showed that the set-reset stage took about 240 ps of it. A rising cmp has to wait for
cmpb to fall through a 0.5 um NMOS before the two series PMOS devices of its NOR can pull it up.

The NMOS devices of the set-reset stage are now 1 um wide, and a 1 um PMOS from vdd to each output
is driven by the regenerating node of the other side (out2 for cmp, out1 for cmpb). It pulls the
output up as soon as that node falls and is off while out1 and out2 are precharged. The pair loads
out1 and out2 equally. The comparator bench (schematic) now reads the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - latch_delay_ns
     - 0.45
     - 0.83
     - 0.40
   * - latch_hysteresis_mv (at the latch input)
     - 0.41
     - -0.91
     - -3.67
   * - latch_uw
     - 90
     - 87
     - 118

The delay at slow is still above the plan's 0.8 ns, but cmp reaches the flop within the 1.0 ns
budget of the comparator output at every corner.

With the present preamp (28 um tail, whose output common mode is 0.50 V at slow),
``signoff sim signoff/coda_ramp.toml comparator --corner tt,slow,fast --samples 0`` reads a latch delay of
0.45, 0.86 and 0.40 ns at tt, slow and fast, so the plan's 0.8 ns stays open on the pending list.
