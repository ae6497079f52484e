* Coda-Ramp ramp current against the ramp voltage, reset open
.include blocks/ramp_core.spice
.include blocks/preamp.spice
* A 1 TOhm shunt from every node gives the nodes between two off devices a DC path; without it the
* sweep finds no operating point at ss, 1.32 V, -40 C. It adds at most 0.42 pA to the 2.5 uA ramp.
.options method=gear reltol=1e-4 rshunt=1e12

* supply and reference
vsupply vdd 0 {vdd}
iiref iref 0 10u
riref iref 0 5meg

* reset held open through a kit buffer
vrst rst_in 0 0
xrstbuf ramp_rst rst_in vdd 0 sg13g2_buf_2

* start level
vstart_src vstart_in 0 0.08
rstart vstart_in vstart 100

* ramp pin held and swept, loaded by the preamp against a mid-range held level
vramp ramp 0 0.08
vhold hold 0 0.25
xpre vdd 0 ramp hold ibn preamp_p preamp_n preamp

xdut vdd 0 iref ramp_rst vstart ramp ibn ramp_core

* a second core running frames after a long reset, its ramp loaded by the preamp against a held
* level below the ramp, so the preamp input stays on one side throughout
* Reset lasts 52 cycles of a 312-cycle frame and opens 4 cycles before the count, as in the controller.
.param tlong=1.5e-6 tclk=2e-9
vsupply_run vdd_run 0 {vdd}
iiref_run iref_run 0 10u
riref_run iref_run 0 5meg
vrst_run rst_run_in 0 pwl(0 {vdd} {tlong} {vdd} {tlong+100p} 0
+ {tlong+260*tclk} 0 {tlong+260*tclk+100p} {vdd} {tlong+312*tclk} {vdd} {tlong+312*tclk+100p} 0
+ {tlong+572*tclk} 0 {tlong+572*tclk+100p} {vdd} {tlong+624*tclk} {vdd} {tlong+624*tclk+100p} 0
+ {tlong+884*tclk} 0 {tlong+884*tclk+100p} {vdd})
xrstbuf_run ramp_rst_run rst_run_in vdd_run 0 sg13g2_buf_2
cw_rst_run ramp_rst_run 0 10f $ wire estimate
vstart_run vstart_run_in 0 0.08
rstart_run vstart_run_in vstart_run 100
vhold_run hold_run 0 0.05
xpre_run vdd_run 0 ramp_run hold_run ibn_run run_p run_n preamp
xrun vdd_run 0 iref_run ramp_rst_run vstart_run ramp_run ibn_run ramp_core

.control
save v(vdd) v(ramp) i(vramp) v(ibn) v(iref) v(xdut.vbc) v(xdut.xbias.nref) v(xdut.xsource.nsrc) i(vsupply)
save v(ramp_run) v(ramp_rst_run) v(xrun.vbc) vstart_run#branch
op
let supply_ua = -i(vsupply) * 1e6
print supply_ua
let ibn_headroom_mv = (v(vdd) - v(ibn)) * 1000
print ibn_headroom_mv
let ref_mirror_vsd_mv = (v(vdd) - v(xdut.xbias.nref)) * 1000
let ref_cascode_vsd_mv = (v(xdut.xbias.nref) - v(iref)) * 1000
print ref_mirror_vsd_mv ref_cascode_vsd_mv

dc vramp 0.08 0.42 0.005
let iramp = i(vramp)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(ramp) iramp
let vsd_src = v(vdd) - v(xdut.xsource.nsrc)
let vsd_cas = v(xdut.xsource.nsrc) - v(ramp)
let src_mirror_vsd_min_mv = vecmin(vsd_src) * 1000
let src_cascode_vsd_min_mv = vecmin(vsd_cas) * 1000
print src_mirror_vsd_min_mv src_cascode_vsd_min_mv

* frames, to 18 cycles past the third reset (tlong + 900 tclk)
tran 0.2n 3.3u
let vstart_charge = integ(vstart_run#branch)
linearize v(ramp_run) v(ramp_rst_run) v(xrun.vbc) vstart_charge
wrdata ramp_frames.txt v(ramp_run) v(ramp_rst_run) v(xrun.vbc) vstart_charge
.endc
.end
