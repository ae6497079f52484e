Hold drift, second attempt: followers in front of the preamp pair
=================================================================

After the tail cut of the first attempt, the sample_hold bench still read a hold drift of 0.66% of
the ramp swing at typical, 0.59% at slow and 0.71% at fast against 0.1%. The held node sat on the gate
of a PMOS pair device whose source is the pair's tail. While the ramp is below the held level the tail
follows the ramp, so the source of that device moves by up to 0.32 V and its channel turns on as the
ramp arrives. Its gate charge changes with both, and that charge can only come from the 1.8 pF hold
capacitor. The 0.1% row allows 0.38 mV, which is 0.68 fC on 1.8 pF. A gate of 4 um2 gives several fC
over that swing, so no pair device that sits directly on the held node and is large enough to give the
preamp its gain can meet the row.

The preamp now takes each input through its own PMOS source follower (10 uA, 10/0.5 um, well tied to
its source) and the pair that compares them is an NMOS pair behind the followers. While a sample is
held, the follower on the held node keeps its source one VSG above the held level, its drain at vss
and its well on its source, so its gate charge does not change as the ramp approaches, whatever the
pair's tail does. The two stages behind the followers are described in the note on the preamp
bandwidth.

The sample_hold bench (`signoff sim signoff/coda_ramp.toml sample_hold --corner tt`, then slow and
fast, on the schematic) now reads the figures below. At fast the shift grows with the held level
and stays under 6 uV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - hold_drift_pct (%)
     - 0.00014
     - 0.00013
     - 0.0016
   * - hold_drift_nonlinear_lsb (LSB)
     - 0.00004
     - 0.00002
     - 0.0003

The cost is power. The preamp takes about 79 uA at typical (about 95 uW, preamp_uw of the comparator
bench) against about 20 uA before, and each follower adds a pole in front of the pair. This design is kept.

On the present design (tail of 28 um, doc/failures/preamp_gain_hot_low_supply.rst),
``signoff sim signoff/coda_ramp.toml sample_hold --corner tt,slow,fast`` reads a hold drift of 0.00013,
0.00012 and 0.0016% and a drift bow of 0.00004, 0.00002 and 0.0003 LSB at tt, slow and fast, and the
comparator bench reads 116 uW of preamp power at typical.
