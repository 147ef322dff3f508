core alone: group delay of the two cells at 1 GHz and its spread to 3 GHz, mid code, bench bias
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xcore in fg1 out src1 src2 g1 g2 d1 vs1 vs2 rstep d_r hold held vbr code4 code3 code2 code1 code0 vbpf ibias ivb ivbr vbp vdd 0 core

* 50 ohm source into the 50 ohm termination
vin source 0 dc 0 ac 1
rsource source in 25

* mid code 16
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* dac reference current
iibias vdd ibias 10u

* follower current-source bias, two units at 12 uA
ivbpf vbpf 0 24u
xvbpf vbpf vbpf vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2

* vbr stack: m1 and follower at 1/10, fed by the dac copy and 17 follower units
xvbrn ivbr ivbr 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
ivbrfeed vdd ivbr 204u
xvbrp vbr vbr ivbr ivbr sg13_lv_pmos w=40u l=0.13u ng=8
* the sink also takes the replica servo's drive, about 48 uA
ivbrsink vbr 0 252u
* the calibration network's step resistor, 3.8 kohm, carrying no current here
xrstep rstep vbr 0 rppd w=2u l=28.8u

* replica servo tracking
vhold hold 0 0

* source inductors, 0.47 nH with q = 10 at 2 GHz and their winding capacitance
lsrc1 src1 loss1 0.47n
rsrc1 loss1 0 0.591
csrc1 src1 0 12f
lsrc2 src2 loss2 0.47n
rsrc2 loss2 0 0.591
csrc2 src2 0 12f

* specified output load
cload out 0 100f

.control
save v(in) v(out)
ac lin 271 0.3g 3g
let response = v(out) / v(in)
let delay = -deriv(cph(response)) / (2 * pi)

* 10 MHz steps put 1 GHz at index 70
let gd_1g_ps = delay[70] * 1e12
let gain_1g_db = db(response)[70]
let gd_dev_pct = vecmax(abs(delay / delay[70] - 1)) * 100
echo gd_1g_ps = $&gd_1g_ps
echo gain_1g_db = $&gain_1g_db
echo gd_dev_pct = $&gd_dev_pct
.endc
.end
