Stability bench without an operating point on the extracted core
================================================================

The first ``make crossings`` with the drawn core stopped the stability bench at ss, 1.32 V, -40 C with
"Transient op failed, timestep too small" and "trouble with node iref", after gmin and source stepping
had failed. The schematic core had passed there. The extracted netlist orders the devices and nodes
differently, and the reset-timing nodes between two off devices, which gave the ramp bench the same
trouble (doc/failures/ramp_bench_dc_convergence.rst), have no DC path at -40 C.

The stability bench now sets rshunt=1e12 as the ramp bench does. The figures at tt are unchanged to the
printed digits (ramp settling 196.45 ns, no overshoot), and the bench converges at every corner and
crossing.
