* delay select: mode levels and the second pair's bias gates
.subckt select vbpf vbp vbpf2 vbp2 sel seln vdd vss long=0
* the mode pin is not drawn yet, so a strap from the long parameter stands in for it
rstrap_high sel vdd {1 + 1e12 * (1 - long)}
rstrap_low sel vss {1 + 1e12 * long}
xinvn seln sel vss vss sg13_lv_nmos w=1u l=0.13u
xinvp seln sel vdd vdd sg13_lv_pmos w=2u l=0.13u

* bias gates
* plain gates stand in for the power-down switches of the next issue. vbpf and vbp sit 0.3 to 0.7 V
* above ground, where either device type alone can be weak at some corner and code, so each line
* passes a transmission gate. they carry only the gates' charge, about 1 ns with the four loads' 0.6 pF
xpassf_n vbpf2 sel vbpf vss sg13_lv_nmos w=2u l=0.13u
xpassf_p vbpf2 seln vbpf vdd sg13_lv_pmos w=4u l=0.13u
xpassl_n vbp2 sel vbp vss sg13_lv_nmos w=2u l=0.13u
xpassl_p vbp2 seln vbp vdd sg13_lv_pmos w=4u l=0.13u

* off levels: current sources and loads to vdd
xofff vbpf2 sel vdd vdd sg13_lv_pmos w=2u l=0.13u
xoffl vbp2 sel vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends select
