* Converter with its sequencer, but for the comparators' path into the sequencer

.include cells/adc_core.spice
.include cells/stage2.spice

* SOLVER
* At -40 C some nodes see only picosiemens, and the solver then spends most of its time factoring:
* the offset deck at ss_cold spent 263 of 460 s there. 1 Tohm from every node to ground cuts that
* to 24 s and moved the residue figure by under 1 ppm at tt and ss_cold.
.option rshunt=1e12

* KLU in place of Sparse 1.3 took a fifth less CPU time for the same time points and figures.
.option klu

* SUPPLIES
* Every bench source rises from 0 V in the first 0.4 us, so the operating point is the
* trivial one at zero and the converter powers up in reset, as on the chip.
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vdvdd dvdd 0 pwl(0 0 0.4u {dvdd})

* REFERENCE THROUGH 1 KOHM
vrefp_src vrefp_pin 0 pwl(0 0 0.4u 2.1)
vrefn_src vrefn_pin 0 pwl(0 0 0.4u 0.9)
rrefp vrefp_pin vrefp_ext 1k
rrefn vrefn_pin vrefn_ext 1k

* INPUT THROUGH 1 KOHM
rinp vip_src vip 1k
rinn vin_src vin 1k

* CLOCK THROUGH 1 KOHM INTO A KIT BUFFER
vclk clk_pin 0 pulse(0 {dvdd} 0.5u 1n 1n 99n 200n)
rclk clk_pin clk_pad 1k
xclk clk_core clk_pad dvdd 0 sg13g2_buf_1

* SEQUENCER
* The wrapper sends the controls that are high in reset inverted, and the ports marked ~ invert
* them back, so that the operating point sees the reset state.
abridge_in [clk_core rst_n start tm1 tm0] [d_clk d_rst_n d_start d_tm1 d_tm0] bridge_in
.model bridge_in adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=10p fall_delay=10p

asequencer [d_clk d_rst_n d_start d_tm1 d_tm0 d_hi d_lo]
+ [~d_s1_unity ~d_s1_join d_c0_in ~d_c0_cm d_c0_tap_pos d_c0_tap_neg d_c0_ref_pos d_c0_ref_neg d_c1_fb ~d_c1_cm
+  d_c1_out2 d_c2_fb ~d_c2_cm ~d_s2_unity ~d_c3_in d_c3_fb d_comp_en d_cm1 ~d_cm2 ~d_cm_preset
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_busy
+  d_s1_clamp d_s2_clamp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* The bridge stands for the sequencer's output pins; the kit's buffers inside adc_core load it.
abridge_out [d_s1_unity d_s1_join d_c0_in d_c0_cm d_c0_tap_pos d_c0_tap_neg d_c0_ref_pos d_c0_ref_neg d_c1_fb d_c1_cm
+  d_c1_out2 d_c2_fb d_c2_cm d_s2_unity d_c3_in d_c3_fb d_comp_en d_cm1 d_cm2 d_cm_preset d_s1_clamp d_s2_clamp
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_busy]
+ [s1_unity s1_join c0_in c0_cm c0_tap_pos c0_tap_neg c0_ref_pos c0_ref_neg c1_fb c1_cm
+  c1_out2 c2_fb c2_cm s2_unity c3_in c3_fb comp_en cm1 cm2 cm_preset s1_clamp s2_clamp
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done busy] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.3n t_fall=0.3n

* CONVERTER
xadc vip vin vrefp_ext vrefn_ext
+ s1_unity s1_join c0_in c0_cm c0_tap_pos c0_tap_neg c0_ref_pos c0_ref_neg c1_fb c1_cm
+ c1_out2 c2_fb c2_cm s2_unity c3_in c3_fb comp_en cm1 cm2 cm_preset s1_clamp s2_clamp
+ comp_hi comp_lo avdd 0 dvdd adc_core
