Sourceprobe test modes on transistors
.param c2_scale=1
.include benches/converter.inc

* Shorted input, plus half reference and minus half reference, back to back. The mode is read at
* each start edge (2.9, 9.5 and 16.1 us), so it steps half-way through the conversion before.
vip_src vip_src 0 pwl(0 0 1u 1.5)
vin_src vin_src 0 pwl(0 0 1u 1.5)
vrst rst_n 0 pwl(0 0 2.45u 0 2.452u {dvdd})
vstart start 0 pwl(0 0 2.75u 0 2.752u {dvdd})
vtm1 tm1 0 pwl(0 0 6.2u 0 6.202u {dvdd})
vtm0 tm0 0 pwl(0 0 1u {dvdd} 6.2u {dvdd} 6.202u 0 12.8u 0 12.802u {dvdd})

.option gminsteps=0 srcsteps=0
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(done) v(busy) v(c0_cm) v(c0_tap_pos) v(c0_tap_neg)

.control
set num_threads=1
tran 1n 23.0u
write testmodes.raw v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done) v(busy) v(c0_cm) v(c0_tap_pos) v(c0_tap_neg)
.endc
.end
