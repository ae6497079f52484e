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

On this machine at c5601e5, with the crossings and the noise bench beside it, the target took about 28 minutes,
read from the times of its run folders: about 23 minutes for comparator_sweep, 42 s for latch_sweep and 3 min 50 s
for the comparator bench. Each bench also prints its table as figures.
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
     - 1.173 (1.060 to 1.325)
     - 1.079 (0.991 to 1.205)
     - 1.226 (1.083 to 1.399)
   * - 0.15
     - 1.140 (1.022 to 1.300)
     - 1.043 (0.964 to 1.146)
     - 1.205 (1.044 to 1.378)
   * - 0.20
     - 1.123 (0.991 to 1.276)
     - 1.009 (0.948 to 1.091)
     - 1.178 (1.016 to 1.330)
   * - 0.25
     - 1.099 (0.967 to 1.227)
     - 0.977 (0.949 to 1.042)
     - 1.150 (0.997 to 1.269)
   * - 0.30
     - 1.079 (0.965 to 1.177)
     - 0.952 (0.909 to 0.997)
     - 1.140 (1.027 to 1.279)
   * - 0.35
     - 1.067 (0.964 to 1.190)
     - 0.958 (0.859 to 1.094)
     - 1.120 (0.989 to 1.290)
   * - 0.40
     - 1.042 (0.933 to 1.198)
     - 0.902 (0.786 to 1.022)
     - 1.108 (0.960 to 1.277)

The mean falls by 0.13 ns from 0.10 to 0.40 V at tt, 0.18 ns at slow and 0.12 ns at fast. At half and twice
the nominal rate it falls by 0.12 to 0.21 ns.

.. image:: comparator_delay.png
   :alt: Comparator delay against the held level at the nominal rate, tt, slow and fast

The slowest clock-to-cmp delay from latch_sweep, over both signs and the three common modes, is given below (ns,
schematic). At every corner and overdrive it is at 0.40 V, and with the rising cmp in all but three of the fifteen
cases. The latch sees the overdrive times the preamp's gain, which is 9.5 to 12.6 at 1 mV in this sweep, so 1 mV at
the preamp input is 10 to 12 mV at the latch and 0.1 mV is about 1 mV. The latch's set-reset stage and
regenerative pair were changed for speed (the note "Latch output slowed by the set-reset stage"), and these are
the figures of the present latch.

.. list-table::
   :header-rows: 1

   * - Overdrive at the preamp input (mV)
     - tt
     - slow
     - fast
   * - 0.1
     - 0.382
     - 0.675
     - 0.295
   * - 1
     - 0.316
     - 0.569
     - 0.237
   * - 10
     - 0.241
     - 0.394
     - 0.187

Against the comparator bench
----------------------------

With the clock unshifted, comparator_sweep reproduces the comparator bench's delays at 0.1, 0.2, 0.3 and 0.4 V
within 1 ps at every corner, because the circuit and the crossing phases are the same. The bench's spread (0.280,
0.306 and 0.288 ns at tt, slow and fast) is larger than the spread of the phase mean at the nominal rate (0.131,
0.177 and 0.118 ns). In the bench the crossing moves from 0.61 to 0.94 of a period after an edge as the held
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
     - 1.213
     - 1.173
     - 1.205
     - 1.079
     - 1.248
     - 1.226
   * - 0.20
     - 1.097
     - 1.123
     - 1.092
     - 1.009
     - 1.125
     - 1.178
   * - 0.30
     - 1.002
     - 1.079
     - 0.997
     - 0.952
     - 1.027
     - 1.140
   * - 0.40
     - 0.933
     - 1.042
     - 0.899
     - 0.902
     - 0.960
     - 1.108

The bench's own latch delay (the latch alone, on a slow differential ramp, less than 1.8 mV past its trip) is
0.611, 0.672 and 0.387 ns at tt, slow and fast, against 0.382, 0.675 and 0.295 ns in the 0.1 mV row above, whose
latch input is of the same size. At tt the bench's latch has -1.5 mV of hysteresis at its input, which takes up
part of its small input (the note "Latch output slowed by the set-reset stage").
