* analog channel: every block but the calibration logic
* long selects the delay: 0 for two cells, 1 for four
.subckt channel in out src1 src2 code4 code3 code2 code1 code0 stepc zero strobe hold mute dec vdd vss kratio=0.9386 long=0
xfront in mute vss frontend
xcore in fg1 d2 src1 src2 g1 g2 d1 vs1 vs2 rstep d_r hold held vbr code4 code3 code2 code1 code0 vbpf ibias ivb ivbr vbp vdd vss core
xref ivb ivbr vb vbr vbpf ibias vbpf vdd vss reference
xcal stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd vss calnet k={kratio}
xcmp cmp_p cmp_n strobe dec vdd vss comparator

* delay select
xsel vbpf vbp vbpf2 vbp2 sel seln vdd vss select long={long}
xoutsel d2 d4 out sel seln vdd vss outselect

* second pair, off in the two-cell mode
* its servos stay biased there, because with their tails off the servos' inner nodes float and the
* operating point does not converge. they draw about 1 uA each
xfol3 d2 fg3 g3 vs3 vbpf2 sel seln vdd vss gated_follower
xcell3 g3 g3 d3 src3 vbp2 vdd vss apcell
xservo3 d3 g3 vs3 ibias vdd vss servo
xfol4 d3 fg4 g4 vs4 vbpf2 vdd vss follower
xcell4 g4 g4 d4 src4 vbp2 vdd vss apcell
xservo4 d4 g4 vs4 ibias vdd vss servo

* second pair's inductors, off core as l1 and l2
xl3 src3 vss inductor scale={lscale}
xl4 src4 vss inductor scale={lscale}
xw3 src3 vss cparasitic c=40f
xw4 src4 vss cparasitic c=40f

* bias and control nets outside the core
xwvb vb vss cparasitic c=30f
xwvbr vbr vss cparasitic c=30f
xwhold hold vss cparasitic c=15f
xwvbpf vbpf vss cparasitic c=40f
xwibias ibias vss cparasitic c=20f
xwdr d_r vss cparasitic c=15f
xwrstep rstep vss cparasitic c=15f
.ends channel
