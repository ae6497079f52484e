Mirror with a single wide finger
================================

In the first trials of the follower preamp, the follower current sources were drawn as one finger
against the two 15 um fingers of the diode on ibn, with the same gate and source. At typical the
operating point gave 5.3 uA for an 18 um finger in place of about 6 uA, and 1.3 uA for a 30 um finger
in place of 10 uA. We did not trace the cause in the kit's model. The follower sources now repeat the
15 um fingers of their diode (w=30u ng=2), and carry 10.2 uA at typical at a 0.25 V input. The other
mirror devices of the preamp have fingers of 15 um or less.
