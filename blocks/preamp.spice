* Coda-Ramp comparator preamplifier, PMOS followers, NMOS pair and a folded output stage
.subckt preamp vdd vss inp inn ibn outp outn

* bias from the 10 uA into ibn
xmbias ibn ibn vdd vdd sg13_lv_pmos w=30u l=1u ng=2     $ gm/ID 14 to 19; the follower sources repeat its 15 um fingers
xmfs1 fp ibn vdd vdd sg13_lv_pmos w=30u l=1u ng=2       $ 10.5 to 12.7 uA a follower; with the ramp at 0.42 V at slow its VSD is still 26 mV over VDsat
xmfs2 fn ibn vdd vdd sg13_lv_pmos w=30u l=1u ng=2
xmnleg nbias ibn vdd vdd sg13_lv_pmos w=7.5u l=1u       $ 2.9 to 3.4 uA into the NMOS diode
xmnd nbias nbias vss vss sg13_lv_nmos w=2u l=1u           $ one 2 um finger, so the tail's 14 fingers take 14 times its current
xmtail tail nbias vss vss sg13_lv_nmos w=28u l=1u ng=14 $ 36 to 47 uA; with both inputs at 0.1 V its VDS is 20 mV over VDsat at slow, 17 mV under at ss, 1.08 V, 85 C

* input followers
* The held node sees only a follower gate whose source, drain and well never move while the
* sample is held, so the moving tail of the pair below cannot pull charge from it. Each well is
* tied to its own source, which keeps the follower gain at 0.99 and the two shifts equal.
xmf1 vss inp fp fp sg13_lv_pmos w=10u l=0.5u    $ VSG 0.37 to 0.53 V, above the pair's VGS, so the pair tail stays at 0.13 V or more with both inputs near 0.1 V
xmf2 vss inn fn fn sg13_lv_pmos w=10u l=0.5u

* NMOS pair with diode loads and a cross-coupled pair at 0.79 of their width
* The diodes hold dp and dn within one PMOS VSG of vdd whatever the input difference.
xmn1 dp fp tail vss sg13_lv_nmos w=4u l=0.3u ng=2    $ gm/ID 12 to 17.5, small gate area on the follower outputs
xmn2 dn fn tail vss sg13_lv_nmos w=4u l=0.3u ng=2
xmpd1 dp dp vdd vdd sg13_lv_pmos w=4u l=0.13u        $ minimum length, to keep the load capacitance on dp and dn low
xmpd2 dn dn vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpx1 dp dn vdd vdd sg13_lv_pmos w=3.15u l=0.13u   $ ratio 0.79: stage gain 3.6 to 4.3 at balance; 10.1 to 16.7 in all over five mismatch samples at tt, short of latching
xmpx2 dn dp vdd vdd sg13_lv_pmos w=3.15u l=0.13u

* folded output stage
* A second pair of loads takes the latch kick, so it does not reach dp, dn or the inputs, and
* the outputs sit one NMOS VGS above vss, low enough for the PMOS-input latch.
xmo1 outp dp vdd vdd sg13_lv_pmos w=4u l=0.13u       $ mirrors its diode load, 10 to 19 uA a side
xmo2 outn dn vdd vdd sg13_lv_pmos w=4u l=0.13u
xmod1 outp outp vss vss sg13_lv_nmos w=2u l=0.2u     $ output common mode 0.34 to 0.52 V over the corners and crossings
xmod2 outn outn vss vss sg13_lv_nmos w=2u l=0.2u
xmox1 outp outn vss vss sg13_lv_nmos w=1.4u l=0.2u   $ ratio 0.7: gain about 3 from this stage
xmox2 outn outp vss vss sg13_lv_nmos w=1.4u l=0.2u

* route to the latch
cw_outp outp vss 5f $ wire estimate
cw_outn outn vss 5f $ wire estimate

.ends preamp
