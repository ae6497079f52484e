Coda-Ramp datasheet
===================

Coda-Ramp is an 8-bit single-slope ADC macro for a microcontroller on IHP SG13G2. It converts an input of 0.1 to
0.4 V at 1.6 MS/s, one conversion every 312 cycles of a 500 MHz clock (624 ns), on sg13_lv devices from a 1.08 to
1.32 V supply over -40 to 85 C. A test mode converts a zero-scale pin or a full-scale pin in place of the input, so a
production tester reads the offset and gain of each die as counts and corrects every code with them.

A transmission-gate sample-and-hold takes the input through a three-way test multiplexer. A cascoded PMOS current
source charges a MIM capacitor from the 0.08 V start level, and a preamplifier and a clocked latch compare this ramp
with the held input on every rising clock edge. The controller counts the cycles until the latch first reads high,
and that count is the code. The cascode gate is biased from a diode reference and a PMOS follower held in weak
inversion, whose VSG stays just under VT, so the current source needs only two overdrives of headroom and the ramp
keeps its current near the top of its swing at 1.08 V.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - bias_gen
     - Wide-swing PMOS reference of four units on iref, the low-voltage cascode bias (vbp, vbc), and a separate
       leg that feeds the preamp tail (ibn) and keeps the comparator away from vbp and vbc.
   * - ramp_source
     - One cascoded PMOS unit (iref/4, 2.53 to 2.55 uA) charging a 3.45 pF cap_cmim. During reset the current
       is steered into a dump node, and the ramp is pulled towards vss for 15 ns and then shorted to vstart.
   * - ramp_core
     - bias_gen and ramp_source, drawn as one cell with the mirror units common-centroid.
   * - test_mux
     - Three NMOS switches (6 by 0.4 um) that pass vin, vzs or vfs to the sample-and-hold.
   * - sample_hold
     - Transmission gate (NMOS 1.2 by 0.3 um) and a 1.8 pF cap_cmim.
   * - preamp
     - PMOS source followers on the ramp and the held level, an NMOS pair with diode and cross-coupled loads, and
       a folded output stage that takes the latch's kick.
   * - latch
     - Clocked PMOS-input double-tail latch with a NOR set-reset output and its own clock buffer.
   * - coda_ramp_ctrl
     - SystemVerilog controller with the frame counter, the comparator synchroniser and capture, the switch
       controls and the result registers.

The multiplexer and sample switches use channels longer than minimum, because in this kit a long NMOS channel has a
far lower threshold than a short one (0.20 V at 10 by 10 um against 0.50 V at 10 by 0.13 um, SG13G2 Process
Specification, section 2). They keep at least 0.2 V of overdrive at a 0.4 V input at slow and -40 C, which sets the
top of the input range. In every bench the controller runs as its RTL in Icarus through ngspice's d_cosim, and its
switch controls reach the analog blocks through sg13g2_buf_2 buffers with 10 fF of estimated wire each. The
controller is also routed with the kit's stock OpenROAD flow, and its power enters the power row from that
routed netlist.

Operation
---------

The controller counts cycles 0 to 311 and drives every switch from a register, which keeps decoding glitches away
from the analog blocks.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - Event
   * - 0 to 255
     - The count. The latch decides on every rising edge, and the first high decision that passes the two-flop
       synchroniser stores the cycle number.
   * - 250
     - test and en are taken into the first synchroniser flop.
   * - 256
     - dout and over are updated and valid is high for this one cycle. The ramp is reset, test and en reach the
       second flop, and the multiplexer takes the new selection.
   * - 258 to 299
     - The sample switch is closed (84 ns of track).
   * - 300
     - The sample switch opens and the input is held.
   * - 308
     - The ramp reset opens, four cycles ahead of the count, so the count starts on a running ramp.
   * - 311
     - Last cycle of the frame.

A code reports the sample taken in the frame before it. The sample held at cycle 300 is counted in the next frame
and strobed at its cycle 256, 268 cycles (536 ns) later. The code includes the comparator delay and the two cycles
of synchroniser latency, less the four cycles by which the ramp starts early. All three are constant, and the offset
correction of the test mode removes them. A change of vin made before cycle 258 appears in the second result after
it.

dout, valid and over change on the rising edge that starts cycle 256. Logic on the same clock captures dout and over
on the next rising edge, where valid is high. dout and over then hold for the whole frame, and a slower domain can
read them any time before the next strobe once it has synchronised valid. The routed controller is constrained
with every output loaded by 13 fF and required within the cycle that launches it, at slow and fast with a 5%
derate.

.. figure:: conv_tt.png
   :width: 100%

   Ramp, held input, comparator output and sample switch of the conv run at tt, extracted ramp core, with the
   accepted codes over their strobes (CI run).

Enable and reset
~~~~~~~~~~~~~~~~

Conversions run while en is high. en is read at cycle 250, and when it reads low the controller strobes the count in
progress at cycle 256 and waits there with the ramp in reset and the sample switch open. One more result therefore
follows a fall of en, or two when en falls between cycle 250 and the strobe. While the controller waits, dout and
over keep the last result. When en rises again, the controller leaves cycle 256 within three cycles and takes a
fresh sample. The first result after it needs no discard. The bias and the latch keep running with en low, because
the latch is clocked straight from clk and the bias depends only on the supply and iref.

rst_n resets the controller asynchronously and is released through a two-flop synchroniser. In reset, dout, valid
and over are low, the ramp is held in reset, the sample switch is open and the multiplexer selects vin. After
release the controller starts at cycle 256, which gives its first count a sample. With en high, cycle 0 of the first
frame comes 119 ns after rst_n rises.

Power-up
~~~~~~~~

The first valid result after power-up must be discarded, because the bias is still settling during its count. In the
conv run the supply and iref rise together from zero over 400 ns and rst_n is released as they arrive. vbp then
settles to within 6 uV of its final value 437, 385 and 469 ns after rst_n at tt, slow and fast (conv, extracted
core, CI run), which lies inside the first count and before the second. A reset or a rising en with the supply up
needs no discard. Other supply rise times and an earlier release of rst_n were not simulated.

Test selection
~~~~~~~~~~~~~~

test is synchronised like en. The multiplexer selects vin for 00 and 11, vzs for 01 and vfs for 10. The first valid
result after a change of test still belongs to the old selection, and a change near cycle 250 can spoil one more, so
the first two valid results after any change of test must be discarded.

Range
~~~~~

An input that the ramp never reaches before the end of the count reads 255 with over high. A crossing in the last
counted cycle also reads 255, with over low. An input below the ramp at the start of the count reads 0, and no flag
marks it. Extending the line of the conv counts, over is set above about 0.42 V at slow, 0.45 V at tt and 0.49 V at
fast, and code 0 starts below about 0.083 V. These edges are estimates from the counts, not runs, and no
transistor-level bench converts an input outside 0.1 to 0.4 V. The directed controller bench checks the missing
crossing in RTL.

Test mode
---------

Each test count is the mean of four conversions with the pin stepped by a quarter count at typical around its
nominal level. This resolves the two reference points to a quarter count instead of one. The procedure is:

#. Set test to 01 and discard the first two valid results.
#. Take four results with vzs at 0.100 V plus -0.555, -0.185, +0.185 and +0.555 mV. ZS is their mean.
#. Set test to 10, discard two results, and take four with vfs stepped the same way around 0.400 V. FS is their
   mean.
#. Set test to 00, discard two results, and convert.

A pin stepped once a frame away from the sample window (the conv bench steps it at cycle 100) gives one result a
level, each strobed in the frame after its step. The corrected code of a count is

::

   D = 203 x (count - ZS) / (FS - ZS)

in corrected counts of 0.300 V / 203 = 1.478 mV at every corner. The input is then 0.100 V + D x 1.478 mV. The code
error of an input is D less its ideal value, 203 x (vin - 0.100 V) / 0.300 V. The correction takes vzs and vfs as
exact, and an error in them enters every corrected code directly. An error of 0.3 mV in their difference is 0.2 LSB
at full scale.

As an example we take the conv run at tt. The zero-scale conversions read 11, 11, 12 and 12, so ZS = 11.5, and the
full-scale ones 219, 220, 220 and 220, so FS = 219.75. The 0.300 V span is then 208.25 raw counts (1.441 mV a raw
count). The input at 0.25 V reads 116, which gives

::

   D = 203 x (116 - 11.5) / (219.75 - 11.5) = 101.87

and an input of 0.100 V + 101.87 x 1.478 mV = 0.2505 V. The ideal corrected code at 0.25 V is 203 x 0.15 / 0.300 =
101.5, so the code error is +0.37 LSB, the figure of the codes row at tt. The inputs at 0.15 and 0.35 V read 46 and
185, corrected codes of 33.63 and 169.13 against 33.83 and 169.17, errors of -0.20 and -0.04 LSB.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 27 37

   * - Pin
     - Direction
     - Level
     - Load
     - As run, and tolerance
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Analog blocks 0.248 mW, switch drivers 0.0002 mW and routed controller 0.486 mW at tt, 0.735 mW in all
       (power run).
     - Run at 1.08, 1.2 and 1.32 V from an ideal source that feeds only the analog blocks, rising from 0 in 400 ns
       in conv. Ripple, a rail shared with the controller and other rise times were not simulated.
   * - vss
     - ground
     - 0 V
     - Return of every block.
     -
   * - clk
     - input
     - 0 to vdd, 500 MHz
     - The latch's clock buffer (an inverter of 4 um PMOS and 2 um NMOS at 0.13 um) and the routed controller's
       clock tree of sg13g2_buf_1 buffers. The pin capacitance of the tree was not extracted here.
     - Run at 500 MHz with 1 ns high and 1 ns low, 100 ps edges (60 ps in the comparator bench) through 50 Ohm,
       starting as the supply arrives. The count windows allow a clock about 3% fast or 3.4% slow at slow and
       fast, an estimate from the conv counts and not a run. Duty cycle, edge rate and jitter were not varied.
   * - rst_n
     - input
     - 0 to vdd, low resets
     - The controller's reset flops.
     - Asserted asynchronously, released through two flops. conv releases it with a 100 ps edge as the supply
       and iref arrive. The directed bench also resets for three cycles inside a count.
   * - en
     - input
     - 0 to vdd, high runs
     - The controller's synchroniser.
     - Read at cycle 250, and every cycle while the controller waits. It may change at any time.
   * - test[1:0]
     - input
     - 0 to vdd
     - The controller's synchroniser.
     - Read at cycles 250 and 256. It may change at any time, and two results are discarded after a change.
   * - vin
     - analog input
     - 0.1 to 0.4 V
     - A multiplexer switch (614 Ohm at 0.4 V at slow) and the sample switch into 1.8 pF from cycle 258 to 300,
       and switch leakage at other times.
     - Run from 1 kOhm. The hold settles to within 0.083 LSB in the 84 ns window at the worst crossing (ss,
       1.08 V, 85 C, schematic). A higher source impedance and inputs outside 0.1 to 0.4 V were not simulated.
   * - vzs, vfs
     - analog input
     - 0.100 V and 0.400 V, stepped in test mode
     - As vin while selected.
     - Run from 1 kOhm. Their error enters the corrected code directly.
   * - vstart
     - analog input
     - 0.08 V
     - The 3.45 pF ramp node through the reset switch, 15 ns after each reset begins. The source delivers 12 to
       196 fC a frame at the corners (0.31 uA on average at fast, ramp bench, extracted core, CI run).
     - Run from 0.08 V through 100 Ohm, where the pin moves by up to 13.3 mV within a frame at fast (conv,
       extracted core, CI run). The count windows allow a start level about 9 mV high or low, an estimate from the conv
       counts and not a run. A higher source impedance was not simulated.
   * - iref
     - analog input
     - 10 uA sunk by the user
     - The mirror gate, with 1.3 pF of decoupling. The pin sits at 0.57, 0.76 and 0.96 V at slow, tt and fast
       (ramp bench operating point, extracted core), so the sink must work from 0.57 V.
     - Run as an ideal 10 uA sink with 5 MOhm across it, rising with the supply, and with 1 pF added in the
       stability bench, where the ramp current settles to 1% of a 2% step without overshoot in 165 to 226 ns.
       The full-scale window allows an iref about 3% low or 3.5% high, an estimate from the counts scaled as
       1/iref and not a run. Other sink impedances and the sink's noise were not simulated.
   * - dout[7:0]
     - output
     - 0 to vdd
     - Driven by the routed controller, constrained for 13 fF.
     - Updated on the edge that starts cycle 256 and held for the frame.
   * - valid
     - output
     - 0 to vdd
     - Driven by the routed controller, constrained for 13 fF.
     - High for cycle 256 of every frame while en is high.
   * - over
     - output
     - 0 to vdd
     - Driven by the routed controller, constrained for 13 fF.
     - High with dout at 255 when the ramp never crossed the held input.

The estimates for clk, vstart and iref each take the whole margin of the count windows with every other pin nominal
and without mismatch. Errors on several pins share that margin. The preamp's offset takes part of it too (section
Not yet met). In the analog benches the digital pins are driven by ideal sources into d_cosim's bridges, whose
threshold is vdd/2. In the routed controller every input is driven by an sg13g2_buf_4 in the constraints.

Results
-------

Every figure names its source. "Extracted core" means the ramp core (bias generator, ramp source, ramp capacitor and
reset switch) simulated from its Magic extraction with its wiring capacitance, and every other block as its
schematic with estimated wire loads. "Schematic" means schematics alone, "RTL" the controller's SystemVerilog in
Icarus, and "model" the real-number model. The sign-off's own values table marks a row schematic whenever any block
of its bench is a schematic, and it therefore marks the extracted-core rows schematic too. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The runs are:

- CI run: ``.ci/run`` on a clean clone of c5601e5 with an empty HOME, whose ``signoff run signoff/coda_ramp.toml``
  runs every bench with a row at the three corners (the model bench among them), conv's five fixed-seed mismatch
  samples at tt, and the power bench, the controller benches and the flow once. The flow times its own slow and
  fast Liberty corners in one run.
- power run: ``signoff sim signoff/coda_ramp.toml power --corner tt`` on the circuit of the CI run, after the
  power bench also took the switch drivers' own supply. It read the same analog and controller figures as the
  CI run, and 0.73464 mW in all against 0.73446 mW without the drivers.
- noise run: ``signoff sim signoff/coda_ramp.toml noise --corner tt,slow,fast --samples 0``, since the noise bench
  has no row.
- crossings: ``make crossings``, the short benches at nine crossings of process, supply, temperature and passives
  (Crossings, loop stability, noise and operating points, section Results), whose worst value is given. The
  crossings do not run conv.

.. list-table::
   :header-rows: 1
   :widths: 24 12 8 8 8 14 12 14

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Worst crossing
     - Source
     - Run
   * - Code error at 0.15, 0.25 and 0.35 V, corrected (LSB)
     - 1 at tt, 2 at every corner
     - 0.37
     - 0.48
     - 0.63
     - not run
     - extracted core
     - CI run
   * - Code error over five mismatch samples, worst (LSB)
     - 2
     - 0.53
     - not run
     - not run
     - not run
     - extracted core
     - CI run
   * - Zero-scale count, mean of four
     - 4 to 40
     - 11.5
     - 13.25
     - 9.75
     - not run
     - extracted core
     - CI run
   * - Full-scale count, mean of four
     - 190 to 250
     - 219.75
     - 242.5
     - 196.75
     - not run
     - extracted core
     - CI run
   * - Codes at 0.15, 0.25 and 0.35 V
     -
     - 46, 116, 185
     - 52, 128, 204
     - 41, 103, 165
     - not run
     - extracted core
     - CI run
   * - Ramp current change, 0.08 to 0.42 V (%)
     - 0.3 at slow
     - 0.038
     - 0.052
     - 0.146
     - 0.146 (ff, 1.32 V, 85 C, wcs)
     - extracted core
     - CI run
   * - Comparator delay spread, 0.1 to 0.4 V (ns)
     - 1
     - 0.28
     - 0.31
     - 0.29
     - 0.33 (ff, 1.32 V, -40 C)
     - schematic
     - CI run
   * - Analog power (mW)
     -
     - 0.248
     -
     -
     -
     - extracted core
     - power run
   * - Switch drivers' power (mW)
     -
     - 0.0002
     -
     -
     -
     - kit buffers
     - power run
   * - Controller power (mW)
     -
     - 0.486
     -
     -
     -
     - routed controller
     - power run
   * - Total power (mW)
     - 1.0 at tt
     - 0.735
     -
     -
     -
     - extracted core and routed controller
     - power run
   * - Model against transistors, three test codes (LSB)
     - 1
     - 0
     - 1
     - 0
     -
     - model and extracted core
     - CI run
   * - Model INL, full-code histogram (LSB)
     - 0.5 (stretch)
     - 0.019
     - 0.013
     - 0.050
     -
     - model
     - CI run
   * - Model DNL, full-code histogram (LSB)
     - 0.3 (stretch)
     - 0.007
     - 0.005
     - 0.008
     -
     - model
     - CI run
   * - Controller self-checking bench around the model, failed checks
     - 0
     - 0
     -
     -
     -
     - RTL and model
     - CI run
   * - Controller reset test, unknown outputs
     - 0
     - 0
     -
     -
     -
     - RTL
     - CI run
   * - Directed controller bench, failed checks and unknown outputs after reset
     - 0
     - 0 and 0
     -
     -
     -
     - RTL
     - CI run
   * - Setup slack of the routed controller, 5% derate (ns)
     - at least 0
     -
     - 0.266
     - 0.764
     -
     - routed controller
     - CI run
   * - Hold slack of the routed controller, 5% derate (ns)
     - at least 0
     -
     - 0.252
     - 0.106
     -
     - routed controller
     - CI run
   * - Routing and antenna violations of the controller
     - 0
     - 0
     -
     -
     -
     - routed controller
     - CI run
   * - First count step against the mean step
     - 0.98 to 1.02
     - 0.9999
     - 1.0003
     - 1.0008
     - not run
     - extracted core
     - CI run
   * - Kept results counted before the bias settled
     - 0
     - 0
     - 0
     - 0
     - not run
     - extracted core
     - CI run
   * - Ramp slope in conv, worst 30 cycles from cycle 10 to 250 (%)
     - 0.1 (target, not a row)
     - 0.024
     - 0.018
     - 0.008
     - not run
     - extracted core
     - CI run
   * - Ramp core slope, worst 30 cycles (%)
     - 0.1
     - 0.026
     - 0.018
     - 0.021
     - 0.096 (ss, 1.08 V, -40 C, bcs)
     - extracted core
     - CI run
   * - vbc at ramp release against cycle 250 (mV)
     - 0.5 either way
     - -0.25
     - -0.15
     - -0.28
     - -0.34 (ff, 1.08 V, 85 C)
     - extracted core
     - CI run
   * - Ramp reset settling to 0.1 LSB (ns)
     - 40
     - 23.9
     - 23.4
     - 23.5
     - 36.6 (ss, 1.08 V, 85 C)
     - extracted core
     - CI run
   * - Charge into the vstart source a frame (fC)
     - 300 either way
     - -163
     - -12
     - -196
     - -203 (ff, 1.32 V, 85 C, wcs)
     - extracted core
     - CI run
   * - First count after a 1.5 us reset, slope against later counts (%)
     - 0.02 either way
     - 0.006
     - 0.003
     - 0.009
     - 0.0095 (ff, 1.08 V, 85 C)
     - extracted core
     - CI run
   * - Reference loop, ramp current overshoot after a 2% iref step (%)
     - 8.8
     - 0
     - 0
     - 0
     - 0 (all)
     - extracted core
     - CI run
   * - Hold error after the 84 ns track window (LSB)
     - 0.1
     - 0.00001
     - 0.024
     - 0.0004
     - 0.083 (ss, 1.08 V, 85 C)
     - schematic
     - CI run
   * - Pedestal, largest over 0.1 to 0.4 V (mV)
     - 3
     - 0.66
     - 0.40
     - 1.01
     - 1.01 (ff, 1.32 V, -40 C)
     - schematic
     - CI run
   * - Pedestal from its best straight line (LSB)
     - 0.05
     - 0.006
     - 0.008
     - 0.005
     - 0.009 (ss, 1.08 V, -40 C, bcs)
     - schematic
     - CI run
   * - Hold droop over 540 ns, input stepped to the far end (LSB)
     - 0.1
     - 0.001
     - 0.001
     - 0.074
     - 0.072 (ff, 1.08 V, 85 C)
     - schematic
     - CI run
   * - Hold drift before the crossing (% of the ramp swing)
     - 0.1
     - 0.0001
     - 0.0001
     - 0.0016
     - 0.0013 (ff, 1.32 V, 85 C, wcs)
     - schematic
     - CI run
   * - Hold drift from its best straight line (LSB)
     - 0.1
     - 0.00004
     - 0.00002
     - 0.0003
     - 0.0003 (ff, 1.08 V, 85 C)
     - schematic
     - CI run
   * - Preamp input devices, smallest VDS beyond VDSAT (mV)
     - at least 0
     - 390
     - 485
     - 290
     - 290 (ff, 1.08 V, 85 C)
     - schematic
     - CI run
   * - Preamp gain, loaded by the latch
     - at least 10
     - 11.8
     - 11.4
     - 12.1
     - 10.45 (ss, 1.08 V, 85 C)
     - schematic
     - CI run
   * - Preamp time constant (ns)
     - 1
     - 0.84
     - 0.80
     - 0.87
     - 0.93 (ss, 1.08 V, 85 C)
     - schematic
     - CI run
   * - Latch, clock to cmp at the first decision past its trip, input under 1.8 mV beyond it (ns)
     - 0.8 (plan)
     - 0.61
     - 0.67
     - 0.39
     - 0.67 (ss, 1.08 V, -40 C, bcs)
     - schematic
     - CI run
   * - Noise at the comparator input, estimate (LSB rms)
     -
     - 0.37
     - 0.32
     - 0.41
     - not run
     - schematic
     - noise run

A single limit is a maximum unless the row says otherwise. The rows on code error, test counts, ramp current,
comparator delay, total power, the model, the controller's self-checking bench and reset, and the flow are the
specification's (the specification of Coda-Ramp, binding and stretch rows). The codes, the analog and controller
power and the ramp slope in conv are printed figures. The other rows are the project's own, from the block targets
of the Coda-Ramp architecture (section Blocks). The ramp current change is judged at slow only, and its tt and fast
figures are printed by the same runs. Over the five mismatch samples the code error lies between 0.16 and 0.53 LSB,
the zero-scale count between 10.25 and 20 and the full-scale count between 218 and 229. The transient benches
carry no noise.

.. figure:: ramp_current.png
   :width: 80%

   Ramp current against the ramp pin from 0.08 to 0.42 V, ramp bench on the extracted core.

.. figure:: comparator_delay.png
   :width: 80%

   Comparator delay against the held level from 0.1 to 0.4 V, comparator bench on the schematic.

.. figure:: model_transfer.png
   :width: 80%

   Transfer curve of the real-number model with the parameters of the model bench at tt in the CI run (extracted
   core).

.. figure:: model_inl_dnl.png
   :width: 80%

   INL and DNL of the real-number model from full-code histograms at two added delays, parameters of the model
   bench at tt in the CI run (extracted core). The sawtooth is the sweep's step of 1/128 LSB.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate from
.noise at fixed operating points on the schematic (noise run). The bench takes the preamp with both inputs at 0.25 V
and the latch attached in reset, the latch's input pair in its integration phase, and the hold capacitor in track
from 1 kOhm through the multiplexer, and adds the three in power. Referred to the comparator input this gives 548,
473 and 613 uV rms at tt, slow and fast, or 0.37, 0.32 and 0.41 LSB rms, nearly all of it from the preamp. Repeated
conversions of one level can therefore be expected to spread by a fraction of a count, which the code-error rows
above do not contain. The noise of the ramp current and of the user's iref sink was not estimated (Crossings, loop
stability, noise and operating points, section Noise estimates).

Power
~~~~~

The power bench runs two whole frames of the analog macro at tt on the extracted core, converting 0.25 V, and reads
0.248 mW from its supply (power run). This includes the 10 uA that leaves through iref. The comparator bench puts
0.116 mW in the preamp and 0.095 mW in the latch with its clock buffer (schematic, CI run). The routed controller
takes 0.486 mW at tt in report_power at the kit's typical Liberty, with the parasitics of its own extraction and the
switching activity of a gate-level simulation of the routed netlist over ten frames converting mid-scale. This
includes its clock tree, its three clock gates and its outputs with their 13 fF loads, the input of a switch driver
and 10 fF of wire each. The five switch drivers, kit buffers that charge the switch gates and their wires, take
0.0002 mW from a supply of their own in the deck, so each switch is counted once. The total is 0.735 mW against
the 1.0 mW of the specification's power row (power run). The supply current with en low was not simulated.

Model and controller
~~~~~~~~~~~~~~~~~~~~

The real-number model is the controller's RTL with the analog blocks as equations: the ramp current with its output
resistance charging the ramp capacitance, the pedestal and drift of the hold, and a latch that decides on every
rising edge whether the ramp one comparator delay earlier stood above the held level plus the latch offset, with the
delay taken against the common mode. The model bench takes these parameters from the ramp, comparator and
sample_hold benches at each corner, with the extracted ramp core, and compares the model with a whole-circuit
conversion of 0.15, 0.25 and 0.35 V at the same corner. The raw codes agree exactly at tt and fast and within one count at
slow, where the model reads 205 for 0.35 V against 204 on transistors (CI run). Over
16 comparator delays added in steps of 1/8 ns, a full-code histogram of the model reads an INL of at most 0.050 LSB
and a DNL of at most 0.008 LSB, and the corrected code error of the three inputs against the model's own test counts
reaches 0.63 LSB, all at fast (CI run). The model's linearity is that of its equations, so it shows the bow of
the ramp current and of the delay against common mode but no effect that the block benches leave out.

The controller's self-checking bench around the model checks 376 results of directed and random sequences of rst_n,
en, test and vin against the code that the model expects for each sample, and the reset test samples every output
every 100 ps through 40 random resets; both read no failure (CI run). The routed controller meets 500 MHz at the
slow and fast Liberty with a 5% derate (setup slack 0.266 ns at slow, hold slack 0.106 ns at fast, on the flow's own
extraction) with no routing or antenna violation (CI run). Its timing was not checked at sign-off's RC corners,
and the kit's KLayout DRC was not run on it.

Layout and area
~~~~~~~~~~~~~~~

.. figure:: ramp_core_layout.png
   :width: 80%

   Drawn ramp core, 145.7 by 138.8 um.

The ramp core is drawn as one cell of 145.7 by 138.8 um (20,212 um2). The four reference units and the ramp's output
unit share one row with dummies at both ends, so they have one centroid, and a substrate-tie ring surrounds the
cell. ``signoff run signoff/ramp_core.toml`` finds no violation in KLayout's DRC of the kit (its antenna and density
rules were not run), a netgen LVS match of 55 devices and 7 ports, and no violation of our own LU.b and wide-metal
spacing checks. Magic extracts 595 fF of wiring capacitance, 14 fF of it on the ramp. The test multiplexer,
sample-and-hold, preamp, latch and controller are not drawn. The area of the macro is therefore not known, and there
is no LEF or Liberty view of it yet.

Not yet met
-----------

In the CI run both sign-off configurations, the whole macro and the drawn ramp core, read SIGNOFF PASS: every
locked row of the 8-bit specification and every row of our own is met. The pending list (signoff/pending), which CI prints,
keeps these items open, each with its reason. None of them is a row of the sign-off, so they do not change its
verdict, but a chip team should know them.

- The preamp's offset is larger than the 6 mV budget for all offsets (Coda-Ramp architecture, section Budgets). A
  trial deck on an earlier, narrower tail read 7.7 mV sigma over 20 fixed-seed samples at tt (schematic). On the
  present preamp, ``signoff sim signoff/coda_ramp.toml comparator --corner tt --samples 5`` reads delays at 0.1 V of
  2.5 to 16.5 ns against 1.2 ns without mismatch (schematic), as if the crossing moved by 0.9 to 11.2 mV. The
  correction removes an offset from the codes, but it moves both test counts, and three sigma is worth more than the
  7.5 and 6.75 counts of full-scale window left at slow and fast. A die with a large offset can therefore miss the
  count windows at the corners. Three wider input pairs lowered the offset but missed the 1 ns time constant, so
  the budget stands as missed after three attempts (failure note "Preamp offset of the follower design", section Attempts).
- The ramp source's output resistance is 0.36, 0.26 and 0.09 GOhm at tt, slow and fast (ramp bench, extracted core,
  CI run) against the architecture's 1 GOhm. The current change that it causes is met, at most 0.146% against 0.3%.
  Three attempts on schematic copies of the ramp source and bias generator reached 0.63, 0.74 and 0.097 GOhm with
  every other ramp row met, and 0.62 GOhm at fast only with two rows missed, so the row stands as missed after three
  attempts (failure note "Ramp output resistance under 1 GOhm at slow and fast", section Attempts).
- The 10-bit coarse-fine version of the ramp is not built.
