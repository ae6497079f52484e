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
             \____ ramp_core (to be drawn as one cell) ____/
```

## Results

Every figure below comes from the schematic with estimated wire loads, because no block is drawn yet. The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C). Each figure names the run that made it:

- conv: `signoff sim signoff/coda_ramp.toml conv --corner tt,slow,fast --samples 0`, the whole circuit without
  mismatch;
- conv mismatch: `signoff sim signoff/coda_ramp.toml conv --corner tt --samples 5`, five fixed-seed mismatch
  samples at typical only, which is also what `signoff run` (and so CI) runs for codes_mismatch;
- block benches: `signoff sim signoff/coda_ramp.toml BENCH --corner tt,slow,fast --samples 0` with BENCH one of
  ramp, comparator, preamp, sample_hold, stability, noise, and power and logic at tt;
- crossings: `make crossings`, the worst value over the nine crossings of process, supply, temperature and
  passives (doc/crossings.rst).

The specification's limits are in signoff/coda_ramp.limits.toml, the project's own rows in signoff/coda_ramp.toml,
and the figures not met yet in signoff/pending with their reasons.

| Figure | Run | Limit | tt | slow | fast | Worst crossing |
|---|---|---|---|---|---|---|
| Code error at 0.15, 0.25 and 0.35 V, corrected (LSB) | conv | 1 at tt, 2 at every corner | 0.53 | 0.44 | 0.41 | not run |
| Worst code error over five mismatch samples (LSB) | conv mismatch | 2 | 0.61 | not run | not run | not run |
| Zero-scale count (mean of four) | conv | 4 to 40 | 11 | 12.75 | 9.25 | not run |
| Full-scale count (mean of four) | conv | 190 to 250 | 219.25 | 242.25 | 196 | not run |
| Codes at 0.15, 0.25 and 0.35 V | conv | | 46, 115, 184 | 51, 128, 204 | 40, 103, 165 | not run |
| Ramp slope, worst 30 cycles from cycle 10 to 250 (%) | conv | 0.1 (target) | 0.033 | 0.021 | 0.008 | not run |
| Ramp current change, 0.08 to 0.42 V (%) | ramp | 0.3 | 0.038 | 0.052 | 0.147 | 0.147 (ff 1.32 V 85 C wcs) |
| Ramp core slope, worst 30 cycles (%) | ramp | 0.1 | 0.035 | 0.017 | 0.022 | 0.088 (ss 1.08 V -40 C bcs) |
| Comparator delay spread, 0.1 to 0.4 V (ns) | comparator | 1 | 0.28 | 0.31 | 0.29 | 0.33 (ff 1.32 V -40 C) |
| Preamp gain | preamp | 10 (plan) | 11.8 | 11.4 | 12.1 | 10.45 (ss 1.08 V 85 C) |
| Preamp time constant (ns) | preamp | 1 (plan) | 0.84 | 0.80 | 0.87 | 0.93 (ss 1.08 V 85 C) |
| Reference loop, ramp current overshoot (%) | stability | 8.8 | 0 | 0 | 0 | 0 (all) |
| Hold error after the 84 ns track window (LSB) | sample_hold | 0.1 | 0.000 | 0.024 | 0.000 | 0.083 (ss 1.08 V 85 C) |
| Pedestal, largest (mV) | sample_hold | 3 | 0.66 | 0.40 | 1.01 | 1.01 (ff 1.32 V -40 C) |
| Hold droop over 540 ns, input stepped to the far end (LSB) | sample_hold | 0.1 | 0.001 | 0.001 | 0.074 | 0.072 (ff 1.08 V 85 C) |
| Hold drift before the crossing (% of the ramp swing) | sample_hold | 0.1 | 0.0001 | 0.0001 | 0.0016 | 0.0013 (ff 1.32 V 85 C wcs) |
| Noise at the comparator input, estimate (LSB rms) | noise | | 0.37 | 0.32 | 0.41 | not run |
| Analog power (mW) | power | 1.0 in total at tt | 0.245 | | | |
| Directed controller bench, failed checks and unknown outputs | logic | 0 | 0 and 0 | | | |

Power counts only the analog macro; the controller's share needs the routed controller, which is not built yet,
so the power row stays open. The noise figures are estimates from .noise at fixed operating points, because
ngspice has no periodic noise analysis; the transient benches carry no noise. The full-scale count sits 7.75
counts inside its window at slow and 6 at fast, so with the other pins nominal the window allows an iref about
3% low or 3% high (counts scaled as 1/iref, an estimate, not a run). The preamp's offset (7.7 mV sigma in a
mismatch trial) is larger than the plan's budget, and is on the pending list: over the five mismatch samples of
conv at typical the zero-scale count ranges from 3.5 to 17.75 and the full-scale count from 211.75 to 225, so one
sample's zero-scale count lies under the 4 of zero_scale_count, a row that the specification judges without
mismatch.

![Ramp, held input, comparator and accepted codes of the conv run at typical](doc/conv_tt.png)

The plot shows a conv run at typical on the schematic, drawn by `make plot` (coda_ramp/plot_conv.py) from the
waveforms of `make conv`, or of `make test` when make conv has not been run. The four zero-scale and four
full-scale conversions come first, then the three inputs. The two results after each change of test are
discarded, so they carry no label, and the first result after power-up is discarded too.

The conv run at typical simulates 10.40 us, a 400 ns power-up and sixteen conversions. In the conv run named above,
with two other conv runs beside it on this machine, ngspice took 436 s (its own "Total elapsed time"), about 27 s a
conversion against the plan's budget of 40 s of one core.

## Sign-off

The project needs the sign-off command `signoff`, installed on the design machines under /usr/local/bin. It
judges what the project builds against the locked limits; it builds nothing itself. The last line of
`signoff run signoff/coda_ramp.toml` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which CI prints; a design with open items is not
signed off.

## Set-up and use

The project needs `signoff`, ngspice 45 with its d_cosim code model and the Icarus Verilog bridge, Icarus Verilog
13, the IHP SG13G2 kit under PDK_ROOT, GNU make and Python 3.11. The Python packages (numpy, pytest, matplotlib,
pinned in requirements.txt) are installed by the Makefile. Two commands do all of the set-up on a fresh machine:

| Command | What it does | Time on this machine |
|---|---|---|
| `make conv` | builds the controller for d_cosim and runs the whole circuit at typical without mismatch: sixteen conversions at transistor level, printing the test counts, the three codes and the corrected code error | 7 min 23 s for the conv run named above, which ran the three corners side by side |
| `make test` | runs the measurement tests (pytest) and then `signoff run signoff/coda_ramp.toml`, which runs every bench that a row uses at every corner, conv's five mismatch samples at tt and the two planted faults, and uses every core the machine gives it; the noise bench has no row, so it runs only with `signoff sim` | 9 min 49 s for the whole of `.ci/run` on a clean clone on 8 cores (9 min 3 s of it in the sign-off's bench runs, 38 s in the faults) |

CI (`.ci/run`) installs what it uses, builds everything from source and runs `make test`.

Other targets: `make logic` runs the directed controller bench in Icarus, `make gmid` writes the gm/ID tables of
sg13_lv devices into build/gmid from ngspice sweeps, `make conv CORNER=slow` runs the conversions at another
corner, `make plot` redraws doc/conv_tt.png from the last conv run at typical, `make crossings` runs the ramp,
sample_hold, comparator, stability and preamp benches at the nine crossings and rewrites the table in
doc/crossings.rst (21 min 16 s on this machine, with other runs beside it), and `make op` prints the operating point of every device at the three
corners and nine crossings. A single bench runs with `signoff sim signoff/coda_ramp.toml BENCH --corner tt`
(BENCH one of conv, ramp, comparator, preamp, sample_hold, stability, noise, power, logic). The planted circuit
faults (tests/faults/) are patches that `signoff run` applies to a copy of the project, each against the row it
must fail.

`make layout_rules` runs our own checks of two kit rules on the drawn core, build/gds/ramp_core.gds, with the
klayout module of PYTHON_EXE (/opt/eda/bin/python3). It prints one line for each violation and the two counts
layout_rules.lu_b_violations and layout_rules.wide_spacing_violations, and it fails without counts when the file or
cell can't be read. LU.b is taken as the Euclidean distance from every point of an N+ active in PWell to the
nearest substrate tie, which is stricter than the kit's own deck (octagonal growth, and a part passes there if any
of it is within reach). The wide-metal spacing (M1.e, M1.f, M2.e to M5.f and TM2.bR) follows the kit's deck but
also reports the gap between two wide lines, which the deck misses because its check is shielded.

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
| iref | analog | 10 uA reference current, sunk by the user; the full-scale window allows about 3% either way at slow and fast (an estimate from the conv counts) |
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
after any change of test must be discarded**. The bias settles within about 420 ns of rst_n rising with the supply,
so **the first valid result after power-up must be discarded** too; a reset or a rising en with the supply up needs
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
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks (conv, ramp, comparator, preamp, sample_hold, stability, noise, power, operating_point) and the directed controller bench |
| coda_ramp/ | Python: waveform reading, the measurement of each bench, the crossings table, the operating-point table, the conv plot, the gm/ID tables and the layout rule checks |
| tests/ | pytest tests of the measurements and the layout rules; tests/cases/ draws the small rule layouts, tests/faults/ holds the planted circuit faults |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| crossings/ | the configuration of the nine crossings, run outside CI by make crossings |
| doc/ | the design review, the crossings, stability, noise and operating-point record, and a note for each design failure met |
