.subckt stage1 vip vin vcm vrefp vrefn tap3 tap9 o2p o2n o1p o1n
+ s1u s1u_b join join_b c0in c0in_b c0cm c0cm_b c0tp c0tp_b c0tn c0tn_b c0rp c0rp_b c0rn c0rn_b
+ c1fb c1fb_b c1cm c1cm_b c1o2 c1o2_b c2fb c2fb_b c2cm c2cm_b
+ cm1 cm2 cm_preset clamp ibias avdd avss

* OTA
xota xn xp o1p o1n vcm s1u cm1 cm2 cm_preset clamp ibias avdd avss ota

* P HALF
xsup xp o1p s1u s1u_b avdd avss tgate wn=36u wp=36u l=0.45u                          ; 179 ohm at VCM at ss_hot, equal N and P charge
xsjp xp c2tp join join_b avdd avss tgate wn=4u wp=4u l=0.45u                         ; refuge loop floor is about 3u, less frozen charge on C2
xsxp xp o1n avss avdd avdd avss tgate wn=36u wp=36u l=0.45u                          ; always off, cancels xsup's drain-source coupling

xc0p1 xp c0p cap_cmim w=12.85u l=12.85u                                              ; C0, 4 units of 0.25 pF
xc0p2 xp c0p cap_cmim w=12.85u l=12.85u                                              ; C0 unit
xc0p3 xp c0p cap_cmim w=12.85u l=12.85u                                              ; C0 unit
xc0p4 xp c0p cap_cmim w=12.85u l=12.85u                                              ; C0 unit
xs0inp c0p vip c0in c0in_b avdd avss tgate wn=6u wp=10u l=0.45u                      ; at most 1.4 kohm over 0.9 to 2.1 V
xs0cmp c0p vcm c0cm c0cm_b avdd avss tgate wn=6u wp=10u l=0.45u                      ; at most 1.4 kohm over 0.9 to 2.1 V
xs0tpp c0p tap9 c0tp c0tp_b avdd avss tgate wn=6u wp=10u l=0.45u                     ; at most 1.4 kohm over 0.9 to 2.1 V
xs0tnp c0p tap3 c0tn c0tn_b avdd avss tgate wn=6u wp=10u l=0.45u                     ; at most 1.4 kohm over 0.9 to 2.1 V
xs0rpp c0p vrefp c0rp c0rp_b avdd avss tgate wn=6u wp=10u l=0.45u                    ; at most 1.4 kohm over 0.9 to 2.1 V
xs0rnp c0p vrefn c0rn c0rn_b avdd avss tgate wn=6u wp=10u l=0.45u                    ; at most 1.4 kohm over 0.9 to 2.1 V

xc1p1 xp c1p cap_cmim w=12.85u l=12.85u                                              ; C1, 6 units
xc1p2 xp c1p cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1p3 xp c1p cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1p4 xp c1p cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1p5 xp c1p cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1p6 xp c1p cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xs1fbp c1p o1p c1fb c1fb_b avdd avss tgate wn=12u wp=20u l=0.45u                     ; at most 700 ohm over 0.9 to 2.1 V
xs1cmp c1p vcm c1cm c1cm_b avdd avss tgate wn=6u wp=6u l=0.45u                       ; about 1 kohm at VCM
xs1o2p c1p o2p c1o2 c1o2_b avdd avss tgate wn=12u wp=36u l=0.45u                    ; flat Ron over the signal: the E0 edge current leaves less charge

xc2p1 c2tp c2p cap_cmim w=12.85u l=12.85u                                              ; C2, 6 units
xc2p2 c2tp c2p cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2p3 c2tp c2p cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2p4 c2tp c2p cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2p5 c2tp c2p cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2p6 c2tp c2p cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xs2fbp c2p o1p c2fb c2fb_b avdd avss tgate wn=12u wp=20u l=0.45u                     ; at most 700 ohm over 0.9 to 2.1 V
xs2cmp c2p vcm c2cm c2cm_b avdd avss tgate wn=6u wp=6u l=0.45u                       ; about 1 kohm at VCM


* N HALF
xsun xn o1n s1u s1u_b avdd avss tgate wn=36u wp=36u l=0.45u                          ; 179 ohm at VCM at ss_hot, equal N and P charge
xsjn xn c2tn join join_b avdd avss tgate wn=4u wp=4u l=0.45u                         ; refuge loop floor is about 3u, less frozen charge on C2
xsxn xn o1p avss avdd avdd avss tgate wn=36u wp=36u l=0.45u                          ; always off, cancels xsun's drain-source coupling

xc0n1 xn c0n cap_cmim w=12.85u l=12.85u                                              ; C0, 4 units of 0.25 pF
xc0n2 xn c0n cap_cmim w=12.85u l=12.85u                                              ; C0 unit
xc0n3 xn c0n cap_cmim w=12.85u l=12.85u                                              ; C0 unit
xc0n4 xn c0n cap_cmim w=12.85u l=12.85u                                              ; C0 unit
xs0inn c0n vin c0in c0in_b avdd avss tgate wn=6u wp=10u l=0.45u                      ; at most 1.4 kohm over 0.9 to 2.1 V
xs0cmn c0n vcm c0cm c0cm_b avdd avss tgate wn=6u wp=10u l=0.45u                      ; at most 1.4 kohm over 0.9 to 2.1 V
xs0tpn c0n tap3 c0tp c0tp_b avdd avss tgate wn=6u wp=10u l=0.45u                     ; at most 1.4 kohm over 0.9 to 2.1 V
xs0tnn c0n tap9 c0tn c0tn_b avdd avss tgate wn=6u wp=10u l=0.45u                     ; at most 1.4 kohm over 0.9 to 2.1 V
xs0rpn c0n vrefn c0rp c0rp_b avdd avss tgate wn=6u wp=10u l=0.45u                    ; at most 1.4 kohm over 0.9 to 2.1 V
xs0rnn c0n vrefp c0rn c0rn_b avdd avss tgate wn=6u wp=10u l=0.45u                    ; at most 1.4 kohm over 0.9 to 2.1 V

xc1n1 xn c1n cap_cmim w=12.85u l=12.85u                                              ; C1, 6 units
xc1n2 xn c1n cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1n3 xn c1n cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1n4 xn c1n cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1n5 xn c1n cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xc1n6 xn c1n cap_cmim w=12.85u l=12.85u                                              ; C1 unit
xs1fbn c1n o1n c1fb c1fb_b avdd avss tgate wn=12u wp=20u l=0.45u                     ; at most 700 ohm over 0.9 to 2.1 V
xs1cmn c1n vcm c1cm c1cm_b avdd avss tgate wn=6u wp=6u l=0.45u                       ; about 1 kohm at VCM
xs1o2n c1n o2n c1o2 c1o2_b avdd avss tgate wn=12u wp=36u l=0.45u                    ; flat Ron over the signal: the E0 edge current leaves less charge

xc2n1 c2tn c2n cap_cmim w=12.85u l=12.85u                                              ; C2, 6 units
xc2n2 c2tn c2n cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2n3 c2tn c2n cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2n4 c2tn c2n cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2n5 c2tn c2n cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xc2n6 c2tn c2n cap_cmim w=12.85u l=12.85u                                              ; C2 unit
xs2fbn c2n o1n c2fb c2fb_b avdd avss tgate wn=12u wp=20u l=0.45u                     ; at most 700 ohm over 0.9 to 2.1 V
xs2cmn c2n vcm c2cm c2cm_b avdd avss tgate wn=6u wp=6u l=0.45u                       ; about 1 kohm at VCM

.ends stage1
