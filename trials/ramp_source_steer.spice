* Trial copy for the recorded ramp output resistance attempts, not product: current steered at the cascode sources
.subckt ramp_source vdd vss vbp vbc ramp_rst vstart ramp

* current source, one unit each
xmsrc nsrc vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=2   $ iref/4 against the four reference units, gm/ID 12.5 to 17, VSD at least 7 mV above VDsat

* current steering at the cascode sources
* The mirror feeds one of two cascodes through a PMOS switch, so no switch gate sits on the ramp.
* The ramp switch follows ramp_rst itself and the dump switch rst_b, so at release the ramp path
* closes before the dump path opens.
xmswr nsr ramp_rst nsrc vdd sg13_lv_pmos w=4u l=0.13u     $ wide, its 1 to 3 mV drop comes off the mirror VSD
xmcas ramp vbc nsr vdd sg13_lv_pmos w=10u l=2u           $ drives the ramp itself, with a gate that never sits far from its channel
xmswd nsd rst_b nsrc vdd sg13_lv_pmos w=4u l=0.13u
xmcasd dump vbc nsd vdd sg13_lv_pmos w=10u l=2u          $ equal to xmcas, so the two hand the channel charge on vbc back and forth
xmhold dump rst_d nhold vss sg13_lv_nmos w=0.5u l=0.13u  $ short channel: a long one leaks nA at 85 C with its gate low
xrhold nhold vss vss rppd w=0.5u l=60u                   $ about 30 kOhm, so 2.5 uA holds the dump at 75 to 91 mV
xcdump vdd dump vdd vdd sg13_lv_pmos w=2u l=2u           $ about 60 fF on the dump node

* discharge, then short to vstart
* The ramp is pulled towards vss for the first 15 ns of reset, so vstart only tops up the last
* few tens of mV instead of taking the whole swing.
xmdis1 ramp pulse ndis vss sg13_lv_nmos w=1u l=0.13u     $ stacked, so the pair leaks about 0.3 nA at 0.42 V at fast
xmdis2 ndis pulse vss vss sg13_lv_nmos w=1u l=0.13u
xmrst ramp late vstart vss sg13_lv_nmos w=2.5u l=0.13u   $ settles the ramp to 0.1 LSB within 37 ns of reset at every corner and crossing

* reset timing
* rst_b and rst_d order the steering switches. del rises 15 ns after reset, which ends the
* discharge pulse and closes the vstart switch. On release late falls with rst_b.
* The gates are minimum-length logic with PMOS twice the NMOS width, four times in the NORs
* whose PMOS are in series. Each drives a few gates of a few fF.
xi1p rst_b ramp_rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n rst_b ramp_rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p rst_d rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n rst_d rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1p slow rst_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1n slow rst_d vss vss sg13_lv_nmos w=0.5u l=8u          $ weak pull-down, 15 ns into xd1c at every corner
xd1c vss slow vss vss sg13_lv_nmos w=4u l=4u             $ 16 um2 of gate, the capacitor of the 15 ns delay
xd2p del slow vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2n del slow vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3p del_b del vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3n del_b del vss vss sg13_lv_nmos w=0.5u l=0.13u

* pulse = nor(rst_b, del)
xp1p np rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2p pulse del np vdd sg13_lv_pmos w=2u l=0.13u
xp1n pulse rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2n pulse del vss vss sg13_lv_nmos w=0.5u l=0.13u

* late = nor(rst_b, del_b)
xl1p nl rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl2p late del_b nl vdd sg13_lv_pmos w=2u l=0.13u
xl1n late rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xl2n late del_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* ramp capacitor
xcramp ramp vss cap_cmim w=48u l=48u       $ 3.45 pF, centres the full-scale count between slow and fast

.ends ramp_source
