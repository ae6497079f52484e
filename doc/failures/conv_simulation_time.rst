Whole-circuit conversion too slow to simulate
=============================================

The first conv deck used Gear integration with reltol=1e-4, as the block benches do against 'timestep too
small', and a clock with 60 ps edges. With stand-in comparator blocks it took 269 s of one core for the first
1.3 us (82,879 time points), about 125 s a conversion against a budget of 40 s.

The time went into the tightened truncation-error tolerance and into the clock corners, which ngspice follows
with steps of a few picoseconds. Trapezoidal integration at the default tolerances and 100 ps clock edges cut the
same 680 ns stretch from 18,120 accepted points (Gear, default tolerances) to 13,808 and 47 s. The comparator
decision landed on the same clock edge in every variant, and the hold and ramp nodes agreed within 40 uV and
10 uV. A sine clock squared by a kit buffer was slower (8,498 rejected points in 680 ns), and moving the
bridge delays from 1 ps to 50 ps changed nothing.

With the final preamp and the double-tail latch the run took 908 s of one core for fifteen conversions (328,889
time points), about 60 s a conversion. Raising the charge tolerance from 1e-14 to 1e-13 C halved the points
in a 680 ns stretch (23,202 to 11,968) and the time (65 s to 36 s). The ramp agreed within 12 uV and the hold
node within 0.07 mV, but the latch decided one clock later at a crossing that fell 2 ns before an edge, which is
the quantisation that the test counts already carry. A larger trtol changed nothing at all.

The final circuit, run alone on an idle machine, takes 371 s of one core for the fifteen conversions of a conv run
at typical, or 24.7 s a conversion. An earlier run of the same circuit with the same number of Newton iterations took
504 s (33.6 s a conversion), so the host moves the figure by about a third.

The present circuit (follower preamp, a 400 ns power-up and sixteen conversions) took 436 s in
``signoff sim signoff/coda_ramp.toml conv --corner tt,slow,fast --samples 0`` at typical, ngspice's own
elapsed time with two other conv runs beside it, which is 27 s a conversion.
