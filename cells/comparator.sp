* strongarm comparator with input preamp and set-reset latch
.subckt comparator cmp_p cmp_n strobe dec vdd vss

* preamp
* the strongarm alone kicks tens of mV back into the sampling caps, and d_r and the tap
* recover from it at different rates. a static preamp with matched loads keeps that kick
* common-mode and carries the offset budget (pmos for its smaller avt).
xpre_tail vdd pre_src vss rppd w=0.5u l=59u
xpre_p pre_p cmp_p pre_src pre_src sg13_lv_pmos w=32u l=0.5u ng=8
xpre_n pre_n cmp_n pre_src pre_src sg13_lv_pmos w=32u l=0.5u ng=8
xload_p pre_p vss vss rppd w=0.5u l=64u
xload_n pre_n vss vss rppd w=0.5u l=64u
* the load caps hold the kick below 100 mV, so the preamp stays saturated
xkick_p pre_p vss cap_cmim w=8u l=8u
xkick_n pre_n vss cap_cmim w=8u l=8u

* clock phases
xstrobe_inv strobe_b strobe vdd vss sg13g2_inv_2

* tie-break delay, about 3 ns
xdly_res strobe strobe_rc vss rhigh w=0.5u l=40u
xdly_cap strobe_rc vss cap_cmim w=4u l=4u
xdly_buf strobe_late strobe_rc vdd vss sg13g2_buf_1

* latch input pair and tail
xtail tail strobe_b vdd vdd sg13_lv_pmos w=1u l=0.5u
xin_p src_p pre_p tail vdd sg13_lv_pmos w=4u l=0.5u ng=2
xin_n src_n pre_n tail vdd sg13_lv_pmos w=4u l=0.5u ng=2

* cross-coupled latch
xlat_pp lat_p lat_n src_p vdd sg13_lv_pmos w=2u l=0.4u
xlat_pn lat_n lat_p src_n vdd sg13_lv_pmos w=2u l=0.4u
xlat_np lat_p lat_n vss vss sg13_lv_nmos w=2u l=0.4u
xlat_nn lat_n lat_p vss vss sg13_lv_nmos w=2u l=0.4u

* precharge low
xrst_sp src_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_sn src_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_lp lat_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_ln lat_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* late tie-break
* a weak pull-down on lat_p, switched on about 3 ns into the strobe, settles a tie that
* never regenerates as dec = 0. it is too weak to flip a latch that has already resolved.
xtie lat_p strobe_late vss vss sg13_lv_nmos w=0.15u l=2u
* load balance
xtie_dummy lat_n vss vss vss sg13_lv_nmos w=0.15u l=2u

* hold through precharge
xinv_p set_b lat_p vdd vss sg13g2_inv_1
xinv_n reset_b lat_n vdd vss sg13g2_inv_1
xnand_q q set_b qb vdd vss sg13g2_nand2_1
xnand_qb qb reset_b q vdd vss sg13g2_nand2_1
xdec_buf dec q vdd vss sg13g2_buf_2
.ends comparator
