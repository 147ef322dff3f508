* all-pass cell: common-source m1 with shunt feedback r1 and current-source load
* fb is r1's gate end, joined to g one level up so that the loop bench can open it
.subckt apcell g fb d src vbp vdd vss
* 40 fingers of 5 um at about 25 uA/um, gm/id near 10 at the nominal 5 mA
xm1 d g src vss sg13_lv_nmos w=200u l=0.13u ng=40
* about 102 ohm, 260 ohm/sq plus heads; gm1 is trimmed to it
xr1 d fb vss rppd w=4u l=1.3u
* 100 x the dac master; minimum length, because a longer load put 0.7 pF more on the drain
xmload d vbp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=100
.ends apcell
