* analog channel: every block but the calibration logic
.subckt channel in out src1 src2 code4 code3 code2 code1 code0 stepc zero strobe hold mute dec vdd vss kratio=0.955
xfront in fg1 vb mute vss frontend
xcore in fg1 out src1 src2 g1 g2 d1 vs1 vs2 rstep d_r hold held vbr code4 code3 code2 code1 code0 vbpf ibias ivb ivbr vbp vdd vss core
xref ivb ivbr vb vbr vbpf ibias vdd vss reference
xcal stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd vss calnet k={kratio}
xcmp cmp_p cmp_n strobe dec vdd vss comparator

* bias and control nets outside the core
xwvb vb vss cparasitic c=30f
xwvbr vbr vss cparasitic c=30f
xwhold hold vss cparasitic c=15f
xwvbpf vbpf vss cparasitic c=40f
xwibias ibias vss cparasitic c=20f
xwdr d_r vss cparasitic c=15f
xwrstep rstep vss cparasitic c=15f
.ends channel
