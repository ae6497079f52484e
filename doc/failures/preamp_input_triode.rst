Preamp input device in triode at the start of the ramp
======================================================

In the first preamp the PMOS pair drove resistor loads whose common mode was held by NMOS loads.
With the full-scale level held and the ramp below about 0.27 V, one load carried the whole tail and
its drain rose to 0.5 to 0.69 V, so the ramp-side device had a VDS of 14 to 35 mV against a VDSAT of
150 to 190 mV at every corner. Its gate-drain capacitance loaded the ramp by 15 to 17 fF until it
saturated, which raised the ramp slope by about 0.6% over the first 100 cycles and bowed the
crossings by up to 0.27 counts.

The ramp now drives the gate of a PMOS source follower whose drain is vss and whose source sits one
VSG (0.3 to 0.5 V) above the ramp, so the device is saturated with a wide margin at any ramp level,
and its gate load does not change as the ramp rises. The preamp bench sweeps the ramp input from 0.08
to 0.50 V with the held input at 0.1 and at 0.4 V, with each preamp driving a clocked latch, and reads
the smallest VDS beyond VDSAT of both input devices (row preamp_input_saturation, at least 0).

.. list-table::
   :header-rows: 1

   * - Figure (preamp bench, schematic)
     - tt
     - slow
     - fast
   * - input_sat_margin_mv
     - 390
     - 485
     - 290
   * - pair_sat_margin_mv
     - 15
     - -125
     - 195

The NMOS pair behind the followers is not on the ramp, but its margin is printed too. At slow it
leaves saturation only at the top of the sweep, where the ramp passes the 0.42 V that it reaches at
cycle 255 at that corner. An operating point at a 0.42 V common mode at slow gives it about -3 mV,
which costs a little gain there and nothing on the ramp node.

The figures are from the preamp bench of the present design (tail of 28 um, doc/failures/preamp_gain_hot_low_supply.rst),
``signoff sim signoff/coda_ramp.toml preamp --corner tt,slow,fast``. Over the nine crossings the input margin
stays at 290 mV or more, and the pair leaves saturation at the top of the sweep at every 1.08 V crossing
(-28 to -126 mV), for the same reason as at slow.
