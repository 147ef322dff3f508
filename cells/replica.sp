* dc replica of one follower and cell at 1/16 current
.subckt replica step d_r vbpf vbp vdd vss
* follower at the main follower's density, 600 um / 16.7
xmf vss step g_r g_r sg13_lv_pmos w=36u l=0.13u ng=8
* 10 units of the vbpf mirror against 167 in the main follower
xmcs g_r vbpf vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
* 16 x 102 ohm
xr1 d_r g_r vss rppd w=0.5u l=2.95u
* cell device at 1/16, same finger width
xm1 d_r g_r src_r vss sg13_lv_nmos w=12.5u l=0.13u ng=2
* scaled inductor loss, 5 ohm is the shortest rppd pair; gm*r stays under 2% either way
xrsrc1 src_r vss vss rppd w=20u l=0.5u
xrsrc2 src_r vss vss rppd w=20u l=0.5u
* load at 1/16
xmload d_r vbp vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=6
.ends replica
