Ramp bench without an operating point at ss, 1.32 V, -40 C
===========================================================

The first ``make crossings`` on the follower preamp stopped the ramp bench at ss, 1.32 V, -40 C: the
operating point at the start of the bench converged, but the DC sweep of the ramp pin that follows it
did not (dynamic gmin, true gmin and source stepping all failed, then "Timestep too small", "trouble with
node ramp_rst"). One missing crossing left the whole bench without values, so the crossings table showed
no ramp figure at all.

On copies of the run's deck, raising itl1, itl6 or gmin, changing the gmin and source steps, resetting the
circuit before the sweep, or sweeping downwards did not help. Node sets on the reset buffer moved the
failure to other nodes of the reset timing chain partway through the sweep. Those nodes sit between two
off devices (the stacked discharge pair, the dump switch) and have no DC path at -40 C.

The bench now sets rshunt=1e12, a 1 TOhm resistor from every node to ground, which gives those nodes a DC
path. On the ramp it adds at most 0.42 pA, 1.7e-7 of the 2.5 uA ramp current. With it the sweep converges
at every corner and crossing.
