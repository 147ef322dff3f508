* 5-bit current-steering trim dac and load-mirror master
.subckt trimdac code4 code3 code2 code1 code0 ibias vbp ivb ivbr vdd vss
* input diode, 8 units for the 10 uA reference
xmin ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=8

* unit sources of 1.25 uA, long for matching; one lsb is two units, so codes 0 to 31 span 9 to 71 units
* the least-ripple point moves by about 28 units between the fast and slow_cold corners, and sits
* about 8 lsb from either end there
xmfix vbp ibias vss vss sg13_lv_nmos w=9u l=1u ng=9
xmb0 s0 ibias vss vss sg13_lv_nmos w=2u l=1u ng=2
xmb1 s1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=4
xmb2 s2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=8
xmb3 s3 ibias vss vss sg13_lv_nmos w=16u l=1u ng=16
xmb4 s4 ibias vss vss sg13_lv_nmos w=32u l=1u ng=32

* complements
xinv0 n0 code0 vdd vss sg13g2_inv_1
xinv1 n1 code1 vdd vss sg13g2_inv_1
xinv2 n2 code2 vdd vss sg13g2_inv_1
xinv3 n3 code3 vdd vss sg13g2_inv_1
xinv4 n4 code4 vdd vss sg13g2_inv_1

* steering pairs, a set bit sends its current to the master, a clear one to vdd
xms0 vbp code0 s0 vss sg13_lv_nmos w=2u l=0.13u
xmd0 vdd n0 s0 vss sg13_lv_nmos w=2u l=0.13u
xms1 vbp code1 s1 vss sg13_lv_nmos w=2u l=0.13u
xmd1 vdd n1 s1 vss sg13_lv_nmos w=2u l=0.13u
xms2 vbp code2 s2 vss sg13_lv_nmos w=2u l=0.13u
xmd2 vdd n2 s2 vss sg13_lv_nmos w=2u l=0.13u
xms3 vbp code3 s3 vss sg13_lv_nmos w=2u l=0.13u
xmd3 vdd n3 s3 vss sg13_lv_nmos w=2u l=0.13u
xms4 vbp code4 s4 vss sg13_lv_nmos w=2u l=0.13u
xmd4 vdd n4 s4 vss sg13_lv_nmos w=2u l=0.13u

* load-mirror master, 1/100 of each cell load
xmmaster vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
* vbp carries 0.4 mm of load gate; the extra 1.35 pF keeps master noise out of the loads at 2 GHz
xcdec vdd vbp cap_cmim w=30u l=30u

* copy for the vb stack, 1/200 of a cell load
xmivb ivb vbp vdd vdd sg13_lv_pmos w=1u l=0.13u
* copy for the replica stack, 1/50 of a cell load
xmivbr ivbr vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
.ends trimdac
