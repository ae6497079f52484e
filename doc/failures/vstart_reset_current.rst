Ramp current and charge into the vstart pin
===========================================

In the first circuit the reset switch tied the ramp straight to vstart for the 56 cycles of reset.
The pin sank the whole ramp current and took the charge of the ramp capacitor at each reset, 1578 to
1590 fC a frame into the 0.08 V source in the ramp bench, and conv at typical read 1585 fC a frame
and a move of the pin of 33.9 mV behind its 100 ohm.

The cascode now drives the ramp through a small NMOS (xmon) that opens at reset, while a second
switch takes the current into a dump node held near the start level by a 30 kOhm rppd resistor. For
the first 15 ns of reset a stacked NMOS pair pulls the ramp towards vss, and only then does the reset
switch connect it to vstart, which tops up the last few tens of mV. The timing comes from one slow
inverter inside the ramp source, so ramp_core keeps its ports. The ramp bench now reads -185, -137
and +54 fC a frame at fast, tt and slow, no ramp current while reset holds, and a settling of the
ramp to 0.1 LSB within 26 to 29 ns of the reset edge (15 to 26 ns before). conv reads -137 fC a
frame and a largest move of the pin of 6.1 mV at typical, +54 fC and 1.7 mV at slow, and -186 fC and
8.5 mV at fast.

The full-scale count then had to be centred. The early release (doc/failures/ramp_release_before_count.rst)
takes four counts off every count, which would have left 191.5 at fast against a limit of 190. The
ramp capacitor grew from 47 to 47.7 um a side (3.31 to 3.41 pF), estimated from the first circuit's
counts (239 at slow, 195.5 at fast) to put slow and fast the same distance inside the window. conv
now reads 243.25 at slow, 220.5 at typical and 197.75 at fast, 6.75 and 7.75 counts inside.

The follower preamp moved the counts to 239.5, 217 and 194.75 (4.75 counts inside at fast), so the
capacitor grew again, to 48 um a side (3.45 pF). The vstart switch then grew from 1.5 to 2.5 um, because
the ramp took 40.5 ns to settle after reset at ss, 1.08 V, 85 C against the 40 ns row
(ramp_reset_settling), and the steering switch from 0.7 to 3 um
(doc/failures/ramp_top_straightness_crossing.rst). With the schematic core,
``signoff sim signoff/coda_ramp.toml conv --corner tt,slow,fast --samples 0`` read full-scale counts of
219.25, 242.25 and 196 at tt, slow and fast (7.75 counts inside at slow, 6 at fast), -136, +55 and
-184 fC a frame into vstart, and a largest move of the pin of 8.7, 2.7 and 11.9 mV behind its 100 ohm, and
the ramp bench a reset settling of 34 ns at most over the corners and crossings. With the extracted core the
same conv run reads 219.75, 242.75 and 196.75 counts and -163, -12 and -196 fC, and the ramp bench 36.6 ns
at most over the crossings (ss, 1.08 V, 85 C).
