Latch kick on the preamp outputs
================================

In the first comparator the latch kicked the preamp outputs by 130 to 250 mV peak to peak at every
clock, mostly in common mode. The outputs were the drains of the input pair, behind 75 kOhm loads, so
the kick reached the hold node as about 1.1 mV and the ramp as 0.5 to 1.0 mV, and at ff, 1.32 V,
85 C with wcs passives the gain fell to 1.9 and the delay spread read 0.96 ns against 1.0 ns.

The input pair now drives diode loads (dp and dn) and a folded output stage drives the latch. The
latch still kicks the preamp outputs, and harder than before because these nodes carry less
capacitance, but the kick must pass two stages of diode-loaded nodes and the followers before it
reaches an input. The kick copy of the preamp bench holds both inputs on floating capacitors (3.4 pF
on the ramp side, 1.8 pF on the held side) with the latch clocked, and reads the peak-to-peak values
below (schematic).

.. list-table::
   :header-rows: 1

   * - Node (mV peak to peak)
     - tt
     - slow
     - fast
   * - preamp outputs (kick_out_mv)
     - 304
     - 126
     - 485
   * - pair outputs dp, dn (kick_pair_mv)
     - 20
     - 8.5
     - 31
   * - ramp input (kick_ramp_mv)
     - 0.008
     - 0.003
     - 0.011
   * - held input (kick_hold_mv)
     - 0.015
     - 0.007
     - 0.024

Most of the kick on the outputs is common mode, which the latch's input pair rejects. Their
difference moves by 61, 51 and 79 mV peak to peak at tt, slow and fast (kick_out_differential_mv,
with the inputs 4 mV apart). The figures are from the preamp bench of the present design (28 um tail). The preamp carries no kit
resistor any more, so the passive corners do not move its gain. The comparator bench at ff, 1.32 V,
85 C with wcs passives reads the same figures as at fast: on the present design a delay spread of
0.29 ns and a gain of 15.5 on the transient (``make crossings``).
