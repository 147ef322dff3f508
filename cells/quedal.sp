* quedal top level: channel and calibration logic
* kratio sits between the replica gains at the least-ripple codes of the corners, from sweeps of the extracted core (sizing/calsweep.py)
.subckt quedal in out src1 src2 clk rst_n done code4 code3 code2 code1 code0 vdd vss kratio=0.9386 long=0
xchan in out src1 src2 code4 code3 code2 code1 code0 stepc zero strobe hold mute dec vdd vss channel kratio={kratio} long={long}
xlogic clk rst_n dec code4 code3 code2 code1 code0 stepc zero strobe mute done hold vdd vss callogic
* code lines cross from the logic to the core
xwcode4 code4 vss cparasitic c=25f
xwcode3 code3 vss cparasitic c=25f
xwcode2 code2 vss cparasitic c=25f
xwcode1 code1 vss cparasitic c=25f
xwcode0 code0 vss cparasitic c=25f
.ends quedal
