* calibration step ladder, reference divider, sampling network and offset-stored gain
.subckt calnet stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd vss k=1.0

* both rppd contact heads together add the resistance of about 0.271 um of body at w = 2u, which the tap
* and comp lengths allow for. a micrometre of 2 um rppd has the resistance of rsil_per_rppd micrometres of
* 0.5 um rsil and rhigh_per_rppd micrometres of 4 um rhigh at the typical sheet resistances (260, 7 and
* 1360 ohm/sq), and rsil_share and rhigh_share are the parts of r_c1 in each at 27 c
.param len_s=28.8u len_head=0.271u rsil_share=0.503 rhigh_share=0.401 rsil_per_rppd=9.29 rhigh_per_rppd=0.382

* ladder current
xladder_src ladder_top vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u ; one unit of the vbpf mirror, about 10 uA at tt

* steering switches
* one well on ladder_top for both switches, so no body effect eats headroom at slow_cold
xstep_inv stepc_b stepc vdd vss sg13g2_inv_1
xsw_step rstep stepc_b ladder_top ladder_top sg13_lv_pmos w=2u l=0.13u ; low vsg at 10 uA
xsw_comp comp stepc ladder_top ladder_top sg13_lv_pmos w=2u l=0.13u

* step and complementary string
* 2 um wide for matching against the tap leg
* 3.8 kohm, about 40 mV of step at tt, so the replica follower keeps over half its current
xr_s rstep vbr vss rppd w=2u l={len_s}
xr_c1 tap tap_sil vss rppd w=2u l={k*(1-rsil_share-rhigh_share)*(len_s+len_head) - len_head}
* the least-ripple point needs about 7% more replica gain at worst-case passives and 9% less at best-case,
* because r1 times the drain's capacitance sets its time constant and the replica sees r1 at dc only. rhigh
* spreads 25% with the sheet corner against rppd's 10%, and rsil 14%. the two shares' temperature coefficients
* (+3100 and -2300 ppm/k) raise k about 6% from -40 c to 85 c, and kratio is set at 85 c, where the slow
* corners' delay deviation grows fastest with the code. with a 4% rise the slow_cold crossing with 1.1 l
* calibrated one code above its least-ripple code, where its deviation passed 15%
xr_c1_sil tap_sil tap_high vss rsil w=0.5u l={rsil_share*k*(len_s+len_head)*rsil_per_rppd}
xr_c1_high tap_high vbr vss rhigh w=4u l={rhigh_share*k*(len_s+len_head)*rhigh_per_rppd}
xr_c2 comp tap vss rppd w=2u l={(1.5-k)*len_s + (0.5-k)*len_head}

* sampling caps
* 2 pF leaves 63 uV rms of kT/C between the inputs, 0.11 lsb at typical (an estimate)
* d_r reaches its capacitor through a copy of the tap leg's resistance. while zero is high, vcm settles for tens
* of ns after each code step and draws a current through both capacitors; the tap's leg dropped it as a millivolt
* that d_r, a low-impedance node, did not, and the step that followed read it as gain (3 to 5 LSB at slow_cold).
* with both sides behind the same resistance the drop is common to both inputs
xr_bal d_r d_rs vss rppd w=2u l={k*(1-rsil_share-rhigh_share)*(len_s+len_head) - len_head}
xr_bal_sil d_rs d_rh vss rsil w=0.5u l={rsil_share*k*(len_s+len_head)*rsil_per_rppd}
xr_bal_high d_rh d_rb vss rhigh w=4u l={rhigh_share*k*(len_s+len_head)*rhigh_per_rppd}
xcs_p d_rb in_p cap_cmim w=36.6u l=36.6u
xcs_n tap in_n cap_cmim w=36.6u l=36.6u
xpar_p in_p vss cparasitic c=20f ; bottom plate and route to the first stage
xpar_n in_n vss cparasitic c=20f

* common-mode bias, 0.35 vdd for the gain stages and 0.2 vdd for the comparator
* the inputs dump about 0.2 pC into vcm when the step falls. what is left of it when zero
* releases is common to both sides, and is stored with the offsets.
xcm_top vdd vcm vss rhigh w=0.5u l=13u
xcm_mid vcm vcm_cmp vss rhigh w=0.5u l=3u
xcm_bot vcm_cmp vss vss rhigh w=0.5u l=4u
xcm_cap vcm vss cap_cmim w=41u l=41u
xcm_cmp_cap vcm_cmp vss cap_cmim w=18u l=18u ; 0.5 pF

* offset-stored gain
* three stages of about 7, each output ac coupled to the next input, which zero holds at vcm.
* every stage's offset is then stored on its coupling caps, and the comparator's own offset
* is divided by the whole gain. the stages need matching only to stay linear with their offset.

* first stage
* a 40 mV common-mode step reaches it with the difference, and turns into an error in proportion
* to the stage's own imbalance, so it gets large inputs and a long tail
xa1_tail a1_src vbpf vdd vdd sg13_lv_pmos w=26u l=1u ng=4 ; about four vbpf units, ro 90 kOhm
xa1_p a1_p in_p a1_src a1_src sg13_lv_pmos w=32u l=0.5u ng=8 ; 16 um2, 0.8 mV sigma
xa1_n a1_n in_n a1_src a1_src sg13_lv_pmos w=32u l=0.5u ng=8
xa1_load_p a1_p vss vss rppd w=0.5u l=38u ; 20 kOhm, 0.6 V drop at typical
xa1_load_n a1_n vss vss rppd w=0.5u l=38u

* second and third stages
xc1_p a1_p b2_p cap_cmim w=12.9u l=12.9u ; 250 fF against about 75 fF at the next input
xc1_n a1_n b2_n cap_cmim w=12.9u l=12.9u
xa2 b2_p b2_n a2_p a2_n vbpf vdd vss calnet_stage
xc2_p a2_p b3_p cap_cmim w=12.9u l=12.9u
xc2_n a2_n b3_n cap_cmim w=12.9u l=12.9u

* outputs crossed, since three inverting stages would invert the decision
xa3 b3_p b3_n a3_n a3_p vbpf vdd vss calnet_stage
xc3_p a3_p cmp_p cap_cmim w=12.9u l=12.9u
xc3_n a3_n cmp_n cap_cmim w=12.9u l=12.9u
xpar3_p cmp_p vss cparasitic c=10f ; route to the comparator
xpar3_n cmp_n vss cparasitic c=10f

* resets
* the input switches are wide: at 0.5 um, near their threshold at slow_cold, in_p and in_n still settled toward vcm
* with a 25 ns time constant when zero released, and the current that this drew through the 2 pF capacitors dropped a millivolt
* across the tap's resistance. the later ones are minimum switches, so the charge they inject is small against
* every coupling cap
xrst_p in_p zero vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
xrst_n in_n zero vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
xrst2_p b2_p zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrst2_n b2_n zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrst3_p b3_p zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrst3_n b3_n zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrst4_p cmp_p zero vcm_cmp vss sg13_lv_nmos w=0.5u l=0.13u
xrst4_n cmp_n zero vcm_cmp vss sg13_lv_nmos w=0.5u l=0.13u
.ends calnet

* one gain stage, inverting from inp to outp
.subckt calnet_stage inp inn outp outn vbpf vdd vss
xtail src vbpf vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 ; four vbpf units, about 42 uA
* short and narrow for a small input, since the offset is stored
xin_p outp inp src src sg13_lv_pmos w=16u l=0.2u ng=4
xin_n outn inn src src sg13_lv_pmos w=16u l=0.2u ng=4
* 26 kOhm, 0.62 V drop at typical
xload_p outp vss vss rppd w=0.5u l=50u
xload_n outn vss vss rppd w=0.5u l=50u
.ends calnet_stage
