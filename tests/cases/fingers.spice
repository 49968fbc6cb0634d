* Test netlist for scripts/merge_fingers.py, written in the form Magic writes
.subckt cell a b g avdd avss
X0 a g b avss sg13_hv_nmos ad=2.04p pd=12.68u as=1.2p ps=6.4u w=6u l=0.45u pre_layout=0
X1 b g a avss sg13_hv_nmos ad=1.2p pd=6.4u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X2 a g b avss sg13_hv_nmos ad=2.04p pd=12.68u as=1.2p ps=6.4u w=6u l=1u pre_layout=0
X3 avss avss avss avss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.45u pre_layout=0
X4 a a a avss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.45u pre_layout=0
X5 avss avss cap_cmim l=12.85u w=12.85u
X6 a b cap_cmim l=12.85u w=12.85u
Cw0 a b 1.5e-15
.ends cell
