.subckt tgate a b en enb avdd avss wn=2u wp=2u l=0.45u
* Ron times width with wn = wp and AVDD 3.0 V: 6.3 kohm.um at VCM at ss_hot (4.0 at ss_cold),
* 3.4 kohm.um at 0.9 V and 13.8 kohm.um at 2.1 V at ss_hot. So 32u gives 200 ohm at VCM and
* 7u gives 2 kohm at 2.1 V. The NMOS carries most of it at VCM (PMOS alone 42 kohm.um), and
* wn = wp balances the channel charge there, where both see 1.5 V of gate drive.
xmn a en b avss sg13_hv_nmos w={wn} l={l} ng=1    ; wn from the user's resistance budget
xmp a enb b avdd sg13_hv_pmos w={wp} l={l} ng=1    ; wp = wn for equal channel charge at VCM
.ends tgate
