Comparator delay tables
=======================

The comparator does not have one delay. The preamp's delay changes with the held level at which the ramp
crosses, with the rate of the ramp, and with where the crossing falls between two clock edges, and the latch's
clock-to-cmp delay grows as its overdrive shrinks. We keep both as tables for the real-number model. They are
written by coda_ramp/delay_tables.py from ngspice sweeps of the preamp and latch schematics (with estimated wire
loads and no mismatch) at tt, slow and fast. The sign-off never reads them.

Sweeps
------

The sweeps run through ``signoff sim`` from tables/coda_ramp_tables.toml, which includes signoff/coda_ramp.toml
and adds two benches, so they get the kit's corners and the same block netlists as the sign-off. Every figure
below is a schematic figure.

comparator_sweep (benches/comparator_sweep.sp) is the comparator bench's circuit with one preamp, latch and
flop. A current source charges 3.4 pF from 0.08 V with 2.5 uA times 0.5, 1 or 2. The held level starts at
0.10 V and steps up by 50 mV each time the ramp is 20 mV past it, up to 0.40 V. The delay is defined as in the
comparator bench, from the crossing of the ramp with the held level to the zero crossing of the preamp's
differential output, each averaged over one clock period (coda_ramp.comparator.delay). The record gives a
nominal rate of 1.468 mV a cycle, because the preamp's gate adds to the 3.4 pF, against 1.478 mV in a
conversion at typical.

The delay moves by about 0.15 ns either way with the phase of the crossing, so each rate is run four times with
the clock shifted by 0, 1/4, 1/2 and 3/4 of a period. The table keeps every run, and the figures below give the
mean over the four. At tt and fast the delay follows the phase smoothly. At slow it jumps by about 0.2 ns near
0.6 of a period, so the means scatter by a few tens of ps (at half the rate they do not fall steadily with the
held level).

latch_sweep (benches/latch_sweep.sp) holds three comparators at common modes of 0.10, 0.25 and 0.40 V on one
clock with one rising edge every 10 ns. An overdrive of 0.1, 0.3, 1, 3 and 10 mV is placed on the ramp side of
the preamp, once positive and once negative, and is changed 2 ns after each edge, so the preamp has settled
before the next edge. Every edge after the first two changes cmp, and the delay is taken from clk to cmp, each at
half the supply (coda_ramp.comparator.clock_to_output). Note that the latch starts each decision after 9 ns of
reset, where the running clock gives it 1 ns.

Use
---

``make delay_tables`` runs the three commands below and then ``python3 -m coda_ramp.delay_tables write
build/tables``. The third runs the comparator bench under the same configuration for the comparison further down.

::

    signoff sim tables/coda_ramp_tables.toml comparator_sweep --corner tt,slow,fast --samples 0 -j 2
    signoff sim tables/coda_ramp_tables.toml latch_sweep --corner tt,slow,fast --samples 0 -j 2
    signoff sim tables/coda_ramp_tables.toml comparator --corner tt,slow,fast --samples 0 -j 2

On this machine, with other runs beside it, the target took 27 min 52 s: 23 min 29 s for comparator_sweep,
40 s for latch_sweep and 3 min 34 s for the comparator bench. Each bench also prints its table as figures.
The writer reads every run first and writes nothing if one record is missing or can't be read.

.. list-table::
   :header-rows: 1

   * - File in build/tables
     - Columns
   * - comparator_delay_CORNER.csv
     - held_v (V), rate (times nominal), clock_shift (share of a period), ramp_mv_per_cycle (as simulated),
       crossing_phase (share of a period after the last rising edge), delay_ns
   * - latch_delay_CORNER.csv
     - common_mode_v (V), overdrive_mv (ramp side less held side), latch_input_mv (preamp output difference
       0.1 ns before the edge), delay_ns (clk to cmp)
   * - summary.md
     - the tables of this page

``make datasheet_plots`` draws doc/comparator_delay.png from these tables, and doc/ramp_current.png from the
ramp bench's swept record of ``signoff sim signoff/coda_ramp.toml ramp --corner tt,slow,fast --samples 0``,
whose ramp core is the extracted layout.

Results
-------

The delay at the nominal rate, from comparator_sweep, is the mean over the four clock shifts with the least and
greatest in brackets (ns, schematic):

.. list-table::
   :header-rows: 1

   * - Held level (V)
     - tt
     - slow
     - fast
   * - 0.10
     - 1.176 (1.061 to 1.325)
     - 1.083 (1.011 to 1.204)
     - 1.227 (1.083 to 1.399)
   * - 0.15
     - 1.142 (1.023 to 1.300)
     - 1.049 (0.980 to 1.145)
     - 1.206 (1.045 to 1.379)
   * - 0.20
     - 1.124 (0.993 to 1.277)
     - 1.017 (0.963 to 1.091)
     - 1.179 (1.017 to 1.330)
   * - 0.25
     - 1.100 (0.968 to 1.227)
     - 0.986 (0.959 to 1.042)
     - 1.151 (0.998 to 1.270)
   * - 0.30
     - 1.080 (0.968 to 1.178)
     - 0.960 (0.933 to 0.997)
     - 1.141 (1.027 to 1.279)
   * - 0.35
     - 1.069 (0.965 to 1.190)
     - 0.964 (0.885 to 1.092)
     - 1.121 (0.990 to 1.290)
   * - 0.40
     - 1.045 (0.934 to 1.197)
     - 0.909 (0.813 to 1.021)
     - 1.109 (0.961 to 1.280)

The mean falls by 0.13 ns from 0.10 to 0.40 V at tt, 0.17 ns at slow and 0.12 ns at fast. At half and twice
the nominal rate it falls by 0.11 to 0.21 ns.

.. image:: comparator_delay.png
   :alt: Comparator delay against the held level at the nominal rate, tt, slow and fast

The slowest clock-to-cmp delay from latch_sweep, over both signs and the three common modes, is given below (ns,
schematic). At every corner and overdrive it is the rising cmp at 0.40 V. The latch sees the overdrive times
the preamp's gain, which is 9.5 to 12.6 at 1 mV in this sweep, so 1 mV at the preamp input is 10 to 12 mV at the
latch and 0.1 mV is about 1 mV.

.. list-table::
   :header-rows: 1

   * - Overdrive at the preamp input (mV)
     - tt
     - slow
     - fast
   * - 0.1
     - 0.472
     - 0.839
     - 0.351
   * - 1
     - 0.394
     - 0.708
     - 0.302
   * - 10
     - 0.308
     - 0.506
     - 0.241

Against the comparator bench
----------------------------

With the clock unshifted, comparator_sweep reproduces the comparator bench's delays at 0.1, 0.2, 0.3 and 0.4 V
within 1 ps at every corner, because the circuit and the crossing phases are the same. The bench's spread (0.280,
0.305 and 0.288 ns at tt, slow and fast) is larger than the spread of the phase mean at the nominal rate (0.131,
0.174 and 0.118 ns). In the bench the crossing moves from 0.61 to 0.94 of a period after an edge as the held
level rises from 0.1 to 0.4 V, and over that range the delay falls with the phase, so about half of the bench's
spread comes from the phase and half from the common mode.

.. list-table::
   :header-rows: 1

   * - Held level (V)
     - tt bench
     - tt phase mean
     - slow bench
     - slow phase mean
     - fast bench
     - fast phase mean
   * - 0.10
     - 1.214
     - 1.176
     - 1.204
     - 1.083
     - 1.248
     - 1.227
   * - 0.20
     - 1.098
     - 1.124
     - 1.091
     - 1.017
     - 1.125
     - 1.179
   * - 0.30
     - 1.003
     - 1.080
     - 0.997
     - 0.960
     - 1.027
     - 1.141
   * - 0.40
     - 0.935
     - 1.045
     - 0.899
     - 0.909
     - 0.961
     - 1.109

The bench's own latch delay (the latch alone, on a slow differential ramp) is 0.455, 0.856 and 0.401 ns at tt,
slow and fast, within 0.05 ns of the 0.1 mV row above, whose latch input is of the same size.
