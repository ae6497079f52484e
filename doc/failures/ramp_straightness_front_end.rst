Ramp straightness in the whole circuit
======================================

conv measures the straightness of each accepted ramp as the worst 30-cycle local slope between
cycles 10 and 250 against the ramp's own mean slope, with the ramp sampled 0.25 ns before every
rising clock edge. The target is 0.1%. conv reads 0.387%, 0.520% and 0.234% at tt, slow and fast,
and 0.360%, 0.447% and 0.240% with each frame cut 40 cycles before its own crossing. The first circuit, run in the same
bench at typical, read 0.402% and 0.366%.

The ramp core is not the cause. With the preamp held below the ramp, so that its input stays on one
side, the ramp bench reads 0.064 to 0.070% at tt, slow and fast, and a trial deck with the preamp input
moved off the ramp reads 0.02 to 0.05%. In conv the local slope follows the preamp state. It is 0.4% low over the
first 20 cycles when a high level is held (the ramp-side input in triode), sags by 0.3 to 0.4% over
the 40 cycles before the frame's own crossing, and settles 0.15 to 0.25% higher after it, when the
ramp-side input has turned off. With about 3.4 pF on the ramp, 0.3% is 10 fF of input capacitance.

For that reason the figure with the crossing excluded keeps only the cycles up to 40 before each
frame's crossing. The slope after the crossing does not take part in that frame's code. Zero-scale
and 0.15 V frames leave too few cycles and take no part. The target stays open until the comparator
front end loads the ramp with a constant capacitance, which is being reworked.

The follower preamp (doc/failures/preamp_input_triode.rst) gives the ramp a gate load that does not change
as the ramp rises, and the target is now met. ``signoff sim signoff/coda_ramp.toml conv --corner
tt,slow,fast --samples 0`` on the present design reads ramp_slope_deviation_pct of 0.033, 0.021 and 0.008%,
and 0.035, 0.018 and 0.023% over every cycle from 10 to 250 with no cycles excluded
(ramp_slope_deviation_all_pct).
