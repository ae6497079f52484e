Preamp common-mode loop rings
=============================

The preamp's loads are NMOS devices whose gates sit at the midpoint of the two rppd resistors
across the outputs, so the output common mode is fed back to the load gates. That is a local loop
with two poles of similar size, one at the outputs and one at the resistor midpoint with the load
gates on it, which the plan did not list among the loops.

The stability bench steps the preamp's own tail current by 2% with both inputs at 0.25 V and the
latch attached in reset (``signoff sim signoff/coda_ramp.toml stability --corner tt,slow,fast``,
schematic). The output common mode rings at about 95 MHz and settles to 1% in 16 to 17 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Overshoot of the output common mode (%)
     - 95.8
     - 129.7
     - 71.4
   * - Damping ratio from the decay of the ringing
     - 0.39
     - 0.42
     - 0.32
   * - Phase margin of the two-pole loop with that damping (degrees)
     - 42
     - 44
     - 36

The overshoot reads high, because the resistor midpoint also puts a zero in the step response,
so the damping is taken from the decay of the ringing after the first peak. The loop has more than
two poles, so the estimate is rough, but it is below the 0.61 of a 60 degree margin at every corner.

The cause is the ratio of the two poles. The latch kicks the preamp outputs at every clock edge,
and a common mode that needs 16 ns to settle still carries part of each kick at the next edge 2 ns later.
The preamp is being redesigned, and the fix belongs there: a capacitor across each load resistor
(a zero that cancels the midpoint pole), or a smaller load gate area on the midpoint. Its own
stability bench copy should then read a damping of at least 0.61.
