Controller clock power over its share
=====================================

The first controller kept all 43 of its flip-flops on the free-running 500 MHz clock. Each of them takes
about 30 uW at typical from the clock edges alone, whatever its data does. Through the stock flow with the
settings of flow/config.mk, the routed controller of the previous RTL read 1.568 mW, against the
controller's budget of 0.55 mW and the 1.0 mW that the power row allows for the macro and controller
together. The figures in this note are report_power at the typical Liberty with the activity of the
gate-level simulation of the routed netlist, the power post's own method (coda_ramp/power.py), each on a
flow run outside the repository.

The first clock-gated controller left 16 flops on the free-running clock: the nine count bits, both
synchronisers and three flags decoded a cycle early. It read 0.960 mW. Half of that was the 16 flops, and
another third the clock tree, which the flow had built of sg13g2_buf_4.

Three changes brought the free-running clock down to six flops. Since 312 cycles are 39 turns of the low
three count bits, only those run free, and the upper six bits sit behind their own clock gate, which opens
once a turn. The reset synchroniser and the waiting flag moved behind the overhead gate, which stays open
while reset_n is low. The flag for cycle 311 went, because captured is now cleared by the capture gate at
cycle 307. This read 0.656 mW, of which 0.305 mW was the clock tree. The tree builder had put three delay
buffers and four more sg13g2_buf_4 on the branch to the six free-running flops, to match the latency of
the gated branches.

The tree is now built of sg13g2_buf_1 without latency balancing (-no_insertion_delay in CTS_ARGS) and
without dummy loads, and the hold repair pads the short paths from the free-running flops instead. That read 0.471 mW. With
the flow's setup margin raised to 0.3 ns for the unbalanced branches, `signoff sim signoff/coda_ramp.toml
power --corner tt` reads logic_mw = 0.486 and total_mw = 0.731 (analog_mw 0.245 on the extracted core).
