Ramp released on the first counted edge
=======================================

The first controller released the ramp on the clock edge that starts cycle 0. Sampled 0.25 ns before
each rising clock edge, the first count step in conv at typical was 0.49 of the mean step, and the
ramp crossed the zero-scale level at cycle 13 to 14, only about ten cycles after its start. The
reset edge, the release of the vstart pin and the first latch decisions all fell into those cycles.

The controller now releases the ramp at the edge that starts cycle 308, four cycles before the count
starts (RAMP_START in the RTL), so the count starts on a ramp that is already running. conv reads a
first step of 0.994 to 0.995 of the mean at tt, slow and fast, and the zero-scale count at typical falls from
15.75 to 12.75. The directed controller bench expects every code four cycles lower.

The zero-scale point still sits slightly off the line through the other levels, because the slope
over the first 100 cycles depends on the held level (doc/failures/ramp_straightness_front_end.rst).
Releasing earlier does not help with that, since it follows the ramp voltage and not the time.
