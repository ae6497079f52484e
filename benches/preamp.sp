* preamp bench: input saturation over the ramp, gain and time constant, latch kick
.options method=gear reltol=1e-4

* supply and clock, rising edges at every 2 ns
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 60p 60p 940p 2n)
rclk clk_src clk 50

* ramp swept from 0.08 to 0.50 V in 168 ns, about three times the conversion slope
* The preamp follows within a nanosecond, so its operating point is the same as on the real ramp.
vramp ramp_src 0 pwl(0 0.08 10n 0.08 178n 0.5 190n 0.5)
rramp ramp_src ramp 1k
cramp ramp 0 3.4p

* sweep copies, held input at 0.1 and 0.4 V, each preamp driving a clocked latch
vhold_lo hold_lo_src 0 0.1
rhold_lo hold_lo_src hold_lo 1k
chold_lo hold_lo 0 1.8p
ibn_lo ibn_lo 0 10u
rbn_lo ibn_lo 0 10meg
xpa_lo vdd 0 ramp hold_lo ibn_lo outp_lo outn_lo preamp
xlat_lo vdd 0 clk outp_lo outn_lo cmp_lo latch
xflop_lo q_lo qn_lo clk cmp_lo vdd vdd 0 sg13g2_dfrbp_1

vhold_hi hold_hi_src 0 0.4
rhold_hi hold_hi_src hold_hi 1k
chold_hi hold_hi 0 1.8p
ibn_hi ibn_hi 0 10u
rbn_hi ibn_hi 0 10meg
xpa_hi vdd 0 ramp hold_hi ibn_hi outp_hi outn_hi preamp
xlat_hi vdd 0 clk outp_hi outn_hi cmp_hi latch
xflop_hi q_hi qn_hi clk cmp_hi vdd vdd 0 sg13g2_dfrbp_1

* kick copy, both inputs floating on their own capacitors 4 mV apart, as a held sample and a ramp near the crossing
* The 100 MOhm resistors only give the operating point; their time constants are far longer than the run.
vk_p kp_src 0 0.252
rk_p kp_src kin_p 100meg
ck_p kin_p 0 3.4p
vk_n kn_src 0 0.248
rk_n kn_src kin_n 100meg
ck_n kin_n 0 1.8p
ibn_k ibn_k 0 10u
rbn_k ibn_k 0 10meg
xpa_k vdd 0 kin_p kin_n ibn_k outp_k outn_k preamp
xlat_k vdd 0 clk outp_k outn_k cmp_k latch
xflop_k q_k qn_k clk cmp_k vdd vdd 0 sg13g2_dfrbp_1

* AC copy at a mid common mode of 0.25 V, loaded by a latch whose clock is held
vac_p acp_src 0 dc 0.25 ac 0.5
vac_n acn_src 0 dc 0.25 ac -0.5
rac_p acp_src acp 1k
rac_n acn_src acn 1k
ibn_ac ibn_ac 0 10u
rbn_ac ibn_ac 0 10meg
vclk_ac clk_ac 0 0
xpa_ac vdd 0 acp acn ibn_ac outp_ac outn_ac preamp
xlat_ac vdd 0 clk_ac outp_ac outn_ac cmp_ac latch

.control
* gain against frequency with the latch in reset and then in evaluation
op
let supply = v(vdd)
ac dec 40 1e6 1e11
let gain_reset = mag(v(outp_ac) - v(outn_ac))
alter vclk_ac dc = $&op1.supply
op
ac dec 40 1e6 1e11
let gain_evaluate = mag(v(outp_ac) - v(outn_ac))
set wr_singlescale
set wr_vecnames
let reset = ac1.gain_reset
let evaluate = gain_evaluate
wrdata preamp_ac.txt reset evaluate

* input devices, the follower of each input, and the pair behind them
save clk ramp hold_lo hold_hi kin_p kin_n outp_k outn_k xpa_k.dp xpa_k.dn
save @n.xpa_lo.xmf1.nsg13_lv_pmos[vds] @n.xpa_lo.xmf1.nsg13_lv_pmos[vdss]
save @n.xpa_lo.xmf2.nsg13_lv_pmos[vds] @n.xpa_lo.xmf2.nsg13_lv_pmos[vdss]
save @n.xpa_hi.xmf1.nsg13_lv_pmos[vds] @n.xpa_hi.xmf1.nsg13_lv_pmos[vdss]
save @n.xpa_hi.xmf2.nsg13_lv_pmos[vds] @n.xpa_hi.xmf2.nsg13_lv_pmos[vdss]
save @n.xpa_lo.xmn1.nsg13_lv_nmos[vds] @n.xpa_lo.xmn1.nsg13_lv_nmos[vdss]
save @n.xpa_lo.xmn2.nsg13_lv_nmos[vds] @n.xpa_lo.xmn2.nsg13_lv_nmos[vdss]
save @n.xpa_hi.xmn1.nsg13_lv_nmos[vds] @n.xpa_hi.xmn1.nsg13_lv_nmos[vdss]
save @n.xpa_hi.xmn2.nsg13_lv_nmos[vds] @n.xpa_hi.xmn2.nsg13_lv_nmos[vdss]
tran 20p 190n

let vds_lo_inp = @n.xpa_lo.xmf1.nsg13_lv_pmos[vds]
let vdss_lo_inp = @n.xpa_lo.xmf1.nsg13_lv_pmos[vdss]
let vds_lo_inn = @n.xpa_lo.xmf2.nsg13_lv_pmos[vds]
let vdss_lo_inn = @n.xpa_lo.xmf2.nsg13_lv_pmos[vdss]
let vds_hi_inp = @n.xpa_hi.xmf1.nsg13_lv_pmos[vds]
let vdss_hi_inp = @n.xpa_hi.xmf1.nsg13_lv_pmos[vdss]
let vds_hi_inn = @n.xpa_hi.xmf2.nsg13_lv_pmos[vds]
let vdss_hi_inn = @n.xpa_hi.xmf2.nsg13_lv_pmos[vdss]
let pvds_lo_inp = @n.xpa_lo.xmn1.nsg13_lv_nmos[vds]
let pvdss_lo_inp = @n.xpa_lo.xmn1.nsg13_lv_nmos[vdss]
let pvds_lo_inn = @n.xpa_lo.xmn2.nsg13_lv_nmos[vds]
let pvdss_lo_inn = @n.xpa_lo.xmn2.nsg13_lv_nmos[vdss]
let pvds_hi_inp = @n.xpa_hi.xmn1.nsg13_lv_nmos[vds]
let pvdss_hi_inp = @n.xpa_hi.xmn1.nsg13_lv_nmos[vdss]
let pvds_hi_inn = @n.xpa_hi.xmn2.nsg13_lv_nmos[vds]
let pvdss_hi_inn = @n.xpa_hi.xmn2.nsg13_lv_nmos[vdss]
wrdata preamp.txt v(clk) v(ramp) v(hold_lo) v(hold_hi) v(kin_p) v(kin_n) v(outp_k) v(outn_k) v(xpa_k.dp) v(xpa_k.dn)
+ vds_lo_inp vdss_lo_inp vds_lo_inn vdss_lo_inn vds_hi_inp vdss_hi_inp vds_hi_inn vdss_hi_inn
+ pvds_lo_inp pvdss_lo_inp pvds_lo_inn pvdss_lo_inn pvds_hi_inp pvdss_hi_inp pvds_hi_inn pvdss_hi_inn
.endc
.end
