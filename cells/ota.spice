.subckt ota inp inn outp outn vcm cc_hi cm1 cm2 cm_preset clamp ibias avdd avss

* BIAS (currents for 10 uA into ibias, which gets 12 uA at tt)
xmb0 ibias ibias avss avss sg13_hv_nmos w=2u l=1u ng=1           ; 10 uA reference diode
xmb1 bp ibias avss avss sg13_hv_nmos w=2u l=1u ng=1              ; 10 uA into the PMOS diode
xmbp bp bp avdd avdd sg13_hv_pmos w=4u l=1u ng=1                 ; 2.5 uA/um, low Vdsat for the tail
xmb2 ns bp avdd avdd sg13_hv_pmos w=4u l=1u ng=1                 ; 10 uA for the cascode-gate shifter
xmsf avss vcm ns ns sg13_hv_pmos w=3u l=0.5u ng=1                ; input pair density, copies its Vsg
xmsd vcp vcp ns ns sg13_hv_pmos w=1u l=1.5u ng=1                 ; about 0.5 V across the input pair
xmb5 vcp ibias avss avss sg13_hv_nmos w=1u l=1u ng=1             ; 5 uA sink, half the shifter current
xmb3 vcn bp avdd avdd sg13_hv_pmos w=4u l=1u ng=1                ; 10 uA for vcn
xmbcn vcn vcn avss avss sg13_hv_nmos w=1u l=3u ng=1              ; loads at about 0.4 V
xmb4 nld bp avdd avdd sg13_hv_pmos w=4u l=1u ng=1                ; 10 uA load reference
xmrc nld vcn nlr avss sg13_hv_nmos w=1.25u l=0.5u ng=1           ; cascode density, sets the reference Vds
xmr nlr nld avss avss sg13_hv_nmos w=3u l=1.5u ng=1              ; load reference at the loads' own Vds

* INPUT STAGE
xmt tail bp avdd avdd sg13_hv_pmos w=64u l=1u ng=8               ; 160 uA tail
xm1 d1p inp tail tail sg13_hv_pmos w=48u l=0.5u ng=4             ; gm about 0.6 mS at 80 uA
xm2 d1n inn tail tail sg13_hv_pmos w=48u l=0.5u ng=4             ; matches xm1
xm3 s1p vcp d1p d1p sg13_hv_pmos w=24u l=0.5u ng=2               ; Vsd margin for the pair at ss_cold
xm4 s1n vcp d1n d1n sg13_hv_pmos w=24u l=0.5u ng=2               ; matches xm3
xm5 s1p vcn e1p avss sg13_hv_nmos w=10u l=0.5u ng=2              ; 8 uA/um, 0.3 V Vds margin at ff_hot
xm6 s1n vcn e1n avss sg13_hv_nmos w=10u l=0.5u ng=2              ; matches xm5
xm7a e1p nld avss avss sg13_hv_nmos w=15u l=1.5u ng=2            ; fixed 50 uA of the load
xm8a e1n nld avss avss sg13_hv_nmos w=15u l=1.5u ng=2            ; matches xm7a
xm7b e1p md avss avss sg13_hv_nmos w=10.5u l=1.5u ng=1           ; 35 uA steered by the CMFB
xm8b e1n md avss avss sg13_hv_nmos w=10.5u l=1.5u ng=1           ; matches xm7b

* OUTPUT STAGE
xm9 outp s1p avss avss sg13_hv_nmos w=48u l=0.7u ng=4            ; L 0.7u for 30 dB of second-stage gain
xm10 outn s1n avss avss sg13_hv_nmos w=48u l=0.7u ng=4           ; matches xm9
xm11 outp bp avdd avdd sg13_hv_pmos w=160u l=1u ng=16            ; 400 uA, 1 V Vsd at 2.0 V out
xm12 outn bp avdd avdd sg13_hv_pmos w=160u l=1u ng=16            ; matches xm11

* COMPENSATION
xrzp s1p zp avss rsil w=1u l=130u                                ; about 1 kohm, zero near the second pole
xrzn s1n zn avss rsil w=1u l=130u                                ; matches xrzp
xccp zp outp cap_cmim w=22.4u l=22.4u                            ; 0.75 pF, 30 MHz loop UGB at beta 0.35
xccn zn outn cap_cmim w=22.4u l=22.4u                            ; matches xccp
xchp zp hp cap_cmim w=31.6u l=31.6u                              ; 1.5 pF more in the unity phases
xchn zn hn cap_cmim w=31.6u l=31.6u                              ; matches xchp
xshp hp cc_hi outp avss sg13_hv_nmos w=16u l=0.45u ng=2          ; about 300 ohm at 1.9 V out
xshn hn cc_hi outn avss sg13_hv_nmos w=16u l=0.45u ng=2          ; matches xshp
xsrp hp cc_lo vcm avss sg13_hv_nmos w=1u l=0.45u ng=1            ; holds the plate at VCM when open
xsrn hn cc_lo vcm avss sg13_hv_nmos w=1u l=0.45u ng=1            ; matches xsrp
xilo cc_lo cc_hi avss avss sg13_hv_nmos w=1u l=0.45u ng=1        ; minimum inverter for cc_hi
xihi cc_lo cc_hi avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1        ; minimum inverter for cc_hi

* CMFB AMPLIFIER
xmct ct bp avdd avdd sg13_hv_pmos w=8u l=1u ng=1                 ; 20 uA CMFB amplifier tail
xmc1 md vctrl ct ct sg13_hv_pmos w=16u l=0.5u ng=1               ; weak inversion, gm about 0.2 mS
xmc2 avss vcm ct ct sg13_hv_pmos w=16u l=0.5u ng=1               ; matches xmc1
xmdc md vcn mds avss sg13_hv_nmos w=1.25u l=0.5u ng=1            ; keeps xmd at the loads' Vds
xmd mds md avss avss sg13_hv_nmos w=3u l=1.5u ng=1               ; 10 uA steers 35 uA into each load

* SWITCHED-CAPACITOR SENSE
xcsp outp vctrl cap_cmim w=8u l=8u                               ; 0.1 pF sense, 5% of the output load
xcsn outn vctrl cap_cmim w=8u l=8u                               ; matches xcsp
xcrp rap rbp cap_cmim w=8u l=8u                                  ; refresh equal to sense
xcrn ran rbn cap_cmim w=8u l=8u                                  ; matches xcrp
xsap1 rap cm1 vcm avss sg13_hv_nmos w=1u l=0.45u ng=1            ; 0.1 pF settles in a few ns
xsbp1 rbp cm1 vcm avss sg13_hv_nmos w=1u l=0.45u ng=1            ; 0.1 pF settles in a few ns
xsan1 ran cm1 vcm avss sg13_hv_nmos w=1u l=0.45u ng=1            ; 0.1 pF settles in a few ns
xsbn1 rbn cm1 vcm avss sg13_hv_nmos w=1u l=0.45u ng=1            ; 0.1 pF settles in a few ns
xsap2 rap cm2 outp avss sg13_hv_nmos w=1u l=0.45u ng=1           ; 0.1 pF settles in a few ns
xsbp2 rbp cm2 vctrl avss sg13_hv_nmos w=1u l=0.45u ng=1          ; 0.1 pF settles in a few ns
xsan2 ran cm2 outn avss sg13_hv_nmos w=1u l=0.45u ng=1           ; 0.1 pF settles in a few ns
xsbn2 rbn cm2 vctrl avss sg13_hv_nmos w=1u l=0.45u ng=1          ; 0.1 pF settles in a few ns

* An output beyond the NMOS switch's reach (about AVDD - 1 V) gave the refresh capacitor a false
* common mode, so after an overrange residue the loop settled 0.4 V high and latched at AVDD 3.0 V.
* A PMOS half makes each output-side refresh switch pass the whole rail-to-rail swing.
xsap3 rap cm2_b outp avdd sg13_hv_pmos w=1u l=0.45u ng=1         ; PMOS half of xsap2
xsan3 ran cm2_b outn avdd sg13_hv_pmos w=1u l=0.45u ng=1         ; matches xsap3
xilr cm2_b cm2 avss avss sg13_hv_nmos w=1u l=0.45u ng=1          ; minimum inverter for cm2
xihr cm2_b cm2 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1          ; minimum inverter for cm2

* PRESET
* In reset the control node is tied to both outputs rather than to VCM. The common-mode loop then
* stays closed, so the outputs settle at VCM with empty sense capacitors. A control node held at
* VCM opens the loop, and in unity feedback the outputs run to AVDD, where the input pair turns off
* and the stage latches there.
xspp vctrl cm_preset outp avss sg13_hv_nmos w=1u l=0.45u ng=1    ; small, only sets a DC point
xspn vctrl cm_preset outn avss sg13_hv_nmos w=1u l=0.45u ng=1    ; matches xspp

* START-UP CLAMPS
* After a slow supply ramp the outputs can sit at AVDD with the input pair off. While cm_preset is
* high, an output above about 1.7 V drives its own first-stage output up and turns the NMOS output
* device on, which brings the inputs down into the pair's range. At VCM the clamp passes about
* 1 uA, which the CMFB takes up, and once cm_preset falls it is open.
xkp kp vcp outp outp sg13_hv_pmos w=8u l=0.5u ng=1               ; 85 uA, the first-stage load, at 2.1 V out
xkn kn vcp outn outn sg13_hv_pmos w=8u l=0.5u ng=1               ; matches xkp
xskp kp cm_preset s1p avss sg13_hv_nmos w=4u l=0.45u ng=1        ; keeps the clamp current at 1 V on s1p
xskn kn cm_preset s1n avss sg13_hv_nmos w=4u l=0.45u ng=1        ; matches xskp

* An overrange residue can leave both outputs high when the unity switches close, with the same
* result. The larger clamp acts in the first half of every unity clock outside reset (clamp high)
* and opens at mid-clock, so the stage settles without it. It is kept out of reset, where it would
* pull the common mode 87 mV low at ff_hot.
xkbp jp vcp outp outp sg13_hv_pmos w=32u l=0.5u ng=4             ; holds a latched output at 1.66 V at ss_cold, within the pair's range
xkbn jn vcp outn outn sg13_hv_pmos w=32u l=0.5u ng=4             ; matches xkbp
xsbp jp clamp s1p avss sg13_hv_nmos w=4u l=0.45u ng=1            ; as xskp
xsbn jn clamp s1n avss sg13_hv_nmos w=4u l=0.45u ng=1            ; matches xsbp
.ends ota
