* Trial copy for the recorded ramp output resistance attempts, not product: cascode headroom moved to the mirrors
.subckt bias_gen vdd vss iref vbp vbc ibn

* reference branch, four unit fingers
xmref1 nref vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=2  $ unit: gm/ID 12.5 to 17 at 2.5 uA, VOV 87 to 100 mV so two fit under VT at fast
xmref2 nref vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmref3 nref vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmref4 nref vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=2
xmrefc1 iref vbc nref vdd sg13_lv_pmos w=10u l=2u     $ cascode unit, equal to the ramp_source cascode, VSD at least 5 mV above VDsat
xmrefc2 iref vbc nref vdd sg13_lv_pmos w=10u l=2u
xmrefc3 iref vbc nref vdd sg13_lv_pmos w=10u l=2u
xmrefc4 iref vbc nref vdd sg13_lv_pmos w=10u l=2u

* The pin and the mirror gate are one net in a wide-swing reference. The silicide strap
* gives the two ports their own terminals without adding a pole to the diode loop.
xstrap iref vbp vss rsil w=1u l=0.5u              $ about 4 ohm

* vbp decoupling
xcvbp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u     $ about 1.3 pF of gate, inverted at every corner

* cascode gate bias
* The follower is held in weak inversion, so its VSG stays under VT and its source sits about
* one VOV below vdd. Its own well keeps body effect out of that VSG. The feed devices therefore
* work in triode, at a VSD of about one VOV.
* The ramp reset kicks vbc by 3 to 4 mV through the cascode's drain. The diode leg and the light
* cascode gates bring it back to within 0.15 to 0.34 mV of its late value by the release, 104 ns later.
xmfeed1 nfol vbp vdd vdd sg13_lv_pmos w=10u l=2u      $ 2.3 to 2.4 uA each in triode, VSD 0.10 to 0.14 V
xmfeed2 nfol vbp vdd vdd sg13_lv_pmos w=10u l=2u
xmfol vss vbp nfol nfol sg13_lv_pmos w=160u l=4u ng=16  $ 1.5 to 2.1 uA, VSG 8 to 45 mV under VT, gm/ID 22 to 35
xmdiode vbc vbc nfol vdd sg13_lv_pmos w=2.5u l=2u     $ narrower, so vbc sits lower and the mirrors get more VSD; the reference cascode leaves saturation at fast

* cascode bias sink
xmleg nsink vbp vdd vdd sg13_lv_pmos w=10u l=2u       $ about 2.5 uA
xmsinkd1 nsink nsink vss vss sg13_lv_nmos w=1.5u l=2u  $ NMOS unit: gm/ID 12.7 to 19 at 1.3 uA
xmsinkd2 nsink nsink vss vss sg13_lv_nmos w=1.5u l=2u
xmsink1 vbc nsink vss vss sg13_lv_nmos w=1.5u l=2u     $ two units, 2.6 to 3.2 uA, VDS at least 0.4 V
xmsink2 vbc nsink vss vss sg13_lv_nmos w=1.5u l=2u

* preamp tail leg
* Kept apart from the cascode sink, so a kick on ibn reaches neither vbp nor vbc.
xmpre npre vbp vdd vdd sg13_lv_pmos w=10u l=2u      $ about 2.5 uA
xmpred npre npre vss vss sg13_lv_nmos w=1.5u l=2u   $ gm/ID 10 to 15 at 2.6 uA
* The output units sit 0.15 to 0.66 V above the diode in VDS, so ibn reads 10.9 to 12.4 uA.
xmibn1 ibn npre vss vss sg13_lv_nmos w=1.5u l=2u    $ four units
xmibn2 ibn npre vss vss sg13_lv_nmos w=1.5u l=2u
xmibn3 ibn npre vss vss sg13_lv_nmos w=1.5u l=2u
xmibn4 ibn npre vss vss sg13_lv_nmos w=1.5u l=2u

.ends bias_gen
