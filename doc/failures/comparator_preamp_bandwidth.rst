Preamp gain and time constant limited by the headroom at slow
=============================================================

The tail must keep 0.15 V at a 0.46 V input common mode at slow, so the input pair may take
at most about 0.47 V of VSG at ss and -40 C. That holds only at about 0.35 uA/um (L = 0.3 um).
At that density the pair's own gate-drain overlap (0.4 fF/um) and drain junction already limit
the gain-bandwidth product to roughly 9e9 rad/s at typical, before the loads, the latch and the
wire are added. A gain of 10 with a time constant of 1 ns is therefore not reached together.
The design keeps the headroom and the gain near 10, and its time constant is about 1.4 ns.

The first load resistors were rhigh. Its bcs corner and its temperature coefficient take it
about 35% low at fast, and the gain fell to 6.9 there. The loads are now rppd, which moves by
about 10% over the corners.

The tail was later cut from 70 to 10 uA to limit the pull of the input gate on the hold node (see the note on
hold drift). At the same density the gain-bandwidth product falls with the current, so the gain is now about 5
to 6.5 and the time constant about 2 ns at typical, with loads of about 75 kOhm.

The preamp has since been rebuilt around input followers (see the second attempt on hold drift). The
limit above no longer applies, because the pair is now an NMOS pair that compares the follower outputs
one VSG above the inputs. It drives diode loads with a cross-coupled pair at 0.75 of
their width, and a folded stage (PMOS mirrors of those loads into NMOS diodes with a cross-coupled pair
at 0.7) drives the latch at an output common mode of 0.33 to 0.49 V. The loads of the first trial were
0.3 um long, and gave a gain of 11.6 with a time constant of 1.5 ns at typical (an AC trial deck at a
0.25 V common mode with the latch's clock held low, schematic, not kept). Minimum-length PMOS loads and mirrors, 0.2 um NMOS
diodes and 10 uA followers brought the preamp bench (AC at a 0.25 V common mode, loaded by the latch,
the worse of its two clock states, on the schematic) to the figures below, within the plan's 10 and
1 ns at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain
     - 10.87
     - 10.41
     - 11.26
   * - time_constant_ns
     - 0.94
     - 0.90
     - 0.97

The preamp takes about 79 uA at typical (97 uW from the comparator bench's preamp_uw), close to the
0.1 mW of the plan.
