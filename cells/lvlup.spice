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

* RESTORE
xlevelbn levelb shift avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; small load on the shifter
xlevelbp levelb shift avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; balanced rise and fall
xdummyn dummy shiftb avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; equal load on both shifter nodes
xdummyp dummy shiftb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; mirror of xlevelbp
xleveln level levelb avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; drives both delay chains
xlevelp level levelb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; balanced rise and fall

* TURN-OFF DELAY
* Weak inverters into 80 fF of gate add about 3.5 ns for late=1, and strong ones make it
* negligible for late=0. Gate capacitors are used because MIM would add 10% of corner spread.
xoff1n off1 level avss avss sg13_hv_nmos w={late>0.5 ? 0.5u : 2u} l={late>0.5 ? 1u : 0.45u} ng=1    ; weak for late=1, strong for late=0
xoff1p off1 level avdd avdd sg13_hv_pmos w={late>0.5 ? 1u : 5u} l={late>0.5 ? 1u : 0.4u} ng=1    ; weak for late=1, strong for late=0
xoff1c avdd off1 avdd avdd sg13_hv_pmos w=9.2u l=2u ng=1    ; inverted while off1 rises
xoff2n off off1 avss avss sg13_hv_nmos w={late>0.5 ? 0.5u : 2u} l={late>0.5 ? 1u : 0.45u} ng=1    ; weak for late=1, strong for late=0
xoff2p off off1 avdd avdd sg13_hv_pmos w={late>0.5 ? 1u : 5u} l={late>0.5 ? 1u : 0.4u} ng=1    ; weak for late=1, strong for late=0
xoff2c avss off avss avss sg13_hv_nmos w=9.2u l=2u ng=1    ; inverted while off falls

* TURN-ON DELAY
xon1n on1 level avss avss sg13_hv_nmos w=0.5u l=1u ng=1    ; weak, sets the turn-on delay
xon1p on1 level avdd avdd sg13_hv_pmos w=1u l=1u ng=1    ; weak, sets the turn-on delay
xon1c avss on1 avss avss sg13_hv_nmos w=19.5u l=2u ng=1    ; 3.5 ns past the late turn-off at tt, inverted while on1 falls
xon2n on on1 avss avss sg13_hv_nmos w=0.5u l=1u ng=1    ; weak, sets the turn-on delay
xon2p on on1 avdd avdd sg13_hv_pmos w=1u l=1u ng=1    ; weak, sets the turn-on delay
xon2c avdd on avdd avdd sg13_hv_pmos w=19.5u l=2u ng=1    ; inverted while on rises

* GATE AND SWITCH DRIVERS
* en falls with the turn-off path and rises with the turn-on path.
xnandn1 gate off stack avss sg13_hv_nmos w=2u l=0.45u ng=1    ; stacked pair twice the inverter width
xnandn2 stack on avss avss sg13_hv_nmos w=2u l=0.45u ng=1    ; stacked pair twice the inverter width
xnandp1 gate off avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; drives the output pair in 0.3 ns
xnandp2 gate on avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; drives the output pair in 0.3 ns
xoutn out gate avss avss sg13_hv_nmos w=4u l=0.45u ng=1    ; 200 fF of unity switch gates in 0.3 ns
xoutp out gate avdd avdd sg13_hv_pmos w=10u l=0.4u ng=1    ; 2.5x NMOS for equal edges
xgatebn gateb gate avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; one stage of skew on outb, about 0.1 ns
xgatebp gateb gate avdd avdd sg13_hv_pmos w=2.5u l=0.4u ng=1    ; balanced rise and fall
xoutbn outb gateb avss avss sg13_hv_nmos w=4u l=0.45u ng=1    ; 200 fF of unity switch gates in 0.3 ns
xoutbp outb gateb avdd avdd sg13_hv_pmos w=10u l=0.4u ng=1    ; 2.5x NMOS for equal edges
.ends lvlup
