.subckt adc_core vip vin vrefp_ext vrefn_ext
+ s1_unity s1_join c0_in c0_cm c0_tap_pos c0_tap_neg c0_ref_pos c0_ref_neg c1_fb c1_cm
+ c1_out2 c2_fb c2_cm s2_unity c3_in c3_fb comp_en cm1 cm2 cm_preset s1_clamp s2_clamp
+ comp_hi comp_lo avdd avss dvdd

* BIAS AND REFERENCES
xbias ib_ota1 ib_ota2 ib_ref ib_cm avdd avss bias
xrefbuf vrefp_ext vrefn_ext vrefp vrefn ib_ref avdd avss refbuf
xladder vrefp vrefn tap3 tap5 tap6 tap7 tap9 avss refladder
xcmbuf tap6 vcm ib_cm cm_preset_enb avdd avss cmbuf

* CONTROL BUFFERS AND DRIVERS
* The kit's buffers stand for the sequencer's output cells, so every driver sees a real gate.
xbuf_s1_unity s1_unity_buf s1_unity dvdd avss sg13g2_buf_2
xbuf_s1_join s1_join_buf s1_join dvdd avss sg13g2_buf_2
xbuf_c0_in c0_in_buf c0_in dvdd avss sg13g2_buf_2
xbuf_c0_cm c0_cm_buf c0_cm dvdd avss sg13g2_buf_2
xbuf_c0_tap_pos c0_tap_pos_buf c0_tap_pos dvdd avss sg13g2_buf_2
xbuf_c0_tap_neg c0_tap_neg_buf c0_tap_neg dvdd avss sg13g2_buf_2
xbuf_c0_ref_pos c0_ref_pos_buf c0_ref_pos dvdd avss sg13g2_buf_2
xbuf_c0_ref_neg c0_ref_neg_buf c0_ref_neg dvdd avss sg13g2_buf_2
xbuf_c1_fb c1_fb_buf c1_fb dvdd avss sg13g2_buf_2
xbuf_c1_cm c1_cm_buf c1_cm dvdd avss sg13g2_buf_2
xbuf_c1_out2 c1_out2_buf c1_out2 dvdd avss sg13g2_buf_2
xbuf_c2_fb c2_fb_buf c2_fb dvdd avss sg13g2_buf_2
xbuf_c2_cm c2_cm_buf c2_cm dvdd avss sg13g2_buf_2
xbuf_s2_unity s2_unity_buf s2_unity dvdd avss sg13g2_buf_2
xbuf_c3_in c3_in_buf c3_in dvdd avss sg13g2_buf_2
xbuf_c3_fb c3_fb_buf c3_fb dvdd avss sg13g2_buf_2
xbuf_comp_en comp_en_buf comp_en dvdd avss sg13g2_buf_2
xbuf_cm1 cm1_buf cm1 dvdd avss sg13g2_buf_2
xbuf_cm2 cm2_buf cm2 dvdd avss sg13g2_buf_2
xbuf_cm_preset cm_preset_buf cm_preset dvdd avss sg13g2_buf_2
xbuf_s1_clamp s1_clamp_buf s1_clamp dvdd avss sg13g2_buf_2
xbuf_s2_clamp s2_clamp_buf s2_clamp dvdd avss sg13g2_buf_2
xlvl_s1_unity s1_unity_buf s1_unity_en s1_unity_enb dvdd avdd avss lvlup late=0
xlvl_s1_join s1_join_buf s1_join_en s1_join_enb dvdd avdd avss lvlup late=0
xlvl_c0_in c0_in_buf c0_in_en c0_in_enb dvdd avdd avss lvlup late=1
xlvl_c0_cm c0_cm_buf c0_cm_en c0_cm_enb dvdd avdd avss lvlup late=1
xlvl_c0_tap_pos c0_tap_pos_buf c0_tap_pos_en c0_tap_pos_enb dvdd avdd avss lvlup late=1
xlvl_c0_tap_neg c0_tap_neg_buf c0_tap_neg_en c0_tap_neg_enb dvdd avdd avss lvlup late=1
xlvl_c0_ref_pos c0_ref_pos_buf c0_ref_pos_en c0_ref_pos_enb dvdd avdd avss lvlup late=1
xlvl_c0_ref_neg c0_ref_neg_buf c0_ref_neg_en c0_ref_neg_enb dvdd avdd avss lvlup late=1
xlvl_c1_fb c1_fb_buf c1_fb_en c1_fb_enb dvdd avdd avss lvlup late=1
xlvl_c1_cm c1_cm_buf c1_cm_en c1_cm_enb dvdd avdd avss lvlup late=1
xlvl_c1_out2 c1_out2_buf c1_out2_en c1_out2_enb dvdd avdd avss lvlup late=1
xlvl_c2_fb c2_fb_buf c2_fb_en c2_fb_enb dvdd avdd avss lvlup late=1
xlvl_c2_cm c2_cm_buf c2_cm_en c2_cm_enb dvdd avdd avss lvlup late=1
xlvl_s2_unity s2_unity_buf s2_unity_en s2_unity_enb dvdd avdd avss lvlup late=0
xlvl_c3_in c3_in_buf c3_in_en c3_in_enb dvdd avdd avss lvlup late=1
xlvl_c3_fb c3_fb_buf c3_fb_en c3_fb_enb dvdd avdd avss lvlup late=1
xlvl_comp_en comp_en_buf comp_en_en comp_en_enb dvdd avdd avss lvlup late=1
xlvl_cm1 cm1_buf cm1_en cm1_enb dvdd avdd avss lvlup late=1
xlvl_cm2 cm2_buf cm2_en cm2_enb dvdd avdd avss lvlup late=1
xlvl_cm_preset cm_preset_buf cm_preset_en cm_preset_enb dvdd avdd avss lvlup late=1
xlvl_s1_clamp s1_clamp_buf s1_clamp_en s1_clamp_enb dvdd avdd avss lvlup late=1
xlvl_s2_clamp s2_clamp_buf s2_clamp_en s2_clamp_enb dvdd avdd avss lvlup late=1

* STAGES
xstage1 vip vin vcm vrefp vrefn tap3 tap9 o2p o2n o1p o1n
+ s1_unity_en s1_unity_enb s1_join_en s1_join_enb c0_in_en c0_in_enb c0_cm_en c0_cm_enb c0_tap_pos_en c0_tap_pos_enb c0_tap_neg_en c0_tap_neg_enb c0_ref_pos_en c0_ref_pos_enb
+ c0_ref_neg_en c0_ref_neg_enb c1_fb_en c1_fb_enb c1_cm_en c1_cm_enb c1_out2_en c1_out2_enb c2_fb_en c2_fb_enb c2_cm_en c2_cm_enb
+ cm1_en cm2_en cm_preset_en s1_clamp_en ib_ota1 avdd avss stage1
xstage2 o1p o1n o2p o2n vcm s2_unity_en s2_unity_enb c3_in_en c3_in_enb c3_fb_en c3_fb_enb
+ cm1_en cm2_en cm_preset_en s2_clamp_en ib_ota2 avdd avss stage2

* DECISIONS
xcomp_hi o2p o2n tap7 tap5 comp_en_en hi avdd avss comparator
xcomp_lo o2p o2n tap5 tap7 comp_en_en lo avdd avss comparator
xdown_hi hi comp_hi dvdd avdd avss lvldn
xdown_lo lo comp_lo dvdd avdd avss lvldn
.ends adc_core
