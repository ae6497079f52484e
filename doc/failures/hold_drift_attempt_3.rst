Hold drift, third attempt: PMOS pair with limited-swing loads
=============================================================

The followers of the second attempt cost about 60 uA of preamp current. To see whether a cheaper
change would do, we went back to the PMOS pair on the inputs (14/0.3 um, 10 uA tail, wells on the
tail) and gave it NMOS diode loads with a cross-coupled NMOS pair at 0.75 of their width in place of
the resistor loads. The diodes limit the output swing, which also keeps the ramp-side device
saturated, so the pair's drain term in the gate charge was expected to shrink.

The sample_hold bench at typical (`signoff sim signoff/coda_ramp.toml sample_hold --corner tt`, on
the schematic, with this preamp in place of the kept one) read a hold drift of 0.87% against 0.66%
for the resistor loads, and a drift bow of 0.26 LSB (hold_drift_nonlinear_lsb). The held level rose
by 0.38 mV at 0.1 V and by 3.3 mV at 0.4 V before the crossing.

Limiting the swing does not keep the held-side drain still. With the cross-coupled pair, the off
side is pulled towards vss and rises by about one VGS as the device turns on, and the tail term is
the same as before, because the tail still follows the ramp under a gate on the held node. This trial
was not kept, and the preamp keeps its followers (second attempt).
