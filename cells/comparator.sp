* strongarm comparator with input preamp and set-reset latch
.subckt comparator cmp_p cmp_n strobe dec vdd vss

* preamp
* a bare strongarm kicks tens of mV back into its input caps, and the two sides recover at
* different rates, which reads as an offset. the static preamp takes the kick on matched loads.
* its own offset and the latch's sit behind 40 dB of offset-stored gain in the calibration network.
xpre_tail vdd pre_src vss rppd w=0.5u l=59u ; 30 kOhm, 20 uA at typical
xpre_p pre_p cmp_p pre_src pre_src sg13_lv_pmos w=16u l=0.5u ng=4 ; 1.1 mV sigma, a_vt 2.2 mV um a device, 8 um2
xpre_n pre_n cmp_n pre_src pre_src sg13_lv_pmos w=16u l=0.5u ng=4
xload_p pre_p vss vss rppd w=0.5u l=64u ; 33 kOhm, gain 4.9 at 0.29 V output
xload_n pre_n vss vss rppd w=0.5u l=64u
xkick_p pre_p vss cap_cmim w=11.3u l=11.3u ; keeps the kick under 100 mV, so the pair stays saturated
xkick_n pre_n vss cap_cmim w=11.3u l=11.3u

* clock phases
xstrobe_inv strobe_b strobe vdd vss sg13g2_inv_2

* tie-break delay
xdly_res strobe strobe_rc vss rhigh w=0.5u l=40u ; 120 kOhm
xdly_cap strobe_rc vss cap_cmim w=4u l=4u ; 24 fF, 3 ns at typical and 5.4 ns at slow_cold
xdly_buf strobe_late strobe_rc vdd vss sg13g2_buf_1

* latch input pair and tail
xtail tail strobe_b vdd vdd sg13_lv_pmos w=1u l=0.5u ; starved, so the pair integrates at high gm/id
xin_p src_p pre_p tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 1.6 mV sigma alone, a_vt 2.2 mV um a device, 4 um2
xin_n src_n pre_n tail vdd sg13_lv_pmos w=8u l=0.5u ng=2

* cross-coupled latch
xlat_pp lat_p lat_n src_p vdd sg13_lv_pmos w=2u l=0.4u ; long for matching, regeneration has ns to spare
xlat_pn lat_n lat_p src_n vdd sg13_lv_pmos w=2u l=0.4u
xlat_np lat_p lat_n vss vss sg13_lv_nmos w=2u l=0.4u
xlat_nn lat_n lat_p vss vss sg13_lv_nmos w=2u l=0.4u

* precharge low
xrst_sp src_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_sn src_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_lp lat_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_ln lat_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* late tie-break
* a weak pull-down on lat_p, switched on by strobe_late, settles a tie that has not
* regenerated as dec = 0. it is too weak to flip a latch that has already resolved.
xtie lat_p strobe_late vss vss sg13_lv_nmos w=0.15u l=2u
xtie_dummy lat_n vss vss vss sg13_lv_nmos w=0.15u l=2u ; load balance

* hold through precharge
xinv_p set_b lat_p vdd vss sg13g2_inv_1
xinv_n reset_b lat_n vdd vss sg13g2_inv_1
xnand_q q set_b qb vdd vss sg13g2_nand2_1
xnand_qb qb reset_b q vdd vss sg13g2_nand2_1
xdec_buf dec q vdd vss sg13g2_buf_2
.ends comparator
