Cascode bias recovery slowed by long switched wiring
====================================================

With the trunks grouped, the extracted core still read a vbc release error of -0.51 mV at slow
(-0.10 mV on the schematic) and a vbc recovery of 147 ns (118 ns). Removing the wiring capacitance of one
net at a time from a copy of the extraction moved the error by 0.02 to 0.12 mV each, with the cascode
drain ncas (37 fF), the dump node (31 fF), the follower source (111 fF) and vbc itself (50 fF) the largest.
The cascode drain ran from the switches at the bottom of the core to the cascode row near the top, and
on to a trunk at the left.

The rows were reordered so that the analog NMOS row sits directly under the cascode row, with the reset
logic below it in its own well, and ncas and the dump node take short trunks beside the output cascode
and the dump capacitor. ncas fell to 13 fF and the dump node to 15 fF, and the release error at slow to
-0.15 mV.

The same layout first gave the reset-timing node slow 32 fF of wiring, which lengthened the 15 ns delay
and the reset settling at slow from 24.1 to 33.4 ns. Its trunk now sits over the middle of its own pins
(13 fF), and settling reads 23.4 ns.
