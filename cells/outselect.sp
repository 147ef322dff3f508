* output select: cell 2's or cell 4's drain to the output pin
.subckt outselect d2 d4 out sel seln vdd vss
* the drains sit at 0.5 to 0.6 V, where a 10 um nmos or pmos switch measures 2 to 32 kohm at ss and
* 1.08 V, so each drain is ac-coupled to a node held at ground and switched by an nmos there.
* the output pin's dc level is therefore ground

* coupling capacitors
* 3 pF against about 0.18 pF at the pin costs 0.5 dB, flat
xcshort d2 ashort cap_cmim w=44.7u l=44.7u
xclong d4 along cap_cmim w=44.7u l=44.7u

* switches
* 20 um: about 40 ohm at 0 V, so 6 ps against the pin's load and under 0.06 dB of droop at 3 GHz;
* each open switch puts about 20 fF on the pin
xmshort ashort seln out vss sg13_lv_nmos w=20u l=0.13u ng=4
xmlong along sel out vss sg13_lv_nmos w=20u l=0.13u ng=4

* bias
* 60 kohm with 3 pF puts the corner near 0.9 MHz
xrshort ashort vss vss rhigh w=0.5u l=19u
xrlong along vss vss rhigh w=0.5u l=19u
.ends outselect
