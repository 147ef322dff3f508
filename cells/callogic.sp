* calibration logic interface
.subckt callogic clk rst_n dec code4 code3 code2 code1 code0 step zero strobe mute done hold vdd vss

* input buffers
xclk_buf clk_buf clk vdd vss sg13g2_buf_2
xrst_buf rst_n_buf rst_n vdd vss sg13g2_buf_2

* analog to digital
* in_low equals in_high so the bridge never emits x, which would turn one clock edge into two posedges
ain [%vd(clk_buf vss) %vd(rst_n_buf vss) %vd(dec vss)] [clk_d rst_n_d dec_d] callogic_adc
.model callogic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sar logic in icarus
acal [clk_d rst_n_d dec_d] [code4_d code3_d code2_d code1_d code0_d step_d zero_d strobe_d mute_d done_d hold_d] callogic_cal
.model callogic_cal d_cosim simulation="ivlng" sim_args=["quedal_cal.vvp"] delay=100p

* digital to analog
aout [code4_d code3_d code2_d code1_d code0_d step_d zero_d strobe_d mute_d done_d hold_d]
+ [%vd(code4_a vss) %vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss) %vd(code0_a vss)
+ %vd(step_a vss) %vd(zero_a vss) %vd(strobe_a vss) %vd(mute_a vss) %vd(done_a vss) %vd(hold_a vss)] callogic_dac
.model callogic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* output buffers
xcode4_buf code4 code4_a vdd vss sg13g2_buf_2
xcode3_buf code3 code3_a vdd vss sg13g2_buf_2
xcode2_buf code2 code2_a vdd vss sg13g2_buf_2
xcode1_buf code1 code1_a vdd vss sg13g2_buf_2
xcode0_buf code0 code0_a vdd vss sg13g2_buf_2
xstep_buf step step_a vdd vss sg13g2_buf_2
xzero_buf zero zero_a vdd vss sg13g2_buf_2
xstrobe_buf strobe strobe_a vdd vss sg13g2_buf_2
xmute_buf mute mute_a vdd vss sg13g2_buf_2
xdone_buf done done_a vdd vss sg13g2_buf_2
xhold_buf hold hold_a vdd vss sg13g2_buf_2
.ends callogic
