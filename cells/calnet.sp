* calibration step ladder, reference divider and sampling network
.subckt calnet stepc zero vbr vbpf rstep d_r cmp_p cmp_n vdd vss k=1.0

* both rppd contact heads together add the resistance of about 0.276 um of body at w = 0.5u.
* the tap and comp lengths allow for it, so r_c1/r_s stays within 0.1% of k at every corner.
.param len_s=9.6u len_head=0.276u

* ladder current
xladder_src ladder_top vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u

* steering switches
* both switches share one well on ladder_top, which saves about 100 mV of headroom at slow_cold
xstep_inv stepc_b stepc vdd vss sg13g2_inv_1
xsw_step rstep stepc_b ladder_top ladder_top sg13_lv_pmos w=2u l=0.13u
xsw_comp comp stepc ladder_top ladder_top sg13_lv_pmos w=2u l=0.13u

* step and complementary string
xr_s rstep vbr vss rppd w=0.5u l={len_s}
xr_c1 tap vbr vss rppd w=0.5u l={k*len_s + (k-1)*len_head}
xr_c2 comp tap vss rppd w=0.5u l={(1.5-k)*len_s + (0.5-k)*len_head}

* sampling caps
xcs_p d_r cmp_p cap_cmim w=23u l=23u
xcs_n tap cmp_n cap_cmim w=23u l=23u
xpar_p cmp_p vss cparasitic c=20f
xpar_n cmp_n vss cparasitic c=20f

* common-mode bias, 0.2 vdd
xcm_top vdd vcm vss rhigh w=0.5u l=64u
xcm_bot vcm vss vss rhigh w=0.5u l=16u
xcm_cap vcm vss cap_cmim w=18u l=18u

* input reset
xrst_p cmp_p zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrst_n cmp_n zero vcm vss sg13_lv_nmos w=0.5u l=0.13u
.ends calnet
