Ramp output resistance under 1 GOhm at slow and fast
====================================================

The ramp bench reads 1.01 GOhm at typical, 0.53 GOhm at slow and 0.85 GOhm at fast, against a
target of 1 GOhm from 0.08 to 0.42 V. Probing the device currents shows two different limits. At
slow and -40 C the reset switch leaks under 1 fA, and the cascode stack itself is the limit: its
mirror device runs at a VSD of 135 mV against a saturation voltage of 120 mV, so its output
conductance is 1.18 uS (0.50 uS at fast) and the stack gives 0.53 GOhm, exactly what the bench reads. At fast and 85 C the stack alone gives 1.74 GOhm, but the minimum-length reset switch leaks
151 pA at 0.42 V and halves it.

The current change over the sweep stays at 0.016 to 0.026%, far inside its 0.3% limit, so the ramp
core was left as it is. Raising the resistance would need more mirror VSD at slow (which the
low-voltage cascode budget does not give at 1.08 V) and a reset switch with a stacked or
negatively biased off state at fast.

With the preamp in place of a diode stand-in on ibn and on the ramp pin, the bench reads 0.97 GOhm at typical,
0.52 GOhm at slow and 0.75 GOhm at fast, and a current change of 0.014, 0.026 and 0.018%.

Two later repairs lowered it further. The cascode units shrank to 10 x 2 um so that vbc recovers within
the reset (doc/failures/ramp_reset_kick_vbc.rst), which halves the cascode's intrinsic gain, and the
steering switch grew to 3/0.35 um to keep the top of the ramp straight at ss with bcs passives
(doc/failures/ramp_top_straightness_crossing.rst), which adds a current through the switch at fast that
falls as the ramp rises. ``signoff sim signoff/coda_ramp.toml ramp --corner tt,slow,fast`` on the present
design reads 0.35, 0.26 and 0.09 GOhm at tt, slow and fast, and a current change of 0.038, 0.052 and
0.147% against the 0.3% row.
