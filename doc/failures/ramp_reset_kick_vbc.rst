Cascode gate kicked by the ramp reset
=====================================

When the ramp is reset, the cascode drain falls by the whole ramp swing and pulls the cascode gate
vbc down through its gate-drain capacitance. In the first circuit the frames of the ramp bench read a
kick of 2.5 to 2.7 mV, and vbc still stood 1.6 to 2.0 mV below its late-count value when the ramp was
released. It came back within 0.1 mV only 370 to 500 ns after the reset began, so it drifted through
the whole next count (conv at typical: 562.9 mV at release, 564.6 mV at cycle 250).

vbc carried the gates of five cascode devices of 20 x 4 um and a 0.2 pF decoupling device, about
5 pF in all, and was held only by the diode leg at 1.4 uA, so its time constant was near 300 ns. A
larger decoupling capacitor would have cut the kick but lengthened the recovery by the same factor.

We shrank the cascode units in the reference and the ramp source to 10 x 2 um, a quarter of the gate,
removed the decoupling device, and doubled the diode leg to 2.6 to 3.1 uA with two feed and two sink
units. The kick is now 4.0 to 4.3 mV, because the gate is lighter, but it decays with about 16 ns.
The ramp bench reads vbc within 0.07 to 0.18 mV of its late-count value at release (was 1.6 to
2.0 mV), and conv reads a drift of 0.14, 0.16 and 0.19 mV from cycle 0 to 250 at tt, slow and fast (was
1.76 mV at tt). All
figures are from `signoff sim` on the schematic at tt, slow and fast.

The shorter cascode channel halves its intrinsic gain. The ramp bench reads an output resistance of
0.45, 0.25 and 0.24 GOhm at tt, slow and fast (0.97, 0.52 and 0.75 before) and a current change of
0.030, 0.055 and 0.056% from 0.08 to 0.42 V, against the 0.3% row. The part at fast also comes from
the steering switch (doc/failures/steering_switch_leakage.rst).
