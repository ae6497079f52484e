* Coda-Ramp sample_hold bench: track settling, pedestal, droop, hold drift and its bow, switch overdrive and mux resistance
.options method=gear reltol=1e-4

* supply and shared pins
vdd vdd 0 {vdd}
vzs_src zs_src 0 0.1
rzs zs_src vzs 1k
vfs_src fs_src 0 0.4
rfs fs_src vfs 1k
vstart start_src 0 0.08
rstart start_src ramp_idle 100
cramp_idle ramp_idle 0 3p

* selects, sel_in held high
vsel_hi sel_hi_src 0 {vdd}
vsel_lo sel_lo_src 0 0
xbuf_in sel_in sel_hi_src vdd 0 sg13g2_buf_2
xbuf_zs sel_zs sel_lo_src vdd 0 sg13g2_buf_2
xbuf_fs sel_fs sel_lo_src vdd 0 sg13g2_buf_2

* sample pulse, cycles 258 to 300 at 20 ns and 104 ns
vsamp samp_src 0 pulse(0 {vdd} 20n 100p 100p 83.9n 1u)
rsamp samp_src samp_in 50

* ramp for the drift copies, 0.74 V/us from 0.08 V at cycle 312 (128 ns)
vramp ramp_src 0 pwl(0 0.08 128n 0.08 660n 0.47368)
rramp ramp_src ramp 100
cramp ramp 0 3p

* one held path: source resistance, mux, sample switch with its driver, and the preamp with its bias and loads
.subckt held_copy vdd src ramp hold samp_in vzs vfs sel_in sel_zs sel_fs
rin src pin 1k
xmux vdd 0 pin vzs vfs sel_in sel_zs sel_fs sampled test_mux
xsb samp samp_in vdd 0 sg13g2_buf_2
xsh vdd 0 sampled samp hold sample_hold
xpa vdd 0 ramp hold ibn outp outn preamp
ibn ibn 0 10u
rbn ibn 0 10meg
cop outp 0 20f
con outn 0 20f
.ends held_copy

* pedestal and settling copies, input stepped from 0.1 V at the window start
vin_p10 src_p10 0 0.1
xcopy_p10 vdd src_p10 ramp_idle hold_p10 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

vin_p15 src_p15 0 pwl(0 0.1 20n 0.1 20.1n 0.15)
xcopy_p15 vdd src_p15 ramp_idle hold_p15 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

vin_p20 src_p20 0 pwl(0 0.1 20n 0.1 20.1n 0.2)
xcopy_p20 vdd src_p20 ramp_idle hold_p20 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

vin_p25 src_p25 0 pwl(0 0.1 20n 0.1 20.1n 0.25)
xcopy_p25 vdd src_p25 ramp_idle hold_p25 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

vin_p30 src_p30 0 pwl(0 0.1 20n 0.1 20.1n 0.3)
xcopy_p30 vdd src_p30 ramp_idle hold_p30 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

vin_p35 src_p35 0 pwl(0 0.1 20n 0.1 20.1n 0.35)
xcopy_p35 vdd src_p35 ramp_idle hold_p35 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

* the 0.4 V copy also gives the settling error of a 0.1 to 0.4 V step
vin_p40 src_p40 0 pwl(0 0.1 20n 0.1 20.1n 0.4)
xcopy_p40 vdd src_p40 ramp_idle hold_p40 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

* droop copies, input moved to the far end of the range 2 ns after the switch opens
vin_dh src_dh 0 pwl(0 0.4 106n 0.4 106.1n 0.1)
xcopy_dh vdd src_dh ramp_idle hold_dh samp_in vzs vfs sel_in sel_zs sel_fs held_copy

vin_dl src_dl 0 pwl(0 0.1 106n 0.1 106.1n 0.4)
xcopy_dl vdd src_dl ramp_idle hold_dl samp_in vzs vfs sel_in sel_zs sel_fs held_copy

* drift copies at seven held levels, the preamp's inp driven by the ramp
vin_r10 src_r10 0 0.1
xcopy_r10 vdd src_r10 ramp hold_r10 samp_in vzs vfs sel_in sel_zs sel_fs held_copy
vin_r15 src_r15 0 0.15
xcopy_r15 vdd src_r15 ramp hold_r15 samp_in vzs vfs sel_in sel_zs sel_fs held_copy
vin_r20 src_r20 0 0.2
xcopy_r20 vdd src_r20 ramp hold_r20 samp_in vzs vfs sel_in sel_zs sel_fs held_copy
vin_r25 src_r25 0 0.25
xcopy_r25 vdd src_r25 ramp hold_r25 samp_in vzs vfs sel_in sel_zs sel_fs held_copy
vin_r30 src_r30 0 0.3
xcopy_r30 vdd src_r30 ramp hold_r30 samp_in vzs vfs sel_in sel_zs sel_fs held_copy
vin_r35 src_r35 0 0.35
xcopy_r35 vdd src_r35 ramp hold_r35 samp_in vzs vfs sel_in sel_zs sel_fs held_copy
vin_r40 src_r40 0 0.4
xcopy_r40 vdd src_r40 ramp hold_r40 samp_in vzs vfs sel_in sel_zs sel_fs held_copy

* mux resistance copies, one switch on in each, 10 uA drawn at 0.4 V
vin_r src_r 0 0.4
xmux_ri vdd 0 src_r vzs vfs sel_in sel_zs sel_fs mux_ri test_mux
xmux_rz vdd 0 vzs src_r vfs sel_zs sel_in sel_fs mux_rz test_mux
xmux_rf vdd 0 vzs vfs src_r sel_zs sel_fs sel_in mux_rf test_mux
imux_ri mux_ri 0 10u
imux_rz mux_rz 0 10u
imux_rf mux_rf 0 10u

* every hold node starts at 0.1 V, as after a 0.1 V sample
.ic v(hold_p10)=0.1 v(hold_p15)=0.1 v(hold_p20)=0.1 v(hold_p25)=0.1 v(hold_p30)=0.1 v(hold_p35)=0.1
.ic v(hold_p40)=0.1 v(hold_dh)=0.1 v(hold_dl)=0.1 v(hold_r10)=0.1 v(hold_r15)=0.1 v(hold_r20)=0.1
.ic v(hold_r25)=0.1 v(hold_r30)=0.1 v(hold_r35)=0.1 v(hold_r40)=0.1

.tran 0.1n 660n
.control
save samp_in src_p10 src_p15 src_p20 src_p25 src_p30 src_p35 src_p40 src_dh src_dl ramp
save mux_ri mux_rz mux_rf @n.xcopy_p40.xsh.xsn.nsg13_lv_nmos[vgs] @n.xcopy_p40.xsh.xsn.nsg13_lv_nmos[vth]
save hold_p10 hold_p15 hold_p20 hold_p25 hold_p30 hold_p35 hold_p40 hold_dh hold_dl
save hold_r10 hold_r15 hold_r20 hold_r25 hold_r30 hold_r35 hold_r40
run

* switch figures late in the track window, with the 0.4 V copy settled
meas tran switch_vgs find @n.xcopy_p40.xsh.xsn.nsg13_lv_nmos[vgs] at=100n
meas tran switch_vt find @n.xcopy_p40.xsh.xsn.nsg13_lv_nmos[vth] at=100n
meas tran mux_in_v find v(mux_ri) at=100n
meas tran mux_zs_v find v(mux_rz) at=100n
meas tran mux_fs_v find v(mux_rf) at=100n
let switch_overdrive_mv = (switch_vgs - switch_vt) * 1000
let mux_in_ohm = (0.4 - mux_in_v) / 10u
let mux_zs_ohm = (0.4 - mux_zs_v) / 10u
let mux_fs_ohm = (0.4 - mux_fs_v) / 10u
print switch_overdrive_mv mux_in_ohm mux_zs_ohm mux_fs_ohm
set wr_singlescale
set wr_vecnames
wrdata sample_hold.txt v(samp_in) v(src_p10) v(src_p15) v(src_p20) v(src_p25) v(src_p30) v(src_p35) v(src_p40) v(src_dh) v(src_dl) v(ramp) v(hold_p10) v(hold_p15) v(hold_p20) v(hold_p25) v(hold_p30) v(hold_p35) v(hold_p40) v(hold_dh) v(hold_dl)
+ v(hold_r10) v(hold_r15) v(hold_r20) v(hold_r25) v(hold_r30) v(hold_r35) v(hold_r40)
.endc
.end
