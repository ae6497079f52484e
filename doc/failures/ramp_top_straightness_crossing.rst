Ramp straightness at the top of the ramp, ss with bcs passives
==============================================================

At the crossing ss, 1.08 V, -40 C with bcs passives, the ramp capacitor is 10% small while the
transistors are slow, so the ramp reaches 0.49 V by cycle 250 instead of the 0.41 V it reaches at
slow. The ramp bench at that crossing read a slope deviation of 0.197% against the 0.1% row
(ramp_core_straightness), while every locked corner read 0.045% or less. The slope fell over the last
30 cycles, where the ramp passes 0.45 V.

Trials on copies of the bench's own deck at that crossing (schematic) separated the causes:

.. list-table::
   :header-rows: 1

   * - Trial
     - Slope deviation (%)
   * - design as it stood (steering switch 0.7/0.35 um)
     - 0.197
   * - preamp removed from the frame copy
     - 0.123
   * - follower 20/0.5 um, 20/1 um, 40/0.5 um, 5/0.5 um (against 10/0.5 um)
     - 0.217, 0.526, 1.476, 0.269
   * - follower current sources and bias at twice the width, same current
     - 0.174
   * - steering switch 1.4/0.35, 1.4/0.5, 2/0.35, 2/0.5, 3/0.35 um
     - 0.124, 0.117, 0.106, 0.099, 0.088
   * - steering switch 3/0.35 um and the wider follower current sources
     - 0.065

The trials of the steering switch also carry the wider vstart switch (2.5 um) and the bench's
1 TOhm node shunt; the shunt alone had moved the first figure from 0.227% to 0.197%, and the
wider vstart switch was not tried alone at this crossing.

The DC current itself changes by only 0.077% from 0.08 to 0.49 V at ss, 1.08 V, -40 C. The cause is
the steering switch between the cascode drain and the ramp: its gate sits at vdd, so near 0.5 V its
overdrive is almost gone and its drop grows from 5 mV at 0.08 V to 36 mV at 0.48 V. The cascode drain
then rises 1.3 times as fast as the ramp, and its 20 fF or so of junction capacitance takes the
difference from the ramp current. The preamp's ramp-side follower adds a smaller part: its current
source leaves saturation when the follower's source passes about 0.98 V, and the lost bootstrap
shows as input capacitance.

A wider switch costs current at fast. The ramp bench's DC sweep at fast (ff, 1.32 V, 85 C) read a
current change from 0.08 to 0.42 V and an output resistance of:

.. list-table::
   :header-rows: 1

   * - Steering switch
     - Slope deviation at ss, 1.08 V, -40 C, bcs (%)
     - Current change at fast (%)
     - Output resistance at fast (GOhm)
   * - 0.7/0.35 um (before)
     - 0.197
     - 0.060
     - 0.223
   * - 3/0.25 um
     - 0.098
     - 0.110
     - 0.121
   * - 4/0.2 um
     - 0.094
     - 0.109
     - 0.122
   * - 3/0.35 um (kept)
     - 0.088
     - 0.147
     - 0.091

The switch's gate sits at vdd over a channel at the ramp voltage, so the lost current follows the
gate area, most likely through gate current, which falls as the ramp rises; the trials did not
separate it from the switch's other leakage. The switch is now 3/0.35 um, which keeps the most margin
on the straightness row at this crossing, while the current change at fast keeps half of the 0.3%
row. The follower current sources keep their size, because the wider sources slow the preamp and the
crossing meets the row without them. The crossings table gives the figures of the present design.
