* analog channel: every block but the calibration logic
.subckt channel in out src1 src2 code4 code3 code2 code1 code0 stepc zero strobe mute dec vdd vss kratio=1.115
xfront in fg1 vb mute vss frontend
xcore in fg1 out src1 src2 g1 g2 d1 rstep d_r code4 code3 code2 code1 code0 vb vbpf ibias ivb ivbr vdd vss core
xref ivb ivbr vb vbr vbpf ibias vdd vss reference
xcal stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd vss calnet k={kratio}
xcmp cmp_p cmp_n strobe dec vdd vss comparator

* signal-path metal of the core until it is extracted
* gates: finger strips of the follower and its source, and the route to m1
xwg1 g1 vss cparasitic c=100f
xwg2 g2 vss cparasitic c=100f
* drains: strips of m1 and the load, the route between the cells, and the bottom plate of fol2's cc on d1
xwd1 d1 vss cparasitic c=60f
xwcc2 d1 vss cparasitic c=60f
xwout out vss cparasitic c=60f
* bottom plate of fol1's cc
xwcc1 in vss cparasitic c=60f

* bias and control nets
xwvb vb vss cparasitic c=30f
xwvbpf vbpf vss cparasitic c=40f
xwibias ibias vss cparasitic c=20f
xwdr d_r vss cparasitic c=15f
xwrstep rstep vss cparasitic c=15f
.ends channel
