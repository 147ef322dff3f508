* ac-coupled pmos source follower with its current source
.subckt follower inp fg out vb vbpf vdd vss
* 3 pF, top plate on the high-impedance gate side
xcc fg inp cap_cmim w=44.7u l=44.7u
* 62 kohm with cc puts the input corner near 0.9 MHz
xrb fg vb vss rhigh w=0.5u l=19u
* 80 fingers, well on source: ro near 33 ohm at 2 mA. its gate capacitance loads the drain before it
* through cc, and 120 fingers put the least-ripple code of magic's finger-by-finger netlist at the top of the range
xmf vss fg out out sg13_lv_pmos w=400u l=0.13u ng=80
* 167 units of the w=2u l=0.3u vbpf unit, about 10.5 uA each at tt
xmcs out vbpf vdd vdd sg13_lv_pmos w=334u l=0.3u ng=167
.ends follower
