* 5-bit exponential trim dac and load-mirror master
* each bit switches the ratio of one mirror of a chain, so every code steps the cell current by
* 6.4 to 7.8% (9 to 15% once, at code 16). codes 0 to 31 span about 16 to 125 ua at tt
* of master current, where the cells stay in the all-pass regime at every corner
.subckt trimdac code4 code3 code2 code1 code0 ibias vbp ivb ivbr vdd vss
* bits 1 to 3 are mirrors of w=1u l=2u units in common-centroid rows, which keep each ratio within
* about 2% of its step. with w=2u l=4u units the chain took over 100 ns to settle to 1% after a
* code step at slow_cold, against 70 ns of code settling; these take 16 to 42 ns.
* each stage's drain moves with the next diode, which shrinks every ratio by 5 to 19% in the log, so the
* ratios are set above the plain 7% powers to land on it

* input diode, 8 units for the 8 ua reference. the servos' tails mirror it too, so it and
* bit 0 keep the w=1u l=1u unit
xmin ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=8

* bit 0, 12/11
xm0fix a0 ibias vss vss sg13_lv_nmos w=11u l=1u ng=11
xm0bit s0 ibias vss vss sg13_lv_nmos w=1u l=1u
xm0on a0 code0 s0 vss sg13_lv_nmos w=1u l=0.13u
xm0off vdd n0 s0 vss sg13_lv_nmos w=1u l=0.13u

* bit 1, 20/17
xm1in a0 a0 vdd vdd sg13_lv_pmos w=17u l=2u ng=17
xm1fix a1 a0 vdd vdd sg13_lv_pmos w=17u l=2u ng=17
xm1bit s1 a0 vdd vdd sg13_lv_pmos w=3u l=2u ng=3
xm1on a1 n1 s1 vdd sg13_lv_pmos w=2u l=0.13u
xm1off vss code1 s1 vdd sg13_lv_pmos w=2u l=0.13u

* bit 2, 15/11
xm2in a1 a1 vss vss sg13_lv_nmos w=11u l=2u ng=11
xm2fix a2 a1 vss vss sg13_lv_nmos w=11u l=2u ng=11
xm2bit s2 a1 vss vss sg13_lv_nmos w=4u l=2u ng=4
xm2on a2 code2 s2 vss sg13_lv_nmos w=2u l=0.13u
xm2off vdd n2 s2 vss sg13_lv_nmos w=2u l=0.13u

* bit 3, 20/11
xm3in a2 a2 vdd vdd sg13_lv_pmos w=11u l=2u ng=11
xm3fix a3 a2 vdd vdd sg13_lv_pmos w=11u l=2u ng=11
xm3bit s3 a2 vdd vdd sg13_lv_pmos w=9u l=2u ng=9
xm3on a3 n3 s3 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm3off vss code3 s3 vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bit 4, 32/10; 10/12 at code 0 sets the bottom of the range. the top code stays near the cell
* current where the tilt turns back down at 85 c and 1.08 v, and the slow_cold crossing with
* 0.9 l needs the range to reach two codes above its zero-tilt point
* w=3u l=2u units keep the last stage in saturation at the top code with vbp near 0.3 v
xm4in a3 a3 vss vss sg13_lv_nmos w=36u l=2u ng=12
xm4fix vbp a3 vss vss sg13_lv_nmos w=30u l=2u ng=10
xm4bit s4 a3 vss vss sg13_lv_nmos w=66u l=2u ng=22
xm4on vbp code4 s4 vss sg13_lv_nmos w=44u l=0.13u ng=22
xm4off vdd n4 s4 vss sg13_lv_nmos w=44u l=0.13u ng=22

* complements
xinvn0 n0 code0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xinvp0 n0 code0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xinvn1 n1 code1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xinvp1 n1 code1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xinvn2 n2 code2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xinvp2 n2 code2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xinvn3 n3 code3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xinvp3 n3 code3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xinvn4 n4 code4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xinvp4 n4 code4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* load-mirror master, 1/100 of each cell load
xmmaster vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
* vbp carries 0.5 mm of load gate; the extra 1.35 pF keeps master noise out of the loads at 2 GHz
xcdec vdd vbp cap_cmim w=30u l=30u

* copies for the vb and vbr stacks, 1/10 of a cell load each
xmivb ivb vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xmivbr ivbr vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends trimdac
