.subckt cmbuf in vcm ibias preset_b avdd avss

* BIAS (currents for 10 uA into ibias, which gets 12 uA at tt)
* In reset (preset_b low) only xmb0 takes the reference current, so every current in the buffer is
* about five times its normal value and VCM settles within the reset after power-up. xmb0b is 3.8u
* because a 1u device carries more current per width than the former single 5u diode.
xmb0 ibias ibias avss avss sg13_hv_nmos w=1u l=2u ng=1        ; reference diode in preset, long for mirror accuracy
xmb0b db ibias avss avss sg13_hv_nmos w=3.8u l=2u ng=1        ; joins xmb0 outside preset, 10 uA in all
xsw0 db preset_b ibias avss sg13_hv_nmos w=2u l=0.45u ng=1    ; closed outside preset
xmb1 vbp ibias avss avss sg13_hv_nmos w=5u l=2u ng=1          ; 10 uA into the PMOS reference
xmb2 vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; PMOS unit, 10 uA at about 1 V Vsg
xmb3 vcn vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; 10 uA into the NMOS cascode bias
xmb4 vcn vcn avss avss sg13_hv_nmos w=1u l=2u ng=1            ; W/L of a fifth puts the mirror 0.3 V above avss
xmb5 vcp ibias avss avss sg13_hv_nmos w=5u l=2u ng=1          ; 10 uA into the PMOS cascode bias
xmb6 vcp vcp avdd avdd sg13_hv_pmos w=2u l=2u ng=1            ; W/L of a fifth leaves 0.4 V across the sources

* AMPLIFIER
xt tail ibias avss avss sg13_hv_nmos w=20u l=2u ng=4          ; 40 uA tail
xi1 f1 in tail avss sg13_hv_nmos w=40u l=1u ng=4              ; 0.3 mS, 2 MHz UGB on 20 pF
xi2 f2 vcm tail avss sg13_hv_nmos w=40u l=1u ng=4             ; matches xi1
xs1 f1 vbp avdd avdd sg13_hv_pmos w=40u l=2u ng=4             ; 40 uA, half to the pair and half folded
xs2 f2 vbp avdd avdd sg13_hv_pmos w=40u l=2u ng=4             ; matches xs1
xc1 d1 vcp f1 avdd sg13_hv_pmos w=20u l=1u ng=2               ; 20 uA cascode
xc2 vcm vcp f2 avdd sg13_hv_pmos w=20u l=1u ng=2              ; matches xc1
xm1 m1 d1 avss avss sg13_hv_nmos w=10u l=2u ng=2              ; 20 uA mirror, long for low offset
xm2 m2 d1 avss avss sg13_hv_nmos w=10u l=2u ng=2              ; matches xm1
xk1 d1 vcn m1 avss sg13_hv_nmos w=10u l=1u ng=2               ; mirror cascode
xk2 vcm vcn m2 avss sg13_hv_nmos w=10u l=1u ng=2              ; matches xk1

* DECOUPLING
xd1 vcm avss cap_cmim w=40.8u l=40.8u                         ; 8 x 2.5 pF, dominant pole and kick reservoir
xd2 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
xd3 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
xd4 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
xd5 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
xd6 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
xd7 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
xd8 vcm avss cap_cmim w=40.8u l=40.8u                         ; decoupling
.ends cmbuf
