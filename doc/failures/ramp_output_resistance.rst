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

Attempts
--------

The plan asks for 1 GOhm from 0.08 to 0.50 V. The ramp bench sweeps to 0.42 V only, so we also swept the
schematic core to 0.50 V in a trial deck that records the current of every device on the ramp and
cascode drain nodes (trials/ramp_conductance.sp, run by
``signoff sim trials/ramp.toml ramp_conductance --corner tt,slow,fast --schematic --samples 0``). The
table splits the fall of the ramp current from 0.08 to 0.42 V by device.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resistance to 0.42 V (GOhm)
     - Resistance to 0.50 V (GOhm)
     - Current lost (nA)
     - Cascode stack (nA)
     - Gate of xmon (nA)
     - xmrst (nA)
     - Discharge pair (nA)
   * - tt
     - 0.355
     - 0.352
     - 0.958
     - 0.647
     - 0.303
     - 0.003
     - 0.001
   * - slow
     - 0.256
     - 0.233
     - 1.328
     - 1.302
     - 0.024
     - 0.000
     - 0.000
   * - fast
     - 0.091
     - 0.102
     - 3.741
     - 0.365
     - 2.923
     - 0.281
     - 0.093

At slow the stack is the whole of it. The mirror device sits at a VSD of 128 mV against a VDsat of
120 mV, so its output conductance is 1.5 uS, and the 10 x 2 um cascode has an intrinsic gain of about
430. At fast most of it is the gate current of the steering switch xmon, whose gate sits at vdd over a
channel at the ramp voltage. It falls from 3.5 nA at 0.08 V to 0.3 nA at 0.42 V. The vstart switch
xmrst adds 0.28 nA because its drain-source voltage is zero at 0.08 V, so its off current builds up
over the first 0.1 V of the ramp.

We made three attempts on copies of the schematics, each aimed at one of these terms:

1. The diode that sets vbc (xmdiode in bias_gen) went from 6 to 2.5 um, so vbc sits lower and both
   mirrors get more VSD (183 mV at slow against 128 mV). The reference cascode then leaves
   saturation at fast (VSD 103 mV against a VDsat of 171 mV), which the ramp bench cannot see.
2. Attempt 1 with the ramp cascode (xmcas) at 20 x 4 um, twice the length of the reference unit at
   the same W/L, for twice its intrinsic gain.
3. Attempt 1 with the current steered at the cascode sources. Two PMOS switches of 4 x 0.13 um take
   the mirror current to the ramp cascode or to an equal dump cascode, so the ramp sees the cascode
   drain and no switch gate. The ramp switch follows ramp_rst and the dump switch rst_b, so the ramp
   path closes before the dump path opens at release.

Every figure below is from the schematic, given as tt, slow and fast. The command is
``signoff sim trials/ramp.toml ramp --corner tt,slow,fast --schematic --samples 0`` with the options
of the first column.

.. list-table::
   :header-rows: 1

   * - Attempt and options
     - output_resistance_gohm
     - current_change_pct
     - slope_deviation_pct
     - vbc_release_error_mv
     - reset_settle_ns
     - vstart_charge_fc
     - first_frame_slope_pct
   * - present core, no options
     - 0.355, 0.256, 0.091
     - 0.038, 0.052, 0.147
     - 0.035, 0.018, 0.022
     - 0.097, -0.099, -0.021
     - 22.1, 24.1, 22.5
     - -136, 56, -183
     - 0.011, 0.007, 0.010
   * - 1, ``-D attempt=1 -D bias=trials/bias_gen_split.spice``
     - 0.631, 0.740, 0.097
     - 0.021, 0.018, 0.138
     - 0.040, 0.027, 0.015
     - 0.097, -0.147, -0.188
     - 22.3, 23.9, 22.5
     - -136, 56, -183
     - 0.011, 0.007, 0.013
   * - 2, ``-D attempt=2 -D bias=trials/bias_gen_split.spice -D source=trials/ramp_source_cascode.spice``
     - 0.733, 1.080, 0.097
     - 0.018, 0.012, 0.137
     - 0.071, 0.055, 0.030
     - -0.310, -0.424, -0.772
     - 22.3, 23.9, 22.5
     - -136, 54, -183
     - 0.021, 0.013, 0.027
   * - 3, ``-D attempt=3 -D bias=trials/bias_gen_split.spice -D source=trials/ramp_source_steer.spice``
     - 1.434, 0.776, 0.620
     - 0.009, 0.017, 0.022
     - 0.024, 0.041, 0.037
     - -3.49, -4.36, -0.78
     - 21.9, 24.3, 22.3
     - -132, 59, -180
     - 0.023, 0.025, 0.024

Attempt 1 keeps every other row of the bench and more than doubles the resistance at tt and slow, but
fast does not move, because the gate current of xmon is untouched. Attempt 2 reaches 1.08 GOhm at slow
on the schematic, the only corner where any attempt met the target, but its larger cascode gate slows
vbc again, so vbc_release_error misses at fast (-0.77 mV against 0.5 mV) and first_frame_slope_pct at tt
and fast. This is the trade that set the 10 x 2 um cascode (see the note "Cascode gate kicked by the ramp
reset").
Attempt 3 removes the gate term and reads 0.62 GOhm at fast, but the cascode that turns on at release
takes its channel charge from vbc faster than the one turning off gives it back. vbc then sits 0.8 to
4.4 mV low at release and recovers over 220 to 270 ns, the first count's slope misses at every corner,
and the first count step falls to 0.88 to 0.93 of the mean (first_step_ratio).

The trial sweep to 0.50 V reads 0.66, 0.68 and 0.11 GOhm for attempt 1, 0.78, 0.99 and 0.11 GOhm for
attempt 2, and 1.33, 0.71 and 0.65 GOhm for attempt 3 (``signoff sim trials/ramp.toml ramp_conductance``
with the options above; attempt 3 uses the bench ramp_conductance_steer, whose deck has no xmon or
xmdump to probe).

The best figure with every other row met is attempt 1, 0.097 GOhm at fast, and the best with any rows
missed is attempt 3, 0.62 GOhm at fast. The target is out of reach in this core. Even with the steering
moved, xmrst and the discharge pair alone lose 0.37 nA at fast, which limits the resistance to about
0.9 GOhm before the stack is counted. Reaching 1 GOhm at every corner would need a vstart switch whose
off current does not follow the ramp (for example a series pair whose middle node is driven to the ramp
level), steering that leaves vbc undisturbed at release, and a mirror VSD that is raised at slow
without taking the reference cascode out of saturation at fast. That is a new ramp source and bias
generator, drawn again and extracted again. The current change, which is what the conversion sees,
stays under 0.15% in every attempt against its 0.3% row.
