Sourceprobe residues of one whole conversion for the error model
.include benches/converter_base.inc

* A whole conversion of 0.4191 V, then a shorted-input conversion back to back, whose first
* residue gives the sampling offset. The bench makes the decisions, so that they follow the ideal
* ones of this input (+1 -1 +1 0 -1 0 +1 -1 +1 0 -1) whatever the comparators do: each of +1, 0
* and -1 comes at least three times, so the cycle fit tells both reference terms and the offset
* apart. The comparators are measured on their own by the threshold deck.
.param vin_model=0.4191
vip_src vip_src 0 pwl(0 0 0.4u {1.5+vin_model/2})
vin_src vin_src 0 pwl(0 0 0.4u {1.5-vin_model/2})
vrst rst_n 0 pwl(0 0 0.85u 0 0.852u {dvdd})
vstart start 0 pwl(0 0 1.15u 0 1.152u {dvdd})
vtm1 tm1 0 0
vtm0 tm0 0 pwl(0 0 4.6u 0 4.602u {dvdd})

* DECISIONS
* Decision k is taken at the end of clock 3k - 1 (1.3 + 0.6 k us), and the last one at 7.9 us.
* Each level changes 150 ns before the edge that takes it.
vdecide_hi decide_hi 0 pwl(0 0 1.75u 0 1.752u {dvdd} 2.35u {dvdd} 2.352u 0 2.95u 0 2.952u {dvdd}
+ 3.55u {dvdd} 3.552u 0 5.35u 0 5.352u {dvdd} 5.95u {dvdd} 5.952u 0 6.55u 0 6.552u {dvdd}
+ 7.15u {dvdd} 7.152u 0)
vdecide_lo decide_lo 0 pwl(0 0 1.75u 0 1.752u {dvdd} 2.35u {dvdd} 2.352u 0 2.95u 0 2.952u {dvdd}
+ 4.15u {dvdd} 4.152u 0 4.75u 0 4.752u {dvdd} 5.95u {dvdd} 5.952u 0 6.55u 0 6.552u {dvdd}
+ 7.75u {dvdd} 7.752u 0 7.95u 0 7.952u {dvdd})
abridge_decide [decide_hi decide_lo] [d_hi d_lo] bridge_in

* At reltol=2e-3 the deck stopped at ss_cold with a time step too small at the first strobe
* (1.81 us) on the circuit with the comparator fault applied.
.option gminsteps=0 srcsteps=0 reltol=1e-3
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(done) v(c1_fb) v(c0_in) v(c0_ref_pos) v(c0_ref_neg)
+ v(vip_src) v(vin_src)

.control
set num_threads=1
tran 5n 8.33u
write model_cycle.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(done) v(c1_fb) v(c0_in) v(c0_ref_pos) v(c0_ref_neg) v(vip_src) v(vin_src)
.endc
.end
