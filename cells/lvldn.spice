.subckt lvldn in out dvdd avdd avss
* The thick gates take the AVDD input, and the PMOS turns fully off with its gate above DVDD.
xinn mid in avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; full AVDD drive, small
xinp mid in dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1    ; 0.4 V of overdrive at ss_cold
xoutn out mid avss avss sg13_lv_nmos w=0.74u l=0.13u ng=1    ; as sg13g2_inv_1
xoutp out mid dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1    ; as sg13g2_inv_1
.ends lvldn
