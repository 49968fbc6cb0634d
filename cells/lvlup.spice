.subckt lvlup in out outb dvdd avdd avss late=0

* INPUT INVERTER ON DVDD
xinvp inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1    ; lv inverter for the second shifter input
xinvn inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the PMOS width

* CROSS-COUPLED SHIFTER
* The pull-downs see only 0.3 V of overdrive at ss, DVDD 1.08 V, -40 C, so the
* pull-ups are long and narrow: 2.8x pull-down margin there at AVDD 3.6 V (3.0x at sf).
xshiftn1 shiftb in avss avss sg13_hv_nmos w=6u l=0.45u ng=1    ; 2.8x the pull-up at ss, -40 C, DVDD 1.08 V
xshiftn2 shift inb avss avss sg13_hv_nmos w=6u l=0.45u ng=1    ; matched to xshiftn1
xshiftp1 shiftb shift avdd avdd sg13_hv_pmos w=1u l=2u ng=1    ; long to stay weak against 0.3 V of pull-down overdrive
xshiftp2 shift shiftb avdd avdd sg13_hv_pmos w=1u l=2u ng=1    ; matched to xshiftp1

* DELAY NODE
* Every edge of the driver comes from this one node. shift falls fast on turn-off, so the
* PMOS charges the gate capacitor in 0.6 ns for late=0 and about 4 ns later for late=1.
* The turn-on discharges it and is slower than both.
* Both slow paths run through rppd, so the late edges are RC delays that follow its 10%
* process spread and the supply. Weak transistors in their place moved them 2.4 times
* between ff at -40 C and ss_hot. The switches stay under 5% of the resistors.
xdelayp pullup shift avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1    ; fast charge for late=0, switch for late=1
xdelayr delay pullup avss rppd w={late>0.5 ? 0.5u : 4u} l={late>0.5 ? 68u : 0.5u}    ; 35 kohm sets E1 for late=1, 50 ohm for late=0
xdelayn pulldown shift avss avss sg13_hv_nmos w=2u l=0.45u ng=1    ; switch, 0.5 to 1.2 kohm
xdelayrn delay pulldown avss rppd w=0.5u l={late>0.5 ? 42u : 36u}    ; 22 kohm, 19 kohm for late=0 because its strong PMOS holds delay up until shift is nearly high
xdelayc avss delay avss avss sg13_hv_nmos w=15u l=5u ng=1    ; MOS gate, steadier than cap_cmim, inverted over the turn-on swing

* SWITCH DRIVERS
* The out inverter switches near 1.3 V, so the turn-on swing from AVDD is longer than the
* turn-off swing from ground. Its PMOS is weak, so en rises in about 1.6 ns on the unity load.
xoutn out delay avss avss sg13_hv_nmos w=13u l=0.45u ng=1    ; low threshold, en falls in 0.35 ns on the unity load
xoutp out delay avdd avdd sg13_hv_pmos w=7u l=0.4u ng=1    ; half the NMOS strength for the low threshold
xoutbn outb out avss avss sg13_hv_nmos w=8u l=0.45u ng=1    ; one stage of skew on outb, about 0.2 ns
xoutbp outb out avdd avdd sg13_hv_pmos w=18u l=0.4u ng=1    ; strong because enb rising ends the fast turn-off
.ends lvlup
