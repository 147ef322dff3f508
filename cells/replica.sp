* dc replica of one follower and cell at 1/4 current
* every device keeps the cell's finger width and length, so the ratios hold over corners
.subckt replica step d_r g_r vbpf vbp vdd vss
* follower, 20 of the main follower's 80 fingers
xmf vss step g_r g_r sg13_lv_pmos w=100u l=0.13u ng=20
* 42 units of the vbpf mirror against 167 in the main follower
xmcs g_r vbpf vdd vdd sg13_lv_pmos w=84u l=0.3u ng=42

* r1: two strings of eight cell r1 units, 4 x 102 ohm
* heads and body scale together only with the cell's own unit
xr1a1 d_r ra1 vss rppd w=4u l=1.3u
xr1a2 ra1 ra2 vss rppd w=4u l=1.3u
xr1a3 ra2 ra3 vss rppd w=4u l=1.3u
xr1a4 ra3 ra4 vss rppd w=4u l=1.3u
xr1a5 ra4 ra5 vss rppd w=4u l=1.3u
xr1a6 ra5 ra6 vss rppd w=4u l=1.3u
xr1a7 ra6 ra7 vss rppd w=4u l=1.3u
xr1a8 ra7 g_r vss rppd w=4u l=1.3u
xr1b1 d_r rb1 vss rppd w=4u l=1.3u
xr1b2 rb1 rb2 vss rppd w=4u l=1.3u
xr1b3 rb2 rb3 vss rppd w=4u l=1.3u
xr1b4 rb3 rb4 vss rppd w=4u l=1.3u
xr1b5 rb4 rb5 vss rppd w=4u l=1.3u
xr1b6 rb5 rb6 vss rppd w=4u l=1.3u
xr1b7 rb6 rb7 vss rppd w=4u l=1.3u
xr1b8 rb7 g_r vss rppd w=4u l=1.3u

* cell device, 10 of 40 fingers
xm1 d_r g_r src_r vss sg13_lv_nmos w=50u l=0.13u ng=10
* inductor loss at 1/4, two 5 ohm bars
xrsrc1 src_r vss vss rppd w=40u l=0.5u
xrsrc2 src_r vss vss rppd w=40u l=0.5u
* load, 25 of 100 fingers
xmload d_r vbp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25
.ends replica
