* input termination and mute
.subckt frontend in fg1 vb mute vss
* 50 ohm termination, two 100 ohm bars in parallel
xrt1 in vss vss rppd w=4u l=1.27u
xrt2 in vss vss rppd w=4u l=1.27u
* mute holds the follower gate at vb; 40 um keeps ron near 8 ohm against the 3 pF coupling cap
xmmute fg1 mute vb vss sg13_lv_nmos w=40u l=0.13u ng=8
.ends frontend
