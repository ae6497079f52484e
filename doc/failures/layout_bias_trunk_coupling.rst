Reset logic coupled into the cascode bias on the first drawn core
=================================================================

The first extracted ramp core put every net that reaches more than one channel on a Metal4 trunk at the
left, in alphabetical order. That placed the delay node slow beside vbc and vstart beside vbp over some
80 um, with 4 fF from slow to vbc. The ramp bench at slow on that extraction read a vbc kick of 14.7 mV
at reset (3.9 mV on the schematic), a vbc release error of -2.45 mV against 0.5 mV, and a slope deviation
of 0.42% against 0.1%.

The trunks are now grouped. vbc and vbp sit next to the ground and supply trunks, a ground shield
separates them from the other bias trunks, and another separates those from the switched analog nets and
the reset input. The reset logic's own nets take short trunks over its rows. In the analog NMOS row the
ramp track lies next to the devices under a ground track, and a ground shield closes the channel above
the bias tracks. With this, the largest coupling from a reset-logic net to vbc or vbp fell to 0.008 fF.
