* krespur top level: analog leaves and the divider's co-simulation

.subckt krespur ref_in ibias en band0 band1 n5 n4 n3 n2 n1 n0 clk_out vdd vss
xcore ref_in fb en preset ibias vctrl refb vdd vss core
xvco vctrl band0 band1 en vco_ck clk_out vdd vss vco
xpresc vco_ck en ck2 vdd vss presc

* divider logic, co-simulated
adiv_in [ck2 refb en n5 n4 n3 n2 n1 n0] [d_ck2 d_refb d_en d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] divider_adc
adivider [d_ck2 d_refb d_en d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] [d_fb d_preset] divider_cosim
adiv_out [d_fb d_preset] [fb_logic preset_logic] divider_dac

* the divider's output cells, so that fb and preset reach the analog blocks through real drivers
xfb_buf fb fb_logic vdd vss sg13g2_buf_2
xpreset_buf preset preset_logic vdd vss sg13g2_buf_1

* estimated wire loads
cw_ck2 ck2 vss 4f
cw_refb refb vss 6f
cw_fb fb vss 6f
cw_preset preset vss 8f
cw_vctrl vctrl vss 10f

.model divider_adc adc_bridge(in_low={vdd/2-0.1} in_high={vdd/2+0.1} rise_delay=10p fall_delay=10p)
.model divider_cosim d_cosim(simulation="$ROOT/build/divider/divider.so" delay=10p)
.model divider_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.ends krespur
