* follower of the delay select's second pair, with a series switch between cc and the gate
.subckt gated_follower inp fg out vb vbpf sel seln vdd vss
* 3 pF, as the core's followers
xcc fc inp cap_cmim w=44.7u l=44.7u
* rb sits on the capacitor's side, so that the open switch leaves that node at vb
xrb fc vb vss rhigh w=0.5u l=19u

* gate switch
* the gate sits near ground, so an nmos has about 0.9 V of drive even at 1.08 V. 40 um gives about
* 30 ohm, 11 ps against the gate's 0.38 pF, and 30 fF in series with cc on the drain ahead while open.
* the even finger count puts the shared inner diffusion on cc's side, where the open switch loads
xmsw fc sel fg vss sg13_lv_nmos w=40u l=0.13u ng=8
* holds the gate at ground while the switch is open; 1 um adds about 1 fF in the four-cell mode
xmpull fg seln vss vss sg13_lv_nmos w=1u l=0.13u

* source follower and current source, as the core's
xmf vss fg out out sg13_lv_pmos w=400u l=0.13u ng=80
xmcs out vbpf vdd vdd sg13_lv_pmos w=334u l=0.3u ng=167
.ends gated_follower
