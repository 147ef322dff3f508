* constant-gm bias reference with vb stacks
* bias_drive, the follower bias amplifier's output, is joined to vbpf one level up, so that the loop bench can
* open the follower bias loop where every path of it passes
.subckt reference ivb ivbr vb vbr vbpf ibias bias_drive vdd vss

* beta-multiplier core
* pmos unit w=2u l=1u and nmos unit w=1u l=2u each carry 2 uA at tt
* the wide device's drain sits a pmos vsg below vdd, and the kit's nmos output conductance hardly falls with
* length, so without the cascode the current rose 12% from 1.08 to 1.32 V. the cascode holds that drain at
* the diode's level. 3 um pmos took another 2% off the rise, but the channel's operating point then often
* failed to converge at slow_cold
xcore_pdiode pbias pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=6 $ 6 units
xcore_pmirror nbias pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=6 $ 1:1
xcore_ndiode nbias nbias vss vss sg13_lv_nmos w=6u l=2u ng=6 $ 6 units, gm tracks 1/r
xcore_cascode pbias core_cas core_a vss sg13_lv_nmos w=24u l=0.5u ng=6
xcore_nwide core_a nbias core_source vss sg13_lv_nmos w=24u l=2u ng=24 $ k = 4
xcore_res core_source vss vss rppd w=1u l=26.4u $ 6.9 kOhm, 12.6 uA at tt

* cascode bias
* a diode at the cascode's density on one at the core diode's puts core_a at nbias
xcas_feed core_cas pbias vdd vdd sg13_lv_pmos w=2u l=1u $ one unit
xcas_level core_cas core_cas cas_mid vss sg13_lv_nmos w=4u l=0.5u
xcas_diode cas_mid cas_mid vss vss sg13_lv_nmos w=1u l=2u

* start-up
* the kick pulls pbias to vss until nbias rises, so it also starts on a slow supply ramp
xstart_bleed kick vss vdd vdd sg13_lv_pmos w=0.15u l=40u $ weakest pull-up, 0.08 to 0.27 uA
xstart_sense kick nbias vss vss sg13_lv_nmos w=1u l=2u $ one unit, outruns the bleed once running
xstart_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.13u $ short channel for high vth, leaks under 0.1 nA

* trim dac bias
xibias_out ibias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ 4 units, 8 uA

* follower bias
* the followers' current sources have their drains on the cells' gates, which sit at an m1 vgs whatever the
* supply. a diode here would sit a vsg below vdd instead, and the followers' current rose 17% from 1.08 to
* 1.32 V, which moved the flat point by 4 to 5 codes against the replica. so the reference unit's drain is
* held at ivb, an m1-density diode at a tenth of the cell current, within a few mV of the gates
xfollower_ref fol_ref vbpf vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 $ two follower units
xfollower_decap vbpf vdd cap_cmim w=32u l=32u $ 1.5 pF to vdd, beside 1.1 pF of follower gates

* follower bias amplifier
* nmos inputs at the gate level. the resistor to ivb carries only the offset's current once settled, and the
* loop's gain is the amplifier's times the reference unit's gm times this resistor, about 20 at tt. at 19 kOhm
* the channel's operating point at ss, -40 C and 1.32 V did not converge at code 31. 8 uA slews vbpf's
* 2.6 pF within the reset
xfreg_tail freg_tail nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 4 units
xfreg_a freg_mirror fol_ref freg_tail vss sg13_lv_nmos w=8u l=1u ng=4
xfreg_b bias_drive ivb freg_tail vss sg13_lv_nmos w=8u l=1u ng=4
xfreg_load_diode freg_mirror freg_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xfreg_load bias_drive freg_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xfreg_res fol_ref ivb vss rppd w=0.5u l=9u $ 4.7 kOhm

* follower bias feed
* the nmos output conductance barely falls with length in this kit, so the feed is cascoded
xfeed_copy feed_top pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=6 $ 6 units
xfeed_res feed_top feed_gate vss rppd w=0.5u l=36u $ 19 kOhm sets the mirror drains near 0.2 V
xfeed_cascode_ref feed_gate feed_top feed_ref_drain vss sg13_lv_nmos w=4u l=0.5u ng=2 $ same density as the output cascode
xfeed_mirror_ref feed_ref_drain feed_gate vss vss sg13_lv_nmos w=6u l=2u ng=6 $ 6 units
* 11/6 of the feed, less the amplifier's offset across its 4.7 kOhm, puts the followers' current at slow and
* slow_cold where the supply-dependent bias had it, which the noise row needs
xfeed_cascode fol_ref feed_top feed_drain vss sg13_lv_nmos w=8u l=0.5u ng=4
xfeed_mirror feed_drain feed_gate vss vss sg13_lv_nmos w=11u l=2u ng=11 $ 11 units

* vb stack
* 1/10 of a cell at its densities and lengths. the feed and the sink reference come from vbpf,
* so the pmos diode carries the follower's density whatever biases the followers.
xvb_feed ivb vbpf vdd vdd sg13_lv_pmos w=34u l=0.3u ng=17 $ 17 follower units against 167
xvb_ndiode ivb ivb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ m1 at 1/10
xvb_pdiode vb vb ivb ivb sg13_lv_pmos w=40u l=0.13u ng=8 $ follower at 1/10

* vb sink
* the sink runs into triode at low vb. its drain is held at the drain of a reference pair fed one
* follower unit, so it copies that current at any vb. the fixed share keeps some sink current while
* the amplifier is cut off. a follower-density diode lifts the reference feed's drain to a follower
* output, because at the short length a 0.5 V longer vsd gave 7% more current and 6 mV off vb.
xvb_ref_feed vb_ref_top vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u $ one follower unit
xvb_ref_level vb_ref vb_ref vb_ref_top vb_ref_top sg13_lv_pmos w=3.6u l=0.13u $ follower density at one unit
xvb_ref vb_ref vb_sink_gate vss vss sg13_lv_nmos w=10u l=0.5u ng=5 $ wide, gate stays low at vb 0.03 V
xvb_sink vb vb_sink_gate vss vss sg13_lv_nmos w=170u l=0.5u ng=85 $ 17 times the reference, as the feed
* the fixed shares sit in deep triode at vb and vbr near 30 mV, where half their gate couples to the drain.
* with w=0.7u l=2u units the code steps of vb and vbr kicked nbias by 5 mV through 1.9 pF of gate, and the
* reference took 200 ns to recover, longer than the trim's 70 ns of settling. short units carry the same
* current in a sixteenth of the gate
xvb_ref_fixed vb_ref nbias vss vss sg13_lv_nmos w=0.7u l=0.4u $ one short unit, as the five long ones
xvb_sink_fixed vb nbias vss vss sg13_lv_nmos w=11.9u l=0.4u ng=17 $ 17 units
xvb_tail vb_tail pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ 8 uA: the sink loop must settle within a trim step
xvb_input_ref vb_mirror vb_ref vb_tail vb_tail sg13_lv_pmos w=4u l=0.13u $ high vth keeps the pair saturated with inputs near 0 V
xvb_input vb_sink_gate vb vb_tail vb_tail sg13_lv_pmos w=4u l=0.13u
xvb_load_diode vb_mirror vb_mirror vss vss sg13_lv_nmos w=4u l=2u ng=2 $ vgs near the sink gate, low offset
xvb_load vb_sink_gate vb_mirror vss vss sg13_lv_nmos w=4u l=2u ng=2
xvb_comp vb_sink_gate vss cap_cmim w=10u l=10u $ 150 fF beside 0.6 pF of sink gate

* vbr stack
* the same as the vb stack, for the replica follower's gate behind the step ladder.
* one instance a finger, because the kit draws l and w once an instance and a short stack
* device with ng carries its whole length error into the replica's operating point
xvbr_feed1 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed2 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed3 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed4 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed5 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed6 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed7 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed8 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed9 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed10 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed11 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed12 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed13 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed14 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed15 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed16 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_feed17 ivbr vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_ndiode1 ivbr ivbr vss vss sg13_lv_nmos w=5u l=0.13u
xvbr_ndiode2 ivbr ivbr vss vss sg13_lv_nmos w=5u l=0.13u
xvbr_ndiode3 ivbr ivbr vss vss sg13_lv_nmos w=5u l=0.13u
xvbr_ndiode4 ivbr ivbr vss vss sg13_lv_nmos w=5u l=0.13u
xvbr_pdiode1 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode2 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode3 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode4 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode5 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode6 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode7 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u
xvbr_pdiode8 vbr vbr ivbr ivbr sg13_lv_pmos w=5u l=0.13u

* vbr sink
* takes the feed, the calibration unit and the replica servo's drive at the centre of its range.
* without the fixed share the calibration unit held vbr near vdd after a slow ramp.
xvbr_ref_feed vbr_ref_top vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xvbr_ref_level vbr_ref vbr_ref vbr_ref_top vbr_ref_top sg13_lv_pmos w=3.6u l=0.13u
* the sink pair is short, at the long pair's w/l, for a sixteenth of its gate. vbr steps by up to 30 mV with
* each trial code, and with 1.1 pF of sink gate the loop took 61 ns at slow_cold to settle a current step into
* vbr (10 to 90%), so vbr still moved when zero released the sampling capacitors 70 ns after the code step; the
* short pair takes 2.7 ns. a 32 uA amplifier on the long pair took 17 ns, but gave the stepped operating points
* of the model bench a second state at slow_cold. known defect, cause not established: with the short pair the
* loop no longer holds vbr at vbr_ref (41 against 81 mV at fs, 96 against 137 mV at tt), and the replica servo
* runs out of range at fs (doc/failures.md, signoff/pending)
xvbr_ref vbr_ref vbr_sink_gate vss vss sg13_lv_nmos w=2.6u l=0.13u ng=5
xvbr_sink vbr vbr_sink_gate vss vss sg13_lv_nmos w=57.2u l=0.13u ng=110 $ 22 units: feed, calibration unit, servo's four
xvbr_ref_fixed vbr_ref nbias vss vss sg13_lv_nmos w=0.7u l=0.4u $ short units, see the vb sink
xvbr_sink_fixed vbr nbias vss vss sg13_lv_nmos w=15.4u l=0.4u ng=22 $ 22 units
xvbr_tail vbr_tail pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xvbr_input_ref vbr_mirror vbr_ref vbr_tail vbr_tail sg13_lv_pmos w=4u l=0.13u
xvbr_input vbr_sink_gate vbr vbr_tail vbr_tail sg13_lv_pmos w=4u l=0.13u
xvbr_load_diode vbr_mirror vbr_mirror vss vss sg13_lv_nmos w=4u l=2u ng=2
xvbr_load vbr_sink_gate vbr_mirror vss vss sg13_lv_nmos w=4u l=2u ng=2
xvbr_comp vbr_sink_gate vss cap_cmim w=10u l=10u
xvbr_decap vbr vss cap_cmim w=36u l=36u $ 2 pF holds vbr through the step and reset edges

.ends reference
