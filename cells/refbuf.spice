.subckt refbuf inp inn vrefp vrefn ibias avdd avss

* BIAS (currents for 10 uA into ibias, which gets 12 uA at tt)
xmb0 ibias ibias avss avss sg13_hv_nmos w=5u l=2u ng=1        ; 10 uA reference diode, long for mirror accuracy
xmb1 vbp ibias avss avss sg13_hv_nmos w=5u l=2u ng=1          ; 10 uA into the PMOS reference
xmb2 vbp vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; PMOS unit, 10 uA at about 1 V Vsg
xmb3 vcn vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; 10 uA into the NMOS cascode bias
xmb4 vcn vcn avss avss sg13_hv_nmos w=1u l=2u ng=1            ; W/L of a fifth puts the mirrors 0.3 V above avss
xmb5 vcp ibias avss avss sg13_hv_nmos w=5u l=2u ng=1          ; 10 uA into the PMOS cascode bias
xmb6 vcp vcp avdd avdd sg13_hv_pmos w=2u l=2u ng=1            ; W/L of a fifth leaves 0.4 V across the sources

* VREFP AMPLIFIER
xpt tailp ibias avss avss sg13_hv_nmos w=10u l=2u ng=2        ; 20 uA tail
xpi1 fp1 inp tailp avss sg13_hv_nmos w=20u l=1u ng=2          ; wide for gm, sets UGB with xpcc
xpi2 fp2 vrefp tailp avss sg13_hv_nmos w=20u l=1u ng=2        ; matches xpi1
xps1 fp1 vbp avdd avdd sg13_hv_pmos w=20u l=2u ng=2           ; 20 uA, half to the pair and half folded
xps2 fp2 vbp avdd avdd sg13_hv_pmos w=20u l=2u ng=2           ; matches xps1
xpc1 dp1 vcp fp1 avdd sg13_hv_pmos w=10u l=1u ng=1            ; 10 uA cascode
xpc2 gp vcp fp2 avdd sg13_hv_pmos w=10u l=1u ng=1             ; matches xpc1
xpm1 mp1 dp1 avss avss sg13_hv_nmos w=5u l=2u ng=1            ; 10 uA mirror, long for low offset
xpm2 mp2 dp1 avss avss sg13_hv_nmos w=5u l=2u ng=1            ; matches xpm1
xpk1 dp1 vcn mp1 avss sg13_hv_nmos w=5u l=1u ng=1             ; mirror cascode
xpk2 gp vcn mp2 avss sg13_hv_nmos w=5u l=1u ng=1              ; matches xpk1
xpcc gp avss cap_cmim w=36.5u l=36.5u                         ; 2 pF dominant pole, 64 deg at every corner

* VREFP OUTPUT
* The follower keeps the output impedance low inside the loop, so the ladder
* current moves vrefp by microvolts instead of I/gm of the input pair.
xpf avss gp vrefp vrefp sg13_hv_pmos w=200u l=0.4u ng=10      ; about 2 mS, output pole near 30 MHz on 10 pF
xpfs vrefp vbp avdd avdd sg13_hv_pmos w=200u l=2u ng=20       ; 200 uA, settles in 150 ns even on 7 uA of bias
xpd1 vrefp avss cap_cmim w=40.8u l=40.8u                      ; decoupling, 4 x 2.5 pF
xpd2 vrefp avss cap_cmim w=40.8u l=40.8u                      ; decoupling
xpd3 vrefp avss cap_cmim w=40.8u l=40.8u                      ; decoupling
xpd4 vrefp avss cap_cmim w=40.8u l=40.8u                      ; decoupling

* VREFN AMPLIFIER
xnt tailn vbp avdd avdd sg13_hv_pmos w=20u l=2u ng=2          ; 20 uA tail
xni1 fn1 inn tailn tailn sg13_hv_pmos w=40u l=1u ng=4         ; wide for gm, sets UGB with xncc
xni2 fn2 vrefn tailn tailn sg13_hv_pmos w=40u l=1u ng=4       ; matches xni1
xns1 fn1 ibias avss avss sg13_hv_nmos w=10u l=2u ng=2         ; 20 uA, half from the pair and half folded
xns2 fn2 ibias avss avss sg13_hv_nmos w=10u l=2u ng=2         ; matches xns1
xnc1 dn1 vcn fn1 avss sg13_hv_nmos w=5u l=1u ng=1             ; 10 uA cascode
xnc2 gn vcn fn2 avss sg13_hv_nmos w=5u l=1u ng=1              ; matches xnc1
xnm1 mn1 dn1 avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; 10 uA mirror, long for low offset
xnm2 mn2 dn1 avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; matches xnm1
xnk1 dn1 vcp mn1 avdd sg13_hv_pmos w=10u l=1u ng=1            ; mirror cascode, wide swing for gn near 1.8 V
xnk2 gn vcp mn2 avdd sg13_hv_pmos w=10u l=1u ng=1             ; matches xnk1
xncc gn avss cap_cmim w=32.6u l=32.6u                         ; 1.6 pF dominant pole, 68 deg at every corner

* VREFN OUTPUT
xnf avdd gn vrefn avss sg13_hv_nmos w=100u l=0.45u ng=10      ; 2 mS at 150 uA, gate stays below 1.9 V at ss_cold
xnfs vrefn ibias avss avss sg13_hv_nmos w=75u l=2u ng=15      ; 150 uA, sinks the ladder and the C0 kick
xnd1 vrefn avss cap_cmim w=40.8u l=40.8u                      ; decoupling, 4 x 2.5 pF
xnd2 vrefn avss cap_cmim w=40.8u l=40.8u                      ; decoupling
xnd3 vrefn avss cap_cmim w=40.8u l=40.8u                      ; decoupling
xnd4 vrefn avss cap_cmim w=40.8u l=40.8u                      ; decoupling
.ends refbuf
