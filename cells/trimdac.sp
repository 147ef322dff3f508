* 5-bit current-steering trim dac and load-mirror master
.subckt trimdac code4 code3 code2 code1 code0 ibias vbp ivb ivbr vdd vss
* input diode, 8 units for the 8 uA reference
xmin ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=8

* unit sources
* every source is made of one unit (w=1u l=1u, 1.0 uA at tt) for a common-centroid array.
* one lsb is three units, about 8% of the cell current at the typical code, because the code error
* budget counts in lsb. codes 0 to 31 span 8 to 101 units. below about 5 units the cells are nearly
* off and their response is flat at -26 dB, which the least-ripple search would take for a minimum.
xmfix vbp ibias vss vss sg13_lv_nmos w=8u l=1u ng=8
xmb0 s0 ibias vss vss sg13_lv_nmos w=3u l=1u ng=3
xmb1 s1 ibias vss vss sg13_lv_nmos w=6u l=1u ng=6
xmb2 s2 ibias vss vss sg13_lv_nmos w=12u l=1u ng=12
xmb3 s3 ibias vss vss sg13_lv_nmos w=24u l=1u ng=24
xmb4 s4 ibias vss vss sg13_lv_nmos w=48u l=1u ng=48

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

* steering pairs, a set bit sends its current to the master, a clear one to vdd
* switch width follows the bit weight, 1 um for each lsb
xms0 vbp code0 s0 vss sg13_lv_nmos w=1u l=0.13u
xmd0 vdd n0 s0 vss sg13_lv_nmos w=1u l=0.13u
xms1 vbp code1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xmd1 vdd n1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xms2 vbp code2 s2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xmd2 vdd n2 s2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xms3 vbp code3 s3 vss sg13_lv_nmos w=8u l=0.13u ng=8
xmd3 vdd n3 s3 vss sg13_lv_nmos w=8u l=0.13u ng=8
xms4 vbp code4 s4 vss sg13_lv_nmos w=16u l=0.13u ng=16
xmd4 vdd n4 s4 vss sg13_lv_nmos w=16u l=0.13u ng=16

* load-mirror master, 1/100 of each cell load
xmmaster vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
* vbp carries 0.5 mm of load gate; the extra 1.35 pF keeps master noise out of the loads at 2 GHz
xcdec vdd vbp cap_cmim w=30u l=30u

* copies for the vb and vbr stacks, 1/10 of a cell load each
xmivb ivb vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xmivbr ivbr vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends trimdac
