Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand.
The first eight findings (R1 to R8) were fixed in the plan before the circuits were drawn up. A second reading of
the plan found three more (S1 to S3), which were checked on the built controller and benches. The table gives each
finding, its severity, the fix taken and the test or run that covers it. Where the covering part is not built yet,
the item is on the pending list (signoff/pending) under that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Timing the comparator from the clock edge reads a 1.14 ns spread over 0.1 to 0.4 V for a perfect
       comparator, because the ramp crossings fall at different phases of the 2 ns clock.
     - binding row fails at every corner
     - The delay runs from the ramp crossing to the zero crossing of the preamp's differential output, averaged
       over one clock, with the clocked latch attached. The latch offset is measured apart and referred to the input.
     - tests/test_comparator.py (a clocked comparator with a constant 0.4 ns delay gives a spread under 0.05 ns);
       comparator bench at every corner
   * - R2
     - Test flops clocked only at cycle 256 delayed a selection by two frames, so a short conv run judged the
       wrong frames.
     - code rows judged on the wrong frames
     - The controller starts at cycle 256 after reset and synchronises test and en at cycles 250 and 256. The conv
       measurement ties every strobe to the sample window 536 ns before it and fails on a window without a strobe.
     - tests/test_conv.py (missing strobe, late strobe); the directed controller bench (logic bench, row
       controller_directed); the self-checking bench around the model (logic bench, row logic_bench), which
       checks every result of 600 random frames against the sample it reports
   * - R3
     - With single test counts the typical code error reaches 0.83 to 1.0 LSB over phase, so codes_typical can
       fail by chance.
     - binding row without margin
     - Each test count is the mean of four conversions with the pin stepped by a quarter count.
     - conv prints the four counts of each pin (zs_count_1 to 4, fs_count_1 to 4); the model bench adds 0 to
       1.875 ns to the comparator delay in 16 steps and prints the worst corrected code error over them
       (model.phase_error_lsb, 0.53 LSB at tt with the parameters of the extracted core)
   * - R4
     - A code error in raw counts reads 11% low at the fast corner's gain.
     - 2 LSB rows pass falsely
     - The error is scaled by 203 / (FS - ZS).
     - tests/test_conv.py (1.8 raw counts at the fast gain read as 2.0 corrected counts)
   * - R5
     - At slow the full-scale count sat at the window's edge, and the preamp's moving tail couples onto the hold
       node through the held-side device.
     - full_scale_count fails at the edge of the budget
     - Window budget of 1% for the current, 0.2% for gain terms, 6 mV of offsets and two cycles of delay at slow.
       The hold node may move by at most 0.1% of the ramp swing before the crossing.
     - sample_hold bench with the real preamp and a full ramp (row hold_drift, every corner)
   * - R6
     - A short-channel sampling NMOS at ss, 1.08 V, -40 C has almost no overdrive at 0.4 V.
     - settling, pedestal and droop lost at slow
     - Sampling and mux NMOS use a longer channel, whose threshold is lower in this kit, with VGS - VT of at least
       0.2 V at 0.4 V, slow and cold. The length is the shortest that keeps that margin (0.3 um sampling, 0.4 um mux),
       because longer channels leak more at fast and 85 C.
     - sample_hold bench at every corner (rows hold_settling, hold_pedestal, hold_droop)
   * - R7
     - Whole-circuit runs of 6 minutes each put CI over its 30-minute aim.
     - CI time
     - The controller starts at cycle 256, and a whole-circuit conversion must simulate in at most 40 s of one core.
     - conv at typical prints its CPU time (rusage in the run log); the present circuit took 436 s for sixteen
       conversions, 27 s each, with two other conv runs beside it (README, Results). The model bench converts
       only the three codes on transistors (benches/model_codes.sp, 147 s of ngspice at slow). In the CI run at
       c5601e5 (.ci/run on a clean clone, 8 cores) the eight conv runs took 525 to 555 s side by side and the
       model bench 351 to 355 s a corner, wall time read from the files of each run folder; the whole of
       .ci/run took 18 min 26 s. The faults aim at the ramp, sample_hold and logic benches.
   * - R8
     - Sixteen free-running flops plus clock gates, tree and wires bring the controller to about 0.5 mW.
     - margin only
     - The controller's share is 0.55 mW with its tree, the analog share 0.3 mW.
     - power bench (row power, total_mw): the analog macro's ngspice figure plus report_power of the routed
       controller with the activity of a gate-level simulation of the routed netlist, 0.248 + 0.0002
       (switch drivers) + 0.486 = 0.735 mW at tt, power run (D9)
   * - S1
     - Once en has stopped the controller, the first en synchroniser flop, clocked only at cycle 250, never sees en
       rise again, so the controller waits forever.
     - conversions never restart
     - While the counter waits at cycle 256 both synchroniser stages are clocked every cycle, the selection is
       loaded as it leaves, and en resets to 0.
     - directed controller bench: stop, restart, reset with en low (row controller_directed). The plan's version
       of the controller fails it with no strobe after en rises.
   * - S2
     - A droop bench that leaves the input at the held level has almost no voltage across the open switch.
     - droop row passes falsely
     - Droop is defined with the input stepped to the opposite end of its range just after sampling, both ways.
       The conv bench also moves each pin during the count.
     - sample_hold bench, copies dh and dl (row hold_droop, every corner)
   * - S3
     - The first result after a change of test still belongs to the old selection, and a change near cycle 250
       can spoil one more.
     - a tester averages wrong conversions into its correction
     - The user must discard the first two valid results after any change of test (README, datasheet section).
       The conv bench changes test at cycles 264 and 305 and discards two results after each change.
     - tests/test_conv.py (discarded strobes, a change inside the count); directed controller bench (changes at
       cycles 100, 249 and 260)

Review of the first circuit
---------------------------

The review of the first transistor-level circuit (Design review of the Coda-Ramp plan, section "Review of the
first circuit") read its netlists and the waveforms of a CI run, followed the README as a new user, ran the short
benches at nine crossings of process, supply, temperature and passives, and ran conv with gear integration. Its
findings D1 to D8 were repaired at schematic level. Every figure
below is from the schematic with estimated wire loads. The conv figures are from
``signoff sim signoff/coda_ramp.toml conv --corner tt,slow,fast --samples 0``, the block figures from
``signoff sim`` of the named bench at tt, slow and fast, and the crossing figures from ``make crossings``
(doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - D1
     - With the full-scale level held and the ramp below about 0.27 V, the preamp's ramp-side input device was
       in triode at every corner, loaded the ramp with its gate-drain capacitance and bowed the crossings.
     - The ramp and the held level each drive the gate of a PMOS source follower whose drain is vss, and the
       followers drive an NMOS pair with diode and cross-coupled loads and a folded output stage
       (doc/failures/preamp_input_triode.rst).
     - preamp bench at every corner (row preamp_input_saturation: 390, 485 and 290 mV of margin at tt, slow and
       fast, ramp swept from 0.08 to 0.50 V against held levels of 0.1 and 0.4 V); conv prints
       ramp_slope_deviation_pct from cycle 10 to 250 (0.033, 0.020 and 0.008%, target 0.1%)
   * - D2
     - The latch kicked the preamp outputs by 130 to 250 mV, which reached the hold node as 1.1 mV and the ramp
       as 0.5 to 1.0 mV; at ff, 1.32 V, 85 C with wcs passives the preamp gain fell to 1.9 and the delay spread
       read 0.96 ns.
     - A folded output stage takes the kick, two diode-loaded stages and the followers stand between it and
       the inputs, and the preamp carries no kit resistor (doc/failures/preamp_latch_kick.rst).
     - preamp bench: kick at the ramp input 0.008, 0.003 and 0.011 mV and at the held input 0.015, 0.007 and
       0.024 mV peak to peak at tt, slow and fast; the kick on the output stage itself is 126 to 485 mV, mostly
       common mode. Comparator bench: delay spread 0.28 to 0.31 ns at tt, slow and fast, and at most
       0.33 ns over the crossings (0.29 ns at ff, 1.32 V, 85 C with wcs passives); preamp gain 10.45 or more at
       every corner and crossing (doc/failures/preamp_gain_hot_low_supply.rst)
   * - D3
     - The ramp reset kicked vbc by 2.6 mV, and vbc recovered over the whole next ramp.
     - Cascode units of 10 x 2 um, no vbc decoupling device, and a diode leg of twice the current, so vbc
       settles with about 16 ns (doc/failures/ramp_reset_kick_vbc.rst).
     - ramp bench at every corner (row ramp_vbc_release_error, -0.10 to +0.10 mV at release); conv prints
       vbc_drift_mv from cycle 0 to 250 (0.15, 0.17 and 0.20 mV at tt, slow and fast, was 1.76 mV at tt)
   * - D4
     - The zero-scale crossing came 11 to 14 cycles after the release, and the first count step was 0.89 mV
       against 1.50 mV.
     - The controller releases the ramp four cycles before the count starts
       (doc/failures/ramp_release_before_count.rst).
     - conv row ramp_first_step (first step over the mean step: 0.9993, 0.9997 and 1.0004 at tt, slow and
       fast); ramp bench row ramp_core_straightness
   * - D5
     - The first zero-scale conversion after reset at fast had a 0.45% low slope because the bias had not
       settled, and it entered the zero-scale mean.
     - conv ramps the supply and iref from zero and measures when vbp and vbc settle after rst_n (403, 359 and
       419 ns for vbp at tt, slow and fast); the user discards the first valid result after power-up, on top of
       the two after any change of test (doc/failures/bias_power_up_settling.rst). The bias does not depend on
       en or rst_n.
     - conv row power_up_discard (kept results whose count began before the bias settled: 0 at every corner);
       ramp bench row ramp_first_count_after_reset (first count after a 1.5 us reset within 0.007 to 0.011% of
       the later ones)
   * - D6
     - vstart sank the whole ramp current during reset and took a 35 mV spike at each reset; the full-scale
       count at fast lay 5.5 counts inside its limit with an ideal iref.
     - The ramp current is steered into a dump node during reset, and the ramp is discharged towards vss for
       15 ns before the vstart switch closes (doc/failures/vstart_reset_current.rst). The ramp capacitor is
       48 um a side, which centres the full-scale count between slow and fast.
     - ramp bench row ramp_vstart_charge (-163, -12 and -196 fC a frame at tt, slow and fast); conv counts
       (full scale 242.5 at slow and 196.75 at fast, 7.5 and 6.75 counts inside the window), from which the
       window allows iref about 3% low or 3.5% high at those corners, scaling the counts as 1/iref (an
       estimate, not a run); both from the CI run at c5601e5
   * - D7
     - Three size comments of bias_gen did not hold at every corner.
     - Every comment of bias_gen, ramp_source and preamp was read against the operating point at the three
       corners and nine crossings, and the wrong ranges were rewritten
       (doc/failures/bias_comment_operating_points.rst).
     - ``make op`` (operating_point bench, every MOS device at twelve corners); the latch's comments give
       transient figures of the comparator bench
   * - D8
     - The README named mismatch figures that no CI run makes, make plot read only the output of make test,
       matplotlib was missing from the package list, and a bad input printed a traceback.
     - The README names the run of each figure, make plot reads the run of make conv or else of make test,
       requirements.txt lists numpy, pytest and matplotlib, and every measurement script reads its records
       through one reader that rejects a short or garbled row, and prints one line and exits with 1 on a bad
       input.
     - tests of each measurement's main (tests/test_conv.py, test_sample_hold.py, test_preamp.py,
       test_ramp.py, test_stability.py, test_noise.py, test_power.py, test_comparator.py); a new user's run of
       the README is not repeated here

Drawn core
----------

The ramp core (bias generator, ramp source, ramp capacitor and reset switch) is drawn as one cell by
layout/ramp_core.py and simulated after extraction wherever it is instantiated. The plan's review of the
drawn core's sign-off arrangement found C5 (Design review of the Coda-Ramp plan, section "Review of the 10-bit
coarse-fine plan"), and drawing the core met three design failures of its own, L1 to L3. The L figures are from
``signoff sim signoff/coda_ramp.toml ramp --corner slow --samples 0`` on each extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - C5
     - The ramp bench loads the core with the preamp but included only ramp_core, so a configuration listing
       ramp_core alone had no preamp and its run was void.
     - Every deck includes the block files it instantiates (ramp, conv, power and operating_point now include
       the preamp's, and conv and power every block's); signoff drops those copies where the block is a listed
       cell.
     - ``signoff run signoff/ramp_core.toml``, which lists ramp_core alone and runs the ramp bench at tt, slow
       and fast, in CI
   * - L1
     - The first extraction placed every multi-channel net on a trunk in alphabetical order, so the delay node
       ran beside vbc; vbc kick 14.7 mV, release error -2.45 mV, slope deviation 0.42% at slow.
     - Trunks grouped with ground and supply shields, the ramp track under a ground track, a ground shield over
       the bias tracks (doc/failures/layout_bias_trunk_coupling.rst).
     - ramp bench rows ramp_vbc_release_error and ramp_core_straightness on the extracted core
   * - L2
     - Long wiring on the switched cascode drain and the dump node slowed the vbc recovery; release error
       -0.51 mV at slow.
     - Rows reordered so the analog NMOS row sits under the cascode row, with short trunks for ncas and the
       dump node (doc/failures/layout_switched_node_wiring.rst).
     - ramp bench row ramp_vbc_release_error (-0.15 mV at slow)
   * - L3
     - 32 fF of wiring on the reset-timing delay node lengthened reset settling at slow from 24.1 to 33.4 ns.
     - The reset logic's trunks sit over their own pins (doc/failures/layout_switched_node_wiring.rst).
     - ramp bench row ramp_reset_settling (23.4 ns at slow)

Controller and model
--------------------

The review of the first circuit also read the controller through synthesis (D9 and D10 of the Design review of
the Coda-Ramp plan, section "Review of the first circuit"). Both were repaired in the RTL before the flow was
built. The figures are from the power and flow benches of the CI run at c5601e5 (``.ci/run`` on a clean clone);
``signoff sim signoff/coda_ramp.toml power --corner tt`` and ``signoff sim signoff/coda_ramp.toml flow --corner tt``
run them alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - D9
     - All 43 flip-flops of the controller ran on the free-running 500 MHz clock; through the stock flow the
       routed controller read 1.568 mW against its 0.55 mW share, so the power row failed.
     - Six flops stay on the free-running clock (the low three count bits, the comparator synchroniser and
       the overhead flag); the upper count bits, the capture and every overhead register sit behind three of
       the kit's clock gates, and the clock tree is built of small buffers without latency balancing
       (doc/failures/controller_clock_power.rst).
     - power bench, row power: logic_mw 0.486, total_mw 0.735 at tt (power run)
   * - D10
     - The decode of the 9-bit cycle count drove 28 loads through one nor3; the unplaced synthesis read
       -1.24 ns of setup slack at slow with a 5% derate.
     - The frame events are decoded a cycle early into registers, so each path is a flop, a gate or two and
       a flop; the counter waits by holding bit 0 alone (doc/failures/controller_decode_timing.rst).
     - flow bench, rows flow_setup_slack, flow_hold_slack and flow_violations: setup 0.266 ns at slow, hold
       0.106 ns at fast, 0 routing and antenna violations

Loops
-----

The reference loop (the mirror gate on the reference cascode's drain) has its own bench and row
(reference_loop_overshoot, doc/crossings.rst). The preamp has local positive feedback: each stage's cross-coupled
load pair is 0.75 (first stage) and 0.7 (output stage) of its diode loads' width, below the ratio of 1 at which
the stage would latch, and the tail's bias is a diode mirror. The preamp has no common-mode feedback loop any
more, since the diode loads set its common mode. Its common-mode response is shown by the
stability bench's tail step. Reading the netlists of bias_gen, ramp_source, test_mux and sample_hold finds no
other loop: the ramp source is a cascoded mirror output, and the diode-connected devices of the bias are single
poles.
