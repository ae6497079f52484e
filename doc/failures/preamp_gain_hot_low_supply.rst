Preamp gain and time constant at hot, low supply
================================================

The preamp bench at the crossings read a gain of 9.59 and a time constant of 1.039 ns at ss, 1.08 V,
85 C, and 1.019 ns at tt, 1.08 V, 85 C, against the plan's 10 and 1 ns (rows preamp_gain and
preamp_time_constant), while the three locked corners met both (10.41 to 11.26, 0.89 to 0.96 ns).
The product of the two, about 9.2 a nanosecond at ss, 1.08 V, 85 C, was short of the 10 that the two
targets ask together, so the preamp needed more bandwidth and not only another split of it.

Trials on copies of the project, with the preamp bench at ss 1.08 V 85 C, tt 1.08 V 85 C and tt
(schematic):

.. list-table::
   :header-rows: 1

   * - Tail and cross-coupled ratio
     - Gain
     - Time constant (ns)
   * - 20 um tail, 0.75 (before)
     - 9.59, 10.00, 10.87
     - 1.039, 1.019, 0.927
   * - 24 um tail, 0.75
     - 9.56, 9.94, 10.79
     - 0.955, 0.936, 0.853
   * - 20 um tail, 0.775, output stage ratio 0.75
     - 11.53, 11.97, 13.12
     - 1.152, 1.126, 1.030
   * - 24 um tail, 0.775
     - 10.16, 10.57, 11.51
     - 0.984, 0.966, 0.882
   * - 26 um tail, 0.775
     - 10.14, 10.55, 11.47
     - 0.950, 0.932, 0.851
   * - 28 um tail, 0.79 (kept)
     - 10.45, 10.86, 11.83
     - 0.934, 0.917, 0.838

The tail now carries 40% more current from the same mirror, which speeds both stages, and the
cross-coupled pair is 0.79 of the diode loads, which gives back the gain. The cost is the preamp's
power and the tail's headroom: with both inputs at 0.1 V at ss, 1.08 V, 85 C the tail's VDS is 17 mV
under its VDsat (3 mV over before), which the comparator bench's delay at 0.1 V includes. The preamp
and comparator figures of the present design are in doc/crossings.rst and the README.
