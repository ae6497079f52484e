Leakage of the steering switches at fast
========================================

With the steering switches added, the ramp bench read an output resistance of 0.16 GOhm at fast
against 0.75 GOhm before. Two devices were at fault. The dump node's hold device was first a long,
narrow NMOS (0.15 x 1.5 um), whose threshold in this kit falls to 77 mV at ff and 85 C, so it leaked
2 nA with its gate low. It is now a minimum-length switch in series with a 30 kOhm rppd resistor.
The series switch xmon (1 x 0.5 um) leaked through its gate, 1.7 nA at 0.08 V and 0.3 nA at 0.42 V,
because its gate sits at vdd while its channel follows the ramp. A smaller device cuts the gate area,
but where VT is highest, at slow, a trial sweep to 0.5 V lost 7% of the current at 0.5 x 0.25 um, and
half of it at 0.46 V at minimum length. At 0.7 x 0.35 um the ramp bench reads a current change of
0.055% at slow and 0.056% at fast, and the trial sweep loses 0.10% at 0.5 V at slow.

The reset and discharge switches stay at minimum length and leak 0.15 and 0.31 nA at 0.42 V at fast,
the discharge pair only because it is stacked.
