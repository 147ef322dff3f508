* input termination and mute
.subckt frontend in mute vss
* 50 ohm termination, two 100 ohm bars in parallel
xrt1 in vss vss rppd w=4u l=1.27u
xrt2 in vss vss rppd w=4u l=1.27u
* the mute shorts the pin, whose dc level is vss, so the follower's gate stays on its servo and every
* loop keeps running while muted. 240 um is 3.6 ohm at ss, 1.08 v and 85 c, 18 db below the unmuted
* pin; off, it puts about 0.15 pf on the pin, outside the gain taken from the pin
xmmute in mute vss vss sg13_lv_nmos w=240u l=0.13u ng=48
.ends frontend
