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

With the preamp of 28 um tail, whose output common mode is 0.50 V at slow,
``signoff sim signoff/coda_ramp.toml comparator --corner tt,slow,fast --samples 0`` read a latch delay of
0.45, 0.86 and 0.40 ns at tt, slow and fast, so the plan's 0.8 ns was still missed.

Attempts
--------

Four attempts were made on copies of the latch (trials/latch_1.spice to latch_4.spice), each run by
``signoff sim trials/latch.toml comparator --corner tt,slow,fast --schematic --samples 0 -D attempt=N
-D latch=trials/latch_N.spice -j 2`` (attempt 4 with ``-j 3``). A trial deck that times each node of the
latch alone (trials/latch_nodes.sp) showed that cmp still waited on the NOR stage after out2 had fallen.

1. The NOR devices become a keeper: the NMOS from the other output is a weak 0.3/0.5 um device,
   the PMOS pair is 1 um, and the assist devices that pull cmp and cmpb up from out2 and out1 grow
   to 2 um, so they drive the rising output without waiting for the other side to fall. The NMOS
   from reset and set grows to 2 um to pull the output down, and the PMOS of the output inverters
   grows to 1.5 um so that set and reset rise early.
2. Attempt 1 with the regenerative NMOS pair at 2.86/0.35 um instead of 2/0.5 um: the same
   1 um2 of gate against mismatch, twice the W/L for a faster regeneration at slow.
3. Attempt 1 with the latch input pair at 6 um instead of 4 um, to charge the mid nodes faster.
4. Attempt 1 with the regenerative NMOS pair at 2.4/0.42 um, between attempt 1 and attempt 2.

Every figure is from the schematic, given as tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Latch
     - latch_delay_ns
     - latch_hysteresis_mv
     - latch_uw
     - delay_0p1_ns
   * - before (2 um NOR, 1 um assist)
     - 0.45, 0.86, 0.40
     - 0.43 at tt
     - 90 at tt
     - 1.214 at tt
   * - 1
     - 0.41, 0.79, 0.44
     - 0.43, -0.90, -1.69
     - 93, 93, 124
     - 1.215, 1.204, 1.249
   * - 2
     - 0.44, 0.58, 0.34
     - -3.48, -0.61, -3.67
     - 97, 100, 128
     - 1.212, 1.206, 1.247
   * - 3
     - 0.41, 0.75, 0.47
     - 0.16, -1.11, -2.06
     - 96, 88, 130
     - 1.343, 1.328, 1.387
   * - 4
     - 0.61, 0.67, 0.39
     - -1.54, -0.72, -1.69
     - 95, 97, 126
     - 1.213, 1.205, 1.248

Attempt 1 meets 0.8 ns at slow with 13 ps to spare. Attempt 3 gains little more at slow and its
larger input gates slow the comparator as a whole by about 0.13 ns (delay_0p1_ns). Attempts 2 and 4
leave the comparator delay, the preamp and its gain unchanged and cost 5 to 10 uW. The hysteresis is at
the latch input, so -3.7 mV is about 0.25 mV at the preamp input. The delay of the small input is not
monotonic in the corner: at tt the -1.5 mV hysteresis of attempt 4 takes up part of the 1 mV input.

The shorter pair costs offset. Five fixed-seed mismatch samples
(``signoff sim trials/latch.toml comparator --corner C --schematic -j 3`` with the options of each
attempt) read the latch offset at the preamp input and the latch delay below.

.. list-table::
   :header-rows: 1

   * - Latch, corner
     - latch_offset_mv, five samples
     - sigma (mV)
     - latch_delay_ns, five samples
   * - before, tt
     - -0.12 to 1.50
     - 0.67
     - 0.45 to 0.53
   * - 1, tt
     - -0.12 to 1.50
     - 0.67
     - 0.41 to 0.53
   * - 2, tt
     - -0.18 to 2.20
     - 0.98
     - 0.35 to 0.50
   * - 4, tt
     - -0.12 to 1.80
     - 0.80
     - 0.39 to 0.54
   * - before, slow
     - -0.37 to 1.50
     - 0.75
     - 0.78 to 1.00
   * - 4, slow
     - -0.45 to 2.05
     - 1.00
     - 0.62 to 0.73

The latch before these attempts read up to 1.00 ns at slow in one of its five mismatch samples, the whole of
the 1.0 ns budget of the comparator output. We read the plan's 2 mV offset for the latch as a sigma, as the
6 mV budget for all offsets is read on the pending list. Attempt 2 keeps the most delay margin but has the
largest offset, 0.98 mV sigma at tt. Attempt 1 leaves 13 ps of the 0.8 ns at slow, against a spread of
0.11 ns over the five mismatch samples of attempt 4 there (attempt 1 was not run with mismatch at slow).
The latch is now attempt 4 (blocks/latch.spice): 0.67 ns at slow, at most 0.73 ns over five mismatch
samples there, and 0.80 and 1.00 mV sigma of offset at tt and slow. Added to the preamp's 7.7 mV sigma at
tt, the larger latch term moves the total by less than 0.05 mV. The comparator bench now checks the
delay at every corner in the row latch_speed.
