* fast servo of the replica: tracks d_r at g_r while hold is low, then holds through the step and strobe
* its current into vbr trims only the offset of the vbr stack, which sets the operating point
.subckt replica_servo d_r g_r hold held vbr ibias vdd vss

* pair and mirror
xpair_d out d_r tail vss sg13_lv_nmos w=8u l=2u ng=2
xpair_g mirror g_r tail vss sg13_lv_nmos w=8u l=2u ng=2
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror_out out mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xtail tail ibias vss vss sg13_lv_nmos w=32u l=1u ng=32

* hold switch and capacitor
* a transmission gate, because at slow_cold either device alone is near its threshold at mid-supply
xhold_invp hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xhold_invn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xswitch_p out hold held vdd sg13_lv_pmos w=2u l=0.13u
xswitch_n out hold_b held vss sg13_lv_nmos w=1u l=0.13u
* 2 pF, because the pair's output swings with every step and reaches the held node through the switch
xhold held vdd cap_cmim w=36.6u l=36.6u

* drive into vbr; the vbr sink takes four units more for it, so it can move vbr both ways
xdrive vbr held vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
.ends replica_servo
