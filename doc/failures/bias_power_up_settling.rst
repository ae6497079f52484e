Bias settling after power-up
============================

The first conv bench started the supply and iref at their final values at time zero, and the review
found the first zero-scale conversion after reset at fast with a slope 0.45% low. The conv bench now
ramps the supply and iref together from zero over 400 ns and releases rst_n as they arrive, the
earliest a user can release it. The count of the first result starts about 120 ns later.

The bias settles through the reference loop on vbp, which carries the gates of the mirror units, the
feeds and the follower and a 1.3 pF decoupling device. conv reads the time after rst_n from which every cycle of every count lies within the error
that moves the slope by 0.01% (6 uV on vbp, 0.3 mV on vbc). At typical that is 403 ns for vbp and
237 ns for vbc, 359 and 247 ns at slow and 419 and 173 ns at fast, so the first result is unsettled (unsettled_results = 1)
and the second is not. The first circuit in the same bench took 987 and 893 ns at typical, because
of its slow vbc (doc/failures/ramp_reset_kick_vbc.rst), and its first two results were unsettled. The
bias does not depend on en or on rst_n, and the ramp bench shows that the first count after a 1.5 us
reset has a slope within 0.007 to 0.011% of the later ones at tt, slow and fast.

These times are from the schematic core. With the extracted core, conv in the sign-off run reads 437 ns for vbp
and 263 ns for vbc at typical, 385 and 271 ns at slow and 469 and 119 ns at fast, so still only the first
result is unsettled.

The rule is therefore to discard the first valid result after power-up, on top of the two after any
change of test. A reset or a rising en with the supply up needs no discard. The conv bench drops
exactly that result and prints unsettled_kept, the number of kept results whose count began before
the bias settled, which must be zero.
