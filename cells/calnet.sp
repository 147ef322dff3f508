* calibration step ladder, reference divider and sampling network
.subckt calnet stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd vss k=1.0

* both rppd contact heads together add the resistance of about 0.271 um of body at w = 2u.
* the tap and comp lengths allow for it, so r_c1/r_s stays within 0.1% of k at every corner.
.param len_s=28.8u len_head=0.271u

* ladder current
xladder_src ladder_top vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u ; one unit of the vbpf mirror, 12 uA

* steering switches
* one well on ladder_top for both switches, so no body effect eats headroom at slow_cold
xstep_inv stepc_b stepc vdd vss sg13g2_inv_1
xsw_step rstep stepc_b ladder_top ladder_top sg13_lv_pmos w=2u l=0.13u ; low vsg at 12 uA
xsw_comp comp stepc ladder_top ladder_top sg13_lv_pmos w=2u l=0.13u

* step and complementary string
* the 2u width holds the r_c1/r_s mismatch near 0.3% (one sigma), about 0.1 lsb of the trim
* 3.8 kohm, 45 mV step at 12 uA, so the replica follower keeps over half its current
xr_s rstep vbr vss rppd w=2u l={len_s}
xr_c1 tap vbr vss rppd w=2u l={k*len_s + (k-1)*len_head}
xr_c2 comp tap vss rppd w=2u l={(1.5-k)*len_s + (0.5-k)*len_head}

* sampling caps
xcs_p d_r cmp_p cap_cmim w=26u l=26u ; 1 pF, 4.6 to 5.6 times the comparator input
xcs_n tap cmp_n cap_cmim w=26u l=26u
xpar_p cmp_p vss cparasitic c=20f ; bottom plate and route to the comparator
xpar_n cmp_n vss cparasitic c=20f

* common-mode bias, 0.2 vdd
xcm_top vdd vcm vss rhigh w=0.5u l=64u ; 5 uA divider
xcm_bot vcm vss vss rhigh w=0.5u l=16u
xcm_cap vcm vss cap_cmim w=18u l=18u ; 0.5 pF takes the charge of both inputs at reset

* input reset
xrst_p cmp_p zero vcm vss sg13_lv_nmos w=0.5u l=0.13u ; minimum size for small charge injection
xrst_n cmp_n zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
.ends calnet
