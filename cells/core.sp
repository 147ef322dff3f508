* drawn core: two followers and cells, replica and trim dac
* g1, g2 and d1 are ports so that the level above can carry their wire loads until extraction
.subckt core in fg1 out src1 src2 g1 g2 d1 rstep d_r code4 code3 code2 code1 code0 vb vbpf ibias ivb ivbr vdd vss
xfol1 in fg1 g1 vb vbpf vdd vss follower
xcell1 g1 g1 d1 src1 vbp vdd vss apcell
xfol2 d1 fg2 g2 vb vbpf vdd vss follower
xcell2 g2 g2 out src2 vbp vdd vss apcell
xrep rstep d_r vbpf vbp vdd vss replica
xdac code4 code3 code2 code1 code0 ibias vbp ivb ivbr vdd vss trimdac
.ends core
