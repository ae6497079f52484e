* Coda-Ramp supply power over two frames at transistor level
.include blocks/ramp_core.spice
.include blocks/test_mux.spice
.include blocks/sample_hold.spice
.include blocks/preamp.spice
.include blocks/latch.spice
.include blocks/coda_ramp.spice
.param tramp=2e-9 trel=200e-9
.include benches/frame.spice

* analog inputs through 1 kOhm
vzs_src vzs_in 0 0.1
rzs vzs_in vzs 1k
vfs_src vfs_in 0 0.4
rfs vfs_in vfs 1k
vin_src vin_in 0 0.25
rin vin_in vin 1k

* digital inputs, converting vin
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
ven en 0 {vdd}
vtest0 test0 0 0
vtest1 test1 0 0

.tran 0.5n {tc(3,0)}
.control
save vdd_macro vmacro#branch vdd vsupply#branch samp
run
rusage everything
* The supply energy is integrated on the simulator's own time points before the waveforms are put on a
* regular grid, because the latch's current spikes are far shorter than the grid step. vsupply feeds only
* the five switch drivers, which charge the switch gates and their wires.
let energy = integ(-vmacro#branch * v(vdd_macro))
let driver_energy = integ(-vsupply#branch * v(vdd))
linearize vdd_macro energy driver_energy samp
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdd_macro) energy driver_energy v(samp)
.endc
.end
