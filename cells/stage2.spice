.subckt stage2 o1p o1n o2p o2n vcm s2u s2u_b c3in c3in_b c3fb c3fb_b cm1 cm2 cm_preset clamp ibias avdd avss

* OTA
xota x2n x2p o2p o2n vcm s2u cm1 cm2 cm_preset clamp ibias avdd avss ota

* P HALF
xsup x2p o2p s2u s2u_b avdd avss tgate wn=6u wp=6u l=0.45u                           ; smallest that keeps the loop rows, frozen charge a sixth of 36u
xc3p1 x2p c3p cap_cmim w=12.85u l=12.85u                                             ; C3, 6 units
xc3p2 x2p c3p cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3p3 x2p c3p cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3p4 x2p c3p cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3p5 x2p c3p cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3p6 x2p c3p cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xs3inp c3p o1p c3in c3in_b avdd avss tgate wn=12u wp=36u l=0.45u                    ; flat Ron over the signal: the E0 edge current leaves less charge
xs3fbp c3p o2p c3fb c3fb_b avdd avss tgate wn=12u wp=20u l=0.45u                     ; at most 700 ohm over 0.9 to 2.1 V
xwx2p x2p avss cparasitic c=60f                                                      ; summing-node routing and switch junctions
xwc3p c3p avss cparasitic c=30f                                                      ; plate routing to its switch bank
xwo2p o2p avss cparasitic c=60f                                                      ; output routing to the feedback switches

* N HALF
xsun x2n o2n s2u s2u_b avdd avss tgate wn=6u wp=6u l=0.45u                           ; smallest that keeps the loop rows, frozen charge a sixth of 36u
xc3n1 x2n c3n cap_cmim w=12.85u l=12.85u                                             ; C3, 6 units
xc3n2 x2n c3n cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3n3 x2n c3n cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3n4 x2n c3n cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3n5 x2n c3n cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xc3n6 x2n c3n cap_cmim w=12.85u l=12.85u                                             ; C3 unit
xs3inn c3n o1n c3in c3in_b avdd avss tgate wn=12u wp=36u l=0.45u                    ; flat Ron over the signal: the E0 edge current leaves less charge
xs3fbn c3n o2n c3fb c3fb_b avdd avss tgate wn=12u wp=20u l=0.45u                     ; at most 700 ohm over 0.9 to 2.1 V
xwx2n x2n avss cparasitic c=60f                                                      ; summing-node routing and switch junctions
xwc3n c3n avss cparasitic c=30f                                                      ; plate routing to its switch bank
xwo2n o2n avss cparasitic c=60f                                                      ; output routing to the feedback switches
.ends stage2
