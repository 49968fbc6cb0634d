.subckt bias ib_ota1 ib_ota2 ib_ref ib_cm avdd avss

* CORE
xp1 p1 vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1             ; unit current, 12 uA at tt, same as every output
xk1 vn vcp p1 avdd sg13_hv_pmos w=10u l=1u ng=1               ; cascode, drain near the clients' diode voltage
xn1 vn vn avss avss sg13_hv_nmos w=10u l=2u ng=1              ; moderate inversion keeps the resistor near 9 kohm
xp2 p2 vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1             ; matches xp1
xk2 vbp vcp p2 avdd sg13_hv_pmos w=10u l=1u ng=1              ; matches xk1
xn2 vbp vn ns avss sg13_hv_nmos w=40u l=2u ng=4               ; four times xn1
* rsil and rppd in series set about 1600 ppm/K, at which the current at ss is the same at -40 and
* 125 C. Either alone leaves a third less current at one end, and the OTAs' gm with it.
xr ns mid avss rsil w=0.5u l=321u                            ; 4.5 kohm at tt
xr2 mid avss avss rppd w=1u l=17.4u                          ; 4.5 kohm, 9 kohm in all sets 12 uA at tt

* CASCODE BIAS
xcp vcp vcp avdd avdd sg13_hv_pmos w=2u l=2u ng=1             ; W/L of a fifth leaves 0.4 V across the mirror
xcn vcp vn avss avss sg13_hv_nmos w=10u l=2u ng=1             ; copy of xn1

* START-UP
* With no current vcp floats to avdd and holds the cascodes off, so the kick
* pulls vcp down as well as vbp.
xsu su avss avdd avdd sg13_hv_pmos w=0.5u l=50u ng=1          ; weak pull-up, about 1 uA
xsd su vn avss avss sg13_hv_nmos w=10u l=2u ng=1              ; unit current once running, holds su near avss
xsk vbp su avss avss sg13_hv_nmos w=2u l=1u ng=1              ; kick on the mirror gates
xskc vcp su avss avss sg13_hv_nmos w=2u l=1u ng=1             ; kick on the cascode gates

* OUTPUTS
xpo1 po1 vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; unit current
xko1 ib_ota1 vcp po1 avdd sg13_hv_pmos w=10u l=1u ng=1        ; cascode, output current flat from 0 to 2 V
xpo2 po2 vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; unit current
xko2 ib_ota2 vcp po2 avdd sg13_hv_pmos w=10u l=1u ng=1        ; cascode
xpo3 po3 vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; unit current
xko3 ib_ref vcp po3 avdd sg13_hv_pmos w=10u l=1u ng=1         ; cascode
xpo4 po4 vbp avdd avdd sg13_hv_pmos w=10u l=2u ng=1           ; unit current
xko4 ib_cm vcp po4 avdd sg13_hv_pmos w=10u l=1u ng=1          ; cascode
.ends bias
