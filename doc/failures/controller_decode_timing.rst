Frame decode on the controller's critical path
==============================================

The first controller compared the 9-bit cycle count with each event cycle combinationally, and one nor3 of
that decode drove 29 loads. A Yosys synthesis (read_slang, typical Liberty) timed in OpenSTA on the slow
Liberty (1.08 V, 125 C) with a 5% derate and an ideal clock read -1.37 ns of setup slack through it.

The events are now held in registers. The overhead flag is decoded from the count in the cycle before
the overhead gate opens, and on each overhead edge six flags load the event that the next edge will end,
from the one or two count bits that tell the six overhead cycles apart. The counter waits only at cycle
256, whose low bits are 0, so waiting stops bit 0 alone. The same synthesis and timing now read +0.61 ns
between registers. The one miss left there is the recovery check of reset_n, which drives 48 reset pins
unbuffered in a raw synthesis and which the flow buffers.

The comparator input first had a least delay of 0 ns. The flow then put two sg13g2_dlygate4sd3 (0.6 ns
each at slow) on cmp to meet hold at the slow corner, where the clock tree is slowest, and cmp set the
worst setup slack of the routed controller at 0.166 ns. A trial deck of the preamp and latch schematics,
with full-scale steps of the ramp input, read the latch's fastest answer as 0.17 ns after the clock at
ff, 1.32 V and -40 C, and the constraints now take 0.15 ns. With the short clock tree of the present flow
one delay cell remains on cmp.

`signoff sim signoff/coda_ramp.toml flow --corner tt` reads a setup slack of 0.266 ns at slow and a hold
slack of 0.106 ns at fast, on the flow's own extraction, with no routing or antenna violations.
