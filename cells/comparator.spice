.subckt comparator inp inn thp thn clk q avdd avss

* TAILS AND DIFFERENTIAL-DIFFERENCE PAIRS
* Each pair has its own tail, so the latch balances when the two pairs see equal
* differences, whatever their curvature.
xtailin tailin clk avss avss sg13_hv_nmos w=1u l=1u ng=1    ; slow tail fall cuts the kick by a third
xtailth tailth clk avss avss sg13_hv_nmos w=1u l=1u ng=1    ; matches the input tail
xinp left inp tailin avss sg13_hv_nmos w=3u l=0.5u ng=1    ; 11 mV sigma from the four inputs
xinn right inn tailin avss sg13_hv_nmos w=3u l=0.5u ng=1    ; matched to xinp
xthn left thn tailth avss sg13_hv_nmos w=3u l=0.5u ng=1    ; same pair gain as the input pair
xthp right thp tailth avss sg13_hv_nmos w=3u l=0.5u ng=1    ; matched to xthn

* LATCH
xlatchn1 outl outr left avss sg13_hv_nmos w=2u l=0.45u ng=1    ; about 3 mV input-referred offset
xlatchn2 outr outl right avss sg13_hv_nmos w=2u l=0.45u ng=1    ; matched to xlatchn1
xlatchp1 outl outr avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; regeneration in about 1 ns
xlatchp2 outr outl avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; matched to xlatchp1

* PRECHARGE WHILE CLK IS LOW
* Weak on purpose: a slow precharge edge keeps the kick on the residue below 5 mV.
xresetl outl clk avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1    ; precharges well within the low phase
xresetr outr clk avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1    ; matched to xresetl
xresetls left clk avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1    ; matched to xresetl
xresetrs right clk avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1    ; matched to xresetl

* OUTPUT
* Equal small inverters on both latch nodes keep the load of q off the latch, where
* it made more than 1 mV of offset. q is low during precharge.
xsensen sense outl avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1    ; small load on the latch
xsensep sense outl avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1    ; balanced rise and fall
xsensebn senseb outr avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1    ; mirror of xsensen
xsensebp senseb outr avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1    ; mirror of xsensep
xqbn qb sense avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; fan-out of 2
xqbp qb sense avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; balanced rise and fall
xqn q qb avss avss sg13_hv_nmos w=1u l=0.45u ng=1    ; drives lvldn and its wire
xqp q qb avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1    ; balanced rise and fall
.ends comparator
