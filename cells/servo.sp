* dc servo of an all-pass cell: holds d at g, so r1 carries no dc current and m1 takes its load's current
* vs feeds the follower's rb; the rb and cc corner near 0.86 mhz sits inside the loop
.subckt servo d g vs ibias vdd vss

* sense resistors
* 20 kohm against r1's 102 ohm, so the pair's gates put under 1 ff on d and g in the band
xrsense_d d sense_d vss rhigh w=0.5u l=6u
xrsense_g g sense_g vss rhigh w=0.5u l=6u

* pair and mirror
* long channels for offset, 1.1 mV sigma at 8 um2 a device
xpair_d out sense_d tail vss sg13_lv_nmos w=4u l=2u
xpair_g mirror sense_g tail vss sg13_lv_nmos w=4u l=2u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u
xmirror_out out mirror vdd vdd sg13_lv_pmos w=4u l=2u
* a sixteenth of an ibias unit: the small gm puts the crossing near 0.2 mhz with a 2 pF integrator
xtail tail ibias vss vss sg13_lv_nmos w=0.5u l=8u

* integrator
xintegrator out vdd cap_cmim w=36.6u l=36.6u

* drive into rx, so vs can sit anywhere from 0 to about 0.3 V
* its vsg at the nominal current matches the mirror's, which keeps the pair balanced
xdrive vs out drive_src vdd sg13_lv_pmos w=15u l=0.5u ng=3
xrdegen vdd drive_src vss rhigh w=0.5u l=15u
xrx vs vss vss rhigh w=0.5u l=15u
xcbias vs vss cap_cmim w=12.9u l=12.9u
.ends servo
