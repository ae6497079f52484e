# Coda-Ramp

Coda-Ramp is an 8-bit single-slope ADC macro for a microcontroller on IHP SG13G2. It converts 0.1 to 0.4 V at
1.6 MS/s from a 500 MHz count clock, 312 cycles a conversion, on sg13_lv devices from a 1.08 to 1.32 V supply over
-40 to 85 C. A test mode converts a zero-scale pin and a full-scale pin, so a production tester reads offset and gain
as counts and corrects every code with them.

A transmission-gate sample-and-hold takes the input through a three-way test multiplexer. A cascoded PMOS current
source charges a MIM capacitor from the 0.08 V start level, and a continuous-time preamplifier and a clocked latch
compare the ramp with the held input on every clock edge. The controller counts the cycles until the latch first
reads high. The cascode gate comes from a diode reference and a PMOS follower held in weak inversion, whose VSG
stays just under VT, so the ramp source needs only two overdrives of headroom and the ramp keeps its current up to
0.5 V at 1.08 V. During reset the ramp current is steered into a dump node, so the vstart pin carries no ramp
current.

The preamplifier takes the ramp and the held level on the gates of two PMOS source followers, whose drains are
vss, so neither input device leaves saturation over the ramp and the held node sees a gate whose terminals stay
still while the ramp moves. The followers drive an NMOS pair with diode and cross-coupled PMOS loads, and a folded
output stage with NMOS diode and cross-coupled loads drives the latch and takes its kick.

```
             sel_in/zs/fs            samp
  vin ---+        |                    |
  vzs ---+-- test_mux ------------ sample_hold -- hold --+
  vfs ---+                                               +-- preamp -- latch -- cmp --> controller
                                                         |      ^        ^               |  dout[7:0]
  iref -- bias_gen --vbp, vbc-- ramp_source -- ramp -----+      |        clk             |  valid, over
             |                      ^      ^                    |                        |
             +---------------------------------------- ibn -----+      samp, ramp_rst, sel
  vstart ---------------------------+      ramp_rst
             \____ ramp_core (drawn as one cell) ____/
```

The datasheet (doc/datasheet.rst) is written for a chip team integrating the macro: pins with their levels and
loads, the frame, the test-mode procedure with an example, and every figure with its source.

## Results

The ramp core (bias generator, ramp source, ramp capacitor and reset switch) is drawn, and every bench that
instantiates it (conv, ramp, stability and power) simulates its netlist as extracted by Magic, with the wiring
capacitance and no wire estimates. The other blocks are simulated as schematics with estimated wire loads. The
column "Netlist" of the table says which. The sign-off's own values table (spec/values.csv) marks a row
"schematic" whenever any block of its bench is a schematic, so it marks the conv rows so too; its notes list the
blocks simulated from their SPICE netlists, and ramp_core is not among them. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff,
1.32 V, 85 C). Every figure except noise and the crossings comes from the CI run at c5601e5 (`.ci/run` on a clean
clone with an empty HOME), whose `signoff run signoff/coda_ramp.toml` makes the runs below in one; each command
makes its run alone:

- conv: `signoff sim signoff/coda_ramp.toml conv --corner tt,slow,fast --samples 0`, the whole circuit without
  mismatch;
- conv mismatch: `signoff sim signoff/coda_ramp.toml conv --corner tt --samples 5`, five fixed-seed mismatch
  samples at typical only, which is also what `signoff run` (and so CI) runs for codes_mismatch;
- block benches: `signoff sim signoff/coda_ramp.toml BENCH --corner tt,slow,fast --samples 0` with BENCH one of
  ramp, comparator, preamp, sample_hold, stability, noise and model, and power, logic and flow at tt (the flow
  bench times its own slow and fast Liberty corners in one run);
- noise: `signoff sim signoff/coda_ramp.toml noise --corner tt,slow,fast --samples 0` at c5601e5, outside CI;
- crossings: `make crossings` at c5601e5, outside CI, the worst value over the nine crossings of process, supply,
  temperature and passives (doc/crossings.rst).

The specification's limits are in signoff/coda_ramp.limits.toml, the project's own rows in signoff/coda_ramp.toml,
and the figures not met yet in signoff/pending with their reasons.

| Figure | Run | Netlist | Limit | tt | slow | fast | Worst crossing |
|---|---|---|---|---|---|---|---|
| Code error at 0.15, 0.25 and 0.35 V, corrected (LSB) | conv | extracted core | 1 at tt, 2 at every corner | 0.37 | 0.48 | 0.63 | not run |
| Worst code error over five mismatch samples (LSB) | conv mismatch | extracted core | 2 | 0.53 | not run | not run | not run |
| Zero-scale count (mean of four) | conv | extracted core | 4 to 40 | 11.5 | 13.25 | 9.75 | not run |
| Full-scale count (mean of four) | conv | extracted core | 190 to 250 | 219.75 | 242.5 | 196.75 | not run |
| Codes at 0.15, 0.25 and 0.35 V | conv | extracted core | | 46, 116, 185 | 52, 128, 204 | 41, 103, 165 | not run |
| Ramp slope, worst 30 cycles from cycle 10 to 250 (%) | conv | extracted core | 0.1 (target) | 0.024 | 0.018 | 0.008 | not run |
| Ramp current change, 0.08 to 0.42 V (%) | ramp | extracted core | 0.3 | 0.038 | 0.052 | 0.146 | 0.146 (ff 1.32 V 85 C wcs) |
| Ramp core slope, worst 30 cycles (%) | ramp | extracted core | 0.1 | 0.026 | 0.018 | 0.021 | 0.096 (ss 1.08 V -40 C bcs) |
| vbc at release against cycle 250 (mV) | ramp | extracted core | 0.5 either way | -0.25 | -0.15 | -0.28 | -0.34 (ff 1.08 V 85 C) |
| Ramp reset settling (ns) | ramp | extracted core | 40 | 23.9 | 23.4 | 23.5 | 36.6 (ss 1.08 V 85 C) |
| Comparator delay spread, 0.1 to 0.4 V (ns) | comparator | schematic | 1 | 0.28 | 0.31 | 0.29 | 0.33 (ff 1.32 V -40 C) |
| Preamp gain | preamp | schematic | 10 (plan) | 11.8 | 11.4 | 12.1 | 10.45 (ss 1.08 V 85 C) |
| Preamp time constant (ns) | preamp | schematic | 1 (plan) | 0.84 | 0.80 | 0.87 | 0.93 (ss 1.08 V 85 C) |
| Latch, clock to cmp at the first decision past its trip, input under 1.8 mV beyond it (ns) | comparator | schematic | 0.8 (plan) | 0.61 | 0.67 | 0.39 | 0.67 (ss 1.08 V -40 C bcs) |
| Reference loop, ramp current overshoot (%) | stability | extracted core | 8.8 | 0 | 0 | 0 | 0 (all) |
| Hold error after the 84 ns track window (LSB) | sample_hold | schematic | 0.1 | 0.000 | 0.024 | 0.000 | 0.083 (ss 1.08 V 85 C) |
| Pedestal, largest (mV) | sample_hold | schematic | 3 | 0.66 | 0.40 | 1.01 | 1.01 (ff 1.32 V -40 C) |
| Hold droop over 540 ns, input stepped to the far end (LSB) | sample_hold | schematic | 0.1 | 0.001 | 0.001 | 0.074 | 0.072 (ff 1.08 V 85 C) |
| Hold drift before the crossing (% of the ramp swing) | sample_hold | schematic | 0.1 | 0.0001 | 0.0001 | 0.0016 | 0.0013 (ff 1.32 V 85 C wcs) |
| Noise at the comparator input, estimate (LSB rms) | noise | schematic | | 0.37 | 0.32 | 0.41 | not run |
| Analog power (mW) | power | extracted core | | 0.248 | | | |
| Controller power, routed, with the activity of its gate-level simulation (mW) | power | routed controller | 0.55 (plan) | 0.486 | | | |
| Switch drivers' power (mW) | power | kit buffers | | 0.0002 | | | |
| Total power (mW) | power | extracted core and routed controller | 1.0 at tt | 0.735 | | | |
| Model against transistors, largest raw-code difference at 0.15, 0.25 and 0.35 V (counts) | model | model and extracted core | 1 | 0 | 1 | 0 | not run |
| Model INL, worst over 16 delay phases (LSB) | model | model | 0.5 (stretch) | 0.019 | 0.013 | 0.050 | not run |
| Model DNL, worst over 16 delay phases (LSB) | model | model | 0.3 (stretch) | 0.007 | 0.005 | 0.008 | not run |
| Model code error against its own test counts, worst over 16 delay phases (LSB) | model | model | | 0.53 | 0.48 | 0.63 | not run |
| Controller bench around the model, failed checks (376 results) | logic | RTL and model | 0 | 0 | | | |
| Reset test, unknown output samples (415,850 samples) | logic | RTL | 0 | 0 | | | |
| Directed controller bench, failed checks | logic | RTL | 0 | 0 | | | |
| Setup slack of the routed controller at slow and fast, 5% derate (ns) | flow | routed controller | 0 | | 0.266 | 0.764 | |
| Hold slack of the routed controller at slow and fast, 5% derate (ns) | flow | routed controller | 0 | | 0.252 | 0.106 | |
| Routing and antenna violations of the routed controller | flow | routed controller | 0 | 0 | | | |

The noise figures are estimates from .noise at fixed operating points, because
ngspice has no periodic noise analysis; the transient benches carry no noise. The full-scale count sits 7.5
counts inside its window at slow and 6.75 at fast, so with the other pins nominal the window allows an iref about
3% low or 3.5% high (counts scaled as 1/iref, an estimate, not a run). The preamp's offset (7.7 mV sigma in a
mismatch trial) is larger than the plan's budget, and is on the pending list. Over the five mismatch samples of
conv at typical the zero-scale count ranges from 10.25 to 20 and the full-scale count from 218 to 229. The
same fixed seeds gave a zero-scale count of 3.5 in one sample while the core was still a schematic; the extracted
core has its own devices, so the seeds now draw other values for every device, and the risk of the offset is
unchanged.

![Ramp, held input, comparator and accepted codes of the conv run at typical](doc/conv_tt.png)

The plot shows the conv run at typical of the CI run at c5601e5, with the extracted ramp core, drawn by `make plot`
(coda_ramp/plot_conv.py), which reads the waveforms of `make conv`, or of `make test` when make conv has not been run. The four zero-scale and four
full-scale conversions come first, then the three inputs. The two results after each change of test are
discarded, so they carry no label, and the first result after power-up is discarded too.

The conv run at typical simulates 10.40 us, a 400 ns power-up and sixteen conversions. In the CI run at c5601e5,
with seven other conv runs beside it on this machine, ngspice took 529 s (its own "Total elapsed time"), about 33 s
a conversion against the plan's budget of 40 s of one core.

## Model and controller

The real-number model (model/coda_ramp_model.sv) is the controller's own RTL with the analog blocks written as
their equations. The ramp source is a current source with an output resistance charging the ramp capacitance,
so the ramp follows v(t) = I0 R + 0.25 V - (I0 R + 0.25 V - v0) exp(-t / RC) from its level v0 at cycle 0. The
sample-and-hold adds its pedestal and its drift before the crossing to the selected pin, both interpolated over
the held level. On every rising clock edge the latch decides whether the ramp, one comparator delay earlier, stood
above the held level plus the latch offset, and the delay is interpolated over the common mode (the held level).
The decision reaches the controller's synchroniser one latch delay after the edge. The parameters come in as
plusargs, and their defaults are the typical ones.

The model bench (`model`, a command bench of coda_ramp/model.py) runs at every corner. It simulates the ramp,
comparator and sample_hold decks and a whole-circuit deck (benches/model_codes.sp) that converts only 0.15, 0.25
and 0.35 V, all through the sign-off's header and netlist of that corner, so the ramp core is the extracted one.
It takes the model's parameters from the three block benches' own figures, runs the model on the same inputs,
and prints the largest difference of the raw codes as agreement_lsb. It then sweeps the input from 0.09 to 0.41 V
in steps of 1/128 of an LSB at each of 16 added comparator delays from 0 to 1.875 ns, and prints the worst
end-point INL and DNL of the resulting code histograms (in corrected counts of 1.478 mV) and the worst corrected
code error of the three inputs against the test counts taken as in the test mode. No result passes between
benches, and nothing is cached.

The controller has three benches in Icarus, run together by `make logic` (the logic bench of the sign-off):

- benches/controller_tb.sv, the directed bench with a comparator stand-in: stop and restart with en, reset with
  en low, test changes at cycles 100, 249 and 260, and a missing crossing (row controller_directed);
- benches/logic_tb.sv, the self-checking bench around the model: directed sequences (reset with en low, vin
  stepped at cycles 10, 257, 258, 280, 299 and 300, test changes at cycles 100, 249 and 260, inputs above and
  below the range, stop and restart, reset with en high and with en low), then 600 frames of random changes of
  vin, test, en, rst_n and the test pins from a fixed seed. Every result is checked against the code that the
  model expects for the sample it reports, every result after the first two following a change of test against
  the new selection, the frame period while en stays high, and the quiet state while en is low (row logic_bench,
  logic.failures);
- benches/reset_tb.sv, the reset test: every output is sampled every 100 ps from the first picosecond, through
  40 resets of random length and timing, with en, test and cmp moving, and any unknown bit counts (row
  logic_reset, logic.unknown_outputs).

The controller keeps six flip-flops on the free-running clock (the low three count bits, the two comparator
synchroniser flops and the overhead flag). The upper six count bits sit behind a clock gate that opens once in
eight cycles, the capture register behind one that opens on the capture, and every register that changes only
in the frame's overhead (reset synchroniser, event flags, test and en synchronisers, switch controls and result)
behind one that opens in six cycles of the frame. The gates are the kit's sg13g2_lgcp_1, with a behavioural copy
in rtl/sg13g2_lgcp_1.sv for Icarus. The frame events are decoded a cycle early into registers, so every path is a
flop, a gate or two and a flop.

`make flow` runs the kit's stock OpenROAD flow on the controller (coda_ramp/flow.py with flow/config.mk and the
constraints in flow/coda_ramp_ctrl.sdc) into build/flow, about a minute on two cores: 500 MHz, the slow and fast
Liberty corners, a 5% derate, cmp arriving 0.15 to 1.0 ns after the rising clock, and the outputs loaded like
the switch drivers' inputs. The flow bench runs the same flow again in its own run folder and prints the worst
setup and hold slack over the two corners and the routing and antenna violations of the final database. The
slack is read on the flow's own extraction, and the router's check skips the kit's LEF58 enclosure rules; the
kit's KLayout DRC is not run on the routed controller.

The power bench prints the analog macro's supply power over two frames in ngspice (analog_mw, from the macro's
own supply), the power of the five sg13g2_buf_2 switch drivers, which charge the switch gates and their wires
from a supply of their own in the deck (driver_mw), and report_power of the routed controller from build/flow at
the typical Liberty with the activity of a gate-level simulation of the routed netlist
(benches/controller_power_tb.sv, ten frames converting mid-scale, with SDF delays), which counts the controller's
outputs driving the buffers' inputs and 10 fF of wire each (logic_mw). total_mw is their sum. The driver figure
was added after the CI run at c5601e5; the power rows above come from `signoff sim signoff/coda_ramp.toml power
--corner tt` on the same circuit, which read analog_mw 0.24844, driver_mw 0.00017, logic_mw 0.48602 and
total_mw 0.73464 (0.73446 without the drivers in the CI run).

## Drawn core

![Layout of the ramp core](doc/ramp_core_layout.png)

The ramp core is drawn as the one cell ramp_core by layout/ramp_core.py, a gdstk script that places the kit's
PCells (made one at a time in KLayout by layout/pcells.py) and draws every wire. `make layout` writes
build/gds/ramp_core.gds, and `make layout_plot` redraws the picture above (layout/plot_layout.py). The cell is
145.7 by 138.8 um (20,212 um2), and Magic extracts 595 fF of wiring capacitance from it, 14 fF of it on the ramp.

The four reference units and the ramp's output unit of the mirror share one row in the order dummy, ref, ref,
out, ref, ref, dummy, so they have one centroid, and their cascodes lie in the row below in the same order. The
NMOS sink units lie in the order diode, sink, sink, diode and the preamp-tail units in the order unit, unit,
diode, unit, unit, each group between shorted dummies, and the two follower feeds and the sink and preamp legs
stand side by side as pairs. Each row has a channel of Metal3 tracks above it for the
sources and drains and one below it for the gates, and Metal4 trunks join the channels. A substrate-tie ring
surrounds the core, tie strips run beside every well, and each well has its own tie ring. The bias trunks are
kept apart from the reset logic by ground and supply trunks, the ramp track lies between the switches and the
capacitor under a ground track, and the reset logic sits in its own rows at the bottom, with short trunks over
its own pins. doc/failures/layout_bias_trunk_coupling.rst and layout_switched_node_wiring.rst tell how the
first extractions failed and how the layout was changed.

`signoff run signoff/ramp_core.toml` (kind analog, ramp_core alone at tt, slow and fast) runs KLayout's DRC,
Magic's extraction with netgen's LVS, and the ramp bench on the extraction, with the row ramp_current_change at
slow (0.052% against 0.3%). Its command bench layout_rules runs our own checks of two kit rules on the same layout
(below), and its planted fault draws one reference unit's drain on the ramp's output net, which LVS must catch.
The last run read SIGNOFF PASS.

## Sign-off

The project needs the sign-off command `signoff`, installed on the design machines under /usr/local/bin. It
judges what the project builds against the locked limits; it builds nothing itself. The last line of
`signoff run signoff/coda_ramp.toml` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which CI prints; a design with open items is not
signed off. There are two configurations, and CI runs both: signoff/coda_ramp.toml holds the whole macro with
the locked limits, and signoff/ramp_core.toml the drawn core alone, with its DRC, LVS, extraction and own rows.
Each has its own verdict line, and the macro is signed off only when both read SIGNOFF PASS.
In the CI run at c5601e5 both read SIGNOFF PASS. The items on signoff/pending (the 10-bit version, which is not
built, and two of the plan's block budgets, missed after three recorded attempts) are not rows of either
configuration, so they leave the verdict unchanged; they stay open, and CI prints them.

## Set-up and use

The project needs `signoff`, ngspice 45 with its d_cosim code model and the Icarus Verilog bridge, Icarus Verilog
13, the IHP SG13G2 kit under PDK_ROOT, KLayout's Python module in PYTHON_EXE (/opt/eda/bin/python3 by default),
OpenROAD with its sta, Yosys with read_slang built in, OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by
default), GNU make and Python 3.11. The Python packages (numpy, pytest, matplotlib and gdstk, pinned in requirements.txt) are
installed by the Makefile. Two commands do all of the set-up on a fresh machine:

| Command | What it does | Time on this machine |
|---|---|---|
| `make conv` | builds the controller for d_cosim and runs the whole circuit at typical without mismatch: sixteen conversions at transistor level, printing the test counts, the three codes and the corrected code error | 8 min 33 s at e953bdd, alone on the machine (not timed again since) |
| `make test` | draws the core, routes the controller, runs the tests (pytest), then `signoff run signoff/ramp_core.toml` (DRC, LVS, extraction, the ramp bench on the extracted core, the layout rule checks and the layout fault) and `signoff run signoff/coda_ramp.toml`, which runs every bench that a row uses at every corner (the model bench among them), conv's five mismatch samples at tt, the controller's benches and flow once, and the two planted circuit faults and the logic fault, and uses every core the machine gives it; the noise bench has no row, so it runs only with `signoff sim` | 18 min 26 s for the whole of `.ci/run` on a clean clone on 8 cores with an empty HOME, at c5601e5: about 45 s for signoff/ramp_core.toml, then 15 min 8 s in the bench runs of signoff/coda_ramp.toml and 80 s in its faults |

CI (`.ci/run`) installs what it uses, builds everything from source and runs `make test`.

Other targets: `make logic` runs the three controller benches in Icarus, `make flow` routes the controller into
build/flow (about a minute), `make model_plot` redraws doc/model_transfer.png and doc/model_inl_dnl.png with the
parameters that the last model bench run printed at tt, `make delay_tables` writes the comparator delay tables
against common mode, ramp rate and overdrive into build/tables from ngspice sweeps at tt, slow and fast (about 28
minutes, doc/delay_tables.rst), `make datasheet_plots` redraws doc/comparator_delay.png from them and
doc/ramp_current.png from the last ramp run, `make gmid` writes the gm/ID tables of
sg13_lv devices into build/gmid from ngspice sweeps, `make conv CORNER=slow` runs the conversions at another
corner, `make plot` redraws doc/conv_tt.png from the last conv run at typical, `make crossings` runs the ramp,
sample_hold, comparator, stability and preamp benches at the nine crossings and rewrites the table in
doc/crossings.rst (22 min 18 s on this machine, with other runs beside it), and `make op` prints the operating point of every device at the three
corners and nine crossings. A single bench runs with `signoff sim signoff/coda_ramp.toml BENCH --corner tt`
(BENCH one of conv, ramp, comparator, preamp, sample_hold, stability, noise, model, power, logic, flow). The
planted faults (tests/faults/) are patches that `signoff run` applies to a copy of the project, each against the
row or check it must fail. The hold switch's gate fault patches the sample-and-hold's schematic, and the logic
fault makes the controller capture from the first synchroniser stage, which the bench around the model must
catch. The ramp cascode's gate fault moves the figures that the model takes from the ramp bench: on a copy with
the patch applied and the core redrawn, `signoff sim signoff/coda_ramp.toml ramp --corner slow,tt,fast --samples 0`
read an output resistance of 0.034, 0.049 and 0.041 GOhm (0.26, 0.36 and 0.09 without the fault), a ramp
current of 1.29 uA at every corner (2.54 uA at tt without it) and a step of 0.67, 0.73 and 0.81 mV a cycle (1.31, 1.44 and 1.61 without it) at slow, tt and fast, on the
extracted core; the sign-off holds it to the row ramp_current_change. The ramp cascode's gate fault
and the mirror unit's drain fault patch the layout script, because the ramp core is simulated as drawn, and the
copy redraws the core before the runs. The core labels the inner nets that the ramp bench probes (vbc, vbp and
the mirror's two drains), so the probes still reach them when a layout fault breaks the match with the schematic.

`make layout_rules` runs our own checks of two kit rules on the drawn core, build/gds/ramp_core.gds, with the
klayout module of PYTHON_EXE (/opt/eda/bin/python3). It prints one line for each violation and the two counts
lu_b_violations and wide_spacing_violations, and it fails without counts when the file or cell can't be read. Run
by the sign-off, it also reads the extracted netlist and fails when the layout's gate count differs from the
netlist's transistor count, so the layout measured is the one extracted. LU.b is taken as the Euclidean distance
from every point of an N+ active in PWell to the nearest substrate tie, which is stricter than the kit's own deck
(octagonal growth, and a part passes there if any of it is within reach). The wide-metal spacing (M1.e, M1.f,
M2.e to M5.f and TM2.bR) follows the kit's deck but also reports the gap between two wide lines, which the deck
misses because its check is shielded. On the drawn core both counts are 0.

## Ports

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, for the analog blocks and the controller |
| clk | input | 500 MHz count clock |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser |
| en | input | conversions run while high |
| test[1:0] | input | 00 input, 01 zero scale, 10 full scale, 11 input; the first two valid results after a change must be discarded |
| vin | analog | input, 0.1 to 0.4 V |
| vzs, vfs | analog | zero-scale and full-scale pins, 0.100 V and 0.400 V nominal |
| vstart | analog | 0.08 V ramp start level |
| iref | analog | 10 uA reference current, sunk by the user; the full-scale window allows about 3% low or 3.5% high at slow and fast (an estimate from the conv counts) |
| dout[7:0], valid, over | output | code, a one-cycle strobe at cycle 256, no crossing (dout is then 255) |

## Conversion frame

The controller counts cycles 0 to 311. The ramp is released at cycle 308 of the frame before, four cycles ahead of
the count, so the count starts on a running ramp, and the latch decides on every rising edge up to cycle 255. The first high decision that passes the two-flop synchroniser stores the cycle number. At cycle 256 the
result is strobed, the ramp is reset and the multiplexer takes the selection synchronised at cycles 250 and 256.
The sample switch is closed from cycle 258 to 300. After reset the controller starts at cycle 256, so the first
count already has a sample. When en falls the controller finishes its frame and waits at cycle 256 with the ramp
in reset, and it resumes within three cycles of en rising again.

A code therefore reports the sample taken in the frame before it. The first valid result after any change of test
still belongs to the old selection, and a change near cycle 250 can spoil one more, so **the first two valid results
after any change of test must be discarded**. The bias settles within about 470 ns of rst_n rising with the supply
(vbp at 437, 385 and 469 ns at tt, slow and fast in conv on the extracted core), so **the first valid result after
power-up must be discarded** too; a reset or a rising en with the supply up needs
no discard. A change of vin made before cycle 258 appears in the second result after it.

## Test-mode correction

The tester reads each test count as the mean of four conversions, with the pin stepped by a quarter count around
its nominal level (-0.555, -0.185, +0.185 and +0.555 mV). The corrected code maps the two test counts onto a line
on which one corrected count (one LSB) is 0.300 V / 203 = 1.478 mV at every corner. The code error of an input is

    error = (count - ZS - (vin - 0.100 V) / 0.300 V x (FS - ZS)) x 203 / (FS - ZS)

For example, a zero-scale count of 15 and a full-scale count of 218 give an ideal count of 116.5 at 0.25 V; a
count of 117 then has an error of +0.5 LSB.

## Repository

| Path | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias_gen, ramp_source, ramp_core, test_mux, sample_hold, preamp, latch and the analog top coda_ramp |
| rtl/ | the controller in SystemVerilog, its d_cosim wrapper and the Icarus model of the kit's clock gate |
| model/ | the real-number model of the macro |
| benches/ | ngspice decks (conv, ramp, comparator, preamp, sample_hold, stability, noise, power, operating_point, model_codes and the delay-table sweeps) and the Icarus benches (directed, around the model, reset, the model bench's and the routed controller's power simulation) |
| flow/ | the OpenROAD flow's configuration, constraints and report scripts for the controller |
| layout/ | the gdstk script that draws the ramp core, the PCell maker it calls in KLayout, and the layout picture's script |
| coda_ramp/ | Python: waveform reading, the measurement of each bench, the model bench, the flow script, the crossings table, the operating-point table, the plots, the gm/ID and delay tables and the layout rule checks |
| tests/ | pytest tests of the measurements, the model bench, the flow script and the layout rules; tests/cases/ holds the inputs they write, tests/faults/ the planted circuit, layout and logic faults |
| signoff/ | the sign-off configurations (the whole macro, and the drawn core alone), the copy of the locked limits, and the pending list |
| crossings/ | the configuration of the nine crossings, run outside CI by make crossings |
| tables/ | the configuration of the delay-table sweeps, run outside CI by make delay_tables |
| trials/ | trial copies of the latch, the ramp source and the bias generator, with their configurations and probe decks, for the attempts recorded in doc/failures (latch_output_delay.rst, ramp_output_resistance.rst); not product, never run by CI |
| doc/ | the datasheet, the design review, the crossings, stability, noise and operating-point record, the delay tables, a note for each design failure met, and the plots |
