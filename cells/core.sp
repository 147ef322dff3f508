* drawn core: two followers and cells with their servos, replica with its servo, and trim dac
* g1, g2 and d1 are ports so that the level above can carry their wire loads until extraction
* vbp is a port for the delay select's second pair of loads
.subckt core in fg1 out src1 src2 g1 g2 d1 vs1 vs2 rstep d_r hold held vbr code4 code3 code2 code1 code0 vbpf ibias ivb ivbr vbp vdd vss
xfol1 in fg1 g1 vs1 vbpf vdd vss follower
xcell1 g1 g1 d1 src1 vbp vdd vss apcell
xservo1 d1 g1 vs1 ibias vdd vss servo
xfol2 d1 fg2 g2 vs2 vbpf vdd vss follower
xcell2 g2 g2 out src2 vbp vdd vss apcell
xservo2 out g2 vs2 ibias vdd vss servo
xrep rstep d_r g_r vbpf vbp vdd vss replica
xservor d_r g_r hold held vbr ibias vdd vss replica_servo
xdac code4 code3 code2 code1 code0 ibias vbp ivb ivbr vdd vss trimdac
.ends core
